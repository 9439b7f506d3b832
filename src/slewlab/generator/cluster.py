"""Cells too large for one routing model (CLUSTER_MIN devices and more): clustered.

One CP-SAT routing model of a whole 28-40 transistor cell does not finish (the 28-transistor
mirror full adder: solver UNKNOWN after 648-1088 s), while a cell of a few gate columns
routes on li1 in seconds. So the cell is cut into parts and joined the way assembled cells
are (assemble.py), but without a hand-written assembly.toml:

1. place: the gate columns of the whole cell ordered by place.py (diffusion sharing and
   wire length over the whole cell);
2. cut: that order split into runs of at most PART_COLUMNS columns, at diffusion breaks
   where it can (a cut through shared diffusion costs a wire), never through the fingers
   of one device (segments);
3. parts: each run becomes a sub-circuit whose ports are the nets it shares with the rest;
   runs equal up to net names are one part, generated once (place + route on li1 first,
   as build.py does, with smaller deterministic budgets);
4. assemble: the parts abutted in the placement's order, each joining net on a met1 track
   (and met2 drops), the orientations chosen with the tracks by assemble.assign.

Every solver runs with one worker and a deterministic-time budget: same source, same
layout. The gap of each step is kept (placement of the order, of each part, its routing,
the track assignment). A cell that cannot fit fails with a one-line message that names
the constraint: its width against the tap pitch, the met1 tracks a boundary between two
parts needs, a part that does not route, or the net the assembler could not place.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .. import template as T
from . import assemble, draw, fingers, layout, place, route
from .netlist import POWER, Device, NetlistError, Subckt

CLUSTER_MIN = 16            # devices; smaller cells keep the flat path (build._route)
PART_COLUMNS = 3            # gate columns per part at most
ORDER_TIME = 2.0            # deterministic budget of the whole cell's column order
PART_PLACE_TIME = 1.0       # of one part's placement
PART_ROUTE_TIME = 2.0       # of one part's routing solve (li1 alone, then li1 + met1)
PART_OFFSETS = 2            # x offsets (met2 alignment) tried per anchor
CUT_COST = 3                # a cut through shared diffusion (one more wire) ...
PART_COST = 1               # ... against one more part (its edge margins)
ROW_TRACKS = len(T.rows())  # met1 tracks a boundary between parts can carry
MAX_SITES = (T.MAX_TAP_PITCH // T.SITE_W)   # widest cell that fits between two taps


def too_big(sub: Subckt) -> bool:
    return len(sub.devices) >= CLUSTER_MIN


@dataclass
class Segment:
    devices: list[Device]
    columns: int


@dataclass
class PartCell:
    name: str
    ports: list[str]                    # canonical signal ports P0, P1, ...
    devices: list[Device]               # with canonical net names
    sites: int = 0
    place_gap: float = 0.0
    route_gap: float = 0.0
    layers: str = ""
    breaks: int = 0


@dataclass
class Clustered:
    cell: object                        # gdstk.Cell
    sites: int
    parts: list[str]                    # part cell per position in the row
    uses: list[dict[str, str]]          # part port -> net, per position
    cells: dict[str, PartCell]
    access: dict[str, int]
    wires: list
    order_gap: float
    assembly_gap: float
    breaks: int = 0
    mirrored: tuple = ()
    info: dict = field(default_factory=dict)


# ---------------------------------------------------------------------- cutting the order


def segments(pl: place.Placement, k: int = PART_COLUMNS) -> list[list[int]]:
    """Runs of column positions, each at most k long, cut with the least cost (CUT_COST
    per cut through shared diffusion, PART_COST per part), never between fingers of one
    device. Dynamic programming over the positions: deterministic, optimal."""
    n = len(pl.cols)
    devs = [{f.device for f in (c.col.n, c.col.p) if f} for c in pl.cols]

    def cuttable(i: int) -> bool:          # a cut between position i - 1 and i
        left = set().union(*devs[:i])
        return not left & set().union(*devs[i:])

    def cut_cost(i: int) -> int:
        return 0 if i in (0, n) or not pl.cols[i].share_left else CUT_COST
    best = [0] + [None] * n
    prev = [0] * (n + 1)
    for j in range(1, n + 1):
        if j < n and not cuttable(j):
            continue
        for i in range(max(0, j - k), j):
            if best[i] is None or (i and not cuttable(i)):
                continue
            c = best[i] + PART_COST + cut_cost(j)
            if best[j] is None or c < best[j]:
                best[j], prev[j] = c, i
    if best[n] is None:
        raise NetlistError(f"a device folds into more than {k} gate columns: no part holds it")
    out, j = [], n
    while j:
        out.append(list(range(prev[j], j)))
        j = prev[j]
    return out[::-1]


def _devices(pl: place.Placement, run: list[int], sub: Subckt) -> list[Device]:
    names = {f.device for i in run for f in (pl.cols[i].col.n, pl.cols[i].col.p) if f}
    return [d for d in sub.devices if d.name in names]


def _nets(d: Device) -> tuple[str, ...]:
    return d.d, d.g, d.s


def canonical(devs: list[Device], outside: set[str]) -> tuple[tuple, list[str], dict[str, str]]:
    """(signature, ports in order, actual net -> canonical name): nets renamed by first use
    (ports P0.., internal n0..); runs with one signature are one part."""
    ren: dict[str, str] = {}
    ports: list[str] = []
    for d in devs:
        for net in _nets(d):
            if net in POWER or net in ren:
                continue
            if net in outside:
                ren[net] = f"P{len(ports)}"
                ports.append(net)
            else:
                ren[net] = f"n{sum(1 for v in ren.values() if v.startswith('n'))}"
    sig = tuple((d.kind, ren.get(d.d, d.d), ren.get(d.g, d.g), ren.get(d.s, d.s), d.b, d.w, d.l)
                for d in devs)
    return sig, ports, ren


def _renamed(devs: list[Device], ren: dict[str, str]) -> list[Device]:
    return [Device(f"X{i}", d.kind, ren.get(d.d, d.d), ren.get(d.g, d.g), ren.get(d.s, d.s),
                   d.b, d.w, d.l) for i, d in enumerate(devs)]


def part_spice(p: PartCell) -> str:
    from .. import tech
    lines = [f".subckt {p.name} {' '.join(p.ports)} VGND VNB VPB VPWR"]
    for d in p.devices:
        model = tech.NFET if d.kind == "n" else tech.PFET
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {model} w={d.w / 1000:g} l={d.l / 1000:g}")
    return "\n".join(lines + [".ends", ""])


# ---------------------------------------------------------------------- one part


def route_part(sub: Subckt):
    """A part's placement and routing (build._route with one placement and small budgets):
    li1 alone on every anchor and offset first, then li1 + met1."""
    from .build import _joined, _x0_candidates
    pl = place.solve(fingers.columns(sub), det_time=PART_PLACE_TIME)
    last = None
    tries = [(a, x0) for a in layout.ANCHORS for x0 in _x0_candidates(pl, sub.ports)[:PART_OFFSETS]]
    for layers in route.PHASES:
        for anchor, x0 in tries:
            st = layout.realize(pl, x0, sub.ports, anchor)
            try:
                rt = route.solve(st, sub.ports, phases=(layers,), det_time=PART_ROUTE_TIME,
                                 first_time=PART_ROUTE_TIME)
                _joined(st.shapes + rt.shapes)
                return pl, st, rt
            except NetlistError as e:
                last = e
    raise NetlistError(f"part {sub.name} ({len(sub.devices)} devices) does not route: {last}")


def build_part(p: PartCell, root: Path) -> None:
    """Generate the part's GDS under root/cells/<part>/ (assemble.read_sub reads it there)."""
    out = root / "cells" / p.name
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{p.name}.spice").write_text(part_spice(p))
    sub = Subckt(p.name, p.ports + list(POWER), p.devices)
    pl, st, rt = route_part(sub)
    cell = draw.logic_cell(p.name, st, st.shapes + rt.shapes, rt.access)
    draw.write(cell, out / f"{p.name}.gds")
    p.sites, p.place_gap, p.route_gap, p.layers = st.sites, pl.gap, rt.gap, "+".join(rt.layers)
    p.breaks = pl.breaks


