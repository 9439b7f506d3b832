"""In-cell routing as a choice among components (options.py), solved with OR-Tools CP-SAT.

Per net: one trunk row and layer; every diffusion strip rises to it, every gate is
contacted to it or strapped in poly to a contacted neighbour, and trunk segments join the
attachments on that row. Components that would break a spacing rule together exclude each
other (conflicts.py). A pin must own li1 over at least MIN_ACCESS met1-track x met2-track
crossings that no other net's met1 or mcon crowds. The objective is the summed cost (li1
length, vias, met1); the solver runs on one worker with a deterministic-time budget, so the
same source gives the same layout, and the gap to its proven bound is reported."""
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .. import template as T
from .. import tech
from . import conflicts
from .geometry import Rect
from .layout import Static, rails
from .netlist import NetlistError
from .options import LAYERS, Comp, NetOptions, net_options

MIN_ACCESS = 2          # via access points a pin must have
WANT_ACCESS = 4         # more are rewarded up to this many
ACCESS_BONUS = 400      # cost of each access point below WANT_ACCESS
DET_TIME = 30.0         # deterministic-time budget of one solve
MCON_HALF = tech.CONT // 2
VIA_PAD = (145, 115)    # the router's met1 landing on an mcon (kit tech LEF L1M1_PR)


@dataclass
class Routed:
    shapes: list[tuple[str, Rect]]              # (net, shape) of the chosen components
    access: dict[str, list[tuple[int, int]]]    # pin -> crossings (x, row) it can be reached on
    cost: int
    optimal: bool
    gap: float
    layers: tuple[str, ...]
    comps: list[Comp] = field(default_factory=list)


def _crossing_ok(r: Rect, t: int, y: int) -> bool:
    return r.layer == "li" and r.contains(t - MCON_HALF, y - MCON_HALF, t + MCON_HALF, y + MCON_HALF)


def _blocks(r: Rect, t: int, y: int) -> bool:
    """Would shape r of another net crowd the router's via at (t, y)?"""
    if r.layer == "m1":
        dx = max(r.x0 - (t + VIA_PAD[0]), (t - VIA_PAD[0]) - r.x1)
        dy = max(r.y0 - (y + VIA_PAD[1]), (y - VIA_PAD[1]) - r.y1)
        return dx < tech.MET1_S and dy < tech.MET1_S
    if r.layer == "mcon":
        dx = max(r.x0 - (t + MCON_HALF), (t - MCON_HALF) - r.x1)
        dy = max(r.y0 - (y + MCON_HALF), (y - MCON_HALF) - r.y1)
        return dx < tech.MCON_S and dy < tech.MCON_S
    return False


