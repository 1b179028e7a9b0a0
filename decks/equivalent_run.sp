* row {index}: {receiver}, pin {pin_edge}
alter @vdrive[{source_kind}] = [ {source_values} ]
{alters}
tran {max_step} {stop} 0 {max_step}
meas tran delay trig v({drive_node}) val={input_level} {input_edge}=1 targ v({pin_node}) val={output_level} {pin_edge}=1
echo "row {index} $&delay"
destroy all
