# Held-out points that have missed at tt, one [[point]] table each. Every run that judges
# held-out points simulates them again; a run that finds a new miss appends it here.

[[point]]
cell = "sky130_fd_sc_hd__fa_1"
arc = "A-SUM"
slew_ns = 1.5
load_pf = 0.025883955815796934
error = "surrogate 546.21 ps against ngspice 525.29 ps (3.98 %, 1.14x of 3.5 % or 1.5 ps), state B=1 CIN=1, input rise, delay; written cell_rise 544.16 ps (1.03x); a free node of the dense grid, not a fixed-seed point"
run = "python -m nudge.tune --max-knots 4 --cap 80 --change-limit 1.0 (a sampler rule that was tried and not adopted), on build/tune/dense_tt_family1.json"
