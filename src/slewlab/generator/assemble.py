"""A cell assembled from built library cells abutted in a row (cells/<cell>/assembly.toml):
the sub-cells' GDS placed left to right from x = 0 and flattened into one cell, each
inter-cell net joined by a horizontal met1 wire on a met1 track that is free of the
sub-cells' own met1 over the net's span, with an mcon onto each pin's li1 at a
met1-track x met2-track crossing. Pure functions returning geometry (nm; gdstk to draw)."""
from __future__ import annotations

import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import paths
from .. import template as T
from .. import tech
from . import draw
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


def description(name: str) -> Path:
    return paths.CELLS / name / "assembly.toml"


def is_assembled(name: str) -> bool:
    return description(name).exists()


@dataclass
class Part:
    cell: str
    pins: dict[str, str]          # sub-cell pin -> assembled net


@dataclass
class Assembly:
    name: str
    parts: list[Part]
    ports: list[str]              # signal ports of the assembled cell's schematic

    def nets(self) -> list[str]:
        """Every net joining sub-cells, in order of first use (ports too)."""
        out: list[str] = []
        for p in self.parts:
            out += [n for n in p.pins.values() if n not in out]
        return out


def load(name: str, src: Path | None = None) -> Assembly:
    """Read and check the description against the sub-cells' and the cell's schematics."""
    path = description(name)
    try:
        data = tomllib.loads(path.read_text())
        parts = [Part(str(c["name"]), {str(k): str(v) for k, v in c["pins"].items()})
                 for c in data["cell"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as e:
        raise NetlistError(f"{path}: unreadable assembly description ({e})") from None
    if not parts:
        raise NetlistError(f"{path}: no [[cell]]")
    ports = parse(src or paths.CELLS / name / f"{name}.spice", name).signal_ports
    for p in parts:
        sub = paths.CELLS / p.cell / f"{p.cell}.spice"
        if not sub.exists():
            raise NetlistError(f"{path}: no sub-cell source {sub}")
        want = set(parse(sub, p.cell).signal_ports)
        if set(p.pins) != want:
            raise NetlistError(f"{path}: {p.cell} pins {sorted(p.pins)} != its ports {sorted(want)}")
    used = {n for p in parts for n in p.pins.values()}
    if not set(ports) <= used:
        raise NetlistError(f"{path}: ports {sorted(set(ports) - used)} join no sub-cell")
    return Assembly(name, parts, ports)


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
    return Sub(part, cell, w, met1, pins,
               {p: crossings(pins[p][tech.LI_PIN], w) for p in pins},
               {p: met1_joins(pins[p].get(tech.MET1_PIN, []), w) for p in pins})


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
    another net's trunk, as long as the landings on the two tracks keep apart in x."""
    net: str
    row: int
    vias: list[int]            # landing x on the row (an mcon, unless in joins)
    joins: frozenset = frozenset()   # landings on a pin's own met1: no mcon

    def trunk(self) -> Rect:
        y, h = T.row_y(self.row), tech.MET1_W // 2
        return Rect("m1", self.vias[0], y - h, self.vias[-1], y + h)

    def pads(self) -> list[Rect]:
        y = T.row_y(self.row)
        return [_landing(x, self.row) for x in self.vias if x not in self.joins]

    def rects(self) -> list[Rect]:
        return [self.trunk()] + self.pads()


def _free(w: Rect, blocks: list[Rect]) -> bool:
    s = tech.MET1_S
    return not any(b.x0 < w.x1 + s and w.x0 < b.x1 + s and b.y0 < w.y1 + s and w.y0 < b.y1 + s
                   for b in blocks)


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


def _clear(w: "Wire", blocks: list[Rect], own: list[Rect], cuts: list[Rect]) -> bool:
    """met1 spacing to every block and to the net's own metal it does not join (Magic
    checks spacing within a net too), and mcon spacing to every mcon already there."""
    rects = w.rects()
    if not all(_free(q, blocks) for q in rects):
        return False
    if _notched(rects, own):
        return False
    s, h = tech.MCON_S, MCON_HALF
    y = T.row_y(w.row)
    return not any(c.x0 < x + h + s and x - h - s < c.x1 and c.y0 < y + h + s and y - h - s < c.y1
                   for x in w.vias if x not in w.joins for c in cuts)


def choose_track(net: str, pin_points: list[list[tuple[int, int]]], blocks: list[Rect],
                 metal: frozenset = frozenset(), own: list[Rect] = (), cuts: list[Rect] = ()) -> Wire:
    """The first met1 track (and shortest span on it) where one wire reaches a crossing of
    every pin of the net and keeps met1 spacing to every block (and to the net's own metal
    it does not join) and mcon spacing; else a clear error."""
    for r in T.rows():
        on_row = [[x for x, rr in pts if rr == r] for pts in pin_points]
        for lo, hi, pick in _windows(on_row):
            w = Wire(net, r, sorted(set(pick)), frozenset(x for x in pick if (x, r) in metal))
            if _clear(w, blocks, list(own), list(cuts)):
                return w
    raise NetlistError(f"net {net}: no met1 track free of the sub-cells' met1 "
                       "(and of other wires) reaches a crossing on every pin")


def wires(asm: Assembly, placed: list[Placed], order: tuple[str, ...] | None = None) -> list[Wire]:
    """One wire per net that joins two or more sub-cell pins, nets in `order` (default the
    description's); each placed wire blocks the next."""
    blocks = [r for pl in placed for r in pl.met1]
    cuts = [pl.rect(_nm_box(p)) for pl in placed for p in pl.sub.cell.polygons
            if (p.layer, p.datatype) == tech.MCON]
    out = []
    for net in order or asm.nets():
        ends = [(pl, p) for pl in placed for p, n in pl.part.pins.items() if n == net]
        if len(ends) < 2:
            continue
        pts = [sorted(set(pl.crossings(p)) | set(pl.joins(p))) for pl, p in ends]
        metal = {pt for pl, p in ends for pt in set(pl.joins(p)) - set(pl.crossings(p))}
        # the pins' own met1 is the net's: a wire may join it (it is no obstacle)
        own = {(r.x0, r.y0, r.x1, r.y1) for pl, p in ends for r in pl.pin(p, tech.MET1_PIN)}
        others = [b for b in blocks if (b.x0, b.y0, b.x1, b.y1) not in own]
        mine = [b for b in blocks if (b.x0, b.y0, b.x1, b.y1) in own]
        w = choose_track(net, pts, others, frozenset(metal), mine, cuts)
        blocks += w.rects()
        cuts += [Rect("mcon", x - MCON_HALF, T.row_y(w.row) - MCON_HALF, x + MCON_HALF,
                      T.row_y(w.row) + MCON_HALF) for x in w.vias if x not in w.joins]
        out.append(w)
    return out


def _landing(x: int, r: int) -> Rect:
    y = T.row_y(r)
    return Rect("m1", x - PAD[0], y - PAD[1], x + PAD[0], y + PAD[1])


def access(asm: Assembly, placed: list[Placed], ws: list[Wire]) -> dict[str, int]:
    """Per port: its contacted li1 crossings where a router's via landing keeps met1
    spacing to every other net's met1."""
    out = {}
    for port in asm.ports:
        ends = [(pl, p) for pl in placed for p, n in pl.part.pins.items() if n == port]
        own = [q for w in ws if w.net == port for q in w.rects()] + \
            [r for pl, p in ends for r in pl.pin(p, tech.MET1_PIN)]
        foreign = [q for w in ws if w.net != port for q in w.rects()] + \
            [m for pl in placed for m in pl.met1 if m not in own]
        out[port] = sum(_free(_landing(x, r), foreign)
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


def _pins(cell: gdstk.Cell, asm: Assembly, placed: list[Placed], ws: list[Wire]) -> None:
    """Each port: its sub-cells' pin shapes (and its wire) on the pin purposes, labelled."""
    for port in asm.ports:
        shapes = [(ld, r) for pl in placed for p, n in pl.part.pins.items() if n == port
                  for ld in PIN_LAYERS for r in pl.pin(p, ld)]
        shapes += [(tech.MET1_PIN, q) for w in ws if w.net == port for q in w.rects()]
        for ld, r in shapes:
            cell.add(draw.rect(ld, r.x0, r.y0, r.x1, r.y1))
            draw.label(cell, PIN_LAYERS[ld], port, (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2)


def draw_cell(asm: Assembly, placed: list[Placed], ws: list[Wire]) -> gdstk.Cell:
    total = sum(pl.width for pl in placed)
    cell = gdstk.Cell(asm.name)
    cell.add(*(p for p in draw.frame(total) if (p.layer, p.datatype) in FRAME_LAYERS))
    for pl in placed:
        cell.add(*_copy(pl))
    for w in ws:
        cell.add(*(draw.rect(tech.MET1, r.x0, r.y0, r.x1, r.y1) for r in w.rects()))
        for x in w.vias:
            if x not in w.joins:
                cell.add(draw.square(tech.MCON, x, T.row_y(w.row), MCON_HALF))
    _pins(cell, asm, placed, ws)
    draw.power_labels(cell, total)
    return cell


@dataclass
class Assembled:
    cell: gdstk.Cell
    sites: int
    wires: list[Wire]
    access: dict[str, int]
    mirrored: tuple[bool, ...]


def orientations(n: int):
    """Every choice of mirrored sub-cells, fewest mirrored first (then leftmost last)."""
    return sorted(itertools.product((False, True), repeat=n), key=lambda m: (sum(m), m))


def assemble(name: str, build: Path = paths.BUILD, src: Path | None = None) -> Assembled:
    """The row in the description's order, with the first orientation of its sub-cells (and
    order of its nets: a wire placed first takes its track) whose nets all find a free track."""
    asm = load(name, src)
    subs = [read_sub(p, build) for p in asm.parts]
    first = None
    for m, order in ((m, o) for m in orientations(len(subs)) for o in itertools.permutations(asm.nets())):
        placed = place(subs, m)
        try:
            ws = wires(asm, placed, order)
        except NetlistError as e:
            first = first or e
            continue
        total = sum(pl.width for pl in placed)
        return Assembled(draw_cell(asm, placed, ws), total // T.SITE_W, ws,
                         access(asm, placed, ws), m)
    raise NetlistError(f"{name}: in no orientation of its sub-cells: {first}")


def met1_fraction(cell: gdstk.Cell, width: int) -> float:
    """Area of met1 between the rails (merged) over the cell's interior, as build.py reports it."""
    inner = draw.rect(tech.MET1, 0, T.RAIL_MET1_HALF, width, T.HEIGHT - T.RAIL_MET1_HALF)
    m1 = [p for p in cell.polygons if (p.layer, p.datatype) == tech.MET1]
    area = sum(p.area() for p in gdstk.boolean(m1, inner, "and")) / NM ** 2
    return area / (width * (T.HEIGHT - 2 * T.RAIL_MET1_HALF))


def sub_cells(name: str) -> list[str]:
    """The sub-cells an assembled cell needs built first (each once)."""
    return list(dict.fromkeys(p.cell for p in load(name).parts))