# ---------------------------------------------------------------------- the cell


def _crossing(uses: list[dict[str, str]], ports: set[str]) -> list[int]:
    """Per boundary between neighbouring parts: nets with ends on both sides."""
    where: dict[str, list[int]] = {}
    for i, u in enumerate(uses):
        for net in u.values():
            where.setdefault(net, []).append(i)
    out = []
    for b in range(1, len(uses)):
        out.append(sum(1 for net, pos in where.items() if min(pos) < b <= max(pos)))
    return out


def _least_sites(seg_cols: list[int]) -> int:
    """Fewest sites a part of c columns can take (all diffusion shared)."""
    return sum(layout.sites_for((c - 1) * place.SHARED_PITCH) for c in seg_cols)


def plan(sub: Subckt) -> tuple[place.Placement, list[str], list[dict[str, str]], dict[str, PartCell]]:
    """Order, cut and name the parts; fails early on a width or a track count that cannot fit."""
    pl = place.solve(fingers.columns(sub), det_time=ORDER_TIME)
    runs = segments(pl)
    least = _least_sites([len(r) for r in runs])
    if least > MAX_SITES:
        raise NetlistError(f"{sub.name}: {len(runs)} parts need at least {least} sites, wider than "
                           f"the {MAX_SITES} sites that fit between two taps "
                           f"({T.MAX_TAP_PITCH / 1000:.2f} um, latch-up)")
    ports = set(sub.signal_ports)
    segs = [_devices(pl, r, sub) for r in runs]
    cells: dict[tuple, PartCell] = {}
    parts, uses = [], []
    for i, devs in enumerate(segs):
        others = {n for j, s in enumerate(segs) if j != i for d in s for n in _nets(d)}
        sig, pports, ren = canonical(devs, (others | ports) - set(POWER))
        if sig not in cells:
            cells[sig] = PartCell(f"{sub.name}_part{len(cells)}", [ren[n] for n in pports],
                                  _renamed(devs, ren))
        parts.append(cells[sig].name)
        uses.append({ren[n]: n for n in pports})
    for b, k in enumerate(_crossing(uses, ports)):
        if k > ROW_TRACKS:
            raise NetlistError(f"{sub.name}: {k} nets cross between parts {b} and {b + 1}, more than "
                               f"the {ROW_TRACKS} met1 tracks of a row")
    return pl, parts, uses, {c.name: c for c in cells.values()}


