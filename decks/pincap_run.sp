* row {index}: {state}, input {input_edge}
alter @vin[{source_kind}] = [ {source_values} ]
{side_alters}
tran {max_step} {stop} 0 {max_step}
meas tran charge integ i(vin) from={start} to={crossing}
echo "row {index} $&charge"
destroy all
