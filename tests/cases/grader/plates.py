"""Layouts that change one measured figure of a built cell by a chosen amount, drawn as a
trainee could, for the grader's limit cases (issue 21). Nothing changes the devices, so LVS
and the template hold as in the built cell:

* add_plate   capacitance on a net: the cell is cut at a clean site boundary (no device,
              gate or contact crosses it), an empty band of sites is inserted there and poly
              fingers over the band's bare substrate (its nwell cut away) are joined to the
              net by a via stack and a met2 wire: capacitance to the substrate, which a
              correct R+C extraction keeps whatever it does with coupling capacitance;
* add_stack   a little capacitance: a via stack (mcon, met1, via1, met2) on the net;
* add_series  a resistor in front of a pin: the pin's label moves to the far end of an li1
              serpentine in such a band (Magic's R+C extraction puts the port at its label).

A band between the cell's devices keeps every device as near its nearest end (or own) tap
as before, so the latch-up rules hold as in the built cell. Every number comes from the
cell (its boundary, shapes, the net's own metal) and from the rules in template.py /
tech.py; the layouts are made deterministically.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from slewlab import tech
from slewlab import template as T

NM = 1e-3
EPS = 1e-6
GRID = 0.005
SITE = T.SITE_W * NM

VIA1, VIA2, VIA3, MET2, MET3 = tech.VIA1, tech.VIA2, (70, 44), tech.MET2, tech.MET3
# conductors and the contacts that join them (layer below, layer above)
CONDUCTORS = (tech.DIFF, tech.TAP, tech.POLY, tech.LI, tech.MET1, MET2, MET3)
CONTACTS = {tech.LICON: ((tech.DIFF, tech.TAP, tech.POLY), tech.LI), tech.MCON: ((tech.LI,), tech.MET1),
            VIA1: ((tech.MET1,), MET2), VIA2: ((MET2,), MET3)}
# shapes that a cut line may not cross: stretching them would change a device or a contact
FIXED = (tech.DIFF, tech.TAP, tech.POLY, tech.LICON, tech.MCON, VIA1, VIA2, VIA3)
WIRES = (tech.LI, tech.MET1, MET2, MET3)           # may cross a cut line: stretched across the band
SPACING = {tech.LI: tech.LI_S, tech.MET1: tech.MET1_S, MET2: tech.MET2_S, tech.MCON: tech.MCON_S,
           VIA1: tech.VIA1_S, tech.POLY: tech.POLY_S, tech.LICON: tech.LICON_S,
           VIA2: tech.VIA2_S, MET3: tech.MET3_S}

# the band: nwell (and hvtp) cut away up to NWELL_TOP, inside NWELL_MARGIN of the band's
# sides (the cell's own p diffusion keeps its nwell enclosure); what is drawn in it keeps
# PLATE_MARGIN from the sides, the poly KEEP from any wire crossing the band
NWELL_MARGIN = SITE
NWELL_TOP = 4.4                       # um: the nwell strip left above (to 5.63) joins the row's wells
# the notch cut in the nwell must be as wide as the nwell spacing (nwell.2a, 1.27 um)
MIN_SITES = 5
PLATE_MARGIN = NWELL_MARGIN + 0.6    # off the nwell left at the band's sides
# clearance of the plate from a wire crossing the band, by the wire's layer (poly couples
# less to a wire the higher it lies; to met3, through three dielectrics, little enough that
# a finger may pass under it)
KEEP = {tech.LI: 0.6, tech.MET1: 0.5, MET2: 0.4}
LANDING_GAP = 0.1                     # poly past the licon (licon.8a: 0.08)
GATE_Y = T.GATE_Y * NM                # the band's licon sits on the gate line, inside the npc band
C = tech.CONT * NM                    # licon / mcon
V1 = tech.VIA1_W * NM
# met1 / met2 pad half sizes around a stacked mcon + via1: taller than wide (see _fingers)
PAD_X, PAD_Y = 0.135, 0.16
WIRE2 = 0.2                           # met2 wire width


def snap(v: float) -> float:
    return round(v / GRID) * GRID


# ---------------------------------------------------------------- rectangles


def rects(cell: gdstk.Cell, ld) -> np.ndarray:
    """(n, 4) x0 y0 x1 y1 of the cell's shapes on one layer (every shape of a built cell is
    a rectangle; a polygon counts as its bounding box)."""
    bb = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ld]
    return np.array([[a[0], a[1], b[0], b[1]] for a, b in bb], dtype=float).reshape(-1, 4)


def _hits(r: np.ndarray, box, gap: float = 0.0) -> np.ndarray:
    """Which rectangles of r come closer than `gap` to box (touching counts when gap = 0)."""
    x0, y0, x1, y1 = box
    if gap > 0:
        return (r[:, 0] < x1 + gap - EPS) & (r[:, 2] > x0 - gap + EPS) & \
               (r[:, 1] < y1 + gap - EPS) & (r[:, 3] > y0 - gap + EPS) & \
               (_dist(r, box) < gap - EPS)
    return (r[:, 0] <= x1 + EPS) & (r[:, 2] >= x0 - EPS) & (r[:, 1] <= y1 + EPS) & (r[:, 3] >= y0 - EPS)


def _dist(r: np.ndarray, box) -> np.ndarray:
    x0, y0, x1, y1 = box
    dx = np.maximum(0, np.maximum(r[:, 0] - x1, x0 - r[:, 2]))
    dy = np.maximum(0, np.maximum(r[:, 1] - y1, y0 - r[:, 3]))
    return np.hypot(dx, dy)


# ---------------------------------------------------------------- nets


class Nets:
    """Connectivity of a flat cell's conductors by rectangle overlap and contacts, diffusion
    split by the gates crossing it (a transistor's source and drain are two nodes)."""

    def __init__(self, cell: gdstk.Cell):
        self.shapes: dict = {}
        for ld in CONDUCTORS:
            r = rects(cell, ld)
            if ld in (tech.DIFF, tech.TAP):
                r = self._split(r, rects(cell, tech.POLY))
            self.shapes[ld] = r
        self.offset, n = {}, 0
        for ld in CONDUCTORS:
            self.offset[ld] = n
            n += len(self.shapes[ld])
        self.parent = list(range(n))
        for ld in CONDUCTORS:
            r = self.shapes[ld]
            for i in range(len(r)):
                for j in np.nonzero(_hits(r, r[i]))[0]:
                    if j > i and self._overlap(r[i], r[j]):
                        self._join(self.offset[ld] + i, self.offset[ld] + j)
        for cut, (below, above) in CONTACTS.items():
            top = self.shapes[above]
            for c in rects(cell, cut):
                ups = [self.offset[above] + j for j in np.nonzero(_hits(top, c))[0] if self._overlap(top[j], c)]
                downs = [self.offset[ld] + j for ld in below for j in np.nonzero(_hits(self.shapes[ld], c))[0]
                         if self._overlap(self.shapes[ld][j], c)]
                for k in ups[1:] + downs:
                    self._join(ups[0] if ups else downs[0], k)

    @staticmethod
    def _overlap(a, b) -> bool:
        """Overlap or abutment along an edge (not at a corner only)."""
        w = min(a[2], b[2]) - max(a[0], b[0])
        h = min(a[3], b[3]) - max(a[1], b[1])
        return w >= -EPS and h >= -EPS and (w > EPS or h > EPS)

    @staticmethod
    def _split(diff: np.ndarray, poly: np.ndarray) -> np.ndarray:
        out = []
        for d in diff:
            a = gdstk.rectangle(tuple(d[:2]), tuple(d[2:]))
            gates = [gdstk.rectangle(tuple(p[:2]), tuple(p[2:])) for p in poly[_hits(poly, d)]]
            for piece in (gdstk.boolean(a, gates, "not") if gates else [a]):
                (x0, y0), (x1, y1) = piece.bounding_box()
                out.append([x0, y0, x1, y1])
        return np.array(out, dtype=float).reshape(-1, 4)

    def _find(self, i: int) -> int:
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def _join(self, i: int, j: int) -> None:
        self.parent[self._find(i)] = self._find(j)

    def at(self, ld, x: float, y: float) -> int:
        """The net of the shape on layer ld under (x, y)."""
        r = self.shapes[ld]
        hit = np.nonzero((r[:, 0] <= x + EPS) & (r[:, 2] >= x - EPS) & (r[:, 1] <= y + EPS) & (r[:, 3] >= y - EPS))[0]
        if not len(hit):
            raise ValueError(f"no {ld} shape at ({x:.3f}, {y:.3f})")
        return self._find(self.offset[ld] + int(hit[0]))

    def of(self, net: int, ld) -> np.ndarray:
        """The net's rectangles on one layer."""
        r = self.shapes[ld]
        return r[[self._find(self.offset[ld] + i) == net for i in range(len(r))]].reshape(-1, 4)


def pin_net(cell: gdstk.Cell, nets: Nets, pin: str) -> int:
    """The net of a pin (its label on li1 or met1) or of a named node (text on li1)."""
    where = {tech.LI_LABEL: tech.LI, tech.LI_NET_TEXT: tech.LI, tech.MET1_LABEL: tech.MET1}
    for lb in cell.labels:
        if lb.text == pin and (lb.layer, lb.texttype) in where:
            return nets.at(where[(lb.layer, lb.texttype)], *lb.origin)
    raise ValueError(f"{cell.name}: no label {pin} on li1 or met1")


# ---------------------------------------------------------------- the band


def cut_lines(cell: gdstk.Cell, box) -> dict[float, int]:
    """Site boundaries that no device, contact or gate crosses, with the number of wires
    (rails not counted) that would cross the band inserted there."""
    x0, _, x1, _ = box
    fixed = np.vstack([rects(cell, ld) for ld in FIXED])
    wires = np.vstack([rects(cell, ld) for ld in WIRES])
    rail = T.RAIL_MET1_HALF * NM
    inner = wires[(wires[:, 1] > rail - EPS) & (wires[:, 3] < T.HEIGHT * NM - rail + EPS)]
    out = {}
    for k in range(round((x1 - x0) / SITE) + 1):
        s = x0 + k * SITE
        if np.any((fixed[:, 2] >= s - EPS) & (fixed[:, 0] <= s + EPS)):
            continue
        out[round(s, 4)] = int(np.sum((inner[:, 0] < s - EPS) & (inner[:, 2] >= s - EPS)))
    return out


def stretch(cell: gdstk.Cell, s: float, width: float) -> None:
    """Move everything right of x = s by `width`: a shape that reaches s from the left (a
    rail, a well, a wire) stretches across the band, one that starts at s stays there and
    stretches too (the cell's own boundary, when s is its left edge)."""
    polys = list(cell.polygons)
    cell.remove(*polys)
    for p in polys:
        pts = p.points.copy()
        left = pts[:, 0].min() < s - EPS
        move = (pts[:, 0] > s + EPS) | ((np.abs(pts[:, 0] - s) <= EPS) & left)
        pts[move, 0] += width
        cell.add(gdstk.Polygon(pts, layer=p.layer, datatype=p.datatype))
    for lb in cell.labels:
        if lb.origin[0] > s + EPS:
            lb.origin = (lb.origin[0] + width, lb.origin[1])


def shifted(r: np.ndarray, s: float, width: float) -> np.ndarray:
    """Rectangles as stretch() leaves them."""
    r = r.copy()
    left = r[:, 0] < s - EPS
    r[:, 2] += np.where((r[:, 2] > s + EPS) | ((np.abs(r[:, 2] - s) <= EPS) & left), width, 0)
    r[:, 0] += np.where(r[:, 0] > s + EPS, width, 0)
    return r


def cut_wells(cell: gdstk.Cell, s: float, width: float) -> None:
    """No nwell (nor hvtp) over the band's middle below NWELL_TOP: the plate sees the
    substrate only."""
    hole = gdstk.rectangle((s + NWELL_MARGIN, -1.0), (s + width - NWELL_MARGIN, NWELL_TOP))
    for ld in (tech.NWELL, tech.HVTP):
        old = [p for p in cell.polygons if (p.layer, p.datatype) == ld]
        cell.remove(*old)
        cell.add(*gdstk.boolean(old, hole, "not", layer=ld[0], datatype=ld[1]))


@dataclass
class Plate:
    """What was added and where (um), for the case's report."""
    net: str
    band: tuple[float, float]          # x of the inserted band
    fingers: int
    poly_um2: float


def _rect(ld, x0, y0, x1, y1) -> gdstk.Polygon:
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=ld[0], datatype=ld[1])


