"""Grader cases made at test time from the built reference cells (never committed GDS, so
they follow the cells when the layouts are redesigned). Every edit is derived from the
cell itself: its boundary, its own shapes' edges and the template's numbers.

    python tests/cases/grader/make_cases.py OUT_DIR          # write every case, list them
    python tests/cases/grader/make_cases.py --grade OUT_DIR  # and grade each: expected vs measured

Each Case names the lab, the file to grade, the exit code and what the verdict must say.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from slewlab import paths, tech
from slewlab import template as T

NM = 1e-3
LAB1, LAB2 = "lab1_inverter", "lab2_nand_nor"


@dataclass
class Case:
    name: str
    lab: str
    what: str                      # the fault, as the issue states it
    exit: int                      # expected exit code of `slewlab grade`
    expect: dict[str, bool] = field(default_factory=dict)    # check -> passed
    says: list[str] = field(default_factory=list)            # text the verdict must contain
    args: list[str] = field(default_factory=list)            # extra CLI arguments
    level: str = "cli"    # how CI checks it: cli (a full grade) or, cheaper, the step that
                          # decides it: template, abutment (Magic + KLayout) or resolve
    verdict_check: object = None   # f(verdict JSON) -> bool, a measured fact of the case
    path: Path | None = None


def _ref(name: str) -> gdstk.Library:
    p = paths.BUILD / "cells" / name / f"{name}.gds"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `make cells` first")
    return gdstk.read_gds(str(p))


def _cell(lib: gdstk.Library, name: str) -> gdstk.Cell:
    return next(c for c in lib.cells if c.name == name)


def _write(lib: gdstk.Library, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def boundary(cell: gdstk.Cell) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = next(p for p in cell.polygons
                              if (p.layer, p.datatype) == tech.PR_BOUNDARY).bounding_box()
    return x0, y0, x1, y1


def _set_boundary(cell: gdstk.Cell, box, layers=(tech.PR_BOUNDARY, tech.AREAID_SC)) -> None:
    cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) in tech.BOUNDARY_LAYERS])
    for ld in layers:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=ld[0], datatype=ld[1]))


# ---------------------------------------------------------------- template faults


def shrunk_boundary(out: Path) -> Path:
    """The boundary cut to half the height, the geometry left as it was (sticking out)."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    x0, y0, x1, y1 = boundary(c)
    _set_boundary(c, (x0, y0, x1, y0 + (y1 - y0) / 2))
    return _write(lib, out / "shrunk_boundary.gds")


def half_height(out: Path) -> Path:
    """The whole cell drawn at half the template's height (the kit's 2.72 um)."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    for p in c.polygons:
        p.scale(1, 0.5)
    for lb in c.labels:
        lb.origin = (lb.origin[0], lb.origin[1] * 0.5)
    return _write(lib, out / "half_height.gds")


def _grow_right(c: gdstk.Cell, edge: float, dx: float) -> None:
    """Move every vertex at or right of `edge` by dx (rectangles that reach the right side)."""
    for p in list(c.polygons):
        pts = p.points.copy()
        pts[pts[:, 0] >= edge - 1e-6, 0] += dx
        c.remove(p)
        c.add(gdstk.Polygon(pts, layer=p.layer, datatype=p.datatype))


def offgrid_width(out: Path) -> Path:
    """The cell widened by half a site: boundary, rails, wells and implants all follow."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    _grow_right(c, boundary(c)[2], T.SITE_W / 2 * NM)
    return _write(lib, out / "offgrid_width.gds")


# ---------------------------------------------------------------- clean alone, not abutted


def _free_spots(c: gdstk.Cell, x0: float, x1: float, ys: list[float], h: float) -> list[float]:
    """The ys where a poly bar x0..x1, y..y+h keeps clear of the cell's own shapes by more
    than the rules that apply: poly.2 (0.21) to poly, poly.4 (0.075) to diff and tap,
    licon.11 (0.055) to licon."""
    slack = 0.04   # um beyond each rule
    margins = {tech.POLY: tech.POLY_S * NM + slack, tech.DIFF: tech.POLY_DIFF_S * NM + slack,
               tech.TAP: tech.POLY_DIFF_S * NM + slack, tech.LICON: tech.LICON_GATE_S * NM + slack}
    shapes = {ld: [p for p in c.polygons if (p.layer, p.datatype) == ld] for ld in margins}
    return [y for y in ys if not any(
        shapes[ld] and gdstk.boolean(gdstk.rectangle((x0 - m, y - m), (x1 + m, y + h + m)), shapes[ld], "and")
        for ld, m in margins.items())]


