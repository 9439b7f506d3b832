"""Routing of a wide cell in overlapping windows, left to right (issue 12: the sequential
cells are too wide for one routing solve within the build's budget).

Window k is the whole routing model (route.py) cut at its right edge: every variable right
of the window is left out, the variables left of its overlap keep the values an earlier
window chose, and only the window's own columns are free. A net with terminals beyond the
right edge must reach the edge column (on li1 or met1, any row), where the next window
takes it over. Gate groups beyond the edge wait; a pin's access points are required once
all of its terminals are in. Each window is one deterministic solve (one worker,
deterministic time), so the whole is reproducible; its cost is the last window's.
"""
from __future__ import annotations

from ortools.sat.python import cp_model

from .. import template as T
from . import gates as G
from . import route as R
from .grid import ROWS, build as build_grid
from .layout import Static, rails
from .netlist import NetlistError

WINDOW_SITES = 7        # width of one window's free columns
OVERLAP_SITES = 2       # of those, re-solved from the previous window
DET_TIME = 20.0         # deterministic-time budget per window


def spans(width: int) -> list[tuple[int, int]]:
    """(x from, x to) of each window, nm: WINDOW_SITES wide, the next starting
    OVERLAP_SITES before the previous one's end; the last one ends at the cell's edge."""
    step, over = WINDOW_SITES * T.SITE_W, OVERLAP_SITES * T.SITE_W
    out, x = [], 0
    while True:
        end = x + step
        if end + step // 2 >= width:          # no thin last window
            out.append((x, width))
            return out
        out.append((x, end))
        x = end - over


class _Window(R._Model):
    """The routing model of one window: columns [lo, hi] free, left of lo frozen."""

    def __init__(self, st, grid, cs, nets, layers, lo: int, hi: int, frozen: dict):
        super().__init__(st, grid, cs, nets, layers)
        self.lo, self.hi, self.frozen = lo, hi, frozen
        self.pending: set[str] = set()          # nets with terminals beyond hi

    def keys(self):
        """(key, variable) of every routing variable, keyed by net, layer and node(s)."""
        for n in self.nets.values():
            for node, u in n.li.items():
                yield (n.name, "li", node), u
            for node, u in n.m1.items():
                yield (n.name, "m1", node), u
            for node, u in n.via.items():
                yield (n.name, "via", node), u
            for (layer, a, b), e in n.edges.items():
                yield (n.name, layer, a, b), e
        for k, v in enumerate(self.cv):
            yield ("contact", k), v

    @staticmethod
    def column(key) -> int:
        """Rightmost column a variable touches."""
        if key[0] == "contact":
            return -1
        return max(x[0] for x in key[2:])

    def freeze(self) -> None:
        for key, var in self.keys():
            if key[0] == "contact":
                continue
            if self.column(key) < self.lo:
                self.m.Add(var == self.frozen.get(key, 0))
        for k, v in enumerate(self.cv):
            if self.cs[k].col < self.lo and ("contact", k) in self.frozen:
                self.m.Add(v == self.frozen["contact", k])

    def contacts(self, gs) -> None:
        """Groups whose gates are all beyond the window wait (no contact yet)."""
        live = [grp if max(self.g.col(g.x) for g in grp) <= self.hi - 1 else None for grp in gs]
        for k, c in enumerate(self.cs):
            if live[c.group] is None or c.col > self.hi:
                self.m.Add(self.cv[k] == 0)
        for i, j in G.clashes(self.cs, self.g):
            self.m.AddBoolOr([self.cv[i].Not(), self.cv[j].Not()])
        for gi, grp in enumerate(live):
            if grp is None:
                self.pending.add(gs[gi][0].net)
                continue
            mine = [k for k, c in enumerate(self.cs) if c.group == gi and c.col <= self.hi]
            if not mine:
                raise NetlistError(f"gate {grp[0].net} at x={grp[0].x / 1000:.2f} um has no room for a contact")
            self.m.AddExactlyOne(self.cv[k] for k in mine)
            n = self.nets[grp[0].net]
            n.contacts += mine
            n.terminals.append(("gate", mine))
            for k in mine:
                self._contact_links(n, k)

    def _contact_links(self, n, k: int) -> None:
        m, c = self.m, self.cs[k]
        self.cost.append((c.cost, self.cv[k]))
        for node in c.li:
            if node not in n.li:
                m.Add(self.cv[k] == 0)
                break
            m.AddImplication(self.cv[k], n.li[node])
        if len(c.li) == 2 and all(x in n.li for x in c.li):
            e = n.edges.get(("li", c.li[0], c.li[1]))
            if e is not None:
                m.AddImplication(self.cv[k], e)
        for o, node in R.pad_crowds(self.g, c, self.nets):
            m.AddImplication(self.cv[k], o.li[node].Not())

    def edge_terminal(self, n) -> None:
        """A net that goes on beyond the window reaches its right edge column."""
        if n.name not in self.pending or not n.terminals:
            return
        ends = [("li", (self.hi, r)) for r in ROWS if (self.hi, r) in n.li]
        ends += [("m1", (self.hi, r)) for r in ROWS if (self.hi, r) in n.m1]
        if not ends:
            raise NetlistError(f"net {n.name}: no way across x={self.g.xs[self.hi] / 1000:.2f} um")
        pick = [self.m.NewBoolVar("") for _ in ends]
        self.m.AddExactlyOne(pick)
        for (layer, node), b in zip(ends, pick):
            self.m.AddImplication(b, (n.li if layer == "li" else n.m1)[node])
        n.terminals.append(("edge", list(zip(ends, pick))))

    def connect(self, n) -> None:
        """route._Model.connect with an 'edge' terminal (a chosen node at the edge)."""
        terms = n.terminals
        if len(terms) < 2:
            return
        m, cap = self.m, len(terms) - 1
        inflow: dict[tuple, list] = {}
        arcs = [((layer, a), (layer, b), e) for (layer, a, b), e in n.edges.items()]
        arcs += [(("li", node), ("m1", node), v) for node, v in n.via.items()]
        for ka, kb, e in arcs:
            f1, f2 = m.NewIntVar(0, cap, ""), m.NewIntVar(0, cap, "")
            m.Add(f1 + f2 <= cap * e)
            inflow.setdefault(kb, []).extend([f1, -f2])
            inflow.setdefault(ka, []).extend([f2, -f1])
        demand: dict[tuple, list] = {}
        for t, (kind, data) in enumerate(terms):
            sign = -cap if t == 0 else 1
            if kind == "strip":
                demand.setdefault(("li", (data[0], data[1][0])), []).append(sign)
            elif kind == "gate":
                for k in data:
                    demand.setdefault(("li", self.cs[k].li[0]), []).append(sign * self.cv[k])
            else:
                for key, b in data:
                    demand.setdefault(key, []).append(sign * b)
        for key in sorted(set(inflow) | set(demand)):
            m.Add(sum(inflow.get(key, [])) == sum(demand.get(key, [])))