def _box(p: gdstk.Polygon) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _free(L: dict, shapes: list[gdstk.Polygon]) -> bool:
    """Each new shape keeps its layer's spacing to every shape of the cell on that layer
    (the net's own included: a new shape only touches the net through its contacts)."""
    for p in shapes:
        ld = (p.layer, p.datatype)
        if ld in SPACING and _hits(L[ld], _box(p), SPACING[ld] * NM).any():
            return False
    return True


def _layers(cell) -> dict:
    return {ld: rects(cell, ld) for ld in (*CONDUCTORS, *FIXED, VIA2)}


def _stack(x: float, y: float, mcon: bool = True) -> list[gdstk.Polygon]:
    """(mcon,) met1 pad, via1, met2 pad at (x, y): both pads enclose the via by 0.085 above
    and below, 0.06 at the sides (via.5a, m2.5), the mcon by 0.075 / 0.05 (m1.5)."""
    out = [_rect(tech.MCON, x - C / 2, y - C / 2, x + C / 2, y + C / 2)] if mcon else []
    return out + [_rect(tech.MET1, x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y),
                  _rect(VIA1, x - V1 / 2, y - V1 / 2, x + V1 / 2, y + V1 / 2),
                  _rect(MET2, x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y)]


def _taps(own_li: np.ndarray, wide: bool = False) -> list[tuple[float, float]]:
    """Points of the net's li1 where an mcon fits: on the middle of each rectangle, or
    (wide) anywhere across it."""
    out = []
    for r in own_li:
        if r[2] - r[0] >= C - EPS and r[3] - r[1] >= C - EPS:
            xs = np.arange(snap(r[0] + C / 2), snap(r[2] - C / 2) + EPS, GRID) if wide else [snap((r[0] + r[2]) / 2)]
            out += [(float(x), float(y)) for x in xs
                    for y in np.arange(snap(r[1] + C / 2), snap(r[3] - C / 2) + EPS, GRID)]
    return out