def _free_poly_spot(c: gdstk.Cell, x0: float, x1: float, ys: list[float], h: float) -> float:
    free = _free_spots(c, x0, x1, ys, h)
    if not free:
        raise ValueError(f"{c.name}: no free spot for a poly bar at x {x0:.3f}..{x1:.3f}")
    return free[0]


BAR = 0.2   # um, length of the added poly bar


def _poly_bar(c: gdstk.Cell, x0: float, x1: float, y0: float, y1: float) -> None:
    c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=tech.POLY[0], datatype=tech.POLY[1]))


def edge_poly_right(out: Path) -> Path:
    """A poly bar inside the cell, 30 nm from its right edge: alone (next to a tap, which has
    no poly) it is clean; next to the cell's mirror image two such bars face each other
    60 nm apart (poly.2 wants 0.21). A copy puts the bar next to the clean left edge."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    x0, y0, x1, y1 = boundary(c)
    bx0, bx1 = x1 - 0.03 - tech.POLY_W * NM, x1 - 0.03
    ys = [y0 + 0.5 + 0.01 * k for k in range(int((y1 - y0 - 1.0) / 0.01))]
    y = _free_poly_spot(c, bx0, bx1, ys, BAR)
    _poly_bar(c, bx0, bx1, y, y + BAR)
    return _write(lib, out / "edge_poly_right.gds")


def edge_poly_sides(out: Path) -> Path:
    """Poly bars 30 nm inside both side edges at one height: a copy puts the right bar of one
    cell 60 nm from the left bar of the next; the mirror image does it on both joints."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    x0, y0, x1, y1 = boundary(c)
    w = tech.POLY_W * NM
    ys = [y0 + 0.5 + 0.01 * k for k in range(int((y1 - y0 - 1.0) / 0.01))]
    left = set(_free_spots(c, x0 + 0.03, x0 + 0.03 + w, ys, BAR))
    y = next(y for y in _free_spots(c, x1 - 0.03 - w, x1 - 0.03, ys, BAR) if y in left)
    _poly_bar(c, x0 + 0.03, x0 + 0.03 + w, y, y + BAR)
    _poly_bar(c, x1 - 0.03 - w, x1 - 0.03, y, y + BAR)
    return _write(lib, out / "edge_poly_sides.gds")


def edge_poly_top(out: Path) -> Path:
    """A poly bar 30 nm under the top edge: clean in its own row, 60 nm from its twin in the
    flipped row above."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    x0, y0, x1, y1 = boundary(c)
    by0, by1 = y1 - 0.03 - tech.POLY_W * NM, y1 - 0.03
    side = tech.POLY_S * NM   # from the side edges: the bar and its mirror twin stay 2 x that apart
    xs = [x0 + side + 0.01 * k for k in range(int((x1 - x0 - 2 * side - BAR) / 0.01))]
    for x in xs:
        try:
            _free_poly_spot(c, x, x + BAR, [by0], by1 - by0)
        except ValueError:
            continue
        _poly_bar(c, x, x + BAR, by0, by1)
        return _write(lib, out / "edge_poly_top.gds")
    raise ValueError("slewlab_inv_1: no free spot under the top edge for a poly bar")


# ---------------------------------------------------------------- boundary and hierarchy


def hierarchical(out: Path) -> Path:
    """The reference cell placed in a top cell of the trainee's own (no shapes of its own)."""
    lib = _ref("slewlab_inv_1")
    inner = _cell(lib, "slewlab_inv_1")
    inner.name = "my_inv_core"
    top = gdstk.Cell("my_inv")
    top.add(gdstk.Reference(inner))
    lib.add(top)
    return _write(lib, out / "hierarchical.gds")


def kit_outline(out: Path) -> Path:
    """The boundary only on the layer the kit's sky130_fd_sc_* GDS use (236/0)."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    _set_boundary(c, boundary(c), layers=(tech.OUTLINE,))
    return _write(lib, out / "kit_outline.gds")


def areaid_only(out: Path) -> Path:
    """The boundary only on areaid.sc 81/4 (Magic reads it as the cell boundary)."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    _set_boundary(c, boundary(c), layers=(tech.AREAID_SC,))
    return _write(lib, out / "areaid_only.gds")


# ---------------------------------------------------------------- LVS, names


