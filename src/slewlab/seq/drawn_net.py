"""A net's li1 in a drawn layout, found from its label.

A generated cell names a storage net by one text on li1. In an assembled cell that li1 is
one sub-cell's pin (often a gate's), and the net's drains sit in other sub-cells, joined by
the assembly's met1 wires and met2 drops: the planted faults (faults.cut_node_gds) and the
pair distances (pairs_layout) must follow the net through mcon, met1, via1 and met2 to find
every li1 piece of it, and so every drain contact, not only those under the labelled piece.
"""
from __future__ import annotations

from .. import tech

WIRES = (tech.LI, tech.MET1, tech.MET2)
CUTS = {tech.MCON: (tech.LI, tech.MET1), tech.VIA1: (tech.MET1, tech.MET2)}


def _box(p) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _touch(a, b) -> bool:
    """Overlap or shared edge or corner (a drawn wire is many rectangles)."""
    e = 1e-9
    return a[0] <= b[2] + e and b[0] <= a[2] + e and a[1] <= b[3] + e and b[1] <= a[3] + e


def _overlap(a, b) -> bool:
    """A cut joins only what it lies on (positive area in common)."""
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _joins(la, a, lb, b) -> bool:
    if la == lb:
        return la in WIRES and _touch(a, b)
    if la in CUTS and lb in CUTS[la]:
        return _overlap(a, b)
    if lb in CUTS and la in CUTS[lb]:
        return _overlap(a, b)
    return False


def net_li(cell, net: str) -> list:
    """The li1 polygons of `net`: those under its label and every li1 joined to them through
    li1, mcon, met1, via1 and met2. Empty when no label of `net` lies on li1."""
    pts = [lb.origin for lb in cell.labels if lb.text == net]
    shapes = [(ld, p, _box(p)) for p in cell.polygons
              for ld in [(p.layer, p.datatype)] if ld in WIRES or ld in CUTS]
    seen = {i for i, (ld, p, _) in enumerate(shapes) if ld == tech.LI and any(p.contain(q) for q in pts)}
    todo = list(seen)
    while todo:
        i = todo.pop()
        la, _, a = shapes[i]
        for j, (lb, _, b) in enumerate(shapes):
            if j not in seen and _joins(la, a, lb, b):
                seen.add(j)
                todo.append(j)
    return [shapes[i][1] for i in sorted(seen) if shapes[i][0] == tech.LI]