# ---------------------------------------------------------------- the plate


FINGER_W = C + 2 * LANDING_GAP + 0.02       # a finger: the licon and its poly on both sides
FINGER_S = 0.3                               # between fingers (poly.2: 0.21)
PLATE_Y0 = T.RAIL_MET1_HALF * NM + 0.6       # the fingers keep off the VGND rail
PLATE_Y1 = NWELL_TOP - 0.6                   # and off the nwell left above the band
FINGER_H = PLATE_Y1 - PLATE_Y0               # the tallest finger
BUS_Y = C / 2 + 0.06                         # met1 bus half height over the fingers' mcons (m1.5)
BUS_END = C / 2 + 0.03                       # the bus past the end mcons: a short, tall stub


def band_sites(fingers: int) -> int:
    w = max(fingers, 1) * FINGER_W + max(fingers - 1, 0) * FINGER_S
    return max(MIN_SITES, math.ceil((w + 2 * PLATE_MARGIN) / SITE - EPS))


def _keepout(cell: gdstk.Cell, s: float, width: float) -> list[gdstk.Polygon]:
    """KEEP around every wire that crosses the band (another net's wire over the plate would
    couple to it)."""
    rail = T.RAIL_MET1_HALF * NM
    keep = []
    for ld in KEEP:
        for r in rects(cell, ld):
            if r[0] < s + width - EPS and r[2] > s + EPS and r[1] > rail - EPS and r[3] < T.HEIGHT * NM - rail + EPS:
                keep.append(gdstk.rectangle((s, r[1] - KEEP[ld]), (s + width, r[3] + KEEP[ld])))
    return keep


