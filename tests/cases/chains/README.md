# Chains

Four chains of the six first cells, each a Verilog netlist and its SPEF. chain1 to chain3 are the
chains of the design. seven alternates nand2_4 (A driven, B tied high) and a22oi_2 (B1 driven,
the ties of chain1) over seven stages; with straight-ramp tables its falling-input path missed the
10 % path bound (design review, the seven-stage chain). The SPEF files are written by
`write_spef.py` from the wire capacitances in `wires.toml`:

    .venv/bin/python tests/cases/chains/write_spef.py

`nudge chains` times them against their transistor-level benches.
