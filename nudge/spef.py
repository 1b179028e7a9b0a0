"""Lumped net capacitance in SPEF (IEEE 1481), written for OpenSTA and read back strictly.

Each net is one node: its capacitance to ground sits on the driver, and every other pin of
the net hangs off the driver through a 0 ohm resistor. Without those resistors OpenSTA takes
the load pins as unconnected and leaves their pin capacitance out, with no warning. With them
it adds each load's Liberty capacitance to the net's, as the calculator and the benches do.
"""

import math
import re
from dataclasses import dataclass, field
from importlib.metadata import version
from pathlib import Path

HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
          "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
CAP_SCALE = {"PF": 1.0, "FF": 1e-3}
UNITS = {"*T_UNIT": ("NS", "PS"), "*R_UNIT": ("OHM", "KOHM"), "*L_UNIT": ("HENRY", "MH", "UH")}
DIRECTIONS = ("I", "O")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
INDEX = re.compile(r"[0-9]+\Z")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\Z")


class SpefError(Exception):
    pass


def _number(value: float) -> str:
    return f"{value:.6f}"


# writer

def _node(instance: str, pin: str) -> str:
    return f"{instance}:{pin}" if instance else pin


def _check_name(name: str, what: str, net: str) -> None:
    if not NAME.match(name):
        raise ValueError(f"net {net}: {what} {name!r} is not a plain identifier")


def _driver(net: str, pins: list[tuple[str, str, str]]) -> tuple[str, str, str]:
    # an input port or a cell output drives the net
    drivers = [pin for pin in pins if (pin[0] == "") == (pin[2] == "I")]
    if len(drivers) != 1:
        shown = ", ".join(_node(instance, pin) for instance, pin, _ in drivers) or "none"
        raise ValueError(f"net {net} needs exactly one driver, has {shown}")
    return drivers[0]


def write_spef(path, design: str, caps: dict[str, float],
               connections: dict[str, list[tuple[str, str, str]]]) -> str:
    """Write one lumped capacitance (pF) per net.

    connections maps each net to its pins as (instance, pin, direction), direction "I" or "O"
    as SPEF gives it; instance "" marks a top-level port named pin. Nets are written in the
    order of caps.
    """
    if set(caps) != set(connections):
        missing = sorted(set(caps) ^ set(connections))
        raise ValueError(f"caps and connections disagree on the nets {', '.join(missing)}")

    if not NAME.match(design):
        raise ValueError(f"design name {design!r} is not a plain identifier")
    ports: dict[str, str] = {}
    for net, pins in connections.items():
        _check_name(net, "net name", net)
        for instance, pin, direction in pins:
            if instance:
                _check_name(instance, "instance", net)
            _check_name(pin, "pin", net)
            if direction not in DIRECTIONS:
                raise ValueError(f"net {net}: direction {direction!r} of {_node(instance, pin)} is not I or O")
            if not instance:
                ports[pin] = direction

    # header
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        # no date, so that the same loads always give the same bytes
        '*DATE ""',
        '*VENDOR "nudge"',
        '*PROGRAM "nudge"',
        f'*VERSION "{version("nudge")}"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
    ]

    if ports:
        lines += ["", "*PORTS"] + [f"{port} {direction}" for port, direction in ports.items()]

    # nets
    for net, cap in caps.items():
        cap = float(cap)
        if not math.isfinite(cap) or cap < 0:
            raise ValueError(f"net {net}: capacitance {cap} is not a finite value of 0 or more")
        pins = connections[net]
        driver = _driver(net, pins)
        source = _node(driver[0], driver[1])
        lines += ["", f"*D_NET {net} {_number(cap)}", "*CONN"]
        for instance, pin, direction in pins:
            lines.append(f"*P {pin} {direction}" if not instance else f"*I {instance}:{pin} {direction}")
        lines += ["*CAP", f"1 {source} {_number(cap)}"]
        loads = [_node(instance, pin) for instance, pin, direction in pins if (instance, pin, direction) != driver]
        if loads:
            lines.append("*RES")
            lines += [f"{index} {source} {load} 0" for index, load in enumerate(loads, 1)]
        lines.append("*END")

    text = "\n".join(lines) + "\n"
    Path(path).write_text(text, encoding="utf-8", newline="\n")
    return text


# reader

class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, number: int, message: str) -> SpefError:
        return SpefError(f"{self.path} line {number}: {message}")

    def value(self, token: str, number: int, what: str) -> float:
        try:
            value = float(token)
        except ValueError:
            raise self.fail(number, f"{what} {token!r} is not a number") from None
        if not math.isfinite(value):
            raise self.fail(number, f"{what} {token} is not finite")
        if not NUMBER.match(token):
            raise self.fail(number, f"{what} {token!r} is not a number")
        return value


def _unit(reader: _Reader, keyword: str, words: list[str], number: int) -> float:
    if len(words) != 3:
        raise reader.fail(number, f"{keyword} takes a number and a unit")
    scale = reader.value(words[1], number, keyword)
    if scale <= 0:
        raise reader.fail(number, f"{keyword} scale {words[1]} is not positive")
    units = CAP_SCALE if keyword == "*C_UNIT" else UNITS[keyword]
    if words[2] not in units:
        raise reader.fail(number, f"{keyword} unit {words[2]} is not one of {', '.join(units)}")
    return scale * CAP_SCALE[words[2]] if keyword == "*C_UNIT" else scale