def _window_nets(st: Static, grid, gs, ports, hi: int) -> dict:
    """route._nets cut at column hi: strips beyond it dropped (their net is pending)."""
    nets = R._nets(st, grid, gs, ports)
    for n in nets.values():
        n.cols = range(n.cols.start, min(n.cols.stop, hi + 1))
        keep = [t for t in n.terminals if t[1][0] <= hi]
        n.beyond = len(keep) < len(n.terminals)
        n.terminals = keep
    return nets


def _solve_window(st, grid, cs, gs, ports, lo, hi, frozen, last: bool, det_time: float):
    nets = {k: n for k, n in _window_nets(st, grid, gs, ports, hi).items() if n.cols.start <= hi}
    w = _Window(st, grid, cs, nets, R.LAYERS, lo, hi, frozen)
    w.variables()
    w.spacing()
    w.contacts(gs)
    w.pending |= {n.name for n in nets.values() if n.beyond}
    w.no_islands()
    w.freeze()
    for n in nets.values():
        n.terminals.sort(key=lambda t: 0 if t[0] == "strip" else 1)   # a fixed root
        w.edge_terminal(n)
        w.connect(n)
        if n.pin and (last or n.name not in w.pending):
            w.access(n)
    w.objective()
    for key, var in w.keys():           # start from what the previous window chose
        if key in frozen and w.column(key) >= lo:
            w.m.AddHint(var, frozen[key])
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = det_time
    status = solver.Solve(w.m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise NetlistError(f"routing window x {grid.xs[lo] / 1000:.2f}..{grid.xs[hi] / 1000:.2f} um: "
                           f"no solution ({solver.status_name(status)})")
    return w, solver, status


def _free_columns(st: Static, grid) -> list[int]:
    """Columns no contact strip stands on or beside (within li1 reach): the widest way
    across for the nets that go on to the next window (the middle of a diffusion break)."""
    strips = {grid.col(t.x) for t in st.diff_terms}
    return [i for i, x in enumerate(grid.xs)
            if not any(abs(grid.xs[j] - x) < R.LI_REACH for j in strips)]


def solve(st: Static, ports: list[str], det_time: float = DET_TIME, log=None) -> R.Routed:
    """Route the cell window by window (li1 + met1)."""
    grid = build_grid(st, R.contact_columns(st))
    gs = G.groups(st)
    cs = G.contacts(st, grid, gs, st.shapes + G.straps(gs) + rails(st.width), bridge=True)
    frozen: dict = {}
    bounds = spans(st.width)
    free = _free_columns(st, grid)
    for k, (x0, x1) in enumerate(bounds):
        lo = next(i for i, x in enumerate(grid.xs) if x >= x0)
        hi = max(i for i, x in enumerate(grid.xs) if x <= x1)
        if k < len(bounds) - 1:      # end on the nearest column with no contact strip
            hi = min((i for i in free if lo < i), key=lambda i: (abs(i - hi), i), default=hi)
        last = k == len(bounds) - 1
        w, solver, status = _solve_window(st, grid, cs, gs, ports, lo, hi, frozen, last, det_time)
        frozen = {key: solver.Value(v) for key, v in w.keys()}
        if log:
            log(f"window {k + 1}/{len(bounds)} x {x0 / 1000:.2f}..{x1 / 1000:.2f} um: "
                f"{solver.status_name(status)} cost {solver.ObjectiveValue():.0f}")
    optimal = status == cp_model.OPTIMAL
    cost = solver.ObjectiveValue()
    gap = 0.0 if optimal or cost <= 0 else max(0.0, (cost - solver.BestObjectiveBound()) / cost)
    access = {n.name: [key for key, x in n.acc if solver.Value(x)] for n in w.nets.values() if n.pin}
    return R.Routed(R._draw(w, solver) + G.straps(gs), access, int(cost), optimal, gap, R.LAYERS)
