"""A dense placed design for the routability bench, written as DEF.

Rows alternate N / FS as a placer abuts them (shared rails); in every row half the
logic cells are mirrored (FN in N rows, S in FS rows): each master alternates between
the two orientations of a row, so every pin is seen in all four orientations. Taps start every `tap_pitch` sites, the logic cells between them
are drawn in turn from a shuffled deck of all logic cells (so each appears about
equally often), the free sites are spread between them at random and filled with the
library's fillers. Nets: every output drives 1..3 nearby inputs, every input is driven,
a few primary inputs and outputs leave through IO pins. Everything is drawn from one
seeded RNG: the same seed gives the same DEF.
"""
from __future__ import annotations

import math
import random
from dataclasses import dataclass, field

from .lef_macros import Macro

DBU = 1000
MARGIN_SITES = 10          # core inset from the die edge, in sites (room for IO pins)
MARGIN_Y_UM = 5.44         # a multiple of the met1 pitch and of both row heights
N_PRIMARY = 4              # primary inputs and outputs each
NEAREST = 6                # an output picks its loads among this many nearest free inputs
ROW_ORIENT = ("N", "FS")
MIRROR = {"N": "FN", "FS": "S"}
POWER_NET, GROUND_NET = "VDD", "VSS"   # the names the sky130hd platform's pdn.tcl uses


@dataclass
class Library:
    name: str
    site: str
    site_w: float              # um
    row_h: float
    logic: list[Macro]
    tap: Macro | None          # None: the library can be probed, not placed
    fills: list[Macro]         # any order
    tap_pitch_sites: int       # tap start to tap start
    # cells with taps of their own, wider than a stretch between the bench block's taps:
    # probed for pin access, not placed in the bench block (the block flow places them)
    wide: list[Macro] = field(default_factory=list)

    @property
    def probed(self) -> list[Macro]:
        """Every macro whose pins pin access probes."""
        return self.logic + self.wide


@dataclass
class Inst:
    name: str
    macro: Macro
    x: float                   # um, lower-left of the placed box
    y: float
    orient: str

    def centre(self) -> tuple[float, float]:
        return self.x + self.macro.width / 2, self.y + self.macro.height / 2


@dataclass
class Design:
    name: str
    lib: Library
    rows: int
    sites: int                 # per row
    insts: list[Inst] = field(default_factory=list)
    nets: dict[str, list[tuple[str, str]]] = field(default_factory=dict)  # (inst|PIN, pin)
    io: dict[str, str] = field(default_factory=dict)    # IO pin -> INPUT / OUTPUT

    @property
    def core(self) -> tuple[float, float, float, float]:
        x0 = MARGIN_SITES * self.lib.site_w
        return x0, MARGIN_Y_UM, x0 + self.sites * self.lib.site_w, \
            MARGIN_Y_UM + self.rows * self.lib.row_h

    def utilisation(self) -> float:
        """Logic-cell area over core area (taps and fillers not counted)."""
        x0, y0, x1, y1 = self.core
        area = sum(i.macro.width * i.macro.height for i in self.insts if i.macro.kind == "logic")
        return area / ((x1 - x0) * (y1 - y0))


def _sites(m: Macro, lib: Library) -> int:
    n = m.width / lib.site_w
    if abs(n - round(n)) > 1e-6:
        raise ValueError(f"{m.name}: width {m.width} is not a multiple of the site width")
    return round(n)


class _Deck:
    """Logic cells in shuffled rounds, so every cell appears about equally often. Cells in
    `prefer` (set per row: those not yet placed in both of the row's orientations) come first
    within a round, so that every cell is seen in all four orientations even when it is wide
    and appears only a few times."""

    def __init__(self, cells: list[Macro], rng: random.Random):
        self.cells, self.rng, self.queue = cells, rng, []
        self.prefer: set[str] = set()

    def _index(self) -> int:
        if not self.queue:
            self.queue = list(self.cells)
            self.rng.shuffle(self.queue)
        for i in range(len(self.queue) - 1, -1, -1):
            if self.queue[i].name in self.prefer:
                return i
        return len(self.queue) - 1

    def peek(self) -> Macro:
        i = self._index()          # may start a new round: index first
        return self.queue[i]

    def take(self) -> Macro:
        i = self._index()
        return self.queue.pop(i)


