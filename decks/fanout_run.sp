* row {index}: input {input_edge}, slew {slew_ns} ns
alter @vdrive[{source_kind}] = [ {source_values} ]
tran {max_step} {stop} 0 {max_step}
meas tran delay trig v({drive_node}) val={input_level} {input_edge}=1 targ v({output_node}) val={output_level} {output_edge}=1
echo "row {index} $&delay"
destroy all