def _half_place(token: str) -> float:
    """Half a unit in the last written place of a number that was rounded to its digits. A whole
    number written without a point or an exponent gets half a unit in its sixth significant digit,
    as printf's %g writes six, and 0 gets none (a 0 beside a total of 0.1 is no rounding)."""
    mantissa, _, exponent = token.lower().partition("e")
    if "." not in mantissa and not exponent:
        whole = abs(int(mantissa))
        return 0.0 if whole == 0 else 0.5 * 10.0 ** (math.floor(math.log10(whole)) - 5)
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (int(exponent or 0) - decimals)


@dataclass
class Net:
    """One *D_NET: total capacitance in pF, its pins as (instance, pin, direction) with instance ""
    for a port, the nodes its *CAP entries sit on, and its resistors as (node, node, ohms)."""
    name: str
    total: float
    line: int
    pins: list = field(default_factory=list)
    cap_nodes: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


def read_spef(path) -> dict[str, float]:
    """Total capacitance (pF) of every *D_NET, from a file in the shape write_spef writes."""
    return {name: net.total for name, net in read_nets(path).items()}


def read_nets(path) -> dict[str, Net]:
    """Every *D_NET with its connections, from a file in the shape write_spef writes."""
    path = Path(path)
    if path.is_dir():
        raise SpefError(f"{path} is a folder, not a SPEF file")
    try:
        text = path.read_text(encoding="utf-8").removeprefix("\ufeff")
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"{path}: cannot read SPEF ({error})") from None
    reader = _Reader(path)
    lines = text.splitlines()

    # header
    header: dict[str, list[str]] = {}
    cap_scale = 1.0
    number = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in HEADER:
            break
        if words[0] in header:
            raise reader.fail(number, f"{words[0]} appears twice")
        header[words[0]] = words
        if words[0] in UNITS or words[0] == "*C_UNIT":
            scale = _unit(reader, words[0], words, number)
            if words[0] == "*C_UNIT":
                cap_scale = scale
    else:
        number += 1
    missing = [keyword for keyword in HEADER if keyword not in header]
    if missing:
        raise reader.fail(number, f"the header has no {', '.join(missing)} line")
    body = number

    caps: dict[str, float] = {}
    nets: dict[str, Net] = {}
    section = None
    net = None
    for number, line in enumerate(lines[body - 1:], body):
        words = line.split()
        if not words:
            continue
        keyword = words[0]

        if keyword == "*PORTS" and len(words) == 1 and net is None and not caps:
            section = "ports"
        elif keyword == "*D_NET":
            if net is not None:
                raise reader.fail(number, f"*D_NET {net['name']} has no *END")
            if len(words) != 3:
                raise reader.fail(number, "*D_NET takes a net name and its total capacitance")
            name = words[1]
            if name in caps:
                raise reader.fail(number, f"net {name} appears twice")
            total = reader.value(words[2], number, "total capacitance")
            if total < 0:
                raise reader.fail(number, f"total capacitance {words[2]} of net {name} is negative")
            net = {"name": name, "total": total, "token": words[2], "line": number, "caps": [], "places": [],
                   "found": Net(name, total * cap_scale, number)}
            section = "net"
        elif net is None:
            if section == "ports" and len(words) == 2 and words[1] in ("I", "O", "B"):
                continue
            raise reader.fail(number, f"cannot parse {line.strip()!r}")
        elif keyword in ("*CONN", "*CAP", "*RES") and len(words) == 1:
            section = keyword
        elif keyword == "*END" and len(words) == 1:
            found = sum(net["caps"])
            allowed = _half_place(net["token"]) + sum(net["places"])
            if abs(found - net["total"]) > allowed:
                raise reader.fail(net["line"], f"net {net['name']} totals {net['token']} but its *CAP entries "
                                               f"sum to {found:g}")
            # the load is the sum of the entries, which is what OpenSTA reads; the total only checks it
            caps[net["name"]] = found * cap_scale
            net["found"].total = found * cap_scale
            nets[net["name"]] = net["found"]
            net = None
            section = None
        elif section == "*CONN" and keyword in ("*P", "*I") and len(words) == 3 and words[2] in ("I", "O", "B"):
            instance, _, pin = words[1].rpartition(":") if keyword == "*I" else ("", "", words[1])
            if keyword == "*I" and not instance:
                raise reader.fail(number, f"*I {words[1]} is not INSTANCE:PIN")
            net["found"].pins.append((instance, pin, words[2]))
        elif section == "*CAP" and len(words) == 3 and INDEX.match(words[0]):
            value = reader.value(words[2], number, "capacitance")
            if value < 0:
                raise reader.fail(number, f"capacitance {words[2]} is negative")
            net["caps"].append(value)
            net["places"].append(_half_place(words[2]))
            net["found"].cap_nodes.append(words[1])
        elif section == "*RES" and len(words) == 4 and INDEX.match(words[0]):
            ohms = reader.value(words[3], number, "resistance")
            if ohms < 0:
                raise reader.fail(number, f"resistance {words[3]} is negative")
            net["found"].resistors.append((words[1], words[2], ohms))
        else:
            raise reader.fail(number, f"cannot parse {line.strip()!r}")

    if net is not None:
        raise reader.fail(len(lines), f"*D_NET {net['name']} has no *END")
    if not caps:
        raise reader.fail(len(lines), "the file holds no *D_NET")
    return nets
