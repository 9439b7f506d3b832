"""Draw a built cell beside the kit's cell of the same function, to look at it as a layout
engineer would (PNG, never committed):

    slewlab render slewlab_nand2_1 [--kit sky130_fd_sc_hd__nand2_1 | --kit none] OUT.png

Our GDS comes from build/cells/<cell>/; the kit cell is read at run time from the kit's GDS
under PDK_ROOT and copied only into a temporary file. Both are drawn at one scale, bottoms
aligned, with their width x height written under each.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

import gdstk

from .. import paths
from . import compare
from .template_png import render

GAP_UM = 1.5        # between the two cells
MARGIN_UM = 0.8     # around the pair
LABEL_Y_UM = -0.7   # size labels under the cells


class RenderError(Exception):
    """A cell or kit cell that cannot be drawn: one line for the user."""


def _top(lib: gdstk.Library, name: str) -> gdstk.Cell:
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise RenderError(f"{name}: no such cell in its GDS")
    return cells[name]


def _size(cell: gdstk.Cell) -> tuple[float, float]:
    """Width and height of the placement boundary (ours 235/4, the kit's 236/0), else the
    bounding box."""
    for layer, dt in ((235, 4), compare.KIT_BOUNDARY):
        polys = [p for p in cell.get_polygons(layer=layer, datatype=dt)]
        if polys:
            (x0, y0), (x1, y1) = gdstk.Cell("b").add(*polys).bounding_box()
            return x1 - x0, y1 - y0
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def pair_gds(cell: str, kit: str | None, out: Path) -> tuple[list[float], list[dict]]:
    """Write a GDS with our cell at the origin and the kit cell to its right; return the
    drawing box (um) and the size labels."""
    ours_path = paths.BUILD / "cells" / cell / f"{cell}.gds"
    if not ours_path.exists():
        raise RenderError(f"{cell}: not built ({ours_path} missing): run `slewlab build {cell}`")
    ours = gdstk.read_gds(str(ours_path))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(f"{cell}_beside_kit")
    for c in ours.cells:
        lib.add(c)
    mine = _top(ours, cell)
    w0, h0 = _size(mine)
    top.add(gdstk.Reference(mine, (0, 0)))
    labels = [{"p1": [0, LABEL_Y_UM], "p2": [w0, LABEL_Y_UM],
               "text": f"{cell} {w0:.2f} x {h0:.2f}"}]
    right, height = w0, h0
    if kit:
        kitlib = gdstk.read_gds(str(compare.kit_gds()))
        kc = _top(kitlib, kit)
        for c in [kc] + kc.dependencies(True):
            if c.name not in {x.name for x in lib.cells}:
                lib.add(c)
        w1, h1 = _size(kc)
        x = w0 + GAP_UM
        top.add(gdstk.Reference(kc, (x, 0)))
        labels.append({"p1": [x, LABEL_Y_UM], "p2": [x + w1, LABEL_Y_UM],
                       "text": f"{kit.split('__')[-1]} (kit) {w1:.2f} x {h1:.2f}"})
        right, height = x + w1, max(h0, h1)
    lib.add(top)
    lib.write_gds(str(out))
    box = [-MARGIN_UM, LABEL_Y_UM - MARGIN_UM, right + MARGIN_UM, height + MARGIN_UM]
    return box, labels


def main(cell: str, out: Path, kit: str | None = "") -> Path:
    """kit '' picks the kit cell of the same function and nearest drive; None draws ours alone."""
    if kit == "":
        try:
            kit = compare.kit_match(cell)
        except ValueError:
            kit = None
    with tempfile.TemporaryDirectory(prefix="slewlab_render_") as tmp:
        gds = Path(tmp) / "pair.gds"
        box, labels = pair_gds(cell, kit, gds)
        width = int(min(2400, max(900, 160 * (box[2] - box[0]))))
        return render(gds, out, box, labels, width)
