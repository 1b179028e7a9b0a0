* row {index}: {vector}
{input_alters}
op
echo "row {index} {output_values}"
destroy all