def swapped_inputs(out: Path) -> Path:
    """NAND2 with its A and B labels exchanged."""
    lib = _ref("slewlab_nand2_1")
    for lb in _cell(lib, "slewlab_nand2_1").labels:
        if lb.text in ("A", "B"):
            lb.text = "B" if lb.text == "A" else "A"
    return _write(lib, out / "swapped_inputs.gds")


def scrambled_labels(out: Path) -> Path:
    """The reference NAND2 renamed, its labels in the reverse order (Magic numbers ports in
    label order; a trainee's tool writes them in any order)."""
    lib = _ref("slewlab_nand2_1")
    c = _cell(lib, "slewlab_nand2_1")
    c.name = "my_nand2"
    labels = list(c.labels)
    c.remove(*labels)
    c.add(*reversed(labels))
    return _write(lib, out / "scrambled_labels.gds")


def space_in_cell_name(out: Path) -> Path:
    lib = _ref("slewlab_inv_1")
    _cell(lib, "slewlab_inv_1").name = "my inv"
    return _write(lib, out / "space_in_cell_name.gds")


def _enclosed(q: gdstk.Polygon, region: list, ex: float, ey: float) -> bool:
    (a0, b0), (a1, b1) = q.bounding_box()
    grown = gdstk.rectangle((a0 - ex, b0 - ey), (a1 + ex, b1 + ey))
    return not gdstk.boolean(grown, region, "not")


def _groups(qs, li: list) -> set[int]:
    """The li1 shapes (by index) the contacts lie under: contacts of one li1 strip (an
    outer power column beside its source column) are one connection."""
    return {next((i for i, s in enumerate(li) if _enclosed(q, [s], 0, 0)), -1) for q in qs}


def _window(d: gdstk.Polygon, lic: list, w: float, e: float, e1: float,
            li: list) -> tuple[float, float, list]:
    """The y window [lo, lo + w] inside diffusion d that keeps a contact under each of the
    li1 strips its contacts connect to (licon.5a 0.04 all round, licon.5c 0.06 on one
    axis), nearest the gate line; the contacts it keeps."""
    (x0, y0), (x1, y1) = d.bounding_box()
    mine = [q for q in lic if gdstk.boolean(q, [d], "and")]
    cand = {y0, y1 - w}
    for q in mine:
        (_, b0), (_, b1) = q.bounding_box()
        cand |= {b0 - e1, b0 - e, b1 + e1 - w, b1 + e - w}
    gate_side = y1 if y1 <= T.GATE_Y * NM else y0
    for lo in sorted((c for c in cand if y0 - 1e-9 <= c <= y1 - w + 1e-9), key=lambda c: abs(c + w / 2 - gate_side)):
        win = [gdstk.rectangle((x0, lo), (x1, lo + w))]
        keep = [q for q in mine if _enclosed(q, win, e1, e) or _enclosed(q, win, e, e1)]
        if _groups(keep, li) == _groups(mine, li):
            return lo, lo + w, keep
    raise ValueError(f"cutting the diffusion at ({x0:.3f}, {y0:.3f}) to {w:g} would leave an li1 strip without contact")


def _shrink(c: gdstk.Cell, w: float, p_side: bool) -> None:
    """Every diffusion of one side cut to width w, the window nearest the gate line that
    keeps a contact in every contact column (else the cell would change its connections,
    not only its sizes); contacts no longer enclosed go."""
    pdiff = {_key(d) for d in _nwell_diffs(c)}
    old = [p for p in c.polygons if (p.layer, p.datatype) == tech.DIFF and (_key(p) in pdiff) == p_side]
    e, e1 = tech.LICON_DIFF_ENC * NM, tech.LICON_DIFF_ENC1 * NM
    lic = [q for q in c.polygons if (q.layer, q.datatype) == tech.LICON and gdstk.boolean(q, old, "and")]
    li = [q for q in c.polygons if (q.layer, q.datatype) == tech.LI]
    new, keep = [], []
    for d in old:
        (x0, _), (x1, _) = d.bounding_box()
        lo, hi, k = _window(d, lic, w, e, e1, li)
        new.append(gdstk.rectangle((x0, lo), (x1, hi), layer=tech.DIFF[0], datatype=tech.DIFF[1]))
        keep += k
    gone = {_key(q) for q in lic} - {_key(q) for q in keep} | {_key(d) for d in old}
    c.remove(*[p for p in c.polygons if _key(p) in gone])
    c.add(*new)


