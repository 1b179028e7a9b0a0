* row {index}: slew {slew_ns} ns, load {load_pf} pF, {state}, input {input_edge}
alter @vin[{source_kind}] = [ {source_values} ]
alter @cload[capacitance] = {load_farad}
{side_alters}
tran {max_step} {stop} 0 {max_step}
meas tran delay trig v({pin_node}) val={input_level} {input_edge}=1 targ v({output_node}) val={output_level} {output_edge}=1
meas tran slew trig v({output_node}) val={slew_from} {output_edge}=1 targ v({output_node}) val={slew_to} {output_edge}=1
echo "row {index} $&delay $&slew"
destroy all