def _fingers(cell: gdstk.Cell, s: float, width: float, from_left: bool, fingers: int,
             height: float) -> tuple[list[gdstk.Polygon], list[float], float]:
    """Poly fingers across the gate line from one side of the band, each with a licon, an
    li1 pad and an mcon on the gate line, a met1 bus over the mcons: the shapes, the
    fingers' x and their poly area. Narrow vertical fingers joined on met1, no wide plate
    and no li1 run along x: Magic 8.3's extresist gives a tile crossed east-west with one
    breakpoint a negative area (ResCalcEastWest), and so such a net negative capacitors,
    which the sequential benches' ngspice runs do not survive."""
    step = (FINGER_W + FINGER_S) * (1 if from_left else -1)
    x0 = s + PLATE_MARGIN + FINGER_W / 2 if from_left else s + width - PLATE_MARGIN - FINGER_W / 2
    h = min(height, FINGER_H)
    y0 = min(max(PLATE_Y0, snap(GATE_Y - h / 2)), PLATE_Y1 - h)
    keep = _keepout(cell, s, width)
    out, xs, area = [], [], 0.0
    if fingers == 0:              # the landing alone: a met1 pad where the first finger would be
        return [_rect(tech.MET1, x0 - PAD_X, GATE_Y - PAD_Y, x0 + PAD_X, GATE_Y + PAD_Y)], [x0], 0.0
    for k in range(fingers):
        xc = x0 + k * step
        box = gdstk.rectangle((snap(xc - FINGER_W / 2), y0), (snap(xc + FINGER_W / 2), y0 + h))
        for p in (gdstk.boolean(box, keep, "not") if keep else [box]):
            if p.contain(xc, GATE_Y):
                out += [gdstk.Polygon(p.points, layer=tech.POLY[0], datatype=tech.POLY[1]),
                        _rect(tech.LICON, xc - C / 2, GATE_Y - C / 2, xc + C / 2, GATE_Y + C / 2),
                        _rect(tech.LI, xc - C / 2, GATE_Y - C / 2 - 0.08, xc + C / 2, GATE_Y + C / 2 + 0.08),
                        _rect(tech.MCON, xc - C / 2, GATE_Y - C / 2, xc + C / 2, GATE_Y + C / 2)]
                area += p.area()
                xs.append(xc)
    if not xs:
        raise ValueError(f"{cell.name}: wires crossing the band at x {s:.2f} leave no finger on the gate line")
    out.append(_rect(tech.MET1, min(xs) - BUS_END, GATE_Y - BUS_Y, max(xs) + BUS_END, GATE_Y + BUS_Y))
    return out, xs, area


def _bus_area(bus: gdstk.Polygon, route: list[gdstk.Polygon]) -> gdstk.Polygon:
    """The fingers' met1 bus, widened to met1's minimum area (m1.6) where it stands alone:
    one finger's bus is smaller, and the route's met1 pad joins it only when it lands on it."""
    x0, y0, x1, y1 = _box(bus)
    joined = any((p.layer, p.datatype) == tech.MET1 and Nets._overlap(_box(p), (x0, y0, x1, y1)) for p in route)
    if joined or (x1 - x0) * (y1 - y0) >= tech.MET1_AREA * NM * NM - EPS:
        return bus
    half = snap(tech.MET1_AREA * NM * NM / (y1 - y0) / 2 + GRID)
    xc = (x0 + x1) / 2
    return _rect(tech.MET1, xc - half, y0, xc + half, y1)


def _route(L: dict, own_li: np.ndarray, xl: float) -> list[gdstk.Polygon] | None:
    """From a via stack on the net's li1, met2 along its y to a via stack over the band's
    first finger, li1 down (or up) to the finger's pad on the gate line: every wire runs
    between two contacts and every pad is taller than wide (see _fingers); the stack
    nearest the band first."""
    for x, y in sorted(_taps(own_li), key=lambda p: (abs(p[0] - xl), abs(p[1] - GATE_Y))):
        dy = abs(y - GATE_Y)
        if PAD_Y + BUS_Y < dy < 2 * PAD_Y + tech.MET1_S * NM:
            continue      # the landing's met1 pad would crowd the bus without joining it
        shapes = _stack(x, y) + [_rect(MET2, min(x, xl), y - WIRE2 / 2, max(x, xl), y + WIRE2 / 2)]
        if dy > PAD_Y + BUS_Y:
            shapes += _stack(xl, y) + [_rect(tech.LI, xl - C / 2, min(y, GATE_Y) - C / 2,
                                             xl + C / 2, max(y, GATE_Y) + C / 2)]
        else:             # the landing's met1 pad joins the bus: via1 only
            shapes += _stack(xl, y, mcon=False)
        if _free(L, shapes):
            return shapes
    return None


