"""What a cell's characterisation was made from, kept with the cell in the model file."""

import hashlib
from pathlib import Path

from . import kit
from .cache import deck_key
from .netlist import extracted_netlist, repository

CODE = ("nudge/*.py", "decks/*.sp", "decks/*.toml", "requirements.lock")

# the parts of a record, as a message names them when they differ
PARTS = {"code": "code, deck templates or locked packages", "kit": "kit models, Liberty or LEF",
         "netlist": "netlist", "ngspice": "ngspice version", "cap": "--cap",
         "held_out": "--held-out",
         "edge": "input edge (--edge)", "seed": "held-out seed (--seed)"}


def _sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _digest(named: list[tuple[str, str]]) -> str:
    return hashlib.sha256("".join(f"{name} {value}\n" for name, value in sorted(named)).encode()).hexdigest()


def code_digest() -> str:
    root = repository()
    files = sorted(path for pattern in CODE for path in root.glob(pattern))
    return _digest([(str(path.relative_to(root)), _sha256(path)) for path in files])


def kit_digest(corner: str) -> str:
    # the model files through the deck cache's own key, which follows every include by content; the
    # ngspice version stands apart in the record, so that a message names the part that changed
    models = deck_key(kit.model_section(corner), Path("/"), "")
    return _digest([("models", models), ("liberty", _sha256(kit.liberty_path(corner))),
                    ("lef", _sha256(kit.lef_path()))])


class Inputs:
    """The record of every cell of one run, with the shared parts hashed once."""

    def __init__(self, corner: str, cap: int, held_out: int, version: str, edge: str, seed: int | None = None,
                 netlist_of=extracted_netlist):
        self.netlist_of = netlist_of
        self.shared = {"code": code_digest(), "kit": kit_digest(corner), "ngspice": version,
                       "cap": cap, "held_out": held_out, "edge": edge}
        # the fixed seed is left out, so that records of earlier runs still match it
        if seed is not None:
            self.shared["seed"] = seed

    def record(self, cell: str) -> dict:
        return {**self.shared, "netlist": _sha256(self.netlist_of(cell))}


def differences(kept: dict, fresh: dict) -> list[str]:
    return [text for part, text in PARTS.items() if kept.get(part) != fresh.get(part)]
