"""What a sequential cell is, from cells/<cell>/<cell>.seq.toml, and its schematic text.

The toml names the clock pin, whether the cell is a latch (transparent while clock ==
active) or a flip-flop (captures on the clock's edge to active), the data and output pins
and the storage nodes (node -> "D" or "!D": the held value or its complement). Hierarchical
cells list their sub-cells; their schematics are read from cells/ (or a stand-in kept in
the cell's folder while the sub-cell lives on another branch).
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths
from .. import ports as port_order

KINDS = ("latch", "ff")


class SpecError(ValueError):
    """A missing or unusable seq.toml (one line)."""


@dataclass
class SeqSpec:
    name: str
    kind: str                 # "latch" or "ff"
    clock: str
    active: int               # latch: transparent level; ff: level after the capturing edge
    data: str
    output: str
    storage: dict[str, str]   # node -> "D" / "!D"
    subcells: list[str] = field(default_factory=list)
    folder: Path = paths.CELLS
    master: list[str] = field(default_factory=list)   # flip-flop: the master latch's nodes
    settle_ns: float = 0.6    # window after an input edge for the output to settle (no load)

    def held(self, clock: int, d: int, q: int) -> dict[str, int]:
        """Level of every storage node in the static state (clock level, D, Q): a latch
        (or a flip-flop's master) that is open follows D, a closed one holds Q."""
        out = {}
        for n, pol in self.storage.items():
            if self.kind == "latch":
                v = d if clock == self.active else q
            else:
                v = (d if clock != self.active else q) if n in self.master else q
            out[n] = v if pol == "D" else 1 - v
        return out

    @property
    def schematic(self) -> Path:
        return self.folder / self.name / f"{self.name}.spice"


def toml_path(name: str, folder: Path = paths.CELLS) -> Path:
    return Path(folder) / name / f"{name}.seq.toml"


def seq_cells(folder: Path = paths.CELLS) -> list[str]:
    return sorted(p.parent.name for p in Path(folder).glob("*/*.seq.toml")
                  if p.name == f"{p.parent.name}.seq.toml")


def _need(d: dict, key: str, where: str, kind=str):
    if key not in d or not isinstance(d[key], kind):
        raise SpecError(f"{where}: {key} missing or not {kind.__name__}")
    return d[key]


def load(name: str, folder: Path = paths.CELLS) -> SeqSpec:
    p = toml_path(name, folder)
    try:
        d = tomllib.loads(p.read_text())
    except OSError:
        raise SpecError(f"{p}: no such file (not a sequential cell?)") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{p}: {e}") from None
    where = f"{name}.seq.toml"
    kind = _need(d, "kind", where)
    if kind not in KINDS:
        raise SpecError(f"{where}: kind must be one of {KINDS}, not {kind}")
    storage = _need(d, "storage", where, dict)
    bad = {k: v for k, v in storage.items() if v not in ("D", "!D")}
    if not storage or bad:
        raise SpecError(f"{where}: storage must map nodes to \"D\" or \"!D\" ({bad or 'empty'})")
    active = _need(d, "active", where, int)
    if active not in (0, 1):
        raise SpecError(f"{where}: active must be 0 or 1")
    master = list(d.get("master", []))
    if kind == "ff" and (not master or set(master) - set(storage)):
        raise SpecError(f"{where}: a flip-flop names its master latch's storage nodes (master = [...])")
    settle = d.get("settle_ns", SeqSpec.settle_ns)
    if not isinstance(settle, (int, float)) or isinstance(settle, bool) or not 0 < settle <= 10:
        raise SpecError(f"{where}: settle_ns must be a number of ns in (0, 10]")
    return SeqSpec(name, kind, _need(d, "clock", where), active, _need(d, "data", where),
                   _need(d, "output", where), dict(storage), list(d.get("subcells", [])), Path(folder),
                   master, float(settle))


def ports(text: str, cell: str) -> list[str]:
    found = port_order.subckt_ports(text, cell)
    if found is None:
        raise SpecError(f"no .subckt {cell}")
    return found


def subcell_source(sub: str, owner: SeqSpec) -> Path:
    """The sub-cell's schematic in cells/, else a stand-in in the owner's folder."""
    own = owner.folder / sub / f"{sub}.spice"
    if own.is_file():
        return own
    for p in sorted((owner.folder / owner.name).glob("*_standin.spice")):
        if re.search(r"^\s*\.subckt\s+" + re.escape(sub) + r"\b", p.read_text(), re.I | re.M):
            return p
    raise SpecError(f"{owner.name}: sub-cell {sub} has no schematic (cells/{sub}/{sub}.spice)")


def schematic_text(spec: SeqSpec) -> tuple[str, list[Path]]:
    """The cell's schematic and its sub-cells' (one text to include), and the files used."""
    files = [spec.schematic] + [subcell_source(s, spec) for s in spec.subcells]
    try:
        return "".join(f.read_text() for f in files), files
    except OSError as e:
        raise SpecError(f"{spec.name}: cannot read {e.filename}") from None
