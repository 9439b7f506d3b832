"""Cells too large for one routing model (CLUSTER_MIN devices and more): clustered.

One CP-SAT routing model of a whole 28-40 transistor cell does not finish (the 28-transistor
mirror full adder: solver UNKNOWN after 648-1088 s), while a cell of a few gate columns
routes on li1 in seconds. So the cell is cut into parts and joined the way assembled cells
are (assemble.py), but without a hand-written assembly.toml:

1. partition: the gate columns (fingers.py) into parts of at most PART_COLUMNS (2) columns in
   a row, the fewest nets leaving their part and the shortest spans (CP-SAT, partition);
2. parts: each part becomes a sub-circuit whose ports are the nets it shares with the rest;
   parts equal up to net names are one cell, generated once (place.py and route.py on li1
   alone, with small deterministic budgets); a part that li1 alone cannot route (an n and
   a p row whose nets cross) is split into its n and its p devices, two single-row parts
   whose crossing the assembly's met1 makes; only a single-row part that still does not
   route gets met1;
3. wires: the parts abutted in that order, each joining net on a met1 track (and met2
   drops), the orientations chosen with the tracks by assemble.py's CP-SAT model; when one
   trunk per net does not fit, the nets of three or more parts are split in two wires
   that meet on the middle part's pin (WAYS).

Every solver runs with one worker and a deterministic-time budget: same source, same
layout. The gap of each step is kept (the partition, each part's placement and routing,
the track assignment). A cell that cannot fit fails with a one-line message that names
the constraint: its width against the tap pitch, the met1 tracks a boundary between two
parts needs, a part that does not route, or the net the assembler could not place.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from ortools.sat.python import cp_model

from .. import tech
from .. import template as T
from . import assemble, draw, fingers, layout, place, route
from .netlist import POWER, Device, NetlistError, Subckt

CLUSTER_MIN = 16            # devices; smaller cells keep the flat path (build._route)
PART_COLUMNS = 2            # gate columns per part at most
ORDER_TIME = 10.0           # deterministic budget of the partition into parts
WIRE_COST = 4               # a net that leaves its part, against one more part it spans,
CROSS_COST = 8              # and against one more net at the most crossed boundary (tracks)
PART_PLACE_TIME = 1.0       # of one part's placement
PART_ROUTE_TIME = 2.0       # of one part's routing solve (li1 alone, then li1 + met1; at 1.0
                            # the flip-flop's parts came out so that no track assignment fit)
PART_OFFSETS = 2            # x offsets (met2 alignment) tried per anchor
PART_WANT_ACCESS = 8        # crossings rewarded per part pin (route.py wants 4): more rows
                            # for the assembly's trunks to land on without a met2 drop
PART_EXTRA_BREAKS = 1       # placements with up to this many more breaks than the fewest
PART_M1_TRIES = 2           # placements x anchors x offsets tried with met1 after li1 alone
WIRE_TIME = 20.0            # one track assignment (assemble.py gives 60: the flip-flop's gap
                            # 27.6 % at 20 against 27.0 % at 60, 52 s CPU against 80)
ROW_TRACKS = len(T.rows())  # met1 tracks a boundary between parts can carry
MAX_SITES = (T.MAX_TAP_PITCH // T.SITE_W)   # widest cell that fits between two taps


def too_big(sub: Subckt) -> bool:
    return len(sub.devices) >= CLUSTER_MIN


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
    seconds: float = 0.0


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


# ---------------------------------------------------------------------- the partition


def _column_nets(c: fingers.Column) -> set[str]:
    return c.nets() - set(POWER)


def partition(cols: list[fingers.Column], k: int = PART_COLUMNS,
              det_time: float = ORDER_TIME) -> tuple[list[list[int]], float]:
    """Gate columns into ceil(n / k) parts in a row, at most k columns each, the fingers of
    one device together, with the least cost: WIRE_COST for each net that leaves its part
    (an assembly wire, a track at each boundary it crosses) plus the parts it spans
    (trunk length). Diffusion sharing and the order inside a part are the part's own
    placement (place.py); every boundary between parts is a diffusion break anyway.
    CP-SAT, one worker, deterministic budget. Returns (column indices per part, gap)."""
    n = len(cols)
    by_device: dict[str, list[int]] = {}
    for c, col in enumerate(cols):
        for f in (col.n, col.p):
            if f:
                by_device.setdefault(f.device, []).append(c)
    for dev, cs in sorted(by_device.items()):
        if len(cs) > k:
            raise NetlistError(f"device {dev} folds into {len(cs)} gate columns, more than the {k} "
                               "a part holds")
    for parts in range(-(-n // k), n + 1):     # more parts only if the devices' columns need them
        got = _partition(cols, by_device, k, parts, det_time)
        if got is not None:
            return got
    raise NetlistError(f"no partition of {n} gate columns into parts of {k}")


def _partition(cols, by_device, k: int, parts: int, det_time: float):
    n = len(cols)
    m = cp_model.CpModel()
    x = [[m.NewBoolVar("") for _ in range(parts)] for _ in range(n)]
    at = []
    for c in range(n):
        m.AddExactlyOne(x[c])
        v = m.NewIntVar(0, parts - 1, "")
        m.Add(v == sum(p * x[c][p] for p in range(parts)))
        at.append(v)
    for p in range(parts):
        m.Add(sum(x[c][p] for c in range(n)) <= k)
        m.Add(sum(x[c][p] for c in range(n)) >= 1)
    for cs in by_device.values():
        for a, b in zip(cs, cs[1:]):
            m.Add(at[a] == at[b])
    same: dict[tuple, list[int]] = {}         # interchangeable columns: one order of them
    for c, col in enumerate(cols):
        same.setdefault(place._signature(col), []).append(c)
    for cs in same.values():
        for a, b in zip(cs, cs[1:]):
            m.Add(at[a] <= at[b])
    cost, crossing = [], {}
    for net in sorted(set().union(*(_column_nets(c) for c in cols))):
        on = [at[c] for c, col in enumerate(cols) if net in _column_nets(col)]
        if len(on) < 2:
            continue
        lo, hi = m.NewIntVar(0, parts - 1, ""), m.NewIntVar(0, parts - 1, "")
        m.AddMinEquality(lo, on)
        m.AddMaxEquality(hi, on)
        wire = m.NewBoolVar("")
        m.Add(hi - lo <= (parts - 1) * wire)
        cost += [WIRE_COST * wire, hi - lo]
        for b in range(parts - 1):          # the net crosses the boundary after part b
            z = m.NewBoolVar("")
            left, right = m.NewBoolVar(""), m.NewBoolVar("")
            m.Add(lo <= b).OnlyEnforceIf(left)
            m.Add(lo > b).OnlyEnforceIf(left.Not())
            m.Add(hi > b).OnlyEnforceIf(right)
            m.Add(hi <= b).OnlyEnforceIf(right.Not())
            m.AddBoolAnd([left, right]).OnlyEnforceIf(z)
            m.AddBoolOr([left.Not(), right.Not(), z])
            crossing.setdefault(b, []).append(z)
    widest = m.NewIntVar(0, len(crossing and max(crossing.values(), key=len)), "")
    for zs in crossing.values():
        m.Add(sum(zs) <= widest)
    m.Minimize(sum(cost) + CROSS_COST * widest)
    s = cp_model.CpSolver()
    s.parameters.num_workers = 1            # deterministic: same source, same layout
    s.parameters.random_seed = 1
    s.parameters.max_deterministic_time = det_time
    st = s.Solve(m)
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None
    obj, bound = s.ObjectiveValue(), s.BestObjectiveBound()
    gap = 0.0 if st == cp_model.OPTIMAL or obj <= 0 else (obj - bound) / obj
    out = [[c for c in range(n) if s.Value(x[c][p])] for p in range(parts)]
    return out, gap


def _devices(cols: list[fingers.Column], run: list[int], sub: Subckt) -> list[Device]:
    names = {f.device for i in run for f in (cols[i].n, cols[i].p) if f}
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
    lines = [f".subckt {p.name} {' '.join(p.ports)} VGND VNB VPB VPWR"]
    for d in p.devices:
        model = tech.NFET if d.kind == "n" else tech.PFET
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {model} w={d.w / 1000:g} l={d.l / 1000:g}")
    return "\n".join(lines + [".ends", ""])


# ---------------------------------------------------------------------- one part


def _part_placements(sub: Subckt) -> list[place.Placement]:
    """The narrowest placement, the next-best order, then placements with up to
    PART_EXTRA_BREAKS more breaks (a break adds a routing column between diffusions)."""
    cols = fingers.columns(sub)
    first = place.solve(cols, det_time=PART_PLACE_TIME)
    out = [first]
    for extra in range(PART_EXTRA_BREAKS + 1):
        try:
            out.append(place.solve(cols, exclude=[p.order for p in out if p.breaks == first.breaks + extra],
                                   min_breaks=first.breaks + extra, det_time=PART_PLACE_TIME))
        except NetlistError:        # no other order, or no more breaks to make
            continue
    return out


def route_part(sub: Subckt, layers: tuple[str, ...]):
    """A part's placement and routing on these layers (build._route with small budgets):
    every placement, anchor and offset with li1 alone (an infeasible one is proven in a
    moment), or the first few with met1."""
    from .build import _joined, _x0_candidates
    tries = [(pl, a, x0) for pl in _part_placements(sub) for a in layout.ANCHORS
             for x0 in _x0_candidates(pl, sub.ports)[:PART_OFFSETS]]
    last = None
    for pl, anchor, x0 in tries if layers == ("li",) else tries[:PART_M1_TRIES]:
        st = layout.realize(pl, x0, sub.ports, anchor)
        try:
            rt = route.solve(st, sub.ports, phases=(layers,), det_time=PART_ROUTE_TIME,
                             first_time=PART_ROUTE_TIME, want_access=PART_WANT_ACCESS)
            _joined(st.shapes + rt.shapes)
            if not npc_clear(st.shapes + rt.shapes):
                raise NetlistError("the npc band down to a gate contact below the gate line "
                                   "covers a diffusion licon (licon.4a)")
            return pl, st, rt
        except NetlistError as e:
            last = e
    raise NetlistError(f"part {sub.name} ({len(sub.devices)} devices) does not route on "
                       f"{'+'.join(layers)}: {last}")


def npc_clear(shapes) -> bool:
    """draw.npc widens the full-width npc band down to the lowest poly licon; no diffusion
    licon may lie under it (licon.4a, a KLayout rule Magic does not check: seen in a part
    with a lone p finger contacted on row 3 beside n fingers hanging from the gate line)."""
    y0 = min([T.NPC_Y0] + [r.y0 - tech.NPC_LICON_ENC for _, r in shapes if r.layer == "pcon"])
    return not any(r.y1 > y0 and r.y0 < T.NPC_Y1 for _, r in shapes if r.layer == "dcon")


def build_part(p: PartCell, root: Path, layers: tuple[str, ...]) -> None:
    """Generate the part's GDS under root/cells/<part>/ (assemble.read_sub reads it there)."""
    t0 = time.process_time()
    out = root / "cells" / p.name
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{p.name}.spice").write_text(part_spice(p))
    sub = Subckt(p.name, p.ports + list(POWER), p.devices)
    try:
        pl, st, rt = route_part(sub, layers)
    finally:
        p.seconds = time.process_time() - t0
    cell = draw.logic_cell(p.name, st, st.shapes + rt.shapes, rt.access)
    draw.write(cell, out / f"{p.name}.gds")
    p.sites, p.place_gap, p.route_gap, p.layers = st.sites, pl.gap, rt.gap, "+".join(rt.layers)
    p.breaks = pl.breaks