def narrow_devices(out: Path) -> Path:
    """The inverter with both devices cut to the minimum width 0.42 (weaker; LVS sizes)."""
    lib = _ref("slewlab_inv_1")
    c = _cell(lib, "slewlab_inv_1")
    for p_side in (False, True):
        _shrink(c, NARROW, p_side)
    return _write(lib, out / "narrow_devices.gds")


NARROW = 0.42


def narrow_nand2(out: Path) -> Path:
    """The NAND2 with its series nfets halved and its pfets at the minimum 0.42: weak, and
    its g well above the reference's."""
    lib = _ref("slewlab_nand2_1")
    c = _cell(lib, "slewlab_nand2_1")
    c.name = "small_nand2"
    _shrink(c, T.WN_UNIT * NM, False)
    _shrink(c, NARROW, True)
    return _write(lib, out / "narrow_nand2.gds")


WIDEN = 0.48   # um added to each pfet: 1.08 -> 1.56; g about 7 % lower on both inputs (measured)


def _nwell_diffs(c: gdstk.Cell) -> list[gdstk.Polygon]:
    nwell = [p for p in c.polygons if (p.layer, p.datatype) == tech.NWELL]
    return [p for p in c.polygons if (p.layer, p.datatype) == tech.DIFF and gdstk.boolean(p, nwell, "and")]


def _key(p: gdstk.Polygon) -> tuple:
    """A shape's identity (gdstk hands out new wrapper objects on every access)."""
    return (p.layer, p.datatype, tuple(round(v, 4) for xy in p.bounding_box() for v in xy))


def _widen_up(c: gdstk.Cell, diffs: list[gdstk.Polygon], dy: float) -> None:
    """Grow rectangular pfet diffusions upward (away from the gate line) by dy, after
    checking that the new strips keep clear of contacts, taps and other diffusion; every
    gate crossing a strip is extended with it, to end past it by poly.8 (as a trainee
    widening a device would)."""
    mine = {_key(d) for d in diffs}
    others = [p for p in c.polygons if (p.layer, p.datatype) in (tech.LICON, tech.TAP)
              or ((p.layer, p.datatype) == tech.DIFF and _key(p) not in mine)]
    polys = [p for p in c.polygons if (p.layer, p.datatype) == tech.POLY]
    ext = []
    for d in diffs:
        (x0, _), (x1, y1) = d.bounding_box()
        m = tech.DIFF_S * NM + 0.04   # difftap.3 and then some
        around = gdstk.rectangle((x0 - m, y1), (x1 + m, y1 + dy + m))
        if gdstk.boolean(around, others, "and"):
            raise ValueError(f"no room to widen the diffusion at ({x0:.3f}, {y1:.3f}) upward by {dy:g}")
        strip = gdstk.rectangle((x0, y1 - 1e-3), (x1, y1 + dy))
        for p in polys:
            for piece in gdstk.boolean(p, strip, "and"):
                (a0, _), (a1, _) = piece.bounding_box()
                ext.append(gdstk.rectangle((a0, y1), (a1, y1 + dy + tech.POLY_EXT * NM),
                                           layer=tech.POLY[0], datatype=tech.POLY[1]))
    for d in diffs:
        (x0, y0), (x1, y1) = d.bounding_box()
        c.remove(*[p for p in c.polygons if _key(p) == _key(d)])
        c.add(gdstk.rectangle((x0, y0), (x1, y1 + dy), layer=tech.DIFF[0], datatype=tech.DIFF[1]))
    c.add(*ext)


def wide_pfets_nand2(out: Path) -> Path:
    """The NAND2 with every pfet diffusion grown upward: wider pfets (a lower g: less input
    per unit of drive with the weak hvt pMOS), faster, its input still within the load
    limit. LVS fails on the sizes; the delay check passes."""
    lib = _ref("slewlab_nand2_1")
    c = _cell(lib, "slewlab_nand2_1")
    c.name = "my_nand2"
    _widen_up(c, _nwell_diffs(c), WIDEN)
    return _write(lib, out / "wide_pfets_nand2.gds")


def space_in_mag_name(out: Path) -> Path:
    """The reference saved by Magic as a .mag, then renamed to a name with a space."""
    from slewlab.verify import magic
    folder = out / "mag_space"
    folder.mkdir(parents=True, exist_ok=True)
    gds = (paths.BUILD / "cells" / "slewlab_inv_1" / "slewlab_inv_1.gds").resolve()
    magic._run_magic(f"gds read {{{gds}}}\nload slewlab_inv_1\nsave slewlab_inv_1\n", folder, "save", 120)
    dst = folder / "my inv.mag"
    (folder / "slewlab_inv_1.mag").rename(dst)
    return dst


