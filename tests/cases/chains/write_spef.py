"""Writes chainN.spef from wires.toml and the pins of chainN.v; run from anywhere with the project's Python."""

import sys
import tomllib
from pathlib import Path

from verilog_parser.parser import parse_verilog

from nudge.netlist import cdl_ports
from nudge.spef import write_spef

HERE = Path(__file__).resolve().parent


def connections(verilog: Path) -> dict:
    module = parse_verilog(verilog.read_text()).modules[0]
    pins: dict = {}
    for declaration in module.input_declarations:
        pins.setdefault(declaration.net_name, []).append(("", declaration.net_name, "I"))
    for declaration in module.output_declarations:
        pins.setdefault(declaration.net_name, []).append(("", declaration.net_name, "O"))
    for instance in module.module_instances:
        ports = cdl_ports(instance.module_name)
        for pin, net in instance.ports.items():
            if isinstance(net, str):
                direction = "O" if pin in ports.outputs else "I"
                pins.setdefault(net, []).append((instance.instance_name, pin, direction))
    return pins


def main() -> int:
    wires = tomllib.loads((HERE / "wires.toml").read_text())
    for name, nets in wires.items():
        verilog = HERE / f"{name}.v"
        pins = connections(verilog)
        if set(pins) != set(nets):
            print(f"{verilog}: nets {sorted(pins)} and wires.toml {sorted(nets)} differ", file=sys.stderr)
            return 1
        write_spef(HERE / f"{name}.spef", name, {net: value * 1e-3 for net, value in nets.items()}, pins)
        print(f"written {HERE / f'{name}.spef'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
