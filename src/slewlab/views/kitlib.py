"""The kit's own Liberty files (sky130_fd_sc_hd__<corner>.lib), read at run time as the
reference of the kit comparison: what the kit publishes for its cell at a slew and load,
next to what our bench measures on the same kit cell. Only the groups of the cells asked
for are parsed (the files are 13 MB each)."""

from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from ..verify.tools import pdk_path
from . import liberty as lb

KIT = "sky130_fd_sc_hd"


def lib_file(corner: str) -> Path:
    """The kit's Liberty file of `corner` (ToolError if the kit has none)."""
    return pdk_path("libs.ref", KIT, "lib", f"{KIT}__{corner}.lib")


@lru_cache(maxsize=None)
def _text(corner: str) -> str:
    return lib_file(corner).read_text()


def cell_group(corner: str, cell: str) -> lb.Group:
    """The parsed ``cell`` group of the kit's Liberty at `corner`."""
    text = _text(corner)
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ValueError(f"{lib_file(corner).name} has no cell {cell}")
    depth, i = 0, text.index("{", start)
    while True:
        ch = text[i]
        depth += (ch == "{") - (ch == "}")
        i += 1
        if depth == 0:
            break
    return lb.parse(f'library ("{KIT}") {{\n{text[start:i]}\n}}\n').one("cell", cell)


def arc_value(corner: str, cell: str, pin: str, kind_prefix: str, slew_ns: float,
              load_pf: float) -> float:
    """Mean of the rise and fall tables (``cell`` or ``transition``) of arc pin -> output."""
    g = cell_group(corner, cell)
    out = next(p for p in g.find("pin") if p.attrs.get("direction") == "output")
    t = next(t for t in out.find("timing") if t.attrs.get("related_pin") == pin)
    kinds = ("cell_rise", "cell_fall") if kind_prefix == "cell" else ("rise_transition", "fall_transition")
    return sum(lb.lookup(lb.table(t.one(k)), slew_ns, load_pf) for k in kinds) / 2
