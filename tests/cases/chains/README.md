# Chains

Three chains of the six first cells, each a Verilog netlist and its SPEF. The SPEF files are
written by `write_spef.py` from the wire capacitances in `wires.toml`:

    .venv/bin/python tests/cases/chains/write_spef.py

`nudge chains` times them against their transistor-level benches.
