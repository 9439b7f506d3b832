"""Where a self-tapped cell's own taps lie (paths.SELF_TAPPED), measured on its generated
layout: the block flow lays the row's taps around them and the taps check counts them.

An assembled cell is flat, so its slewlab_tap sub-cells are found by their tap diffusion:
each cluster of the cell's tap-layer shapes (merged along x) must be as wide as the tap
cell's own, and gives the left edge of one tap sub-cell on the site grid."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import paths, tech
from .. import template as T
from ..generator.selftap import TAP, tap_columns
from ..verify.tools import ToolError

BODIES = ("VPB", "VNB")
VIEWS = paths.ROOT / "views"


@dataclass(frozen=True)
class SelfTapped:
    name: str
    width: int                 # nm, placement boundary
    taps: tuple[int, ...]      # nm, left edge of each own tap sub-cell, from the left edge


def _cell(gds: Path, name: str) -> gdstk.Cell:
    if not gds.is_file():
        raise ToolError(f"{gds} missing: build {name} first")
    cell = next((c for c in gdstk.read_gds(str(gds)).cells if c.name == name), None)
    if cell is None:
        raise ToolError(f"{gds}: no cell {name}")
    return cell.flatten()


def _width(cell: gdstk.Cell) -> int:
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == tech.PR_BOUNDARY]
    if len(boxes) != 1:
        raise ToolError(f"{cell.name}: not one placement boundary")
    (x0, _), (x1, _) = boxes[0]
    return round((x1 - x0) * 1000)


def measure(name: str, build: Path = paths.BUILD) -> SelfTapped:
    """The own taps of self-tapped cell `name` from build/cells/<name>/<name>.gds."""
    tap = _cell(build / "cells" / TAP / f"{TAP}.gds", TAP)
    ref = tap_columns(tap)
    tap_w = _width(tap)
    if len(ref) != 1 or ref[0][0] != tap_w - ref[0][1]:
        raise ToolError(f"{TAP}: tap diffusion is not one span centred in the cell")
    cell = _cell(build / "cells" / name / f"{name}.gds", name)
    taps = []
    for a, b in tap_columns(cell):
        off = a - ref[0][0]
        if b - a != ref[0][1] - ref[0][0] or off % T.SITE_W:
            raise ToolError(f"{name}: tap diffusion at x {a / 1000:.3f}-{b / 1000:.3f} um "
                            f"is not one {TAP} on the site grid")
        taps.append(off)
    if not taps:
        raise ToolError(f"{name} is self-tapped (paths.SELF_TAPPED) but holds no {TAP}")
    return SelfTapped(name, _width(cell), tuple(taps))


def built(build: Path = paths.BUILD) -> dict[str, SelfTapped]:
    """Every self-tapped cell the library builds, measured."""
    return {n: measure(n, build) for n in paths.SELF_TAPPED if n in paths.cell_names()}


def flow_value(cells: dict[str, SelfTapped]) -> str:
    """SLEWLAB_SELF_TAPPED for tapcell.tcl: a Tcl dict, master -> {own taps' left x, um}."""
    return " ".join(f"{c.name} {{{' '.join(f'{x / 1000:.3f}' for x in c.taps)}}}"
                    for c in cells.values())


def _lef_pins(lef: str, name: str) -> list[str]:
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", lef, re.M | re.S)
    if not m:
        raise ToolError(f"no MACRO {name} in the LEF")
    return re.findall(r"^\s*PIN (\S+)", m.group(1), re.M)


def body_pins(name: str, cells: Path = paths.CELLS, views: Path = VIEWS) -> list[str]:
    """Where self-tapped cell `name` still has a VPB/VNB pin (its contract: signals,
    VPWR and VGND only): its schematic, its Verilog model, the LEF."""
    spice = (cells / name / f"{name}.spice").read_text()
    m = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)$", spice, re.M | re.I)
    if not m:
        raise ToolError(f"{name}.spice: no .subckt {name}")
    model = re.sub(r"//.*", "", (cells / name / f"{name}.v").read_text())
    where = {f"{name}.spice": m.group(1).split(),
             f"{name}.v": re.findall(r"\w+", model),
             "slewlab.lef": _lef_pins((views / "slewlab.lef").read_text(), name)}
    return [f"{name} has {b} in {f}" for f, pins in where.items() for b in BODIES if b in pins]
