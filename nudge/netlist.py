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


# the kit's schematic netlists

def kit_spice() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def schematic_subckt(cell: str, spice: Path | None = None) -> str:
    """The .subckt of one cell in the kit's SPICE netlist, exactly as the kit writes it. Its widths
    carry the kit's u suffix on numbers a million times ours (w=650000u), which the models' scale
    of 1e-6 reads as the same 0.65 um that our extracted netlists write."""
    spice = Path(spice) if spice else kit_spice()
    text = _readable(spice, cell)
    found, inside, lines = 0, False, []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] == cell
            found += inside
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                inside = False
    if found != 1:
        raise NetlistError(f"{spice}: {'no' if not found else found} .subckt {cell}"
                           f"{'' if not found else '; one is expected'}")
    if lines[-1].split()[0].lower() != ".ends":
        raise NetlistError(f"{spice}: .subckt {cell} has no .ends")
    return "\n".join(lines) + "\n"


def schematic_text(cell: str, spice: Path | None = None) -> str:
    spice = Path(spice) if spice else kit_spice()
    return (f"* {cell} as the kit's SPICE netlist {spice.name} gives it, without parasitics\n"
            + schematic_subckt(cell, spice))


def write_schematic(cell: str, folder: Path, spice: Path | None = None) -> Path:
    """The cell's schematic netlist in a file of its own, for decks that include one cell."""
    path = Path(folder) / f"{cell}.spice"
    text = schematic_text(cell, spice)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path