def _split(total: int, parts: int, rng: random.Random) -> list[int]:
    """`total` sites cut at random into `parts` non-negative gaps."""
    cuts = sorted(rng.randint(0, total) for _ in range(parts - 1))
    return [b - a for a, b in zip([0] + cuts, cuts + [total])]


def _fillers(gap: int, fills: list[tuple[int, Macro]]) -> list[Macro]:
    out = []
    for w, m in fills:          # widest first
        while gap >= w:
            out.append(m)
            gap -= w
    if gap:
        raise ValueError(f"fillers cannot close a gap of {gap} sites")
    return out


def _segment(free: int, tap_w: int, util: float, deck: _Deck, lib: Library,
             rng: random.Random) -> list[Macro | int]:
    """One stretch between taps: logic cells (Macro) and filler gaps (int sites).
    Filled until the logic covers `util` of the stretch and its tap together."""
    cells, used = [], 0
    while used < util * (free + tap_w) and used + _sites(deck.peek(), lib) <= free:
        cells.append(deck.take())
        used += _sites(cells[-1], lib)
    gaps = _split(free - used, len(cells) + 1, rng)
    out: list[Macro | int] = [gaps[0]]
    for c, g in zip(cells, gaps[1:]):
        out += [c, g]
    return out


def _place_row(d: Design, r: int, deck: _Deck, util: float, rng: random.Random,
               seen: dict[tuple[str, str], int]) -> None:
    lib = d.lib
    x0, y0, _, _ = d.core
    y = y0 + r * lib.row_h
    orient = ROW_ORIENT[r % 2]
    tap_w = _sites(lib.tap, lib)
    fills = sorted(((_sites(m, lib), m) for m in lib.fills), key=lambda t: -t[0])
    pos = 0

    def put(m: Macro, o: str) -> None:
        nonlocal pos
        d.insts.append(Inst(f"r{r}_{len(d.insts)}", m, round(x0 + pos * lib.site_w, 3), y, o))
        pos += _sites(m, lib)

    deck.prefer = {m.name for m in lib.logic
                   if seen.get((m.name, orient), 0) < 2}   # one copy each way: row and mirror
    while pos < d.sites:
        put(lib.tap, orient)
        end = min(pos - tap_w + lib.tap_pitch_sites, d.sites - tap_w)
        if end <= pos:
            break
        for item in _segment(end - pos, tap_w, util, deck, lib, rng):
            if isinstance(item, int):
                for m in _fillers(item, fills):
                    put(m, orient)
            else:
                k = seen[(item.name, orient)] = seen.get((item.name, orient), 0) + 1
                put(item, MIRROR[orient] if k % 2 == 0 else orient)


def _dist(a: tuple[float, float], b: tuple[float, float]) -> float:
    return abs(a[0] - b[0]) + abs(a[1] - b[1])


def _connect(d: Design, rng: random.Random) -> None:
    """Nets: each output drives 1..3 nearby inputs, every input driven, a few IOs."""
    outs = [(i, p) for i in d.insts for p in i.macro.outputs]
    ins = [(i, p) for i in d.insts for p in i.macro.inputs]
    rng.shuffle(outs)
    rng.shuffle(ins)
    loads: dict[int, list] = {k: [] for k in range(len(outs))}
    free = ins[N_PRIMARY:]
    primary_in = ins[:N_PRIMARY]

    def take(k: int) -> bool:
        drv = outs[k][0]
        cand = sorted((x for x in free if x[0] is not drv),
                      key=lambda x: _dist(x[0].centre(), drv.centre()))[:NEAREST]
        if not cand:
            return False
        pick = rng.choice(cand)
        free.remove(pick)
        loads[k].append(pick)
        return True

    for k in range(len(outs)):                       # one load each first
        take(k)
    for k in range(len(outs)):                       # then up to 1..3 in all
        for _ in range(rng.randint(1, 3) - len(loads[k])):
            take(k)
    while free:                                      # leftovers: nearest output with room
        inp = free[0]
        room = [k for k in loads if len(loads[k]) < 3 and outs[k][0] is not inp[0]]
        if not room:
            primary_in.append(free.pop(0))
            continue
        k = min(room, key=lambda k: _dist(outs[k][0].centre(), inp[0].centre()))
        loads[k].append(free.pop(0))
    _name_nets(d, outs, loads, primary_in)