class _Model:
    def __init__(self, st: Static, opts: list[NetOptions], layers: tuple[str, ...],
                 excl: tuple[set, set]):
        self.st, self.opts, self.layers, self.excl = st, opts, layers, excl
        self.m = cp_model.CpModel()
        self.comps: list[Comp] = [c for no in opts for c in no.comps()]
        self.lit = [self.m.NewBoolVar(f"c{i}") for i in range(len(self.comps))]
        self.index = {id(c): i for i, c in enumerate(self.comps)}
        self.trunk: dict[tuple[str, str, int], cp_model.IntVar] = {}
        self.bonus = []

    def v(self, c: Comp):
        return self.lit[self.index[id(c)]]

    def exclusions(self) -> None:
        pairs, dead = self.excl
        for i, c in enumerate(self.comps):
            if i in dead or any(r.layer not in self.layers for r in c.shapes
                                if r.layer in ("li", "m1")):
                self.m.Add(self.lit[i] == 0)
        for i, j in sorted(pairs):
            self.m.AddBoolOr([self.lit[i].Not(), self.lit[j].Not()])

    def trunks(self, no: NetOptions) -> None:
        """A net uses one row, or two li1 rows (one each side of the channel) joined by a
        bridge; every diffusion strip rises to one of its rows."""
        keys = [(no.net, l, r) for l in LAYERS for r in T.rows()]
        for k in keys:
            self.trunk[k] = self.m.NewBoolVar(f"t{k}")
        used = [self.trunk[k] for k in keys]
        self.m.Add(sum(used) >= 1)
        self.m.Add(sum(used) <= 2)
        for k in keys:
            if k[1] == "m1":                      # a met1 trunk is the net's only row
                if "m1" in self.layers:
                    self.m.Add(sum(used) == 1).OnlyEnforceIf(self.trunk[k])
                else:
                    self.m.Add(self.trunk[k] == 0)
        for t in no.diff:
            mine = [c for c in no.risers if c.key[0] is t]
            self.m.AddExactlyOne(self.v(c) for c in mine)
            for c in mine:
                _, layer, r = c.key
                self.m.AddImplication(self.v(c), self.trunk[no.net, layer, r])
        pairs: dict[tuple[int, int], list] = {}
        self.m.AddAtMostOne(self.v(c) for c in no.bridges)
        for c in no.bridges:
            _, _, ra, rb = c.key
            self.m.AddImplication(self.v(c), self.trunk[no.net, "li", ra])
            self.m.AddImplication(self.v(c), self.trunk[no.net, "li", rb])
            pairs.setdefault((ra, rb), []).append(self.v(c))
        li_rows = [r for r in T.rows()]
        for ra in li_rows:
            for rb in li_rows:
                if ra >= rb:
                    continue
                both = [self.trunk[no.net, "li", ra].Not(), self.trunk[no.net, "li", rb].Not()]
                self.m.AddBoolOr(both + pairs.get((ra, rb), []))

    def gates(self, no: NetOptions) -> None:
        """Each gate contacted (once, to the trunk row) or strapped; each strapped group
        of gates holds at least one contact."""
        contacted = []
        for g in no.gates:
            mine = [c for c in no.gcs if c.key[0] is g]
            for c in mine:
                layer, r = c.key[2:4]
                self.m.AddImplication(self.v(c), self.trunk[no.net, layer, r])
            self.m.AddAtMostOne(self.v(c) for c in mine)
            contacted.append(sum(self.v(c) for c in mine))
        s = [self.v(c) for c in no.straps]
        k = len(no.gates)
        for i in range(k):
            for j in range(i, k):
                # gates i..j joined by straps and cut off at both ends: one contact
                clause = [s[i - 1]] if i > 0 else []
                clause += [x.Not() for x in s[i:j]]
                clause += [s[j]] if j < k - 1 else []
                lits = [self.v(c) for c in no.gcs if c.key[0] in no.gates[i:j + 1]]
                self.m.AddBoolOr(clause + lits)

    def segments(self, no: NetOptions) -> None:
        """Trunk segments on the chosen row join every attachment there; a pin's trunk
        may run on past its attachments (to reach tracks) but never float."""
        xs = no.stations
        for layer in LAYERS:
            for r in T.rows():
                att = {x: [] for x in xs}
                for c in no.risers:
                    if c.key[1:] == (layer, r):
                        att[c.key[0].x].append(self.v(c))
                for c in no.gcs:
                    if c.key[2:4] == (layer, r):
                        att[c.key[0].x + c.key[1]].append(self.v(c))
                for c in no.bridges:
                    if layer == "li" and r in c.key[2:]:
                        att[c.key[1]].append(self.v(c))
                segs = [c for c in no.segs if c.key[1:3] == (layer, r)]
                self._chain(no.net, [att[x] for x in xs], [self.v(c) for c in segs],
                            self.trunk[no.net, layer, r])
                if layer == "m1":     # a met1 trunk is never a lone via pad (m1.6)
                    self.m.AddBoolOr([self.trunk[no.net, layer, r].Not()] + [self.v(c) for c in segs])

    def _chain(self, net: str, att: list[list], seg: list, trunk) -> None:
        m = self.m
        a = []
        for lits in att:
            x = m.NewBoolVar("")
            if lits:
                m.AddMaxEquality(x, lits)
            else:
                m.Add(x == 0)
            a.append(x)
        n = len(a)
        left, right = [], []
        for k in range(n):
            left.append(m.NewBoolVar(""))
            m.AddMaxEquality(left[k], a[:k + 1])
        for k in range(n):
            right.append(m.NewBoolVar(""))
            m.AddMaxEquality(right[k], a[k:])
        for k, g in enumerate(seg):          # segment k joins stations k and k+1
            m.AddImplication(g, trunk)
            m.AddBoolOr([g, left[k].Not(), right[k + 1].Not()])
            m.AddBoolOr([g.Not(), left[k], a[k + 1]] + ([seg[k + 1]] if k + 1 < len(seg) else []))
            m.AddBoolOr([g.Not(), right[k + 1], a[k]] + ([seg[k - 1]] if k > 0 else []))

    def access(self, no: NetOptions) -> None:
        """MIN_ACCESS crossings of the pin's li1 free of other nets' met1 and mcon."""
        mine = [c for c in no.comps() if any(r.layer == "li" for r in c.shapes)]
        fixed_li = [r for net, r in self.st.shapes if net == no.net and r.layer == "li"]
        others = [c for c in self.comps if c.net != no.net
                  and any(r.layer in ("m1", "mcon") for r in c.shapes)]
        acc = []
        for t in T.met2_tracks(self.st.width):
            for row in T.rows():
                y = T.row_y(row)
                cov = [self.v(c) for c in mine if any(_crossing_ok(r, t, y) for r in c.shapes)]
                fixed = any(_crossing_ok(r, t, y) for r in fixed_li)
                if not cov and not fixed:
                    continue
                x = self.m.NewBoolVar(f"acc{no.net}{t},{row}")
                if not fixed:
                    self.m.AddBoolOr([x.Not()] + cov)
                for c in others:
                    if any(_blocks(r, t, y) for r in c.shapes):
                        self.m.AddImplication(x, self.v(c).Not())
                acc.append(((t, row), x))
        no.acc = acc
        if len(acc) < MIN_ACCESS:
            raise NetlistError(f"pin {no.net}: its li1 can reach only {len(acc)} of the "
                               f"met1 x met2 crossings (needs {MIN_ACCESS})")
        self.m.Add(sum(x for _, x in acc) >= MIN_ACCESS)
        b = self.m.NewIntVar(0, WANT_ACCESS, f"bonus{no.net}")
        self.m.AddMinEquality(b, [sum(x for _, x in acc), WANT_ACCESS])
        self.bonus.append(b)

    def objective(self) -> None:
        self.m.Minimize(sum(c.cost * self.lit[i] for i, c in enumerate(self.comps))
                        + ACCESS_BONUS * sum(WANT_ACCESS - b for b in self.bonus))


