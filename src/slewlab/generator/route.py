"""In-cell routing on the grid (grid.py), solved with OR-Tools CP-SAT.

Each net owns li1 (and, only where li1 cannot do it, met1) nodes and edges of the grid;
a single-commodity flow from one terminal to the others proves it connected. Terminals
are the contact strips (fixed nodes) and, per strapped gate group, one gate contact
chosen among those gates.py allows. Spacing is local on the grid: neighbouring li1 nodes
of a row hold one net, and one net's neighbours are joined (no notch); met1 and mcon keep
their own neighbourhoods. A pin must own li1 over MIN_ACCESS met1-track x met2-track
crossings that no other net's met1 or mcon crowds. The objective sums wire length, vias
and contact jogs (met1 ten times li1); one solver worker and a deterministic-time budget
make the result reproducible, and the gap to the proven bound is reported. With met1 the
solve starts from a completed negotiated routing and improves it by rip-up and reroute
(start, finish)."""
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .. import template as T
from .. import tech
from . import gates as G
from .pathfind import COST, PathFinder
from .geometry import Rect
from .grid import LI_REACH, ROWS, Grid, Node, build as build_grid, strip_rows
from .layout import Static, li_x, rails
from .netlist import NetlistError, POWER

MIN_ACCESS = 2          # via access points a pin must have
_DEBUG = __import__("os").environ.get("SLEWLAB_PF_DEBUG")
WANT_ACCESS = 4         # more are rewarded up to this many
ACCESS_BONUS = 300      # cost of each access point below WANT_ACCESS
DET_TIME = 8.0          # deterministic-time budget of one solve (with met1: of the whole _improve) (CI budget)
FIRST_TIME = 3.0        # the solver alone, before any negotiation
CONTACT_SETS = 6        # with met1: contact choices the negotiation routes, the cheapest kept
LNS_STEP = 1.0          # deterministic time of one neighbourhood's solve (_improve)
LNS_COLS = 6            # columns of a window neighbourhood
BOUND_TIME = 1.0        # the whole model after _improve, for the gap's bound
WINDOW = 4              # columns a net may stray beyond its terminals
VIA_PAD = (145, 115)    # the block router's met1 landing on an mcon (kit L1M1_PR)
LAYERS = ("li", "m1")
PHASES = (("li",), LAYERS)     # li1 alone before li1 + met1
# another net's met1 or mcon this close (x, and within a row) crowds a pin's via landing
ACCESS_REACH = VIA_PAD[0] + tech.MET1_S + (tech.CONT + 2 * tech.MET1_MCON_ENC) // 2


@dataclass
class Routed:
    shapes: list[tuple[str, Rect]]              # (net, shape) the router adds
    access: dict[str, list[tuple[int, int]]]    # pin -> crossings (x, row) it can be reached on
    cost: int
    optimal: bool
    gap: float
    layers: tuple[str, ...]
    strips: dict = field(default_factory=dict)


class _Net:
    """Variables of one net."""

    def __init__(self, name: str, pin: bool, cols: range):
        self.name, self.pin, self.cols = name, pin, cols
        self.li: dict[Node, object] = {}
        self.m1: dict[Node, object] = {}
        self.via: dict[Node, object] = {}
        self.edges: dict[tuple, object] = {}      # (layer, node a, node b) -> lit
        self.contacts: list[int] = []             # indices into model.cs
        self.terminals: list = []                 # [(kind, data)]
        self.acc: list = []
        self.flows: dict = {}                     # (key a, key b) -> (flow a->b, flow b->a)


