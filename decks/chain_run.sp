* row {index}: input {input_edge}, slew {slew_ns} ns
alter @vin[pulse] = [ {v_start} {v_end} {start} {ramp} {ramp} 1 2 ]
tran {max_step} {stop} 0 {max_step}
{measures}
echo "row {index}{values}"
destroy all