def add_plate(cell: gdstk.Cell, net: str, near: float, fingers: int, height: float = FINGER_H,
              nets: Nets | None = None, node: int | None = None) -> Plate:
    """Insert a band of empty sites at the clean cut line nearest x = `near` (fewest wires
    crossing it first) and join `fingers` poly fingers `height` um tall in it to the net (a
    pin name; or a net of `nets` given as `node`). The cell is edited in place (flat)."""
    nets = nets or Nets(cell)
    n = node if node is not None else pin_net(cell, nets, net)
    width = band_sites(fingers) * SITE
    lines = cut_lines(cell, cell_box(cell))
    order = sorted(lines, key=lambda s: (lines[s], abs(s - near)))
    own = nets.of(n, tech.LI)
    for s in order:
        trial = cell.copy(cell.name, deep_copy=True)
        stretch(trial, s, width)
        own_li = shifted(own, s, width)
        L = _layers(trial)
        from_left = float(np.mean(own_li[:, 0])) < s
        try:
            plate, xs, area = _fingers(trial, s, width, from_left, fingers, height)
        except ValueError:
            continue
        if not _free(L, [p for p in plate if (p.layer, p.datatype) in (tech.MET1, tech.LI)]):
            continue
        route = _route(L, own_li, xs[0])
        if route is None:
            continue
        if fingers:
            plate[-1] = _bus_area(plate[-1], route)
            if not _free(L, plate[-1:]):
                continue
        cut_wells(trial, s, width)
        trial.add(*route, *plate)
        cell.remove(*cell.polygons)
        cell.remove(*cell.labels)
        cell.add(*trial.polygons, *trial.labels)
        return Plate(net, (s, s + width), len(xs) if fingers else 0, area)
    raise ValueError(f"{cell.name}: no way from {net} into a band at any clean cut line "
                     f"(x = {', '.join(f'{s:.2f}' for s in order)})")


# ---------------------------------------------------------------- a series resistor


LEG_PITCH = (tech.LI_W + tech.LI_S) * NM     # li1 serpentine: legs 0.17 wide, 0.17 apart
LEG_Y0 = (T.RAIL_LI_HALF + tech.LI_S + tech.LI_W) * NM + 0.1   # the legs' foot, clear of the li1 rail


@dataclass
class Series:
    pin: str
    band: tuple[float, float]
    legs: int
    squares: float                          # li1 squares from the landing to the pin's pad


def _serpentine(x0: float, step: float, y: float, legs: int, height: float) -> tuple[list, tuple, float]:
    """li1 legs from (x0, y): the first up to the window's top, then down and up the whole
    window; the last leg's end is the pin. Shapes, the pin's (x, y) and the squares."""
    lo = LEG_Y0
    hi = lo + height
    w = tech.LI_W * NM
    out, length, ys, x = [], 0.0, y, x0
    for k in range(legs):
        end = hi if k % 2 == 0 else lo
        out.append(_rect(tech.LI, x - w / 2, min(ys, end) - w / 2, x + w / 2, max(ys, end) + w / 2))
        length += abs(end - ys)
        if k < legs - 1:
            out.append(_rect(tech.LI, min(x, x + step) - w / 2, end - w / 2, max(x, x + step) + w / 2, end + w / 2))
            length += abs(step)
            x += step
        ys = end
    return out, (x, ys), length / w


V2 = tech.VIA2_W * NM


def _drop(x: float, y: float) -> list[gdstk.Polygon]:
    """From a met3 wire down to li1 at (x, y): via2 in a met2 pad (0.085 above and below,
    0.04 at the sides), via1, a met1 pad, an mcon."""
    return [_rect(VIA2, x - V2 / 2, y - V2 / 2, x + V2 / 2, y + V2 / 2),
            _rect(MET2, x - V2 / 2 - 0.04, y - V2 / 2 - 0.085, x + V2 / 2 + 0.04, y + V2 / 2 + 0.085),
            *_stack(x, y)[::-1][1:]]


WIRE3 = 0.4                           # met3 wire width: encloses a via2 by 0.1 (m3.4: 0.065)


def _via2_pad(x: float, y: float) -> list[gdstk.Polygon]:
    """via2 in a met2 pad (as _drop) and a met3 pad: from met2 up to a met3 wire at (x, y)."""
    return [_rect(VIA2, x - V2 / 2, y - V2 / 2, x + V2 / 2, y + V2 / 2),
            _rect(MET2, x - V2 / 2 - 0.04, y - V2 / 2 - 0.085, x + V2 / 2 + 0.04, y + V2 / 2 + 0.085),
            _rect(MET3, x - WIRE3 / 2, y - WIRE3 / 2, x + WIRE3 / 2, y + WIRE3 / 2)]


def _met3(x0: float, x1: float, y: float) -> gdstk.Polygon:
    return _rect(MET3, min(x0, x1) - WIRE3 / 2, y - WIRE3 / 2, max(x0, x1) + WIRE3 / 2, y + WIRE3 / 2)