def lower_g(verdict: dict) -> bool:
    """Every input's g below the reference's and not flagged. (The reference NAND2 sits near
    the g-optimal p/n ratio of this bench: no resizing lowers g by more than the 10 %
    tolerance, so the rule itself past the tolerance is shown by test_g_rule_is_one_sided.)"""
    d = next(c for c in verdict["checks"] if c["name"] == "delay")["data"]["inputs"]
    return all(x["dut"]["g"] < x["ref"]["g"] and not x["g_off"] for x in d.values())


def higher_g(verdict: dict) -> bool:
    """Every input's g more than the tolerance above the reference's, and flagged."""
    d = next(c for c in verdict["checks"] if c["name"] == "delay")["data"]["inputs"]
    return all(x["g_off"] and x["dut"]["g"] > 1.1 * x["ref"]["g"] for x in d.values())


def same_as_reference(verdict: dict) -> bool:
    """The reference graded against itself: the same benches, the same numbers."""
    d = next(c for c in verdict["checks"] if c["name"] == "delay")["data"]["inputs"]
    return all(abs(x["dut"][k] / x["ref"][k] - 1) < 1e-9 for x in d.values() for k in ("delay_ps", "driver_ps", "g", "p"))


def reference(name: str):
    def make(out: Path) -> Path:
        return _write(_ref(name), out / f"{name}.gds")
    make.__doc__ = f"the library's {name} itself"
    return make


H, H2 = f"{T.HEIGHT * NM:g}", f"{T.HEIGHT * NM / 2:g}"
SITE = f"{T.SITE_W * NM:g}"
PASS5 = dict(template=True, drc=True, klayout=True, lvs=True, delay=True)

ABUT_FAIL = dict(template=True, drc=False, klayout=False)
TEMPLATE_FAIL = dict(template=False, drc=False, klayout=False)

