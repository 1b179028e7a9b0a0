* row {index}: input rise, ramp {ramp_ns} ns
alter @vin[pulse] = [ 0 {vdd} {start} {ramp} {ramp} 1 2 ]
tran {max_step} {stop} 0 {max_step}
{measures}
echo "row {index}{values}"
destroy all
