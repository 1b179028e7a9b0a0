* row {index}: input {input_edge}, slew {slew_ns} ns
alter @vin[{source_kind}] = [ {source_values} ]
tran {max_step} {stop} 0 {max_step}
{measures}
echo "row {index}{values}"
destroy all