CASES: list[tuple[Case, object]] = [
    (Case("ref_inv_1", LAB1, "reference inverter (kept work folder, issue 8.9)", 0, PASS5,
          ["work folder kept:"], ["--keep"], verdict_check=same_as_reference), reference("slewlab_inv_1")),
    (Case("ref_nand2_1", LAB2, "reference NAND2", 0, PASS5, verdict_check=same_as_reference),
     reference("slewlab_nand2_1")),
    (Case("ref_nor2_1", LAB2, "reference NOR2", 0, PASS5, verdict_check=same_as_reference),
     reference("slewlab_nor2_1")),
    (Case("shrunk_boundary", LAB1, "boundary cut to half height, geometry left (issue 8.1)", 1,
          dict(TEMPLATE_FAIL, lvs=True, delay=True),
          [f"boundary height {H2} um; the template wants {H} um", "outside the placement boundary"]),
     shrunk_boundary),
    (Case("half_height", LAB1, "cell drawn half as tall (the kit's 2.72 um) (issue 8.2)", 1, TEMPLATE_FAIL,
          [f"boundary height {H2} um; the template wants {H} um", "VPWR rail"], level="template"), half_height),
    (Case("offgrid_width", LAB1, "widened by half a site (issue 8.2)", 1, TEMPLATE_FAIL,
          [f"not a multiple of the {SITE} um site"], level="template"), offgrid_width),
    (Case("edge_poly_right", LAB1, "clean between taps, poly.2 next to its mirror (issue 8.3)", 1,
          dict(ABUT_FAIL, lvs=True, delay=True),
          ["clean between taps but fails when abutted: next to its mirror image ("]), edge_poly_right),
    (Case("edge_poly_sides", LAB1, "poly.2 next to a copy and next to its mirror (issue 8.3)", 1, ABUT_FAIL,
          ["clean between taps but fails when abutted: next to a copy of itself; next to its mirror image ("],
          level="abutment"), edge_poly_sides),
    (Case("edge_poly_top", LAB1, "poly.2 against the flipped row above (issue 8.3)", 1, ABUT_FAIL,
          ["clean between taps but fails when abutted: with a flipped row above and a row above that ("],
          level="abutment"), edge_poly_top),
    (Case("hierarchical", LAB1, "top cell instantiates the drawn cell (issue 8.4)", 0, PASS5,
          ["note: hierarchy flattened"]), hierarchical),
    (Case("kit_outline", LAB1, "boundary only on the kit's 236/0 (issue 8.4)", 0, PASS5,
          ["placement boundary read from outline 236/0"], level="resolve"), kit_outline),
    (Case("areaid_only", LAB1, "boundary only on areaid.sc 81/4 (issue 8.4)", 0, PASS5,
          ["placement boundary read from areaid.sc 81/4"], level="resolve"), areaid_only),
    (Case("swapped_inputs", LAB2, "NAND2 with A and B swapped (issue 8.5)", 1,
          dict(template=True, drc=True, klayout=True, lvs=False),
          ["A and B are swapped"], level="lvs"), swapped_inputs),
    (Case("scrambled_labels", LAB2, "reference NAND2 renamed, its pin labels in reverse order (issue 29)", 0,
          dict(template=True, lvs=True), ["circuits match uniquely"], level="lvs"), scrambled_labels),
    (Case("narrow_devices", LAB1, f"both devices {NARROW:g} wide instead of the reference's (issue 8.5)", 1,
          dict(template=True, drc=True, klayout=True, lvs=False, delay=False),
          [f"W schematic {T.WN_UNIT * NM:g} um, layout {NARROW:g} um",
           f"W schematic {T.WP_UNIT * NM:g} um, layout {NARROW:g} um", "2 device(s) of another size",
           "TOO SLOW"]), narrow_devices),
    (Case("wide_pfets_nand2", LAB2, f"NAND2 pfets widened by {WIDEN:g} um: lower g, faster (issue 8.6)", 1,
          dict(template=True, drc=True, klayout=True, lvs=False, delay=True),
          ["one-sided: a lower g passes"], verdict_check=lower_g), wide_pfets_nand2),
    (Case("narrow_nand2", LAB2, f"NAND2 cut to n {T.WN_UNIT * NM:g}, p {NARROW:g}: too slow, g too high (issue 8.6)", 1,
          dict(template=True, drc=True, klayout=True, lvs=False, delay=False),
          ["TOO SLOW", "G TOO HIGH", "g too high"], verdict_check=higher_g), narrow_nand2),
    (Case("space_in_mag_name", LAB1, "Magic file 'my inv.mag' (issue 8.7)", 11, {},
          ["bad-name:", "has a space"]), space_in_mag_name),
    (Case("space_in_cell_name", LAB1, "GDS top cell named 'my inv' (issue 8.7)", 11, {},
          ["bad-name:", "has a space"]), space_in_cell_name),
]


def make_all(out: Path) -> list[Case]:
    cases = []
    for case, make in CASES:
        case.path = make(out)
        cases.append(case)
    return cases


CHECKS = ("template", "drc", "klayout", "lvs", "delay")


def _verdict_text(checks: dict) -> str:
    return " ".join(f"{k}:{'P' if checks[k] else 'F'}" for k in CHECKS if k in checks) or "-"


def grade_table(out: Path) -> str:
    """Every case through `slewlab grade` (one at a time): expected and measured exit code
    and verdict, and the seconds of each grade, as a markdown table."""
    import json
    import subprocess
    import time
    rows = ["| case | lab | fault | expected exit / verdict | measured exit / verdict | s |",
            "|---|---|---|---|---|---|"]
    for c in make_all(out):
        js = out / f"{c.name}.json"
        t0 = time.perf_counter()
        r = subprocess.run([sys.executable, "-m", "slewlab.cli", "grade", c.lab, str(c.path), "--json", str(js)],
                           capture_output=True, text=True)
        dt = time.perf_counter() - t0
        got = {x["name"]: x["passed"] for x in json.loads(js.read_text())["checks"]} if js.exists() else {}
        seen = _verdict_text(got) if got else r.stderr.strip().split(":")[1].strip() if r.returncode > 2 else "-"
        want = _verdict_text(c.expect) if c.expect else "bad input"
        rows.append(f"| {c.name} | {c.lab} | {c.what} | {c.exit} / {want} | {r.returncode} / {seen} | {dt:.1f} |")
        print(rows[-1], flush=True)
    return "\n".join(rows)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--grade":
        print(grade_table(Path(sys.argv[2])))
        sys.exit(0)
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py [--grade] OUT_DIR")
    for c in make_all(Path(sys.argv[1])):
        print(f"{c.name:20s} {c.lab:14s} exit {c.exit:2d}  {c.level:8s} {c.path}  ({c.what})")