class _Model:
    def __init__(self, st: Static, grid: Grid, cs: list[G.Contact], nets: dict[str, _Net],
                 layers: tuple[str, ...]):
        self.st, self.g, self.cs, self.nets, self.layers = st, grid, cs, nets, layers
        self.m = cp_model.CpModel()
        self.cv = [self.m.NewBoolVar(f"gc{i}") for i in range(len(cs))]
        self.cost: list[tuple[int, object]] = []    # (coefficient, literal)
        self.bonus = []
        self.hinted: dict[int, int] = {}      # variable index -> hinted value

    # -- variables ------------------------------------------------------------------
    def variables(self) -> None:
        m, g = self.m, self.g
        for n in self.nets.values():
            for i in n.cols:
                for r in ROWS:
                    owner = g.fixed.get((i, r))
                    near = {g.fixed.get((j, r)) for j in (i - 1, i + 1)
                            if 0 <= j < len(g.xs) and abs(g.xs[j] - g.xs[i]) < LI_REACH}
                    if near - {None, n.name}:
                        owner = "__near__"      # beside another net's strip: li.3
                    if owner is None or owner == n.name:
                        n.li[i, r] = m.NewBoolVar("")
                        if owner == n.name:
                            m.Add(n.li[i, r] == 1)
                    if "m1" in self.layers:
                        n.m1[i, r] = m.NewBoolVar("")
                        n.via[i, r] = m.NewBoolVar("")
            self._edges(n)

    def _edges(self, n: _Net) -> None:
        m, g = self.m, self.g
        for (i, r) in list(n.li):
            for nb, kind in (((i + 1, r), "li_h"), ((i, r + 1), "li_v")):
                if nb in n.li:
                    e = m.NewBoolVar("")
                    n.edges["li", (i, r), nb] = e
                    m.AddImplication(e, n.li[i, r])
                    m.AddImplication(e, n.li[nb])
                    d = g.xs[nb[0]] - g.xs[i] if kind == "li_h" else 1
                    self.cost.append((COST[kind] * (d // 10 if kind == "li_h" else 1), e))
                    if (n.name, (i, r)) in g.fixed_v and kind == "li_v":
                        m.Add(e == 1)
        for (i, r) in list(n.m1):
            for nb, kind in (((i + 1, r), "m1_h"), ((i, r + 1), "m1_v")):
                if nb in n.m1:
                    e = m.NewBoolVar("")
                    n.edges["m1", (i, r), nb] = e
                    m.AddImplication(e, n.m1[i, r])
                    m.AddImplication(e, n.m1[nb])
                    d = g.xs[nb[0]] - g.xs[i] if kind == "m1_h" else 1
                    self.cost.append((COST[kind] * (d // 10 if kind == "m1_h" else 1), e))
            v = n.via[i, r]
            m.AddImplication(v, n.m1[i, r])
            if r in (T.FIRST_ROW, T.LAST_ROW):   # a via pad there is too close to the rail
                m.Add(v == 0)
            elif (i, r) in n.li:
                m.AddImplication(v, n.li[i, r])
            else:
                m.Add(v == 0)
            self.cost.append((COST["via"], v))
        for (i, r), u in n.m1.items():
            # met1 only joins vias: a node lies on a met1 edge (and m1.6 holds)
            inc = [e for (l, a, b), e in n.edges.items() if l == "m1" and (i, r) in (a, b)]
            m.AddBoolOr([u.Not()] + inc)
            self.cost.append((1, u))

    # -- spacing ----------------------------------------------------------------------
    def _pairwise(self, pairs, get, join=None) -> None:
        """Neighbouring nodes hold one net; one net on both is joined by its edge."""
        m = self.m
        for a, b in pairs:
            occ = []
            for n in self.nets.values():
                la, lb = get(n).get(a), get(n).get(b)
                if la is None and lb is None:
                    continue
                w = m.NewBoolVar("")
                m.AddMaxEquality(w, [x for x in (la, lb) if x is not None])
                occ.append(w)
                if join and la is not None and lb is not None:
                    e = n.edges.get((join, a, b))
                    # one net's diagonal neighbours are fine when a corner node joins them
                    corners = [get(n).get(c) for c in ((a[0], b[1]), (b[0], a[1]))]
                    m.AddBoolOr([la.Not(), lb.Not()] + ([e] if e is not None else [])
                                + ([c for c in corners if c is not None] if a[0] != b[0] and a[1] != b[1] else []))
            fixed = {self.g.fixed.get(a), self.g.fixed.get(b)} - {None}
            if len(fixed) > 1:
                raise NetlistError(f"contact strips of {' and '.join(sorted(fixed))} are too close")
            if len(occ) > 1:
                m.AddAtMostOne(occ)

    def spacing(self) -> None:
        self._pairwise(self.g.li_neighbours(), lambda n: n.li, "li")
        for (i, r) in {(i, r) for n in self.nets.values() for (i, r) in n.li}:
            holders = [n.li[i, r] for n in self.nets.values() if (i, r) in n.li]
            if len(holders) > 1:
                self.m.AddAtMostOne(holders)
        if "m1" in self.layers:
            self._pairwise(self.g.m1_neighbours(), lambda n: n.m1, "m1")
            for (i, r) in {k for n in self.nets.values() for k in n.m1}:
                self.m.AddAtMostOne([n.m1[i, r] for n in self.nets.values() if (i, r) in n.m1])
            for a, b in self.g.via_neighbours():
                lits = [x for n in self.nets.values() for x in (n.via.get(a), n.via.get(b)) if x is not None]
                if len(lits) > 1:
                    self.m.AddAtMostOne(lits)

    def no_islands(self) -> None:
        """An li1 node is a strip, a gate contact's, or on one of its net's edges: no lone
        squares (li.6) left by the solver."""
        m = self.m
        own: dict[tuple[str, Node], list] = {}
        for k, c in enumerate(self.cs):
            for node in c.li:
                own.setdefault((c.net, node), []).append(self.cv[k])
        for n in self.nets.values():
            inc: dict[Node, list] = {}
            for (layer, a, b), e in n.edges.items():
                if layer == "li":
                    inc.setdefault(a, []).append(e)
                    inc.setdefault(b, []).append(e)
            for node, u in n.li.items():
                if self.g.fixed.get(node) == n.name:
                    continue
                m.AddBoolOr([u.Not()] + inc.get(node, []) + own.get((n.name, node), []))
                self.cost.append((1, u))

    # -- gate contacts ----------------------------------------------------------------
    def contacts(self, gs) -> None:
        m = self.m
        for i, j in G.clashes(self.cs, self.g):
            m.AddBoolOr([self.cv[i].Not(), self.cv[j].Not()])
        for gi, grp in enumerate(gs):
            mine = [k for k, c in enumerate(self.cs) if c.group == gi]
            if not mine:
                raise NetlistError(f"gate {grp[0].net} at x={grp[0].x / 1000:.2f} um has no room for a contact")
            m.AddExactlyOne(self.cv[k] for k in mine)
            n = self.nets[grp[0].net]
            n.contacts += mine
            n.terminals.append(("gate", mine))
            for k in mine:
                c = self.cs[k]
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
                for o, node in pad_crowds(self.g, c, self.nets):
                    m.AddImplication(self.cv[k], o.li[node].Not())

    # -- connectivity -----------------------------------------------------------------
    def connect(self, n: _Net) -> None:
        """A flow from the first terminal in which every used li1 and met1 node of the net
        consumes one unit: every piece of the net, the other terminals and every pin
        landing alike, is joined to the first terminal (no floating li1 that a block router
        could land on)."""
        m = self.m
        terms = n.terminals
        if not terms:
            return
        used = {("li", k): u for k, u in n.li.items()} | {("m1", k): u for k, u in n.m1.items()}
        cap = len(used)
        inflow: dict[tuple, list] = {}
        arcs = [((layer, a), (layer, b), e) for (layer, a, b), e in n.edges.items()]
        arcs += [(("li", node), ("m1", node), v) for node, v in n.via.items()]
        for ka, kb, e in arcs:
            f1 = m.NewIntVar(0, cap, "")       # a -> b
            f2 = m.NewIntVar(0, cap, "")       # b -> a
            m.Add(f1 + f2 <= cap * e)
            n.flows[ka, kb] = (f1, f2)
            inflow.setdefault(kb, []).extend([f1, -f2])
            inflow.setdefault(ka, []).extend([f2, -f1])
        total = m.NewIntVar(0, cap, "")
        m.Add(total == sum(used.values()))
        supply: dict[tuple, list] = {}
        kind, data = terms[0]
        if kind == "strip":
            supply[("li", (data[0], data[1][0]))] = [total]
        else:
            parts = []
            for k in data:
                s_k = m.NewIntVar(0, cap, "")
                m.Add(s_k <= cap * self.cv[k])
                supply.setdefault(("li", self.cs[k].li[0]), []).append(s_k)
                parts.append(s_k)
            m.Add(sum(parts) == total)
        for key in sorted(set(inflow) | set(used) | set(supply)):
            m.Add(sum(inflow.get(key, [])) == used.get(key, 0) - sum(supply.get(key, [])))

    # -- pins ---------------------------------------------------------------------------
    def access(self, n: _Net, want: int = WANT_ACCESS) -> None:
        """Crossings of the pin's li1 with a free landing for the block router's via."""
        g, m = self.g, self.m
        h = tech.LI_W // 2
        for t in T.met2_tracks(self.st.width):
            for r in ROWS:
                cov = [u for (i, rr), u in n.li.items() if rr == r and abs(g.xs[i] - t) <= li_slack()]
                cov += [e for (l, a, b), e in n.edges.items()
                        if l == "li" and a[1] == b[1] == r and g.xs[a[0]] <= t <= g.xs[b[0]]]
                if not cov:
                    continue
                x = m.NewBoolVar("")
                m.AddBoolOr([x.Not()] + cov)
                # the pin's own met1 on the crossing's row: a via1 cannot land on a
                # via-pad-wide wire there (OpenROAD finds no access up), so not counted
                for (i, rr), u in n.m1.items():
                    if rr == r and abs(g.xs[i] - t) < ACCESS_REACH:
                        m.AddImplication(x, u.Not())
                for o in self.nets.values():
                    if o is n:
                        continue
                    for (i, rr), u in list(o.m1.items()) + list(o.via.items()):
                        if abs(rr - r) <= 1 and abs(g.xs[i] - t) < ACCESS_REACH:
                            m.AddImplication(x, u.Not())
                n.acc.append(((t, r), x))
        if len(n.acc) < MIN_ACCESS:
            raise NetlistError(f"pin {n.name}: its li1 can reach only {len(n.acc)} met1 x met2 crossings")
        m.Add(sum(x for _, x in n.acc) >= MIN_ACCESS)
        b = m.NewIntVar(0, want, "")
        m.AddMinEquality(b, [sum(x for _, x in n.acc), want])
        self.bonus.append((want, b))

    def hint(self, routes) -> None:
        """Start the solver from the negotiated routing (pathfind.py), when there is one."""
        if routes is None:
            return
        m = self.m
        chosen = {k for rt in routes.values() for k in rt.contacts}
        for k, v in enumerate(self.cv):
            self._hint(v, k in chosen)
        for n in self.nets.values():
            rt = routes[n.name]
            nodes = rt.nodes
            for (i, r), u in n.li.items():
                self._hint(u, ("li", i, r) in nodes)
            for (i, r), u in n.m1.items():
                self._hint(u, ("m1", i, r) in nodes)
                self._hint(n.via[i, r], ("via", i, r) in nodes)
            for (layer, a, b), e in n.edges.items():
                ka, kb = (layer, *a), (layer, *b)
                # neighbours of one net are joined (the notch rule), whichever layer
                on = (ka, kb) in rt.edges or (kb, ka) in rt.edges or (ka in nodes and kb in nodes)
                self._hint(e, on)
            self._hint_flows(n, rt)

    def _hint(self, var, value) -> None:
        self.m.AddHint(var, value)
        self.hinted[var.Index()] = int(value)

    def _hint_flows(self, n: _Net, rt) -> None:
        """Flows along a breadth-first tree of the hinted route: each hinted node's unit
        from the first terminal."""
        adj: dict = {}
        for (ka, kb), _ in n.flows.items():
            if self.hinted.get(self._arc_var(n, ka, kb).Index()):
                adj.setdefault(ka, []).append(kb)
                adj.setdefault(kb, []).append(ka)
        nodes = self._terminal_nodes(n)
        if not nodes:
            return
        root, parent, queue = nodes[0], {nodes[0]: None}, [nodes[0]]
        for k in queue:
            for q in sorted(adj.get(k, [])):
                if q not in parent:
                    parent[q] = k
                    queue.append(q)
        on = [("li", k) for k, u in n.li.items() if self.hinted.get(u.Index())]
        on += [("m1", k) for k, u in n.m1.items() if self.hinted.get(u.Index())]
        units: dict = {}
        for t in on:
            k = t
            while parent.get(k) is not None:
                units[parent[k], k] = units.get((parent[k], k), 0) + 1
                k = parent[k]
        for (ka, kb), (f1, f2) in n.flows.items():
            self._hint(f1, units.get((ka, kb), 0))
            self._hint(f2, units.get((kb, ka), 0))

    def _arc_var(self, n: _Net, ka, kb):
        if ka[0] != kb[0]:
            return n.via[ka[1]]
        return n.edges[ka[0], ka[1], kb[1]]

    def _terminal_nodes(self, n: _Net) -> list:
        out = []
        for kind, data in n.terminals:
            if kind == "strip":
                out.append(("li", (data[0], data[1][0])))
            else:
                k = next((k for k in data if self.hinted.get(self.cv[k].Index())), None)
                if k is None:
                    return []
                out.append(("li", self.cs[k].li[0]))
        return out

    def objective(self) -> None:
        self.m.Minimize(sum(c * v for c, v in self.cost)
                        + ACCESS_BONUS * sum(want - b for want, b in self.bonus))


def pad_crowds(g: Grid, c: G.Contact, nets: dict) -> list:
    """(net, node) of other pins whose li1, widened toward a track, would come within li.3
    of this wide pad two columns away."""
    if not c.wide:
        return []
    out = []
    xc, (_, r) = g.xs[c.col], c.li[0]
    reach = tech.LI_S + tech.LI_W + tech.LI_LICON_ENC1
    for n in nets.values():
        if not n.pin or n.name == c.net:
            continue
        for (i, rr), u in n.li.items():
            if rr != r or i == c.col:
                continue
            x0, x1 = li_x(g.xs[i], True)
            if (x1 > xc and x0 - xc < reach) or (x1 <= xc and xc - x1 < reach):
                if abs(g.xs[i] - xc) >= LI_REACH:     # nearer ones are excluded anyway
                    out.append((n, (i, rr)))
    return out


def li_slack() -> int:
    from .layout import ACCESS_SLACK
    return ACCESS_SLACK


def _nets(st: Static, grid: Grid, gs, ports: list[str]) -> dict[str, _Net]:
    """Each signal net with its window of columns and its strip terminals."""
    cols: dict[str, list[int]] = {}
    for t in st.diff_terms:
        cols.setdefault(t.net, []).append(grid.col(t.x))
    for grp in gs:
        for g in grp:
            cols.setdefault(g.net, []).append(grid.col(g.x))
    nets = {}
    last = len(grid.xs) - 1
    for name in sorted(cols):
        if name in POWER:
            continue
        lo, hi = max(0, min(cols[name]) - WINDOW), min(last, max(cols[name]) + WINDOW)
        n = nets[name] = _Net(name, name in ports, range(lo, hi + 1))
        for t in st.diff_terms:
            if t.net == name:
                n.terminals.append(("strip", (grid.col(t.x), tuple(strip_rows(t)))))
    missing = [p for p in ports if p not in POWER and p not in nets]
    if missing:
        raise NetlistError(f"pins {' '.join(missing)} connect to no device")
    return nets


def _draw(model: _Model, solver) -> list[tuple[str, Rect]]:
    g = model.g
    h, mh = tech.LI_W // 2, G_M1_HALF
    out = []
    for n in model.nets.values():
        for (i, r), u in n.li.items():
            if solver.Value(u):
                x0, x1 = li_x(g.xs[i], n.pin)
                out.append((n.name, Rect("li", x0, T.row_y(r) - h, x1, T.row_y(r) + h)))
        for (layer, a, b), e in n.edges.items():
            if not solver.Value(e):
                continue
            (xa, ya), (xb, yb) = (g.xs[a[0]], T.row_y(a[1])), (g.xs[b[0]], T.row_y(b[1]))
            if xa == xb:        # vertical: as wide as its nodes (a pin's widened li1 too)
                x0, x1 = li_x(xa, n.pin) if layer == "li" else (xa - mh, xa + mh)
                out.append((n.name, Rect(layer, x0, ya, x1, yb)))
            else:
                w = h if layer == "li" else mh
                out.append((n.name, Rect(layer, xa, ya - w, xb, yb + w)))
        for (i, r), u in n.m1.items():
            if solver.Value(u):
                # portrait over a via: m1.5 (0.06) above and below the mcon
                hy = mh + (tech.MET1_MCON_ENC1 - tech.MET1_MCON_ENC) * bool(solver.Value(n.via[i, r]))
                out.append((n.name, Rect("m1", g.xs[i] - mh, T.row_y(r) - hy, g.xs[i] + mh, T.row_y(r) + hy)))
        for (i, r), v in n.via.items():
            if solver.Value(v):
                c = tech.CONT // 2
                out.append((n.name, Rect("mcon", g.xs[i] - c, T.row_y(r) - c, g.xs[i] + c, T.row_y(r) + c)))
    out += _fill_pairs(model, solver)
    for k, c in enumerate(model.cs):
        if solver.Value(model.cv[k]):
            out += [(c.net, r) for r in c.poly]
            if c.wide:              # a pad off the gate line: li1 0.08 past the licon in x
                x = g.xs[c.col]
                ext = tech.CONT // 2 + tech.LI_LICON_ENC1
                out.append((c.net, Rect("li", x - ext, c.y - h, x + ext, c.y + h)))
    return out


G_M1_HALF = (tech.CONT + 2 * tech.MET1_MCON_ENC) // 2


def _fill_pairs(model: "_Model", values) -> list[tuple[str, Rect]]:
    """One net's li1 going up two neighbouring columns closer than li.3 would leave a slot
    (a notch, or a hole when both rows join too): fill it."""
    g, out = model.g, []
    for n in model.nets.values():
        up = {a for (layer, a, b), e in n.edges.items() if layer == "li" and a[0] == b[0] and values.Value(e)}
        for (i, r) in sorted(up):
            if (i + 1, r) in up and g.xs[i + 1] - g.xs[i] < LI_REACH:
                x0 = li_x(g.xs[i], n.pin)[0]
                x1 = li_x(g.xs[i + 1], n.pin)[1]
                out.append((n.name, Rect("li", x0, T.row_y(r) - tech.LI_W // 2, x1, T.row_y(r + 1) + tech.LI_W // 2)))
    return out


def _solve(model: _Model, det_time: float, presolve: bool = True):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1         # the only reproducible setting
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = det_time
    solver.parameters.cp_model_presolve = presolve
    return solver, solver.Solve(model.m)


def _negotiated_start(model: _Model, width: int):
    """With met1 allowed, the solver alone stops far above the optimum (a first solution
    with met1 wandering over the cell, 76-94 % gap), and a partial hint it does not
    complete. Start instead from the cheapest negotiated routing of a few contact choices
    (pathfind.py, li1 much cheaper than met1), completed to a full assignment by the
    solver with every hinted variable fixed (access points, bonuses, what the negotiation
    leaves open), which becomes the whole hint. None when the negotiation finds nothing
    or its routing breaks a rule of the model: the solver alone then, as on li1."""
    routes = PathFinder(model.g, model.cs, model.nets, model.layers, width).run(sets=CONTACT_SETS)
    if _DEBUG:
        print("pathfinder start", "ok" if routes else "none")
    if routes is None:
        return None
    model.hint(routes)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.fix_variables_to_their_hinted_value = True
    solver.parameters.max_deterministic_time = FIRST_TIME
    status = solver.Solve(model.m)
    model.m.clear_hints()
    model.hinted = {}
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None
    _hint_all(model, list(solver.ResponseProto().solution))    # the whole start as the hint
    return solver


def contact_columns(st: Static) -> list[int]:
    """Contact positions beside every gate, and a free routing column in the middle of
    every diffusion break (on the 5 nm grid)."""
    xs = sorted({x + d for x in st.gate_x for d in (-T.HALF_PITCH, T.HALF_PITCH)})
    mids = [(a + b) // 10 * 5 for a, b in zip(xs, xs[1:]) if b - a > 2 * T.HALF_PITCH]
    return sorted(set(xs) | set(mids))


class _Hinted:
    """The negotiated routing read like a solver's values (when the solver, started from
    it, has found nothing within its budget)."""

    def __init__(self, hinted: dict[int, int]):
        self.hinted = hinted

    def Value(self, var) -> int:            # noqa: N802 (the solver's spelling)
        return self.hinted.get(var.Index(), 0)


def _setup(st: Static):
    """The grid, the strapped gate groups and every allowed gate contact of a placement."""
    grid = build_grid(st, contact_columns(st))
    gs = G.groups(st)
    fixed = st.shapes + G.straps(gs) + rails(st.width)
    return grid, gs, G.contacts(st, grid, gs, fixed)


def _build(st: Static, grid: Grid, gs, cs, ports: list[str], layers: tuple[str, ...],
           want_access: int = WANT_ACCESS) -> _Model:
    model = _Model(st, grid, cs, _nets(st, grid, gs, ports), layers)
    model.variables()
    model.spacing()
    model.contacts(gs)
    model.no_islands()
    for n in model.nets.values():
        model.connect(n)
        if n.pin:
            model.access(n, want_access)
    model.objective()
    return model


@dataclass
class Start:
    """A model with met1 and its completed negotiated start (_negotiated_start)."""
    model: _Model
    gs: list
    values: object              # the completing solver: its values are the start's
    cost: float


def start(st: Static, ports: list[str]) -> Start | None:
    """The li1 + met1 model of a placement and its negotiated start, or None."""
    grid, gs, cs = _setup(st)
    model = _build(st, grid, gs, cs, ports, LAYERS)
    values = _negotiated_start(model, st.width)
    return None if values is None else Start(model, gs, values, values.ObjectiveValue())


def finish(s: Start, det_time: float = DET_TIME) -> Routed:
    """Rip-up and reroute from the start (_improve), then the whole model from its result
    briefly for a bound, without presolve (which alone would take the whole budget on
    the larger cells; the bound comes from the root relaxation)."""
    sol, cost = _improve(s.model, list(s.values.ResponseProto().solution), s.cost, det_time)
    _hint_all(s.model, sol)
    solver, status = _solve(s.model, BOUND_TIME, presolve=False)
    bound = solver.BestObjectiveBound()
    if status == cp_model.OPTIMAL or (status == cp_model.FEASIBLE and solver.ObjectiveValue() <= cost):
        return _routed(s.model, s.gs, solver, solver.ObjectiveValue(), bound, status == cp_model.OPTIMAL)
    return _routed(s.model, s.gs, _Solution(sol), cost, bound, False)


class _Solution:
    """A full assignment (a solver response's values) read like a solver."""

    def __init__(self, values: list[int]):
        self.values = values

    def Value(self, var) -> int:            # noqa: N802 (the solver's spelling)
        return self.values[var.Index()]


def _hint_all(model: _Model, sol: list[int]) -> None:
    model.m.clear_hints()
    for i, v in enumerate(sol):
        model.m.add_hint(model.m.get_int_var_from_proto_index(i), v)


def _neighbourhoods(model: _Model) -> list[list[int]]:
    """Variables freed together by _improve: each net's wires and gate contacts, then
    every net's within a window of LNS_COLS columns (half a window apart)."""
    out = []
    for name in sorted(model.nets):
        n = model.nets[name]
        out.append([u.Index() for d in (n.li, n.m1, n.via, n.edges) for u in d.values()]
                   + [model.cv[k].Index() for k in n.contacts])
    cols = len(model.g.xs)
    for lo in range(0, max(1, cols - LNS_COLS + 1), max(1, LNS_COLS // 2)):
        hi = lo + LNS_COLS
        free = [model.cv[k].Index() for k, c in enumerate(model.cs) if lo <= c.col < hi]
        for n in model.nets.values():
            free += [u.Index() for d in (n.li, n.m1, n.via) for (i, _), u in d.items() if lo <= i < hi]
            free += [u.Index() for (_, a, b), u in n.edges.items() if lo <= a[0] < hi or lo <= b[0] < hi]
        out.append(free)
    return out


def _improve(model: _Model, sol: list[int], cost: float, budget: float) -> tuple[list[int], float]:
    """Large-neighbourhood search from a full solution: free one neighbourhood's wires
    and contacts (flows, access points and bonuses always free), fix every other wire and
    contact to the incumbent, solve that small model from the incumbent, keep a better
    result; rounds over all neighbourhoods until one improves nothing or the summed
    deterministic time reaches the budget. The solver alone on the whole model barely
    moves from a start (a met1 detour of one net needs another net moved with it)."""
    hoods = _neighbourhoods(model)
    wires = sorted({i for h in hoods for i in h})
    used, better = 0.0, True
    while better and used < budget:
        better = False
        for free in hoods:
            if used >= budget:
                break
            sub = model.m.clone()
            proto, free = sub.proto, set(free)
            for i in wires:
                if i not in free:
                    dom = proto.variables[i].domain
                    dom[0] = dom[1] = sol[i]
            sub.clear_hints()
            for i, v in enumerate(sol):
                sub.add_hint(sub.get_int_var_from_proto_index(i), v)
            solver = cp_model.CpSolver()
            solver.parameters.num_workers = 1
            solver.parameters.random_seed = 1
            solver.parameters.max_deterministic_time = LNS_STEP
            status = solver.Solve(sub)
            used += solver.deterministic_time
            if status in (cp_model.OPTIMAL, cp_model.FEASIBLE) and solver.ObjectiveValue() < cost:
                sol, cost, better = list(solver.ResponseProto().solution), solver.ObjectiveValue(), True
    return sol, cost


def _routed(model: _Model, gs, values, cost: float, bound: float, optimal: bool) -> Routed:
    gap = 0.0 if optimal or cost <= 0 else max(0.0, (cost - bound) / cost)
    access = {n.name: [k for k, x in n.acc if values.Value(x)] for n in model.nets.values() if n.pin}
    return Routed(_draw(model, values) + G.straps(gs), access, int(cost), optimal, gap, model.layers)


def solve(st: Static, ports: list[str], phases: tuple[tuple[str, ...], ...] = PHASES,
          det_time: float = DET_TIME, negotiated: bool = True, first_time: float = FIRST_TIME,
          want_access: int = WANT_ACCESS) -> Routed:
    """Route with the layers of the first phase that succeeds (li1 alone first). With
    met1, from the negotiated start when there is one (negotiated=False: the solver
    alone, for a placement whose start was already sought)."""
    grid, gs, cs = _setup(st)
    for layers in phases:
        model = _build(st, grid, gs, cs, ports, layers, want_access)
        nets = model.nets
        if "m1" in layers and negotiated:
            values = _negotiated_start(model, st.width)
            if values is not None:
                return finish(Start(model, gs, values, values.ObjectiveValue()), det_time)
        # the solver alone first, briefly: it proves most infeasible cases in a moment
        # and routes the simple cells; the negotiated routing is its start otherwise
        solver, status = _solve(model, first_time)
        if status == cp_model.INFEASIBLE:
            continue
        if status == cp_model.FEASIBLE and det_time > first_time:   # not proven: the full budget
            solver, status = _solve(model, det_time)
        elif status != cp_model.OPTIMAL:
            routes = PathFinder(grid, cs, nets, layers, st.width).run()
            if _DEBUG:
                print("pathfinder", layers, "ok" if routes else "none")
            model.hint(routes)
            solver, status = _solve(model, det_time)
        bound = solver.BestObjectiveBound()
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            values, cost = solver, solver.ObjectiveValue()
        elif model.hinted:
            values = _Hinted(model.hinted)
            cost = sum(c * values.Value(v) for c, v in model.cost)
        else:
            continue
        routed = _routed(model, gs, values, cost, bound, status == cp_model.OPTIMAL)
        if isinstance(values, _Hinted):
            # the negotiated routing as it is: the model's access rule was not applied to it
            routed.access = _access_of(model, values)
            short = sorted(p for p, a in routed.access.items() if len(a) < MIN_ACCESS)
            if short:
                status = cp_model.UNKNOWN
                continue
        return routed
    raise NetlistError(f"routing: no solution on {st.sites} sites with "
                       f"{'+'.join(phases[-1])} ({solver.status_name(status)})")


def _access_of(model: "_Model", values) -> dict[str, list[tuple[int, int]]]:
    """Crossings each pin's li1 covers, free of other nets' met1 and mcon (route rules)."""
    g = model.g
    out = {}
    for n in model.nets.values():
        if not n.pin:
            continue
        pts = []
        for (t, r), _ in n.acc:
            cov = any(values.Value(u) for (i, rr), u in n.li.items()
                      if rr == r and abs(g.xs[i] - t) <= li_slack()) or \
                any(values.Value(e) for (l, a, b), e in n.edges.items()
                    if l == "li" and a[1] == b[1] == r and g.xs[a[0]] <= t <= g.xs[b[0]])
            own = any(values.Value(u) for (i, rr), u in n.m1.items()
                      if rr == r and abs(g.xs[i] - t) < ACCESS_REACH)
            crowd = own or any(values.Value(u) for o in model.nets.values() if o is not n
                        for (i, rr), u in list(o.m1.items()) + list(o.via.items())
                        if abs(rr - r) <= 1 and abs(g.xs[i] - t) < ACCESS_REACH)
            if cov and not crowd:
                pts.append((t, r))
        out[n.name] = pts
    return out