def _name_nets(d: Design, outs, loads, primary_in) -> None:
    po = 0
    for k, (drv, pin) in enumerate(outs):
        net = [(drv.name, pin)] + [(i.name, p) for i, p in loads[k]]
        if not loads[k] or k < N_PRIMARY:            # unloaded or chosen: a primary output
            io = f"out{po}"
            d.io[io], po = "OUTPUT", po + 1
            net.append(("PIN", io))
        d.nets[f"n{k}"] = net
    for j, (i, p) in enumerate(primary_in):
        io = f"in{j}"
        d.io[io] = "INPUT"
        d.nets[io] = [("PIN", io), (i.name, p)]


def build(lib: Library, rows: int, sites: int, util: float, seed: int,
          name: str = "routability") -> Design:
    """Place and connect the design; ValueError when it cannot reach `util`."""
    if lib.tap is None or not lib.fills:
        raise ValueError(f"library {lib.name} has no tap cell or no fillers to place")
    rng = random.Random(seed)
    d = Design(name, lib, rows, sites)
    deck = _Deck(sorted(lib.logic, key=lambda m: m.name), rng)
    seen: dict[tuple[str, str], int] = {}
    for r in range(rows):
        _place_row(d, r, deck, util, rng, seen)
    _connect(d, rng)
    return d


def _um(v: float) -> int:
    return int(round(v * DBU))


def to_def(d: Design) -> str:
    """The design as DEF 5.8 (rows, components, IO pins unplaced, nets, power nets)."""
    lib = d.lib
    cx0, cy0, cx1, cy1 = d.core
    die = (cx1 + cx0, cy1 + cy0)
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {d.name} ;",
             f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {_um(die[0])} {_um(die[1])} ) ;"]
    for r in range(d.rows):
        lines.append(f"ROW row{r} {lib.site} {_um(cx0)} {_um(cy0 + r * lib.row_h)} "
                     f"{ROW_ORIENT[r % 2]} DO {d.sites} BY 1 STEP {_um(lib.site_w)} 0 ;")
    lines.append(f"COMPONENTS {len(d.insts)} ;")
    lines += [f"- {i.name} {i.macro.name} + PLACED ( {_um(i.x)} {_um(i.y)} ) {i.orient} ;"
              for i in d.insts]
    lines.append("END COMPONENTS")
    lines.append(f"PINS {len(d.io)} ;")
    lines += [f"- {p} + NET {p if p.startswith('in') else _net_of(d, p)} + DIRECTION {dr} "
              "+ USE SIGNAL ;" for p, dr in d.io.items()]
    lines.append("END PINS")
    lines.append("SPECIALNETS 2 ;")
    lines += [f"- {POWER_NET} + USE POWER ;", f"- {GROUND_NET} + USE GROUND ;",
              "END SPECIALNETS"]
    lines.append(f"NETS {len(d.nets)} ;")
    for n, conns in d.nets.items():
        lines.append(f"- {n} " + " ".join(f"( {a} {b} )" for a, b in conns) + " ;")
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


def _net_of(d: Design, io: str) -> str:
    return next(n for n, c in d.nets.items() if ("PIN", io) in c)


def counts(d: Design) -> dict[str, int]:
    """Instances per master."""
    out: dict[str, int] = {}
    for i in d.insts:
        out[i.macro.name] = out.get(i.macro.name, 0) + 1
    return out


def orientations(d: Design) -> dict[str, set[str]]:
    """Orientations each logic master is placed in."""
    out: dict[str, set[str]] = {}
    for i in d.insts:
        if i.macro.kind == "logic":
            out.setdefault(i.macro.name, set()).add(i.orient)
    return out


def tap_pitch_sites(max_pitch_um: float, site_w: float) -> int:
    return math.floor(max_pitch_um / site_w + 1e-9)