def _hops(x0: float, x1: float, y: float):
    """Ways from li1 at (x0, y) to li1 at (x1, y): met2 between two via stacks, or met3
    between two drops (over a cell whose met2 runs across the way)."""
    yield _stack(x0, y) + [_rect(MET2, min(x0, x1), y - WIRE2 / 2, max(x0, x1), y + WIRE2 / 2)] + _stack(x1, y)
    yield _drop(x0, y) + _via2_pad(x0, y)[2:] + [_met3(x0, x1, y)] + _drop(x1, y)


def _series_ways(L: dict, own_li: np.ndarray, own_m3: np.ndarray, s: float, width: float,
                 free_hand: bool = False):
    """(x of the landing, y, step of the legs, shapes): an li1 tap of the net and met2 into the
    band, or a drop from the net's own met3 where it crosses the band. `free_hand`: a tap
    anywhere on the net's li1, and met3 where met2 finds no way (add_source; add_series
    keeps its issue-21 layouts)."""
    taps = _taps(own_li, wide=free_hand)
    for x, y in sorted(taps, key=lambda p: (abs(p[0] - s - width / 2), abs(p[1] - GATE_Y))):
        right = x < s               # the legs run away from the side the wire comes in
        xl = s + PLATE_MARGIN if right else s + width - PLATE_MARGIN
        for shapes in list(_hops(x, xl, y))[:2 if free_hand else 1]:
            if _free(L, shapes):
                yield xl, y, LEG_PITCH if right else -LEG_PITCH, shapes
                break
    for r in own_m3:
        if r[0] < s - EPS and r[2] > s + width + EPS:
            xl, y = s + PLATE_MARGIN, snap((r[1] + r[3]) / 2)
            shapes = _drop(xl, y)
            if _free(L, shapes):
                yield xl, y, LEG_PITCH, shapes


def add_series(cell: gdstk.Cell, pin: str, legs: int, height: float, near: float | None = None) -> Series:
    """Move the pin behind a resistor: a band at the clean cut line nearest the pin (fewest
    crossing wires first), a way from the pin's metal into it (see _series_ways), an li1
    serpentine of `legs` legs `height` um tall there, and the pin's one label on the
    serpentine's far end (the pin's old labels removed: its metal stays, now behind the
    resistor). Magic's R+C extraction puts the port at its label, so the bench's source or
    load sees the resistor. The cell is edited in place (flat)."""
    nets = Nets(cell)
    n = pin_net(cell, nets, pin)
    own, own_m3 = nets.of(n, tech.LI), nets.of(n, MET3)
    if near is None:
        near = float(((own[:, 0] + own[:, 2]) / 2).mean())
    width = max(MIN_SITES, math.ceil((legs * LEG_PITCH + 2 * PLATE_MARGIN) / SITE - EPS)) * SITE
    lines = cut_lines(cell, cell_box(cell))
    order = sorted(lines, key=lambda s: (lines[s], abs(s - near)))
    for s in order:
        trial = cell.copy(cell.name, deep_copy=True)
        stretch(trial, s, width)
        L = _layers(trial)
        for xl, y, step, shapes in _series_ways(L, shifted(own, s, width), shifted(own_m3, s, width), s, width):
            if not LEG_Y0 + 0.2 <= y <= LEG_Y0 + height - 0.2:
                continue
            snake, end, squares = _serpentine(xl, step, y, legs, height)
            if not _free(L, snake):
                continue
            pad = _rect(tech.LI_PIN, end[0] - C / 2, end[1] - C / 2, end[0] + C / 2, end[1] + C / 2)
            cut_wells(trial, s, width)
            trial.remove(*[lb for lb in trial.labels if lb.text == pin])
            trial.add(*shapes, *snake, pad, gdstk.Label(pin, end, layer=tech.LI_LABEL[0], texttype=tech.LI_LABEL[1]))
            cell.remove(*cell.polygons)
            cell.remove(*cell.labels)
            cell.add(*trial.polygons, *trial.labels)
            return Series(pin, (s, s + width), legs, squares)
    raise ValueError(f"{cell.name}: no band for a resistor on {pin} at any clean cut line")


def _cut(cell: gdstk.Cell, nets: Nets, n: int, y0: float, y1: float, x0: float, x1: float) -> None:
    """Cut the net's li1 (drawing and pin) across y0..y1 (li1 spacing), where it crosses
    that slot between x0 and x1. Only the net's own shapes are cut (the cut ends face each
    other across the slot: no spacing to another shape changes). Refused where nothing of
    the net crosses it, or a contact lies in the slot."""
    own = [tuple(r) for r in nets.of(n, tech.LI) if r[1] < y0 + EPS and r[3] > y1 - EPS and r[2] > x0 and r[0] < x1]
    if not own:
        raise ValueError(f"{cell.name}: no li1 of the net crosses y {y0:.3f}-{y1:.3f}")
    slot = (min(b[0] for b in own), y0, max(b[2] for b in own), y1)
    if any(_hits(rects(cell, c), slot).any() for c in (tech.LICON, tech.MCON)):
        raise ValueError(f"{cell.name}: a contact in the cut at y {y0:.3f}-{y1:.3f}")
    hole = gdstk.rectangle(slot[:2], slot[2:])
    for lay in (tech.LI, tech.LI_PIN):       # the drawing shape and the pin shape over it
        hit = [p for p in cell.polygons if (p.layer, p.datatype) == lay and _box(p)[1] < y1 - EPS
               and _box(p)[3] > y0 + EPS and any(_box(p)[0] >= b[0] - EPS and _box(p)[2] <= b[2] + EPS
                                                 and _box(p)[1] >= b[1] - EPS and _box(p)[3] <= b[3] + EPS
                                                 for b in own)]
        cell.remove(*hit)
        cell.add(*gdstk.boolean(hit, hole, "not", layer=lay[0], datatype=lay[1]))


