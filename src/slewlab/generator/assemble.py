"""A cell assembled from built library cells abutted in a row (cells/<cell>/assembly.toml):
the sub-cells' GDS placed left to right from x = 0 and flattened into one cell, each
inter-cell net joined by a horizontal met1 wire on a met1 track that is free of the
sub-cells' own met1 over the net's span, with an mcon onto each pin's li1 at a
met1-track x met2-track crossing. Nets and sub-cell orientations are assigned together by
CP-SAT (assign). Sub-cells' labelled internal nets can be renamed (a part's `nodes`), so
that the storage nodes of two latches keep distinct names. Pure functions returning
geometry (nm; gdstk to draw)."""
from __future__ import annotations

import bisect
import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
from ortools.sat.python import cp_model

from .. import paths, ports
from .. import template as T
from .. import tech
from . import bridge, draw, selftap
from .connected import overlap, touch
from .geometry import Rect
from .netlist import POWER, NetlistError, parse
from .route import G_M1_HALF, VIA_PAD

NM = 1e-3
MCON_HALF = tech.CONT // 2
# met1 around an mcon: m1.5 (0.06) on the two ends along the wire, m1.4 (0.03) across it
PAD = (MCON_HALF + tech.MET1_MCON_ENC1, G_M1_HALF)
assert PAD == VIA_PAD    # the block router's landing (kit L1M1_PR) too
# replaced by one full-width copy (draw.frame), so the template's layers run continuous
FRAME_LAYERS = (tech.PR_BOUNDARY, tech.AREAID_SC, tech.NWELL, tech.HVTP)
PIN_LAYERS = {tech.LI_PIN: tech.LI_LABEL, tech.MET1_PIN: tech.MET1_LABEL}
# pin purposes and text layers of the sub-cells: dropped, the assembly draws its own pins
SUB_PIN_LAYERS = (tech.LI_PIN, tech.MET1_PIN, tech.NWELL_PIN, tech.PWELL_PIN)


# A drop's met1 pad at the pin end (around its via1 and the mcon below it): "across" the
# trunk (0.26 x 0.32, the default: it fits the narrow gap between a sub-cell's vertical met1
# straps where a pin's crossing often sits) or "along" it (0.32 x 0.26, as at the trunk end).
# An across pad is taller than a trunk and keeps the rows on either side free of other nets'
# met1 over it; an along pad leaves them usable. An assembly of li1-only parts, whose pins
# sit on the middle rows, sets pin_pads = "along" in its assembly.toml (slewlab_dicedff_1:
# with across pads CP-SAT proved every order tried infeasible). Either pad is checked
# against every sub-cell shape and every other wire like the rest of the wire.
PIN_PADS = ("across", "along")


def description(name: str) -> Path:
    return paths.CELLS / name / "assembly.toml"


def is_assembled(name: str) -> bool:
    return description(name).exists()


@dataclass
class Part:
    cell: str
    pins: dict[str, str]          # sub-cell pin -> assembled net
    nodes: dict[str, str] = field(default_factory=dict)   # sub-cell's labelled net -> name here


@dataclass
class Assembly:
    name: str
    parts: list[Part]
    ports: list[str]              # signal ports of the assembled cell's schematic
    pin_pads: str = "across"      # the M1M2 pad at a drop's pin end (PIN_PADS)
    over: tuple[str, ...] = ()    # nets on met3 bridges over the row (bridge.py)

    def nets(self) -> list[str]:
        """Every net joining sub-cells, in order of first use (ports too)."""
        out: list[str] = []
        for p in self.parts:
            out += [n for n in p.pins.values() if n not in out]
        return out


def signal_ports(src: Path, name: str) -> list[str]:
    """The signal ports of subckt `name` (its .subckt line; the body may instantiate
    library cells, as slewlab_tmrdff_1's does)."""
    try:
        text = src.read_text()
    except OSError as e:
        raise NetlistError(f"{src}: unreadable ({e.strerror})") from None
    found = ports.subckt_ports(text, name)
    if found is None:
        raise NetlistError(f"{src}: no .subckt {name}")
    return [p for p in found if p not in POWER]