class Parts:
    """Parts by signature, each generated once: li1 alone first; a run that does not route
    on li1 alone is split into its n and its p devices (two single-row parts, whose
    crossings the assembler's met1 makes), and only a single-row part that still does not
    route on li1 gets met1."""

    def __init__(self, name: str, root: Path):
        self.name, self.root = name, root
        self.cells: dict[str, PartCell] = {}
        self.tried: dict[tuple, PartCell | NetlistError] = {}
        self.spent = 0.0            # CPU seconds of parts that did not route

    def make(self, devs: list[Device], outside: set[str]) -> list[tuple[str, dict[str, str]]]:
        """[(part cell, part port -> net)] for this run, left to right."""
        got = self._try(devs, outside, ("li",))
        if got:
            return got
        ns, ps = [d for d in devs if d.kind == "n"], [d for d in devs if d.kind == "p"]
        if ns and ps:
            return (self.make(ns, outside | {x for d in ps for x in _nets(d)}) +
                    self.make(ps, outside | {x for d in ns for x in _nets(d)}))
        got = self._try(devs, outside, route.LAYERS)
        if got:
            return got
        raise self.tried[self._key(devs, outside, route.LAYERS)]

    def _key(self, devs, outside, layers) -> tuple:
        return canonical(devs, outside - set(POWER))[0], layers

    def _try(self, devs, outside, layers):
        sig, pports, ren = canonical(devs, outside - set(POWER))
        key = (sig, layers)
        if key not in self.tried:
            pc = PartCell(f"{self.name}_part{len(self.tried)}", [ren[n] for n in pports],
                          _renamed(devs, ren))
            try:
                build_part(pc, self.root, layers)
                self.tried[key] = self.cells[pc.name] = pc
            except NetlistError as e:
                self.tried[key] = e
                self.spent += pc.seconds
        pc = self.tried[key]
        if isinstance(pc, NetlistError):
            return None
        return [(pc.name, {ren[n]: n for n in pports})]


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