RAILS = {"p": ("VPWR", T.HEIGHT * NM), "n": ("VGND", 0.0)}     # side -> rail net, its y


def _pieces(nets: Nets, net: int, side: str) -> list[int]:
    """Indices of the net's diffusion pieces on one side of the gate line."""
    d = nets.shapes[tech.DIFF]
    return [i for i in range(len(d)) if nets._find(nets.offset[tech.DIFF] + i) == net
            and ((d[i, 1] + d[i, 3]) / 2 > GATE_Y) == (side == "p")]


def _abuts(a, b) -> bool:
    """Two boxes side by side in x (a diffusion piece and a gate), overlapping in y."""
    return a[1] < b[3] and a[3] > b[1] and (abs(a[0] - b[2]) < EPS or abs(a[2] - b[0]) < EPS)


def _beside(nets: Nets, piece: int) -> list[int]:
    """Diffusion pieces across a gate from this one (the devices' other terminals)."""
    d, poly = nets.shapes[tech.DIFF], nets.shapes[tech.POLY]
    return [j for g in poly if _abuts(g, d[piece]) for j in range(len(d)) if j != piece and _abuts(d[j], g)]


SOURCE_LINES = 12       # add_source tries the band at the 12 best cut lines (fewest wires crossing, nearest)


def _source_band(cell: gdstk.Cell, cut: gdstk.Cell, src_li: np.ndarray, legs: int, height: float,
                 near: float | None, side: str, rail_y: float, rail_li: float):
    """add_source's band, serpentine and last leg into the rail for the cut cell `cut`, or
    None; on success `cell` becomes the edited cell. Returns (band, legs, squares)."""
    if near is None:
        near = float(((src_li[:, 0] + src_li[:, 2]) / 2).mean())
    width = max(MIN_SITES, math.ceil((legs * LEG_PITCH + 2 * PLATE_MARGIN) / SITE - EPS)) * SITE
    w = tech.LI_W * NM
    lines = cut_lines(cut, cell_box(cut))
    for s in sorted(lines, key=lambda s: (lines[s], abs(s - near)))[:SOURCE_LINES]:
        trial = cut.copy(cut.name, deep_copy=True)
        stretch(trial, s, width)
        L = _layers(trial)
        for xl, y, step, shapes in _series_ways(L, shifted(src_li, s, width), np.zeros((0, 4)), s, width, True):
            if not LEG_Y0 + 0.2 <= y <= LEG_Y0 + height - 0.2:
                continue
            snake, (xe, ye), squares = _serpentine(xl, step, y, legs, height)
            # the last leg on into the rail's li1 (checked short of it: it is to touch it)
            edge = rail_li + (-1 if side == "p" else 1) * tech.LI_S * NM
            probe = _rect(tech.LI, xe - w / 2, min(ye, edge), xe + w / 2, max(ye, edge))
            if not _free(L, snake + [probe]):
                continue
            cut_wells(trial, s, width)
            trial.add(*shapes, *snake, _rect(tech.LI, xe - w / 2, min(ye, rail_y), xe + w / 2, max(ye, rail_y)))
            cell.remove(*cell.polygons)
            cell.remove(*cell.labels)
            cell.add(*trial.polygons, *trial.labels)
            return (s, s + width), legs, squares + abs(rail_li - ye) / w
    return None


