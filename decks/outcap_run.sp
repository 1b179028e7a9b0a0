* row {index}: {vector}, output {level}
{input_alters}
alter @vout[dc] = {output_volts}
ac lin 1 {frequency} {frequency}
let reactive = imag(i(vout))
echo "row {index} $&reactive"
destroy all