def least_sites(columns: int, k: int = PART_COLUMNS) -> int:
    """Fewest sites that `columns` gate columns take as parts of at most k columns (each
    part's diffusion all shared; splitting or breaks only widen it)."""
    best = [0] + [None] * columns
    for j in range(1, columns + 1):
        best[j] = min(best[i] + layout.sites_for((j - i - 1) * place.SHARED_PITCH)
                      for i in range(max(0, j - k), j))
    return best[columns]


def plan(sub: Subckt) -> tuple[float, list[list[Device]]]:
    """Partition (its gap, the devices of each part in the row); fails first on a width
    that cannot fit between two taps."""
    cols = fingers.columns(sub)
    least = least_sites(len(cols), PART_COLUMNS)
    if least > MAX_SITES:
        raise NetlistError(f"{sub.name}: {len(cols)} gate columns need at least {least} sites as parts "
                           f"of {PART_COLUMNS} columns, wider than the {MAX_SITES} sites that fit "
                           f"between two taps ({T.MAX_TAP_PITCH / 1000:.2f} um, latch-up)")
    runs, gap = partition(cols, PART_COLUMNS)
    return gap, [_devices(cols, r, sub) for r in runs]


def _check_tracks(name: str, uses: list[dict[str, str]], ports: set[str]) -> None:
    for b, k in enumerate(_crossing(uses, ports)):
        if k > ROW_TRACKS:
            raise NetlistError(f"{name}: {k} nets cross between parts {b} and {b + 1}, more than "
                               f"the {ROW_TRACKS} met1 tracks of a row")