def generate(sub: Subckt, root: Path) -> Clustered:
    """The clustered cell (module comment); parts built under root."""
    pl, parts, uses, cells = plan(sub)
    for c in cells.values():
        build_part(c, root)
    asm = assemble.Assembly(sub.name, [assemble.Part(p, u) for p, u in zip(parts, uses)],
                            sub.signal_ports)
    subs = [assemble.read_sub(p, root) for p in asm.parts]
    try:
        mir, ws, gap = assemble.assign(sub.name, asm, subs)
    except NetlistError:
        asm.pin_pads = "along"          # the other pin-end pad (assemble.PIN_PADS)
        mir, ws, gap = assemble.assign(sub.name, asm, subs)
    placed = assemble.place(subs, mir)
    total = sum(p.width for p in placed)
    if total // T.SITE_W > MAX_SITES:
        raise NetlistError(f"{sub.name}: {total // T.SITE_W} sites, wider than the {MAX_SITES} sites "
                           f"that fit between two taps ({T.MAX_TAP_PITCH / 1000:.2f} um, latch-up)")
    cell = assemble.draw_cell(asm, placed, ws)
    breaks = len(parts) - 1 + sum(cells[p].breaks for p in parts)
    out = Clustered(cell, total // T.SITE_W, parts, uses, cells, assemble.access(asm, placed, ws), ws,
                    pl.gap, gap, breaks, mir)
    out.info = summary(out)
    return out


def summary(c: Clustered) -> dict:
    """What build.json and the report keep: each part, its size and gaps, and the wires."""
    return {"parts": [{"cell": p, "sites": c.cells[p].sites, "devices": len(c.cells[p].devices),
                       "place_gap": round(c.cells[p].place_gap, 4),
                       "route_gap": round(c.cells[p].route_gap, 4), "layers": c.cells[p].layers}
                      for p in c.cells],
            "row": c.parts, "pin_pads": "", "order_gap": round(c.order_gap, 4),
            "assembly_gap": round(c.assembly_gap, 4),
            "wires": [f"{w.net} row {w.row}" + (f" ({len(w.drops)} drops)" if w.drops else "")
                      for w in c.wires]}


def write_info(c: Clustered, path: Path) -> None:
    path.write_text(json.dumps(c.info, indent=1))