def load(name: str, src: Path | None = None) -> Assembly:
    """Read and check the description against the sub-cells' and the cell's schematics."""
    path = description(name)
    try:
        data = tomllib.loads(path.read_text())
        parts = [Part(str(c["name"]), {str(k): str(v) for k, v in c["pins"].items()},
                      {str(k): str(v) for k, v in c.get("nodes", {}).items()})
                 for c in data["cell"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as e:
        raise NetlistError(f"{path}: unreadable assembly description ({e})") from None
    if not parts:
        raise NetlistError(f"{path}: no [[cell]]")
    pads = data.get("pin_pads", "across")
    if pads not in PIN_PADS:
        raise NetlistError(f"{path}: pin_pads must be one of {', '.join(PIN_PADS)}")
    ports = signal_ports(src or paths.CELLS / name / f"{name}.spice", name)
    over = data.get("over", [])
    if not isinstance(over, list) or not all(isinstance(n, str) for n in over):
        raise NetlistError(f"{path}: over must be a list of net names")
    for p in parts:
        sub = paths.CELLS / p.cell / f"{p.cell}.spice"
        if not sub.exists():
            raise NetlistError(f"{path}: no sub-cell source {sub}")
        want = set(signal_ports(sub, p.cell))
        if set(p.pins) != want:
            raise NetlistError(f"{path}: {p.cell} pins {sorted(p.pins)} != its ports {sorted(want)}")
    used = {n for p in parts for n in p.pins.values()}
    named = [v for p in parts for v in p.nodes.values()]
    if len(set(named)) != len(named) or set(named) & used:
        raise NetlistError(f"{path}: node names {sorted(named)} repeat or name a pin's net")
    if not set(ports) <= used:
        raise NetlistError(f"{path}: ports {sorted(set(ports) - used)} join no sub-cell")
    if set(over) - used:
        raise NetlistError(f"{path}: over names {sorted(set(over) - used)[0]}, a net of no sub-cell pin")
    return Assembly(name, parts, ports, pads, tuple(over))


# ---------------------------------------------------------------------- reading sub-cells


def _nm_box(poly) -> Rect:
    (x0, y0), (x1, y1) = poly.bounding_box()
    return Rect("", round(x0 / NM), round(y0 / NM), round(x1 / NM), round(y1 / NM))


def read_cell(gds: Path, name: str) -> gdstk.Cell:
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing: build {name} first")
    lib = gdstk.read_gds(str(gds))
    for c in lib.cells:
        if c.name == name:
            return c.flatten()
    raise NetlistError(f"{gds}: no cell {name}")


def width(cell: gdstk.Cell) -> int:
    """Placement boundary width, which must lie on the site grid from x = 0."""
    b = [_nm_box(p) for p in cell.polygons if (p.layer, p.datatype) == tech.PR_BOUNDARY]
    if len(b) != 1 or b[0].x0 != 0 or b[0].y0 != 0 or b[0].x1 % T.SITE_W:
        raise NetlistError(f"{cell.name}: placement boundary not one box from (0, 0) on the "
                           f"{T.SITE_W} nm site grid")
    return b[0].x1


def pin_rects(cell: gdstk.Cell, pin: str, dx: int = 0) -> dict[tuple, list[Rect]]:
    """The pin's shapes on each pin purpose (each has its label inside, as draw.pins makes it)."""
    out: dict[tuple, list[Rect]] = {}
    for ld, text in PIN_LAYERS.items():
        labels = [lb.origin for lb in cell.labels if lb.text == pin and (lb.layer, lb.texttype) == text]
        for p in cell.polygons:
            if (p.layer, p.datatype) == ld and any(p.contain(o) for o in labels):
                r = _nm_box(p)
                out.setdefault(ld, []).append(Rect(r.layer, r.x0 + dx, r.y0, r.x1 + dx, r.y1))
    return out


def _covers(rects: list[Rect], x0: int, y0: int, x1: int, y1: int) -> bool:
    if not rects:
        return False
    hole = gdstk.boolean(draw.rect(tech.LI, x0, y0, x1, y1),
                         [draw.rect(tech.LI, r.x0, r.y0, r.x1, r.y1) for r in rects], "not")
    return sum(p.area() for p in hole) < 1e-9


def contacted(cell: gdstk.Cell, li: list[Rect]) -> list[Rect]:
    """The pin's li1 pieces joined to a licon or mcon: a labelled piece with no contact
    is floating (nothing reaches the pin through it), so a wire must not land there."""
    cuts = [_nm_box(p) for p in cell.polygons if (p.layer, p.datatype) in (tech.LICON, tech.MCON)]
    seen = [any(overlap(c, r) for c in cuts) for r in li]
    grown = True
    while grown:              # spread "contacted" through touching pieces
        grown = False
        for i, r in enumerate(li):
            if not seen[i] and any(seen[j] and touch(r, q) for j, q in enumerate(li)):
                seen[i] = grown = True
    return [r for r, ok in zip(li, seen) if ok]


def crossings(li: list[Rect], width: int) -> list[tuple[int, int]]:
    """(x, row) where an mcon lands wholly on the pin's li1: met2 track x met1 track."""
    out = []
    for x in T.met2_tracks(width):
        for r in T.rows():
            y = T.row_y(r)
            if _covers(li, x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF):
                out.append((x, r))
    return out


# ---------------------------------------------------------------------- placing and wiring


@dataclass
class Sub:
    """One sub-cell as read, in its own coordinates."""
    part: Part
    cell: gdstk.Cell
    width: int
    met1: list[Rect]
    pins: dict[str, dict[tuple, list[Rect]]]        # sub pin -> pin purpose -> shapes
    crossings: dict[str, list[tuple[int, int]]]     # sub pin -> (x, row) on its li1
    joins: dict[str, list[tuple[int, int]]] = field(default_factory=dict)  # on its own met1
    cuts: list[Rect] = field(default_factory=list)                         # its mcons
    via1s: list[Rect] = field(default_factory=list)
    met2: list[Rect] = field(default_factory=list)
    labels: list[tuple[str, int, int]] = field(default_factory=list)       # nodes to rename


def read_sub(part: Part, build: Path = paths.BUILD) -> Sub:
    cell = read_cell(build / "cells" / part.cell / f"{part.cell}.gds", part.cell)
    w = width(cell)
    pins = {p: pin_rects(cell, p) for p in part.pins}
    for shapes in pins.values():       # floating pieces are neither landed on nor labelled
        shapes[tech.LI_PIN] = contacted(cell, shapes.get(tech.LI_PIN, []))
    for p, shapes in pins.items():
        if not shapes.get(tech.LI_PIN):
            raise NetlistError(f"{part.cell}: pin {p} has no labelled li1 pin shape joined to a contact")
    met1 = [_nm_box(p) for p in cell.polygons if (p.layer, p.datatype) == tech.MET1]
    cuts = [_nm_box(p) for p in cell.polygons if (p.layer, p.datatype) == tech.MCON]
    labels = [(lb.text, round(lb.origin[0] / NM), round(lb.origin[1] / NM)) for lb in cell.labels
              if (lb.layer, lb.texttype) == tech.LI_NET_TEXT and lb.text in part.nodes]
    missing = sorted(set(part.nodes) - {t for t, *_ in labels})
    if missing:
        raise NetlistError(f"{part.cell}: no label of net {missing[0]} in its layout "
                           "(the assembly renames it)")
    return Sub(part, cell, w, met1, pins,
               {p: crossings(pins[p][tech.LI_PIN], w) for p in pins},
               {p: met1_joins(pins[p].get(tech.MET1_PIN, []), w) for p in pins}, cuts=cuts, labels=labels,
               via1s=[_nm_box(p) for p in cell.polygons if (p.layer, p.datatype) == tech.VIA1],
               met2=[_nm_box(p) for p in cell.polygons if (p.layer, p.datatype) == tech.MET2])


def met1_joins(m1: list[Rect], width: int) -> list[tuple[int, int]]:
    """(x, row) where a wire's end lies wholly on the pin's own met1: the wire joins the pin
    there in metal, with no mcon and no landing pad."""
    xs = sorted(set(T.met2_tracks(width)) | {(q.x0 + q.x1) // 2 for q in m1})  # off the grid: inside
    h = tech.MET1_W // 2        # the trunk's end on the metal (no landing pad)
    return [(x, r) for x in xs for r in T.rows()
            if _covers(m1, x - h, T.row_y(r) - h, x + h, T.row_y(r) + h)]


@dataclass
class Placed:
    sub: Sub
    x0: int
    mirrored: bool              # about its vertical axis (MY): met2 tracks stay on the grid

    @property
    def part(self) -> Part:
        return self.sub.part

    @property
    def width(self) -> int:
        return self.sub.width

    def x(self, x: int) -> int:
        return self.x0 + (self.sub.width - x if self.mirrored else x)

    def rect(self, r: Rect) -> Rect:
        xa, xb = self.x(r.x0), self.x(r.x1)
        return Rect(r.layer, min(xa, xb), r.y0, max(xa, xb), r.y1)

    @property
    def met1(self) -> list[Rect]:
        return [self.rect(r) for r in self.sub.met1]

    def pin(self, p: str, ld: tuple = tech.LI_PIN) -> list[Rect]:
        return [self.rect(r) for r in self.sub.pins[p].get(ld, [])]

    def crossings(self, p: str) -> list[tuple[int, int]]:
        return sorted((self.x(x), r) for x, r in self.sub.crossings[p])

    def joins(self, p: str) -> list[tuple[int, int]]:
        return sorted((self.x(x), r) for x, r in self.sub.joins.get(p, []))


def place(subs: list[Sub], mirrored: tuple[bool, ...]) -> list[Placed]:
    """Sub-cells abutted left to right from x = 0 (each boundary on the site grid)."""
    out, x = [], 0
    for sub, m in zip(subs, mirrored):
        out.append(Placed(sub, x, m))
        x += sub.width
    return out


@dataclass
class Wire:
    """A minimum-width met1 trunk on a track with a via landing (the kit's L1M1 pad: m1.4
    and m1.5 around the mcon) at each pin: thin enough that the next track may hold
    another net's trunk, as long as the landings on the two tracks keep apart in x.
    A pin whose crossings all lie on other rows is reached by a drop: via1 on the trunk,
    met2 down (or up) the met2 track, via1 and mcon onto the pin's crossing (the kit's
    M1M2 pads: m1 0.32 x 0.26 along the trunk, 0.26 x 0.32 across it at the pin, where
    the pin's crossing often sits in a narrow gap between its cell's met1 straps)."""
    net: str
    row: int
    vias: list[int]            # landing x on the row (an mcon, unless in joins or drops)
    joins: frozenset = frozenset()   # landings on a pin's own met1: no mcon
    drops: tuple = ()          # (x, pin row): met2 from the trunk at x to the pin's crossing
    along: bool = False        # the pin-end pads along the trunk (PIN_PADS)

    @property
    def drop_rows(self) -> dict[int, int]:
        return dict(self.drops)

    def trunk(self) -> Rect:
        y, h = T.row_y(self.row), tech.MET1_W // 2
        return Rect("m1", self.vias[0], y - h, self.vias[-1], y + h)

    def direct(self) -> list[int]:
        d = self.drop_rows
        return [x for x in self.vias if x not in self.joins and x not in d]

    def pads(self) -> list[Rect]:
        return [_landing(x, self.row) for x in self.direct()]

    def met1_items(self) -> list[tuple[int, Rect, bool]]:
        """(row, met1 rect, taller than the trunk) of every met1 shape."""
        out = [(self.row, self.trunk(), False)] + [(self.row, p, True) for p in self.pads()]
        for x, r in self.drops:
            out += [(self.row, _via_pad(x, self.row), True), (r, _via_pad(x, r, not self.along), True)]
        return out

    def rects(self) -> list[Rect]:
        return [q for _, q, _ in self.met1_items()]

    def mcons(self) -> list[tuple[int, int]]:
        return [(x, self.row) for x in self.direct()] + list(self.drops)

    def via1s(self) -> list[tuple[int, int]]:
        return [pt for x, r in self.drops for pt in ((x, self.row), (x, r))]

    def met2(self) -> list[Rect]:
        out = []
        for x, r in self.drops:
            ya, yb = sorted((T.row_y(self.row), T.row_y(r)))
            out.append(Rect("m2", x - M2_PAD[0], ya - M2_PAD[1], x + M2_PAD[0], yb + M2_PAD[1]))
        return out


# the kit's M1M2_PR: via1 0.15 square, met1 0.32 x 0.26, met2 0.26 x 0.32 around it
VIA1_HALF = tech.VIA1_W // 2
M1_VIA_PAD = (VIA1_HALF + tech.MET1_VIA1_ENC1, VIA1_HALF + tech.MET1_VIA1_ENC)
M2_PAD = (VIA1_HALF + tech.MET2_VIA1_ENC, VIA1_HALF + tech.MET2_VIA1_ENC1)
# across the trunk (at the pin): it holds the mcon's landing turned (m1.5 along y)
assert M1_VIA_PAD[1] >= MCON_HALF + tech.MET1_MCON_ENC and M1_VIA_PAD[0] >= MCON_HALF + tech.MET1_MCON_ENC1
assert 4 * M1_VIA_PAD[0] * M1_VIA_PAD[1] >= tech.MET1_AREA
assert 4 * M2_PAD[0] * M2_PAD[1] >= tech.MET2_AREA
assert T.MET2_PITCH - 2 * M2_PAD[0] >= tech.MET2_S          # drops on neighbouring tracks


def _via_pad(x: int, r: int, across: bool = False) -> Rect:
    y = T.row_y(r)
    hx, hy = M1_VIA_PAD[::-1] if across else M1_VIA_PAD
    return Rect("m1", x - hx, y - hy, x + hx, y + hy)


def _free(w: Rect, blocks: list[Rect], s: int = tech.MET1_S) -> bool:
    return not any(b.x0 < w.x1 + s and w.x0 < b.x1 + s and b.y0 < w.y1 + s and w.y0 < b.y1 + s
                   for b in blocks)


def _square(x: int, y: int, h: int) -> Rect:
    return Rect("", x - h, y - h, x + h, y + h)


def _windows(points: list[list[int]]) -> list[tuple[int, int, list[int]]]:
    """Every (lo, hi, one x per pin) holding one crossing of each pin, shortest first."""
    out = []
    for lo in sorted({x for xs in points for x in xs}):
        pick = [min((x for x in xs if x >= lo), default=None) for xs in points]
        if None not in pick and min(pick) == lo:
            out.append((max(pick) - lo, lo, max(pick), pick))
    return [(lo, hi, pick) for _, lo, hi, pick in sorted(out)]


def _notched(rects: list[Rect], own: list[Rect]) -> bool:
    """The wire with the net's own met1: a gap or notch below met1 spacing anywhere in the
    union (Magic checks spacing within one polygon too)? A closing by half the spacing
    fills exactly such gaps."""
    def poly(r: Rect):
        return gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1))
    near = [o for o in own if any(not _free(q, [o]) for q in rects)]
    union = gdstk.boolean([poly(r) for r in rects + near], [], "or")
    h = tech.MET1_S / 2 - 0.1
    closed = gdstk.offset(gdstk.offset(union, h, join="miter"), -h, join="miter")
    return bool(gdstk.boolean(closed, union, "not"))


@dataclass
class Obstacles:
    """What a wire must keep clear of: other nets' met1, the net's own met1 (no notch),
    every mcon, via1 and met2 already there."""
    met1: list[Rect]
    own: list[Rect] = field(default_factory=list)
    mcons: list[Rect] = field(default_factory=list)
    via1s: list[Rect] = field(default_factory=list)
    met2: list[Rect] = field(default_factory=list)

    def add(self, w: Wire) -> None:
        self.met1 += w.rects()
        self.mcons += [_square(x, T.row_y(r), MCON_HALF) for x, r in w.mcons()]
        self.via1s += [_square(x, T.row_y(r), VIA1_HALF) for x, r in w.via1s()]
        self.met2 += w.met2()


def _clear(w: Wire, blocks, own: list[Rect] = (), cuts: list[Rect] = ()) -> bool:
    """met1 spacing to every block and to the net's own metal it does not join (Magic
    checks spacing within a net too), mcon, via1 and met2 spacing to those already there.
    `blocks` is an Obstacles or a list of met1 rects (with own and cuts)."""
    ob = blocks if isinstance(blocks, Obstacles) else Obstacles(list(blocks), list(own), list(cuts))
    rects = w.rects()
    if not all(_free(q, ob.met1) for q in rects):
        return False
    if _notched(rects, ob.own):
        return False
    if not all(_free(_square(x, T.row_y(r), MCON_HALF), ob.mcons, tech.MCON_S) for x, r in w.mcons()):
        return False
    if not all(_free(_square(x, T.row_y(r), VIA1_HALF), ob.via1s, tech.VIA1_S) for x, r in w.via1s()):
        return False
    return all(_free(q, ob.met2, tech.MET2_S) for q in w.met2())


def choose_track(net: str, pin_points: list[list[tuple[int, int]]], blocks: list[Rect],
                 metal: frozenset = frozenset(), own: list[Rect] = (), cuts: list[Rect] = ()) -> Wire:
    """The first met1 track (and shortest span on it) where one wire reaches a crossing of
    every pin of the net on that track and keeps met1 spacing to every block (and to the
    net's own metal it does not join) and mcon spacing; else a clear error."""
    for r in T.rows():
        on_row = [[x for x, rr in pts if rr == r] for pts in pin_points]
        for lo, hi, pick in _windows(on_row):
            w = Wire(net, r, sorted(set(pick)), frozenset(x for x in pick if (x, r) in metal))
            if _clear(w, blocks, list(own), list(cuts)):
                return w
    raise NetlistError(f"net {net}: no met1 track free of the sub-cells' met1 "
                       "(and of other wires) reaches a crossing on every pin")


# ---------------------------------------------------------------------- the assignment
#
# Every net that joins two or more sub-cell pins gets one wire (a trunk row and one
# landing per pin, on the trunk or by a met2 drop); every sub-cell gets an orientation.
# Candidates are enumerated per net, for each orientation of the sub-cells within the
# net's reach, and filtered against the sub-cells' own shapes (_clear); CP-SAT then picks
# one candidate per net and one orientation per sub-cell so that no two wires of
# different nets break met1, mcon, via1 or met2 spacing, with the least cost (trunk
# length, met2 length, a via pair per drop; then the fewest mirrored sub-cells).
# Conflicts are posted as cliques: met1 shapes on one row whose x extents (grown by half
# the spacing) share a point; met2 drops on one track whose y extents do; on adjacent
# rows only the pads can meet (the asserts below), pad against pad at nearby x. The
# chosen wires are checked again shape by shape (_recheck).

REACH = 600          # nm around a wire within which a sub-cell's shapes can conflict with it
PAD_HALF_H = max(PAD[1], M1_VIA_PAD[0])                        # the tallest pad
ROW_GAP_TRUNKS = T.TRACK_PITCH - tech.MET1_W                   # trunks one row apart
ROW_GAP_FAR = 2 * T.TRACK_PITCH - 2 * PAD_HALF_H               # any shapes two rows apart
assert ROW_GAP_TRUNKS >= tech.MET1_S and ROW_GAP_FAR >= max(tech.MET1_S, tech.MCON_S, tech.VIA1_S)
assert PAD[1] >= tech.MET1_W // 2      # on a row, the pads' y band holds the trunk's
DROP_COST = 1000                       # nm of trunk a drop (two vias, met2) is worth
SOLVE_DET_TIME = 60.0                  # deterministic budget of one solve (never wall clock)


@dataclass
class Candidate:
    net: str
    wire: Wire
    cond: tuple[tuple[int, bool], ...]      # (sub-cell index, mirrored) it was found under

    @property
    def key(self) -> tuple:
        w = self.wire
        return (self.net, w.row, tuple(w.vias), w.joins, w.drops)

    @property
    def cost(self) -> int:
        w = self.wire
        return (w.vias[-1] - w.vias[0] + sum(abs(T.row_y(w.row) - T.row_y(r)) + DROP_COST
                                              for _, r in w.drops) + w.row)


def net_ends(asm: Assembly) -> dict[str, list[tuple[int, str]]]:
    """Net -> (sub-cell index, pin) of every net with two or more sub-cell pins."""
    out: dict[str, list[tuple[int, str]]] = {}
    for i, p in enumerate(asm.parts):
        for pin, n in p.pins.items():
            out.setdefault(n, []).append((i, pin))
    return {n: e for n, e in out.items() if len(e) >= 2}


def _row_windows(pts: list[list[int]]) -> list[tuple[int, int, list[int]]]:
    """Landing choices on one row: shortest first, each pin's crossing nearest to the right
    of every start and nearest to the left of every end."""
    out = {}
    for lo, hi, pick in _windows(pts):
        out[tuple(pick)] = (hi - lo, lo, hi, pick)
    for lo, hi, pick in _windows([[-x for x in xs] for xs in pts]):
        pick = [-x for x in pick]
        out[tuple(pick)] = (max(pick) - min(pick), min(pick), max(pick), pick)
    return [(lo, hi, pick) for _, lo, hi, pick in sorted(out.values())]


def _extent(rects: list[Rect]) -> tuple[int, int]:
    return min(r.x0 for r in rects), max(r.x1 for r in rects)


def _options(pts: list[tuple[int, int]], metal: set, r: int, drop_ok) -> dict[int, object]:
    """One pin's landings for a trunk on row r: x -> 'on' (a crossing or its own met1 on
    the row) or the row of the crossing nearest to r at x whose drop clears the sub-cells'
    shapes (drop_ok)."""
    out: dict[int, object] = {}
    for x, rr in pts:
        if rr == r:
            out[x] = "on"
    for x, rr in sorted(pts, key=lambda p: (abs(p[1] - r), p[1])):
        if x not in out and (x, rr) not in metal and drop_ok(x, r, rr):
            out[x] = rr
    return out


def _drop_checker(ob: "Obstacles", along: bool = False):
    """drop_ok(x, trunk row, pin row): the drop's own shapes clear of the sub-cells'."""
    memo: dict[tuple, bool] = {}

    def ok(x: int, r: int, rr: int) -> bool:
        k = (x, r, rr)
        if k not in memo:
            w = Wire("", r, [x], drops=((x, rr),), along=along)
            memo[k] = (all(_free(q, ob.met1) for q in w.rects()) and
                       all(_free(q, ob.met2, tech.MET2_S) for q in w.met2()) and
                       _free(_square(x, T.row_y(rr), MCON_HALF), ob.mcons, tech.MCON_S) and
                       all(_free(_square(x, T.row_y(y), VIA1_HALF), ob.via1s, tech.VIA1_S)
                           for _, y in w.via1s()))
        return memo[k]
    return ok


def candidates(subs: list[Sub], net: str, ends: list[tuple[int, str]],
               along: bool = False) -> list[Candidate]:
    """Every wire of the net clear of the sub-cells' shapes, for each orientation of the
    sub-cells it can reach (those of its pins and their neighbours)."""
    idx = sorted({i for i, _ in ends})
    # the sub-cells whose orientation can change a wire of the net: its pins' cells, and
    # those within reach whose shapes a wire must clear are not the same mirrored
    # (an li1-only part's shapes between the rails are nothing a wire can meet)
    pinned = set(idx)
    reach = [i for i in range(max(0, idx[0] - 1), min(len(subs), idx[-1] + 2))
             if i in pinned or not _mirror_blind(subs[i])]
    x0s = list(itertools.accumulate([0] + [s.width for s in subs]))
    seen: dict[tuple, Candidate] = {}
    for flags in itertools.product((False, True), repeat=len(reach)):
        m = [False] * len(subs)
        for i, f in zip(reach, flags):
            m[i] = f
        placed = place(subs, tuple(m))
        pe = [(placed[i], p) for i, p in ends]
        pts = [sorted(set(pl.crossings(p)) | set(pl.joins(p))) for pl, p in pe]
        metal = {pt for pl, p in pe for pt in set(pl.joins(p)) - set(pl.crossings(p))}
        near = [placed[i] for i in reach]
        ob = obstacles(near, pe)
        drop_ok = _drop_checker(ob, along)
        for r in T.rows():
            opts = [_options(p, metal, r, drop_ok) for p in pts]
            for lo, hi, pick in _row_windows([sorted(o) for o in opts]):
                kinds = [o[x] for o, x in zip(opts, pick)]
                if len(set(pick)) < len(pick) and any(k != "on" for k in kinds):
                    continue       # a drop and another landing at one x: not drawn
                drops = tuple(sorted((x, k) for x, k in zip(pick, kinds) if k != "on"))
                w = Wire(net, r, sorted(set(pick)),
                         frozenset(x for x, k in zip(pick, kinds) if k == "on" and (x, r) in metal), drops,
                         along)
                a, b = _extent(w.rects())
                rel = sorted({i for i, _ in ends} |
                             {i for i in reach if x0s[i] < b + REACH and a - REACH < x0s[i + 1]})
                cond = tuple((i, m[i]) for i in rel)
                k = (r, tuple(w.vias), w.joins, drops, cond)
                if k in seen:
                    continue
                if _clear(w, ob):
                    seen[k] = Candidate(net, w, cond)
    return list(seen.values())


def _mirror_blind(sub: Sub) -> bool:
    """A sub-cell whose met1, mcon, via1 and met2 that reach the routing rows are the same
    in both orientations (none but the rails' own): no wire's clearance depends on how it
    is turned."""
    lo = T.row_y(T.FIRST_ROW) - T.TRACK_PITCH
    hi = T.row_y(T.LAST_ROW) + T.TRACK_PITCH
    shapes = {(r.x0, r.y0, r.x1, r.y1) for r in sub.met1 + sub.cuts + sub.via1s + sub.met2
              if r.y1 > lo and r.y0 < hi}
    return shapes == {(sub.width - x1, y0, sub.width - x0, y1) for x0, y0, x1, y1 in shapes}


def obstacles(placed: list[Placed], ends: list[tuple[Placed, str]]) -> Obstacles:
    """The sub-cells' shapes a wire of the net with these ends must keep clear of; the
    pins' own met1 is the net's (no obstacle, but no notch with it either)."""
    own_r = {(r.x0, r.y0, r.x1, r.y1) for pl, p in ends for r in pl.pin(p, tech.MET1_PIN)}
    m1 = [r for pl in placed for r in pl.met1]
    return Obstacles([b for b in m1 if (b.x0, b.y0, b.x1, b.y1) not in own_r],
                     [b for b in m1 if (b.x0, b.y0, b.x1, b.y1) in own_r],
                     [pl.rect(c) for pl in placed for c in pl.sub.cuts],
                     [pl.rect(c) for pl in placed for c in pl.sub.via1s],
                     [pl.rect(c) for pl in placed for c in pl.sub.met2])


def _pads_clash(a: tuple, b: tuple) -> bool:
    """Two met1 shapes (row, rect, x, with an mcon) on adjacent rows too close."""
    (_, ra, xa, ca, _), (_, rb, xb, cb, _) = a, b
    if not _free(ra, [rb]):
        return True
    ya, yb = (ra.y0 + ra.y1) // 2, (rb.y0 + rb.y1) // 2
    return bool(ca and cb and not _free(_square(xa, ya, MCON_HALF), [_square(xb, yb, MCON_HALF)], tech.MCON_S))


class _Model:
    """CP-SAT over the candidates of some nets. Conflicts are posted between shapes, not
    wires: each distinct shape of a net (a met1 interval on a row, a pad, a met2 interval
    on a track) is one variable that every wire holding it implies."""

    def __init__(self, n_subs: int, cands: dict[str, list[Candidate]]):
        m = self.m = cp_model.CpModel()
        self.mir = [m.NewBoolVar(f"mirror{i}") for i in range(n_subs)]
        self.x: list[tuple[Candidate, object]] = []
        geo: dict[tuple, object] = {}          # one var per distinct wire of a net
        users: dict[tuple, list] = {}
        self.geo_wire: dict[tuple, Wire] = {}
        cost = []
        for net in sorted(cands):
            xs = []
            for c in cands[net]:
                v = m.NewBoolVar("")
                xs.append(v)
                for i, f in c.cond:
                    m.AddImplication(v, self.mir[i] if f else self.mir[i].Not())
                g = geo.get(c.key)
                if g is None:
                    g = geo[c.key] = m.NewBoolVar("")
                    self.geo_wire[c.key] = c.wire
                    cost.append(c.cost * g)
                m.AddImplication(v, g)
                users.setdefault(c.key, []).append(v)
                self.x.append((c, v))
            m.AddExactlyOne(xs)
        for k, g in geo.items():                 # a wire is drawn only if chosen
            m.AddBoolOr(users[k]).OnlyEnforceIf(g)
        self._conflicts(geo)
        m.Minimize(sum(cost) + sum(self.mir))

    def _shape(self, key: tuple, g) -> object:
        u = self.shapes.get(key)
        if u is None:
            u = self.shapes[key] = self.m.NewBoolVar("")
        self.m.AddImplication(g, u)
        return u

    def _sweep(self, items: list[tuple[int, int, str, object]]) -> None:
        """items: (lo, hi, net, var) on one line; at every start, the nets covering that
        point: at most one of them."""
        items = sorted(items, key=lambda t: t[0])
        active: list = []
        for i, (a, b, net, u) in enumerate(items):
            if i + 1 < len(items) and items[i + 1][0] == a:
                active.append((a, b, net, u))
                continue
            active = [t for t in active if t[1] > a] + [(a, b, net, u)]
            nets: dict[str, list] = {}
            for _, _, n, v in active:
                nets.setdefault(n, []).append(v)
            if len(nets) < 2:
                continue
            cover = []
            for n, vs in nets.items():
                if len(vs) == 1:
                    cover.append(vs[0])
                else:
                    c = self.m.NewBoolVar("")
                    for v in vs:
                        self.m.AddImplication(v, c)
                    cover.append(c)
            self.m.AddAtMostOne(cover)

    def _conflicts(self, geo: dict[tuple, object]) -> None:
        h, h2 = tech.MET1_S // 2, tech.MET2_S // 2
        self.shapes: dict[tuple, object] = {}
        rows: dict[int, dict] = {}
        tracks: dict[int, dict] = {}
        pads: dict[int, dict] = {}
        for k, g in geo.items():
            w, net = self.geo_wire[k], k[0]
            cut = set(w.mcons())
            for r, q, tall in w.met1_items():
                iv = (q.x0 - h, q.x1 + h)
                rows.setdefault(r, {})[(net,) + iv] = self._shape(("row", net, r) + iv, g)
                x = (q.x0 + q.x1) // 2
                pk = (net, q.x0, q.y0, q.x1, q.y1, tall and (x, r) in cut, tall)
                pads.setdefault(r, {})[pk] = self._shape(("pad", r) + pk, g)
            for q in w.met2():
                iv = (q.y0 - h2, q.y1 + h2)
                x = (q.x0 + q.x1) // 2
                tracks.setdefault(x, {})[(net,) + iv] = self._shape(("m2", x, net) + iv, g)
        for line in list(rows.values()) + list(tracks.values()):   # met1 on a row, met2 on a track
            self._sweep([(a, b, n, u) for (n, a, b), u in line.items()])
        s = max(tech.MET1_S, tech.MCON_S, tech.VIA1_S)
        for r, items in pads.items():            # adjacent rows: a pad against anything
            above = sorted(pads.get(r + 1, {}).items(), key=lambda t: t[0][1])
            x0s = [k[1] for k, _ in above]
            for ka, ua in items.items():
                qa = Rect("", *ka[1:5])
                hi = bisect.bisect_left(x0s, qa.x1 + s)
                for kb, ub in above[:hi]:
                    if ka[0] == kb[0] or not (ka[6] or kb[6]) or kb[3] + s <= qa.x0:
                        continue                 # one net, two trunks (ROW_GAP_TRUNKS), apart
                    qb = Rect("", *kb[1:5])
                    if _pads_clash((r, qa, (qa.x0 + qa.x1) // 2, ka[5], ka[6]),
                                   (r + 1, qb, (qb.x0 + qb.x1) // 2, kb[5], kb[6])):
                        self.m.AddBoolOr([ua.Not(), ub.Not()])

    def solve(self, det_time: float = SOLVE_DET_TIME):
        s = cp_model.CpSolver()
        s.parameters.num_workers = 1           # deterministic: same source, same layout
        s.parameters.random_seed = 1
        s.parameters.max_deterministic_time = det_time
        st = s.Solve(self.m)
        if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return None
        mir = tuple(bool(s.Value(v)) for v in self.mir)
        chosen = [c for c, v in self.x if s.Value(v)]
        gap = 0.0 if st == cp_model.OPTIMAL else \
            abs(s.ObjectiveValue() - s.BestObjectiveBound()) / max(1.0, abs(s.ObjectiveValue()))
        return mir, chosen, gap


def assign(name: str, asm: Assembly, subs: list[Sub]) -> tuple[tuple[bool, ...], list[Wire], float]:
    """One orientation per sub-cell and one wire per net (module comment above); a net
    that cannot be placed is named in a one-line error."""
    ends = {n: e for n, e in net_ends(asm).items() if n not in asm.over}   # bridges: after
    along = asm.pin_pads == "along"
    cands = {n: candidates(subs, n, e, along) for n, e in ends.items()}
    for n in ends:
        if not cands[n]:
            raise NetlistError(f"{name}: net {n}: no met1 track free of the sub-cells' shapes "
                               "reaches every pin (in any orientation)")
    got = _Model(len(subs), cands).solve()
    if got is None:
        # most constrained first: the first net whose wire cannot join the others' is named
        order = sorted(ends, key=lambda n: (len(cands[n]), n))
        for k in range(2, len(order) + 1):
            if _Model(len(subs), {n: cands[n] for n in order[:k]}).solve() is None:
                raise NetlistError(f"{name}: net {order[k - 1]}: no met1 track free of the sub-cells' "
                                   f"shapes and of the wires of {', '.join(order[:k - 1])} reaches "
                                   "every pin (in any orientation)")
        raise NetlistError(f"{name}: no assignment of nets to met1 tracks")
    mir, chosen, gap = got
    ws = [c.wire for c in sorted(chosen, key=lambda c: list(ends).index(c.net))]
    _recheck(name, place(subs, mir), ws)
    return mir, ws, gap


def _recheck(name: str, placed: list[Placed], ws: list[Wire]) -> None:
    """The chosen wires checked one by one as drawn (every sub-cell's shapes, the wires
    before): the model's cliques must not have let a spacing error through."""
    done: list[Wire] = []
    for w in ws:
        ends = [(pl, p) for pl in placed for p, n in pl.part.pins.items() if n == w.net]
        ob = obstacles(placed, ends)
        for o in done:
            ob.add(o)
        if not _clear(w, ob):
            raise NetlistError(f"{name}: net {w.net}: the chosen wire on row {w.row} breaks "
                               "a spacing rule (assembler defect)")
        done.append(w)


def _landing(x: int, r: int) -> Rect:
    y = T.row_y(r)
    return Rect("m1", x - PAD[0], y - PAD[1], x + PAD[0], y + PAD[1])


def _bridge_shapes(bridges: list, along: bool) -> list[tuple[str, Rect, Rect]]:
    """(net, met1 pad, met2 strip) of every bridge stack."""
    return [(b.net, bridge.pin_pad(e, along), bridge.met2(e, b.y)) for b in bridges for e in b.ends]


def access(asm: Assembly, placed: list[Placed], ws: list[Wire], bridges: list = ()) -> dict[str, int]:
    """Per port: its contacted li1 crossings where a router's via landing keeps met1
    spacing to every other net's met1 and its via1 up finds met2 free of other nets."""
    out = {}
    m2_all = [q for pl in placed for q in (pl.rect(c) for c in pl.sub.met2)]
    stacks = _bridge_shapes(bridges, asm.pin_pads == "along")
    for port in asm.ports:
        ends = [(pl, p) for pl in placed for p, n in pl.part.pins.items() if n == port]
        own = [q for w in ws if w.net == port for q in w.rects()] + \
            [r for pl, p in ends for r in pl.pin(p, tech.MET1_PIN)] + [q for n, q, _ in stacks if n == port]
        foreign = [q for w in ws if w.net != port for q in w.rects()] + \
            [m for pl in placed for m in pl.met1 if m not in own] + [q for n, q, _ in stacks if n != port]
        m2 = [q for w in ws if w.net != port for q in w.met2()] + m2_all + \
            [q for n, _, q in stacks if n != port]
        out[port] = sum(_free(_landing(x, r), foreign) and
                        _free(Rect("", x - M2_PAD[0], T.row_y(r) - M2_PAD[1], x + M2_PAD[0],
                                   T.row_y(r) + M2_PAD[1]), m2, tech.MET2_S)
                        for pl, p in ends for x, r in pl.crossings(p))
    return out


# ---------------------------------------------------------------------- drawing


def _copy(pl: Placed) -> list[gdstk.Polygon]:
    drop = set(FRAME_LAYERS) | set(SUB_PIN_LAYERS)
    out = []
    for p in pl.sub.cell.polygons:
        if (p.layer, p.datatype) in drop:
            continue
        q = p.copy()
        if pl.mirrored:
            q.mirror((0, 0), (0, 1)).translate(pl.width * NM, 0)
        out.append(q.translate(pl.x0 * NM, 0))
    return out


def _pins(cell: gdstk.Cell, asm: Assembly, placed: list[Placed], ws: list[Wire], bridges: list = ()) -> None:
    """Each port: its sub-cells' pin shapes (and its wire, and its bridge stacks' met1 pads)
    on the pin purposes, labelled."""
    for port in asm.ports:
        shapes = [(ld, r) for pl in placed for p, n in pl.part.pins.items() if n == port
                  for ld in PIN_LAYERS for r in pl.pin(p, ld)]
        shapes += [(tech.MET1_PIN, q) for w in ws if w.net == port for q in w.rects()]
        shapes += [(tech.MET1_PIN, q) for n, q, _ in _bridge_shapes(bridges, asm.pin_pads == "along")
                   if n == port]
        for ld, r in shapes:
            cell.add(draw.rect(ld, r.x0, r.y0, r.x1, r.y1))
            draw.label(cell, PIN_LAYERS[ld], port, (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2)


def internal_nets(asm: Assembly) -> list[str]:
    """Nets of the assembly that are no port (labelled in the layout, not pins)."""
    return [n for n in asm.nets() if n not in asm.ports]


def draw_cell(asm: Assembly, placed: list[Placed], ws: list[Wire], wells: bool = True,
              bridges: list = ()) -> gdstk.Cell:
    """wells: VPB/VNB labelled as ports (not in a self-tapped cell: its taps tie them)."""
    total = sum(pl.width for pl in placed)
    cell = gdstk.Cell(asm.name)
    cell.add(*(p for p in draw.frame(total) if (p.layer, p.datatype) in FRAME_LAYERS))
    for pl in placed:
        cell.add(*_copy(pl))
    for w in ws:
        cell.add(*(draw.rect(tech.MET1, r.x0, r.y0, r.x1, r.y1) for r in w.rects()))
        cell.add(*(draw.rect(tech.MET2, r.x0, r.y0, r.x1, r.y1) for r in w.met2()))
        cell.add(*(draw.square(tech.MCON, x, T.row_y(r), MCON_HALF) for x, r in w.mcons()))
        cell.add(*(draw.square(tech.VIA1, x, T.row_y(r), VIA1_HALF) for x, r in w.via1s()))
    along = asm.pin_pads == "along"
    for b in bridges:
        m3 = b.met3()
        cell.add(draw.rect(tech.MET3, m3.x0, m3.y0, m3.x1, m3.y1))
        for e in b.ends:
            for r, ld in ((bridge.pin_pad(e, along), tech.MET1), (bridge.met2(e, b.y), tech.MET2)):
                cell.add(draw.rect(ld, r.x0, r.y0, r.x1, r.y1))
            if e.cut:
                cell.add(draw.square(tech.MCON, e.x, T.row_y(e.row), MCON_HALF))
            cell.add(draw.square(tech.VIA1, e.x, T.row_y(e.row), VIA1_HALF),
                     draw.square(tech.VIA2, e.x, b.y, bridge.VIA2_HALF))
    _pins(cell, asm, placed, ws, bridges)
    for pl in placed:            # the sub-cells' named nets under the assembled cell's names
        for text, x, y in pl.sub.labels:
            draw.label(cell, tech.LI_NET_TEXT, pl.part.nodes[text], pl.x(x), y)
    # the assembly's own nets: named ONCE, on the first pin's li1. Magic gives every piece
    # that carries a label the label's name, and netgen joins nets of one name: a label on
    # each piece would join a net that a missing wire had cut (LVS passed without v3's trunk).
    for net in internal_nets(asm):
        pl, p = next((pl, p) for pl in placed for p, n in pl.part.pins.items() if n == net)
        r = max(pl.pin(p), key=lambda q: ((q.x1 - q.x0) * (q.y1 - q.y0), q.x0, q.y0))
        draw.label(cell, tech.LI_NET_TEXT, net, (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2)
    draw.power_labels(cell, total, wells)
    return cell


@dataclass
class Assembled:
    cell: gdstk.Cell
    sites: int
    wires: list[Wire]
    access: dict[str, int]
    mirrored: tuple[bool, ...]
    gap: float = 0.0
    nodes: list[str] = field(default_factory=list)     # internal nets labelled
    parts: list[str] = field(default_factory=list)     # sub-cells left to right (taps too)
    taps: list[tuple[int, int]] = field(default_factory=list)   # tap cells inside (x, nm)
    bridges: list = field(default_factory=list)        # met3 bridges (bridge.Bridge)


def with_taps(asm: Assembly, subs: list[Sub], build: Path = paths.BUILD) -> tuple[Assembly, list[Sub]]:
    """A self-tapped cell's row with its tap sub-cells inserted (selftap.plan)."""
    at = selftap.plan(asm.name, [s.width for s in subs], [selftap.spans(s.cell) for s in subs])
    parts, out = list(asm.parts), list(subs)
    for i in sorted(at, reverse=True):
        tap = Part(selftap.TAP, {})
        parts.insert(i, tap)
        out.insert(i, read_sub(tap, build))
    return Assembly(asm.name, parts, asm.ports, asm.pin_pads, asm.over), out


def assemble(name: str, build: Path = paths.BUILD, src: Path | None = None) -> Assembled:
    """The row in the description's order (a self-tapped cell's taps inserted); each
    sub-cell's orientation and each net's wire chosen together (assign)."""
    asm = load(name, src)
    subs = [read_sub(p, build) for p in asm.parts]
    if paths.self_tapped(name):
        asm, subs = with_taps(asm, subs, build)
    mir, ws, gap = assign(name, asm, subs)
    placed = place(subs, mir)
    total = sum(pl.width for pl in placed)
    bridges = bridge.place(name, list(asm.over), placed, ws, asm.pin_pads == "along")
    cell = draw_cell(asm, placed, ws, not paths.self_tapped(name), bridges)
    ports.order_labels(cell, ports.layout_order(name, src or paths.CELLS / name / f"{name}.spice"))
    return Assembled(cell, total // T.SITE_W, ws, access(asm, placed, ws, bridges), mir, gap,
                     sorted({v for p in asm.parts for v in p.nodes.values()} | set(internal_nets(asm))),
                     [p.cell for p in asm.parts], selftap.spans(cell), bridges)


def met1_fraction(cell: gdstk.Cell, width: int) -> float:
    """Area of met1 between the rails (merged) over the cell's interior, as build.py reports it."""
    inner = draw.rect(tech.MET1, 0, T.RAIL_MET1_HALF, width, T.HEIGHT - T.RAIL_MET1_HALF)
    m1 = [p for p in cell.polygons if (p.layer, p.datatype) == tech.MET1]
    area = sum(p.area() for p in gdstk.boolean(m1, inner, "and")) / NM ** 2
    return area / (width * (T.HEIGHT - 2 * T.RAIL_MET1_HALF))


def sub_cells(name: str) -> list[str]:
    """The sub-cells an assembled cell needs built first (each once; a self-tapped cell's taps)."""
    return list(dict.fromkeys([p.cell for p in load(name).parts] + [selftap.TAP] * paths.self_tapped(name)))
