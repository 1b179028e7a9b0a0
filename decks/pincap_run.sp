* row {index}: {state}, input {input_edge}
alter @vin[pulse] = [ {v_start} {v_end} {start} {ramp} {ramp} 1 2 ]
{side_alters}
tran {max_step} {stop} 0 {max_step}
meas tran charge integ i(vin) from={start} to={ramp_end}
echo "row {index} $&charge"
destroy all
