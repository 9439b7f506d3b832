"""The template check of a trainee's cell, before any DRC: one line per fault, each saying
what the slewlab_tall template wants (every number from template.py / tech.py).

A cell that does not fit the template gives misleading DRC errors once it is placed (a
2.72 um cell puts the tap's nwell above it, an off-grid width shifts the next cell off the
site grid): these faults are named here, in the template's own terms."""
from __future__ import annotations

import gdstk

from .. import tech
from .. import template as T

NM = 1e-3
EPS = 1e-4   # um: below the 1 nm grid

_NAMES = {tech.NWELL: "nwell", tech.PWELL: "pwell", tech.DIFF: "diff", tech.TAP: "tap",
          tech.POLY: "poly", tech.LICON: "licon", tech.LI: "li1", tech.MCON: "mcon",
          tech.MET1: "met1", tech.NSDM: "nsdm", tech.PSDM: "psdm", tech.HVTP: "hvtp",
          tech.NPC: "npc", tech.LVTN: "lvtn", tech.AREAID_SC: "areaid.sc",
          tech.PR_BOUNDARY: "prBoundary", tech.OUTLINE: "outline", tech.NWELL_PIN: "nwell pin",
          tech.PWELL_PIN: "pwell pin", tech.LI_PIN: "li1 pin", tech.MET1_PIN: "met1 pin"}


def layer_name(ld: tuple[int, int]) -> str:
    return f"{_NAMES[ld]} {ld[0]}/{ld[1]}" if ld in _NAMES else f"layer {ld[0]}/{ld[1]}"


def _um(v_nm: float) -> str:
    return f"{v_nm * NM:g}"


def _rect(x0, y0, x1, y1) -> gdstk.Polygon:
    return gdstk.rectangle((x0, y0), (x1, y1))


def _area(polys) -> float:
    return sum(p.area() for p in polys)


def _bbox(polys) -> str:
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return f"({min(xs):.3f}, {min(ys):.3f})-({max(xs):.3f}, {max(ys):.3f})"


def size_faults(box) -> list[str]:
    """Origin, height and width on the site grid."""
    x0, y0, x1, y1 = box
    w, h = round((x1 - x0) / NM), round((y1 - y0) / NM)
    out = []
    if abs(x0) > EPS or abs(y0) > EPS:
        out.append(f"boundary starts at ({x0:.3f}, {y0:.3f}); the template puts the cell's origin "
                   "at the boundary's lower-left corner (0, 0)")
    if h != T.HEIGHT:
        out.append(f"boundary height {_um(h)} um; the template wants {_um(T.HEIGHT)} um "
                   f"({T.N_TRACKS} met1 tracks of {_um(T.TRACK_PITCH)})")
    if w <= 0 or w % T.SITE_W:
        k = max(1, round(w / T.SITE_W))
        out.append(f"boundary width {_um(w)} um is not a multiple of the {_um(T.SITE_W)} um site "
                   f"{T.SITE} (nearest: {_um(k * T.SITE_W)} um = {k} sites)")
    return out


def _layer_polys(cell: gdstk.Cell) -> dict[tuple[int, int], list[gdstk.Polygon]]:
    out: dict[tuple[int, int], list[gdstk.Polygon]] = {}
    for p in cell.polygons:
        out.setdefault((p.layer, p.datatype), []).append(p)
    for path in cell.paths:
        for p in path.to_polygons():
            out.setdefault((p.layer, p.datatype), []).append(p)
    return out


def rail_faults(cell: gdstk.Cell, box) -> list[str]:
    """met1 rails over the whole width, centred on the lower (VGND) and upper (VPWR) edge."""
    x0, y0, x1, y1 = box
    met1 = _layer_polys(cell).get(tech.MET1, [])
    hw = T.RAIL_MET1_HALF * NM
    out = []
    for name, yc in (("VGND", y0), ("VPWR", y0 + T.HEIGHT * NM)):
        band = _rect(x0, yc - hw, x1, yc + hw)
        gap = gdstk.boolean(band, met1, "not")
        if _area(gap) > EPS * EPS:
            out.append(f"{name} rail: met1 must cover x {x0:.3f}..{x1:.3f}, y {yc - hw:.3f}..{yc + hw:.3f} "
                       f"({_um(2 * T.RAIL_MET1_HALF)} um wide, centred on the "
                       f"{'lower' if name == 'VGND' else 'upper'} template edge); uncovered: {_bbox(gap)}")
    return out


def outside_faults(cell: gdstk.Cell, box) -> list[str]:
    """Every shape inside the boundary, except wells/implants (up to the overhang on
    every side) and rail layers (inside the rail bands)."""
    x0, y0, x1, y1 = box
    inside = _rect(x0, y0, x1, y1)
    ov = T.WELL_OVERHANG * NM
    wells = _rect(x0 - ov, y0 - ov, x1 + ov, y1 + ov)
    hw = T.RAIL_MET1_HALF * NM
    # the boundary's own edges (a wrong height is its own fault, not one per layer)
    rails = [inside, _rect(x0, y0 - hw, x1, y0 + hw), _rect(x0, y1 - hw, x1, y1 + hw)]
    # one line per rule broken: the layers that break it and where
    stray: dict[str, list[tuple[str, list]]] = {}
    for ld, polys in sorted(_layer_polys(cell).items()):
        if ld in tech.BOUNDARY_LAYERS:
            continue
        if ld in T.OVERHANG_LAYERS:
            allowed, rule = [wells], f"wells and implants may overhang it by {_um(T.WELL_OVERHANG)} um at most"
        elif ld in T.RAIL_LAYERS:
            allowed, rule = rails, (f"rail layers may leave it only within the rails "
                                    f"(+-{_um(T.RAIL_MET1_HALF)} um about the lower and upper edge)")
        else:
            allowed, rule = [inside], "these layers may not leave it at all"
        out_polys = gdstk.boolean(polys, allowed, "not")
        if _area(out_polys) > EPS * EPS:
            stray.setdefault(rule, []).append((layer_name(ld), out_polys))
    return [f"outside the placement boundary {_bbox([inside])}: "
            + ", ".join(f"{name} at {_bbox(ps)}" for name, ps in items) + f"; {rule}"
            for rule, items in stray.items()]


def faults(cell: gdstk.Cell, box, boundary_faults: list[str]) -> list[str]:
    """All template faults of a flat cell with placement boundary `box` (um)."""
    out = list(boundary_faults) + size_faults(box)
    out += rail_faults(cell, box)
    out += outside_faults(cell, box)
    return out