def add_source(cell: gdstk.Cell, pin: str, side: str, legs: int, height: float,
               near: float | None = None) -> Series:
    """A resistor in the source of the device that drives the pin from one side ('p': up
    from VPWR, 'n': down to VGND): the li1 from the source contacts to the rail is cut, and the source joined to the rail
    through an li1 serpentine of `legs` legs `height` um tall in a band (add_series), whose
    last leg runs on into the rail. Only the edge those devices drive sees the resistor,
    and the serpentine's capacitance hangs on the source, not on the pin. The cell is
    edited in place (flat)."""
    if side not in RAILS:
        raise ValueError(f"side must be p or n, not {side!r}")
    if (legs % 2 == 1) != (side == "p"):
        raise ValueError(f"a serpentine into the {RAILS[side][0]} rail needs an {'odd' if side == 'p' else 'even'} "
                         "number of legs (it ends at the top of its window after an odd number)")
    rail_name, rail_y = RAILS[side]
    nets = Nets(cell)
    n = pin_net(cell, nets, pin)
    rail = nets.at(tech.MET1, cell_box(cell)[0] + SITE / 2, rail_y)
    d = nets.shapes[tech.DIFF]
    near_pin = [j for i in _pieces(nets, n, side) for j in _beside(nets, i)]
    sources = sorted({j for j in near_pin if nets._find(nets.offset[tech.DIFF] + j) == rail})
    if not sources:
        raise ValueError(f"{cell.name}: no {side} device drives {pin} from {rail_name}")
    lic = rects(cell, tech.LICON)
    box = (d[sources, 0].min(), d[sources, 1].min(), d[sources, 2].max(), d[sources, 3].max())
    mine = lic[_hits(lic, box)]
    li = nets.of(rail, tech.LI)
    grip = li[[bool(_hits(mine, r).any()) for r in li]]          # li1 on the source contacts
    # the slot halfway between the contacts' li1 and the rail's li1, else nearer the rail
    # (more of the strap left on the source for a via stack to land on)
    sign = 1 if side == "p" else -1
    top = (mine[:, 3].max() if side == "p" else mine[:, 1].min()) + sign * tech.LI_LICON_ENC1 * NM
    rail_li = rail_y - sign * T.RAIL_LI_HALF * NM
    slot = tech.LI_S * NM
    mid = snap((top + rail_li) / 2) - slot / 2
    ends = sorted(np.arange(mid, rail_li - slot + EPS, GRID * 20) if side == "p" else
                  np.arange(mid, rail_li - EPS, -GRID * 20), key=lambda y: abs(y - mid))
    for y0 in ends:
        cut = cell.copy(cell.name, deep_copy=True)
        _cut(cut, nets, rail, y0, y0 + slot, grip[:, 0].min() - EPS, grip[:, 2].max() + EPS)
        after = Nets(cut)
        src = {after.at(tech.LI, (r[0] + r[2]) / 2, (r[1] + r[3]) / 2) for r in mine}
        new_rail = after.at(tech.MET1, cell_box(cut)[0] + SITE / 2, rail_y)
        if len(src) != 1 or new_rail in src:
            raise ValueError(f"{cell.name}: cutting {rail_name} above the source of {pin}'s {side} device "
                             "does not part it")
        done = _source_band(cell, cut, after.of(src.pop(), tech.LI), legs, height, near, side, rail_y, rail_li)
        if done is not None:
            return Series(pin, *done)
    raise ValueError(f"{cell.name}: no band for a resistor in the source of {pin}'s {side} device")


def _rise_to(L: dict, own_li: np.ndarray, y: float):
    """From the net's li1 up to a met3 wire at height y: a via stack on an li1 tap, met2 up
    (or down) to y, a via2 (shapes, x)."""
    for x, yt in sorted(_taps(own_li, wide=True), key=lambda p: abs(p[1] - y)):
        shapes = _stack(x, yt) + [_rect(MET2, x - WIRE2 / 2, min(y, yt), x + WIRE2 / 2, max(y, yt))] + _via2_pad(x, y)
        if _free(L, shapes):
            yield shapes, x


def add_tie(cell: gdstk.Cell, a: str, b: str) -> tuple[float, float, float]:
    """Join net b to net a (pins or named nodes) with a met3 wire over the cell: a wiring
    fault (LVS sees one net), for the upset checks' cases. Returns (x of a, x of b, y)."""
    nets = Nets(cell)
    li = {p: nets.of(pin_net(cell, nets, p), tech.LI) for p in (a, b)}
    L = _layers(cell)
    top = T.HEIGHT * NM - T.RAIL_MET1_HALF * NM - 0.5
    for y in np.arange(snap(top), 1.0, -GRID):
        up_a = next(_rise_to(L, li[a], y), None)
        if up_a is None:
            continue
        probe = cell.copy(cell.name, deep_copy=True)
        probe.add(*up_a[0])
        up_b = next(_rise_to(_layers(probe), li[b], y), None)      # clear of a's way up too
        if up_b is None:
            continue
        wire = _met3(up_a[1], up_b[1], y)
        if _free(L, [wire]):
            cell.add(*up_a[0], *up_b[0], wire)
            return up_a[1], up_b[1], float(y)
    raise ValueError(f"{cell.name}: no met3 way from {a} to {b}")


def add_stack(cell: gdstk.Cell, net: str, nets: Nets | None = None) -> tuple[float, float]:
    """A via stack on the net's li1, as near the gate line as it fits. The cell is edited in
    place; returns where."""
    nets = nets or Nets(cell)
    own = nets.of(pin_net(cell, nets, net), tech.LI)
    L = _layers(cell)
    for x, y in sorted(_taps(own), key=lambda p: abs(p[1] - GATE_Y)):
        if _free(L, _stack(x, y)):
            cell.add(*_stack(x, y))
            return x, y
    raise ValueError(f"{cell.name}: no room for a via stack on {net}")


def cell_box(cell: gdstk.Cell) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = next(p for p in cell.polygons if (p.layer, p.datatype) == tech.PR_BOUNDARY).bounding_box()
    return x0, y0, x1, y1


def flat_copy(gds: Path, name: str) -> tuple[gdstk.Library, gdstk.Cell]:
    """A one-cell library holding the built cell, flattened."""
    src = gdstk.read_gds(str(gds))
    top = next(c for c in src.cells if c.name == name)
    flat = top.copy(name, deep_copy=True).flatten()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(flat)
    return lib, flat
