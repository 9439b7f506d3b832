"""Library views made from the cell sources and layouts, for a user's flow:

* ``views/slewlab.v``: every cell's Verilog model (functional, no specify blocks), one
  file; Yosys and Icarus read it (tests/test_views.py).
* ``views/slewlab.spice``: every hand schematic as one library netlist, for LVS of blocks.
* ``build/slewlab.gds``: every generated cell layout in one GDS library (never committed).

Each cell's files are taken whole and in name order, so the text follows the sources; a
module or subckt defined twice, or a cell whose file does not define the cell, is an error.
``slewlab views`` builds these and the LEF and Liberty views in one command.
"""

from __future__ import annotations

import re
from pathlib import Path

import gdstk

from .. import paths

VIEWS = paths.ROOT / "views"
VERILOG = VIEWS / "slewlab.v"
SPICE = VIEWS / "slewlab.spice"
LIB = "slewlab"


def gds_path(build: Path = paths.BUILD) -> Path:
    return Path(build) / f"{LIB}.gds"


class ViewError(ValueError):
    """A cell source that cannot go into a library view."""


_VMOD = re.compile(r"^\s*(?:module|primitive|macromodule)\s+([A-Za-z_][\w$]*)", re.M)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.M | re.I)


def _strip_v_comments(text: str) -> str:
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def _strip_spice_comments(text: str) -> str:
    return "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("*"))


def _join(kind: str, names: list[str], ext: str, defined_in, header: list[str]) -> str:
    """Cell source files ``cells/<n>/<n>.<ext>`` joined, each definition once."""
    owner: dict[str, str] = {}
    parts = ["\n".join(header)]
    for n in names:
        src = paths.CELLS / n / f"{n}.{ext}"
        text = src.read_text()
        defs = defined_in(text)
        if n not in defs:
            raise ViewError(f"cells/{n}/{n}.{ext} does not define {kind} {n}")
        for d in defs:
            if d in owner:
                raise ViewError(f"{kind} {d} defined twice: cells/{owner[d]}/{owner[d]}.{ext} "
                                f"and cells/{n}/{n}.{ext}")
            owner[d] = n
        parts.append(text.strip())
    return "\n\n".join(parts) + "\n"


def verilog_text(names: list[str] | None = None) -> str:
    names = names or paths.cell_names()
    head = ["// slewlab: functional Verilog models of every cell (no specify blocks, no power pins).",
            "// Generated from cells/*/*.v by `slewlab views`; do not edit."]
    text = _join("module", names, "v", lambda t: _VMOD.findall(_strip_v_comments(t)), head)
    if re.search(r"^\s*specify\b", _strip_v_comments(text), re.M):
        raise ViewError("a cell model has a specify block; the library models are functional only")
    return text


def spice_text(names: list[str] | None = None) -> str:
    names = names or paths.cell_names()
    head = ["* slewlab: the hand schematics of every cell as one library netlist (for LVS).",
            "* Generated from cells/*/*.spice by `slewlab views`; do not edit.",
            "* Devices: sky130_fd_pr (include the kit's models or its netgen setup)."]
    return _join("subckt", names, "spice", lambda t: _SUBCKT.findall(_strip_spice_comments(t)), head)


def _shape_key(cell: gdstk.Cell) -> tuple:
    polys = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist())))
                   for p in cell.polygons)
    labels = sorted((lb.text, lb.layer, lb.texttype, tuple(lb.origin)) for lb in cell.labels)
    refs = sorted((r.cell_name if isinstance(r.cell, str) else r.cell.name, tuple(r.origin),
                   r.rotation, r.x_reflection) for r in cell.references)
    return polys, labels, refs


def library_gds(names: list[str] | None = None, build: Path = paths.BUILD,
                out: Path | None = None) -> Path:
    """Every cell's built GDS in one library: build/slewlab.gds."""
    names = names or paths.cell_names()
    lib = None
    seen: dict[str, tuple[str, tuple]] = {}
    for n in names:
        src = Path(build) / "cells" / n / f"{n}.gds"
        if not src.exists():
            raise ViewError(f"{src} is missing: run `slewlab build` first")
        part = gdstk.read_gds(str(src))
        if lib is None:
            lib = gdstk.Library(LIB, unit=part.unit, precision=part.precision)
        elif (part.unit, part.precision) != (lib.unit, lib.precision):
            raise ViewError(f"{src}: unit/precision {part.unit}/{part.precision} differ from "
                            f"the library's {lib.unit}/{lib.precision}")
        if n not in {c.name for c in part.cells}:
            raise ViewError(f"{src} has no cell {n}")
        for c in part.cells:
            key = _shape_key(c)
            if c.name in seen:
                if seen[c.name][1] != key:
                    raise ViewError(f"GDS cell {c.name} differs between {seen[c.name][0]} and {src.name}")
                continue
            seen[c.name] = (src.name, key)
            lib.add(c)
    out = Path(out or gds_path(build))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def write_text_views(outdir: Path | None = None, names: list[str] | None = None) -> list[Path]:
    """views/slewlab.v and views/slewlab.spice; both texts are made before either is written."""
    outdir = Path(outdir or VIEWS)
    outdir.mkdir(parents=True, exist_ok=True)
    files = [(outdir / VERILOG.name, verilog_text(names)), (outdir / SPICE.name, spice_text(names))]
    for p, text in files:
        p.write_text(text)
    return [p for p, _ in files]
