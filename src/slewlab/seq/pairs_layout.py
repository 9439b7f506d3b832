"""Distances in a layout between the drains of the storage-node pairs that must be apart
(cells/<cell>/<cell>.place.toml), found through the nets' labels:

a net's drain contacts are the licons on diffusion under its li1 (traced from its label
through li1, met1 and met2); a pair's distance is the smallest edge-to-edge distance
between a contact of one net and a contact of the other; the best the cell's width allows is the distance between the
two contacts on diffusion farthest apart in the whole cell.
"""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

from .. import paths, tech
from .faults import _overlaps, _read, net_li


def apart_pairs(cell: str) -> list[tuple[str, str]]:
    p = paths.CELLS / cell / f"{cell}.place.toml"
    return [tuple(x) for x in tomllib.loads(p.read_text()).get("apart", [])] if p.exists() else []


def _boxes(polys, layer):
    return [p for p in polys if (p.layer, p.datatype) == layer]


def diff_contacts(c) -> list:
    diffs = _boxes(c.polygons, tech.DIFF)
    return [k for k in _boxes(c.polygons, tech.LICON) if any(_overlaps(k, d) for d in diffs)]


def net_contacts(c, net: str) -> list:
    """The net's licons on diffusion: under any li1 of the net (traced from its label)."""
    li = net_li(c, net)
    return [k for k in diff_contacts(c) if any(_overlaps(k, s) for s in li)]


def gap(a, b) -> float:
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    dx = max(0.0, bx0 - ax1, ax0 - bx1)
    dy = max(0.0, by0 - ay1, ay0 - by1)
    return math.hypot(dx, dy)


def distances(gds: Path, cell: str, pairs: list[tuple[str, str]] | None = None) -> tuple[dict, float]:
    """({(a, b): um}, best um)."""
    _, c = _read(gds, cell)
    pairs = pairs if pairs is not None else apart_pairs(cell)
    out = {}
    for a, b in pairs:
        ka, kb = net_contacts(c, a), net_contacts(c, b)
        if not ka or not kb:
            raise ValueError(f"{cell}: {a if not ka else b} has no drain contact")
        out[(a, b)] = round(min(gap(x, y) for x in ka for y in kb), 3)
    allk = diff_contacts(c)
    best = round(max(gap(x, y) for x in allk for y in allk), 3) if len(allk) > 1 else 0.0
    return out, best


def _row_contacts(c, net: str, row: str) -> list:
    """net's drain contacts on n+ (row 'n') or p+ (row 'p') diffusion."""
    implant = _boxes(c.polygons, tech.NSDM if row == "n" else tech.PSDM)
    return [k for k in net_contacts(c, net) if any(_overlaps(k, s) for s in implant)]


def sensitive_distances(gds: Path, cell: str, rows=None) -> tuple[dict, float]:
    """({(a, b): um}, best um) over the diffusions of each pair that one strike can upset
    together (generator/apart.py: same-level nodes n with n and p with p, opposite-level
    nodes n with p): the distance the placement keeps apart."""
    from ..generator import apart
    _, c = _read(gds, cell)
    out: dict = {}
    for (a, ra), (b, rb) in (apart.sensitive(cell) if rows is None else rows):
        ka, kb = _row_contacts(c, a, ra), _row_contacts(c, b, rb)
        if not ka or not kb:
            raise ValueError(f"{cell}: {a if not ka else b} has no {ra if not ka else rb} drain contact")
        d = round(min(gap(x, y) for x in ka for y in kb), 3)
        out[(a, b)] = min(out.get((a, b), d), d)
    allk = diff_contacts(c)
    best = round(max(gap(x, y) for x in allk for y in allk), 3) if len(allk) > 1 else 0.0
    return out, best
