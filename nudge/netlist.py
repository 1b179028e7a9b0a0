"""Ports of a cell: order from the subcircuit, directions from the kit CDL."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

POWER = ("VPWR", "VGND", "VPB", "VNB")
# OpenSTA and Yosys stop on the mark with a syntax error on line 1, so every reader refuses it
BYTE_ORDER_MARK = "the file starts with a UTF-8 byte-order mark (bytes EF BB BF); save it without the mark"
SUPPLY_NODES = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Ports:
    cell: str
    order: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]


def repository() -> Path:
    return Path(__file__).resolve().parent.parent


def extracted_netlist(cell: str) -> Path:
    return repository() / "tests" / "cases" / "extracted" / f"{cell}.spice"


def require_extracted(cell: str) -> Path:
    path = extracted_netlist(cell)
    _readable(path, cell)
    return path


def _readable(path: Path, cell: str) -> str:
    if not path.is_file():
        if path.resolve() == extracted_netlist(cell).resolve():
            raise NetlistError(f"{cell} is not extracted yet (no {path}); run `nudge extract {cell}`")
        raise NetlistError(f"netlist not found: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a SPICE netlist ({error})") from None
    if not text.strip():
        raise NetlistError(f"netlist is empty: {path}")
    return text


def subckt_ports(path: Path, cell: str) -> tuple[str, ...]:
    path = Path(path)
    lines = joined_lines(_readable(path, cell))
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(word for word in words[2:] if "=" not in word)
    raise NetlistError(f"{path}: no .subckt {cell}")


def joined_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def kit_cdl() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl"


def cdl_ports(cell: str, cdl: Path | None = None) -> Ports:
    cdl = Path(cdl) if cdl else kit_cdl()
    if not cdl.is_file():
        raise NetlistError(f"kit CDL not found: {cdl}")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    lines = cdl.read_text().splitlines()
    for number, line in enumerate(lines):
        match = pattern.match(line)
        if not match:
            continue
        order = tuple(match.group(1).split())
        info = lines[number + 1] if number + 1 < len(lines) else ""
        if not info.upper().startswith("*.PININFO"):
            raise NetlistError(f"{cdl}:{number + 2}: no *.PININFO line after .subckt {cell}")
        directions = dict(entry.split(":") for entry in info.split()[1:])
        inputs = tuple(pin for pin in order if pin not in POWER and directions.get(pin) == "I")
        outputs = tuple(pin for pin in order if pin not in POWER and directions.get(pin) == "O")
        missing = [pin for pin in order if pin not in POWER and pin not in inputs + outputs]
        if missing:
            raise NetlistError(f"{cdl}: {cell} pins without a direction: {', '.join(missing)}")
        return Ports(cell, order, inputs, outputs)
    raise NetlistError(f"unknown cell {cell}: the kit CDL {cdl} has no .subckt {cell}")


def node(pin: str) -> str:
    return SUPPLY_NODES.get(pin, pin.lower())


def instance_ports(ports: tuple[str, ...]) -> str:
    return " ".join(node(pin) for pin in ports)