SPLIT = "__b"       # suffix of the second wire of a split net
# (split nets, pin-end pads) in the order tried: one trunk per net with the pads across it
# (the assembler's default), then split nets with pads along (the 40-transistor flip-flop
# fitted only so: 80 s CPU against 141 s in the order of the first version)
WAYS = ((False, "across"), (True, "along"), (True, "across"), (False, "along"))


def split_nets(uses: list[dict[str, str]], ports: set[str]) -> tuple[list[dict[str, str]], dict]:
    """Each internal net on three or more parts as two wires that meet on its pin in the
    middle part (that pin gets a second name, pin + SPLIT, for the second wire): the two
    halves may take different tracks, a dogleg through the part's li1. Returns the new
    uses and {(position, alias pin): pin}."""
    where: dict[str, list[int]] = {}
    for i, u in enumerate(uses):
        for net in u.values():
            if net not in ports and i not in where.setdefault(net, []):
                where[net].append(i)
    out = [dict(u) for u in uses]
    alias = {}
    for net, pos in sorted(where.items()):
        if len(pos) < 3:
            continue
        mid = pos[len(pos) // 2]
        pin = next(p for p, n in uses[mid].items() if n == net)
        out[mid][pin + SPLIT] = net + SPLIT
        alias[mid, pin + SPLIT] = pin
        for i in pos:
            if i > mid:
                for p, n in uses[i].items():
                    if n == net:
                        out[i][p] = net + SPLIT
    return out, alias


def _subs(asm: assemble.Assembly, root: Path, alias: dict) -> list[assemble.Sub]:
    subs = [assemble.read_sub(assemble.Part(p.cell, {k: v for k, v in p.pins.items()
                                                     if (i, k) not in alias}), root)
            for i, p in enumerate(asm.parts)]
    for (i, a), pin in alias.items():       # the second name of a pin: the same shapes
        sb = subs[i]
        sb.part = asm.parts[i]
        sb.pins[a], sb.crossings[a], sb.joins[a] = sb.pins[pin], sb.crossings[pin], sb.joins.get(pin, [])
    for i, sb in enumerate(subs):
        sb.part = asm.parts[i]
    return subs


def _assign(name: str, asm: assemble.Assembly, subs: list[assemble.Sub]):
    """assemble.assign without its diagnosis (a failure here is retried another way)."""
    ends = assemble.net_ends(asm)
    along = asm.pin_pads == "along"
    cands = {n: assemble.candidates(subs, n, e, along) for n, e in ends.items()}
    if not all(cands.values()):
        return None
    got = assemble._Model(len(subs), cands).solve(WIRE_TIME)
    if got is None:
        return None
    mir, chosen, gap = got
    ws = [c.wire for c in sorted(chosen, key=lambda c: list(ends).index(c.net))]
    assemble._recheck(name, assemble.place(subs, mir), ws)
    return mir, ws, gap


def wire(name: str, parts: list[str], uses: list[dict[str, str]], ports: list[str], root: Path,
         keep: set[str] = frozenset()):
    """The assembly's wires, the first of WAYS that fits. The last way's failure names the
    net that found no track (assemble.assign). Ports and `keep` nets are never split (a
    second name on a net the benches look up by its name)."""
    ways = []
    for split, pads in WAYS:
        us, alias = split_nets(uses, set(ports) | keep) if split else (uses, {})
        asm = assemble.Assembly(name, [assemble.Part(p, u) for p, u in zip(parts, us)], ports, pads)
        subs = _subs(asm, root, alias)
        got = _assign(name, asm, subs)
        if got is not None:
            return asm, subs, got
        ways.append((asm, subs))
    asm, subs = ways[-1]
    return asm, subs, assemble.assign(name, asm, subs)


def generate(sub: Subckt, root: Path, named: tuple[str, ...] = ()) -> Clustered:
    """The clustered cell (module comment); parts built under root. `named`: internal nets
    to label (a sequential cell's storage nodes): made part ports, so that the assembly
    labels them under their own names."""
    c0 = time.process_time()
    order_gap, segs = plan(sub)
    t_plan = time.process_time() - c0
    ports = set(sub.signal_ports)
    made = Parts(sub.name, root)
    row: list[tuple[str, dict[str, str]]] = []
    for i, devs in enumerate(segs):
        others = {n for j, s in enumerate(segs) if j != i for d in s for n in _nets(d)}
        row += made.make(devs, others | ports | set(named))
    parts, uses = [p for p, _ in row], [u for _, u in row]
    cells = made.cells
    _check_tracks(sub.name, uses, ports)
    c1 = time.process_time()
    asm, subs, (mir, ws, gap) = wire(sub.name, parts, uses, sub.signal_ports, root, set(named))
    parts, uses = [p.cell for p in asm.parts], [p.pins for p in asm.parts]
    placed = assemble.place(subs, mir)
    t_asm = time.process_time() - c1
    total = sum(p.width for p in placed)
    if total // T.SITE_W > MAX_SITES:
        raise NetlistError(f"{sub.name}: {total // T.SITE_W} sites, wider than the {MAX_SITES} sites "
                           f"that fit between two taps ({T.MAX_TAP_PITCH / 1000:.2f} um, latch-up)")
    cell = assemble.draw_cell(asm, placed, ws)
    breaks = len(parts) - 1 + sum(cells[p].breaks for p in parts)
    out = Clustered(cell, total // T.SITE_W, parts, uses, cells, assemble.access(asm, placed, ws), ws,
                    order_gap, gap, breaks, mir)
    out.info = summary(out) | {"pin_pads": asm.pin_pads, "cpu_seconds": {
        "order": round(t_plan, 1), "parts": round(sum(c.seconds for c in cells.values()), 1),
        "parts_failed": round(made.spent, 1), "assembly": round(t_asm, 1)}}
    return out


def summary(c: Clustered) -> dict:
    """What build.json and the report keep: each part, its size and gaps, and the wires."""
    return {"parts": [{"cell": p, "sites": c.cells[p].sites, "devices": len(c.cells[p].devices),
                       "place_gap": round(c.cells[p].place_gap, 4),
                       "route_gap": round(c.cells[p].route_gap, 4), "layers": c.cells[p].layers,
                       "seconds": round(c.cells[p].seconds, 1)}
                      for p in c.cells],
            "row": c.parts, "order_gap": round(c.order_gap, 4),
            "assembly_gap": round(c.assembly_gap, 4),
            "wires": [f"{w.net} row {w.row}" + (f" ({len(w.drops)} drops)" if w.drops else "")
                      for w in c.wires]}


def _gap(g: float) -> str:
    """A gap of 100 % or more: the solver's bound was no use (its relaxation below zero)."""
    return "optimal" if g == 0 else f"gap {g:.1%}" if g < 1 else "no useful bound"


def describe(c: Clustered) -> str:
    """One line for the cell's report: the parts in the row, each part's placement and
    routing, the track assignment."""
    each = "; ".join(f"{p['cell']} ({p['devices']} devices, {p['sites']} sites, {p['layers']}): "
                     f"placement {_gap(p['place_gap'])}, routing {_gap(p['route_gap'])}"
                     for p in c.info["parts"])
    return (f"{len(c.parts)} parts in a row ({len(c.cells)} distinct), {len(c.wires)} met1 wires; "
            f"partition {_gap(c.order_gap)}; {each}; track assignment {_gap(c.assembly_gap)}")