def _solve(model: _Model, det_time: float):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1         # the only reproducible setting
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = det_time
    status = solver.Solve(model.m)
    return solver, status


def _extract(model: _Model, solver, status) -> Routed:
    chosen = [c for i, c in enumerate(model.comps) if solver.Value(model.lit[i])]
    access = {no.net: [k for k, x in no.acc if solver.Value(x)]
              for no in model.opts if no.pin}
    optimal = status == cp_model.OPTIMAL
    obj, bound = solver.ObjectiveValue(), solver.BestObjectiveBound()
    gap = 0.0 if optimal or obj == 0 else (obj - bound) / obj
    shapes = [(c.net, r) for c in chosen for r in c.shapes]
    return Routed(shapes, access, int(obj), optimal, gap, model.layers, chosen)


def exclusions(st: Static, opts: list[NetOptions]) -> tuple[set, set]:
    comps = [c for no in opts for c in no.comps()]
    fixed = st.shapes + rails(st.width) + conflicts.edge_keepouts(st.width)
    return conflicts.compute(comps, fixed)


def solve(st: Static, ports: list[str], phases: tuple[tuple[str, ...], ...] = (("li",), LAYERS),
          det_time: float = DET_TIME) -> Routed:
    """Route with the layers of the first phase that succeeds (li1 alone first)."""
    opts = net_options(st, ports, phases[-1])
    excl = exclusions(st, opts)
    for layers in phases:
        model = _Model(st, opts, layers, excl)
        model.exclusions()
        for no in opts:
            model.trunks(no)
            model.gates(no)
            model.segments(no)
            if no.pin:
                model.access(no)
        model.objective()
        solver, status = _solve(model, det_time)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return _extract(model, solver, status)
    raise NetlistError(f"routing: no solution on {st.sites} sites with "
                       f"{'+'.join(phases[-1])} ({solver.status_name(status)})")
