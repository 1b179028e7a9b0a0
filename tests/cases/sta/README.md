# OpenSTA test case

`mux3.v` is a three-stage netlist (inv_1, mux2i_1 S to Y with A0 = 0 and A1 = 1, nand2_4 with
B = 1). `mux3.spef` is written by `nudge.spef.write_spef` from the capacitances in
`tests/test_spef.py`, which checks that the committed bytes are what the writer gives.

`mux3.out` is the output of `sta/chains.tcl` on these two files and `libs/effort_tt_sample.lib`,
at 50 ps rising and 40 ps falling input transition. `tests/test_sta.py` checks that a fresh
OpenSTA run parses to the same figures, so the file must be captured again whenever the sample
Liberty changes:

    NUDGE_LIBERTY=libs/effort_tt_sample.lib NUDGE_VERILOG=tests/cases/sta/mux3.v \
    NUDGE_SPEF=tests/cases/sta/mux3.spef NUDGE_TOP=mux3 NUDGE_INPUT_PORT=in NUDGE_OUTPUT_PORT=out \
    NUDGE_RISE_SLEW=0.05 NUDGE_FALL_SLEW=0.04 \
    sta -no_init -no_splash -threads 1 -exit sta/chains.tcl > tests/cases/sta/mux3.out
