"""In-cell routing on the template's grid, solved with OR-Tools CP-SAT.

The grid has one li1 and one met1 node per (slot, row); li1 runs both ways, met1
both ways, mcon joins them. Each net is a set of terminal groups (diffusion contact
strips, gate contacts, the pin bar); a single-commodity flow from a root group to the
others proves connectivity. Spacing is enforced as forbidden pairs of nodes whose
drawn shapes would be closer than the rule.
"""
from dataclasses import dataclass, field
from itertools import product

from ortools.sat.python import cp_model

from .. import template as T
from .. import tech
from .netlist import NetlistError, POWER
from .place import Placement

MIN_TRACKS = 2             # pin access: free met1 tracks each pin must reach
PIN_ROWS = 3               # a pin is a vertical met1 bar over this many tracks
COST = {"li": 2, "m1": 3, "via": 5}
WORKERS = 1               # one worker: the only setting that is reproducible across runs
DET_TIME = (5.0, 40.0)     # CP-SAT deterministic time budgets (reproducible)

Node = tuple[str, int, int]          # (layer, slot, row)
Edge = tuple[Node, Node]


@dataclass
class Strip:
    """li1 over the licons of one diffusion node: slot, side and the rows it covers."""
    net: str
    slot: int
    side: str                # 'n' or 'p'
    rows: list[int]
    width: int               # narrowest finger at this contact (nm)


@dataclass
class Gate:
    """A poly line of one column (or half a split column) and its contact choices."""
    net: str
    slot: int
    side: str                # 'n', 'p' or 'np' (spans both)
    rows: tuple[int, ...]    # allowed contact rows


@dataclass
class Routed:
    strips: list[Strip]
    gates: list[Gate]
    gate_rows: dict[int, int]                 # index into gates -> chosen contact row
    nodes: dict[str, set[Node]] = field(default_factory=dict)
    edges: dict[str, set[Edge]] = field(default_factory=dict)
    pins: dict[str, tuple[int, int, int]] = field(default_factory=dict)  # net -> slot, row0, row1
    cost: int = 0


def contact_rows(side: str, width: int) -> list[int]:
    """Rows whose licon fits inside a finger of this width (licon.5a enclosure)."""
    half = tech.CONT // 2 + tech.LICON_DIFF_ENC
    if side == "n":
        lo, hi = T.ND0, T.ND0 + width
    else:
        lo, hi = T.PD1 - width, T.PD1
    return [r for r in T.rows() if T.row_y(r) - half >= lo and T.row_y(r) + half <= hi]


def terminals(pl: Placement, ports: list[str]) -> tuple[list[Strip], list[Gate]]:
    """Diffusion contact strips and gate lines of a placement."""
    points: dict[tuple[int, str], tuple[str, int]] = {}
    for c in pl.cols:
        for side, f, left, right in (("n", c.col.n, c.n_left, c.n_right),
                                     ("p", c.col.p, c.p_left, c.p_right)):
            if f is None:
                continue
            for slot, net in ((c.gate_slot - 1, left), (c.gate_slot + 1, right)):
                old = points.get((slot, side))
                points[slot, side] = (net, min(old[1], f.w) if old else f.w)
    gate_nets = {f.gate for c in pl.cols for f in (c.col.n, c.col.p) if f}
    count: dict[str, int] = {}
    for net, _ in points.values():
        count[net] = count.get(net, 0) + 1
    strips = []
    for (slot, side), (net, w) in sorted(points.items()):
        # a node shared by abutting fingers and nothing else needs no contact
        if net not in ports and net not in gate_nets and count[net] == 1:
            continue
        if (net == "VGND" and side == "p") or (net == "VPWR" and side == "n"):
            raise NetlistError(f"{net} on the {side} side of slot {slot} is not supported")
        rows = contact_rows(side, w)
        if not rows:
            raise NetlistError(f"finger of {w} nm at slot {slot} is too narrow for a contact")
        strips.append(Strip(net, slot, side, rows, w))
    gates = []
    for c in pl.cols:
        n, p = c.col.n, c.col.p
        for f in (n, p):
            if f and f.gate in POWER:
                raise NetlistError(f"gate tied to {f.gate} is not supported")
        if n and p and not c.col.split:
            gates.append(Gate(n.gate, c.gate_slot, "np", (T.PC_ROW_N, T.PC_ROW_P)))
        else:
            if n:
                gates.append(Gate(n.gate, c.gate_slot, "n", (T.PC_ROW_N,)))
            if p:
                gates.append(Gate(p.gate, c.gate_slot, "p", (T.PC_ROW_P,)))
    return strips, gates


class _Grid:
    def __init__(self, slots: int):
        self.js = range(1, slots - 1)           # edge slots stay empty for the neighbour
        self.rs = list(T.rows())
        self.nodes: list[Node] = [(l, j, r) for l in ("li", "m1") for j in self.js for r in self.rs]
        self.edges: list[Edge] = []
        for l in ("li", "m1"):
            for j in self.js:
                for r in self.rs:
                    if j + 1 in self.js:
                        self.edges.append(((l, j, r), (l, j + 1, r)))
                    if r + 1 <= T.LAST_ROW:
                        self.edges.append(((l, j, r), (l, j, r + 1)))
        for j in self.js:
            for r in self.rs:
                self.edges.append((("li", j, r), ("m1", j, r)))

    def conflicts(self):
        """Same-layer pairs that two different nets may not occupy together."""
        for l in ("li", "m1"):
            for j in self.js:
                for r in self.rs:
                    if j + 1 in self.js:
                        yield (l, j, r), (l, j + 1, r)

    def via_pairs(self):
        """mcon sites closer than mcon.2 (any nets), and stacked met1 pads."""
        for j in self.js:
            for r in self.rs:
                for dj, dr in ((1, 0), (0, 1), (1, 1), (-1, 1)):
                    if j + dj in self.js and r + dr <= T.LAST_ROW:
                        yield (j, r), (j + dj, r + dr)


def _pin_access(m, grid, y, nets, net, opts) -> None:
    """The chosen bar must reach MIN_TRACKS tracks that are free of other nets' met1
    all the way to the left or to the right cell edge (see pin_access.score)."""
    js = list(grid.js)
    for r in grid.rs:
        other = {j: [y[o, ("m1", j, r)] for o in nets if o != net] for j in js}
        left, right = {}, {}
        for j in js:                       # left[j]: another net's met1 at k < j
            left[j] = m.NewBoolVar("")
            if j - 1 in left:
                m.AddImplication(left[j - 1], left[j])
                for lit in other[j - 1]:
                    m.AddImplication(lit, left[j])
        for j in reversed(js):
            right[j] = m.NewBoolVar("")
            if j + 1 in right:
                m.AddImplication(right[j + 1], right[j])
                for lit in other[j + 1]:
                    m.AddImplication(lit, right[j])
        for j in js:
            free = m.NewBoolVar("")
            m.AddBoolOr([free.Not(), left[j].Not(), right[j].Not()])
            opts.setdefault(("free", j, r), free)
    for (j, r0), z in [(k, v) for k, v in opts.items() if k[0] != "free"]:
        frees = [opts["free", j, r] for r in range(r0, r0 + PIN_ROWS)]
        m.Add(sum(frees) >= MIN_TRACKS).OnlyEnforceIf(z)
    for k in [k for k in opts if k[0] == "free"]:
        del opts[k]


def solve(pl: Placement, ports: list[str]) -> Routed:
    strips, gates = terminals(pl, ports)
    grid = _Grid(pl.slots)
    m = cp_model.CpModel()
    signal_ports = [p for p in ports if p not in POWER]
    nets = sorted({s.net for s in strips} | {g.net for g in gates} | set(signal_ports))
    y = {(n, v): m.NewBoolVar(f"y{n}{v}") for n in nets for v in grid.nodes}
    x = {(n, e): m.NewBoolVar(f"x{n}{e}") for n in nets for e in grid.edges}
    node_set = set(grid.nodes)

    def fix_node(net: str, v: Node):
        if v not in node_set:
            raise NetlistError(f"{net}: contact at {v} lies outside the routing grid")
        m.Add(y[net, v] == 1)

    for n in nets:
        for e in grid.edges:
            m.AddImplication(x[n, e], y[n, e[0]])
            m.AddImplication(x[n, e], y[n, e[1]])
    for v in grid.nodes:
        m.AddAtMostOne(y[n, v] for n in nets)
    edge_set = set(grid.edges)
    for u, v in grid.conflicts():
        for n in nets:
            others = [y[o, v] for o in nets if o != n]
            if others:
                m.Add(y[n, u] + sum(others) <= 1)
            # the same net on both must be joined, or the gap is a notch (li.3/m1.2)
            m.AddBoolOr([y[n, u].Not(), y[n, v].Not(), x[n, (u, v)]])
    # no small loops: a closed unit square leaves a hole below m1.7 (0.14 um^2) in
    # met1 and a notch below li.3 in li1
    for l in ("li", "m1"):
        for j in grid.js:
            for r in grid.rs:
                sq = [((l, j, r), (l, j + 1, r)), ((l, j, r + 1), (l, j + 1, r + 1)),
                      ((l, j, r), (l, j, r + 1)), ((l, j + 1, r), (l, j + 1, r + 1))]
                if all(e in edge_set for e in sq):
                    for n in nets:
                        m.Add(sum(x[n, e] for e in sq) <= 3)
    via = {(j, r): sum(x[n, (("li", j, r), ("m1", j, r))] for n in nets)
           for j in grid.js for r in grid.rs}
    for a, b in grid.via_pairs():
        m.Add(via[a] + via[b] <= 1)
    # horizontal met1 is drawn 0.23 tall like the via pads (no steps, so no notches);
    # two such bars in neighbouring rows are 0.11 apart: any net, they must not face
    # each other (m1.2). Bar of edge j..j+1 spans x_j-0.07..x_j+0.30; pad x_k+-0.145.
    def hbar(j, r):
        e = (("m1", j, r), ("m1", j + 1, r))
        return sum(x[n, e] for n in nets) if e in edge_set else None
    for r in grid.rs[:-1]:
        for j in grid.js:
            bar = hbar(j, r)
            for k in range(j - 2, j + 3):
                up = hbar(k, r + 1)
                if bar is not None and up is not None:
                    m.Add(bar + up <= 1)
            for rb, rv in ((r, r + 1), (r + 1, r)):
                bar = hbar(j, rb)
                if bar is None:
                    continue
                for k in range(j - 1, j + 3):
                    if (k, rv) in via:
                        m.Add(bar + via[k, rv] <= 1)
    groups: dict[str, list[dict[Node, object]]] = {n: [] for n in nets}
    # diffusion strips: fixed li nodes and the li edges between them
    for s in strips:
        rows = s.rows
        if s.net in ("VGND", "VPWR"):       # strip runs to its rail: nothing to route
            rows = list(range(T.FIRST_ROW, max(rows) + 1)) if s.side == "n" else \
                list(range(min(rows), T.LAST_ROW + 1))
        for r in rows:
            fix_node(s.net, ("li", s.slot, r))
        for r in rows[:-1]:
            m.Add(x[s.net, (("li", s.slot, r), ("li", s.slot, r + 1))] == 1)
        if s.net not in ("VGND", "VPWR"):
            groups[s.net].append({("li", s.slot, rows[0]): 1})
        # the strip's li runs 80 nm past its inner end contact: the next row there is
        # closed to other nets, and to its own net unless joined to the strip; the
        # diagonal neighbours are closed to every net (li.3 corner)
        end = max(rows) if s.side == "n" else min(rows)
        halo = end + 1 if s.side == "n" else end - 1
        for j in (s.slot - 1, s.slot, s.slot + 1):
            v = ("li", j, halo)
            if v not in node_set:
                continue
            for o in nets:
                if j != s.slot:
                    m.Add(y[o, v] == 0)
                elif o != s.net:
                    m.Add(y[o, v] == 0)
                else:
                    e = tuple(sorted([("li", j, end), v], key=lambda n: n[2]))
                    m.AddImplication(y[o, v], x[o, e])
    # gate contacts: one row chosen per poly line; pads two slots apart differ in row
    choice = []
    for gi, g in enumerate(gates):
        lits = {}
        for r in g.rows:
            lits[r] = m.NewBoolVar(f"g{gi}r{r}")
        m.AddExactlyOne(lits.values())
        choice.append(lits)
        dem = {}
        for r, lit in lits.items():
            v = ("li", g.slot, r)
            if v not in node_set:
                raise NetlistError(f"gate at slot {g.slot} lies outside the routing grid")
            m.AddImplication(lit, y[g.net, v])
            dem[v] = lit
        groups[g.net].append(dem)
    for a, b in product(range(len(gates)), repeat=2):
        if a < b and abs(gates[a].slot - gates[b].slot) == 2:
            for r in sorted(set(gates[a].rows) & set(gates[b].rows)):
                m.AddBoolOr([choice[a][r].Not(), choice[b][r].Not()])
    # pins: a vertical met1 bar of PIN_ROWS tracks somewhere in the cell
    bars = {}
    for net in signal_ports:
        opts = {}
        for j in grid.js:
            for r0 in grid.rs[: len(grid.rs) - PIN_ROWS + 1]:
                z = m.NewBoolVar(f"pin{net}{j}{r0}")
                opts[j, r0] = z
                for r in range(r0, r0 + PIN_ROWS):
                    m.AddImplication(z, y[net, ("m1", j, r)])
                    if r > r0:
                        e = (("m1", j, r - 1), ("m1", j, r))
                        m.AddImplication(z, x[net, e])
        m.AddExactlyOne(opts.values())
        _pin_access(m, grid, y, nets, net, opts)
        bars[net] = opts
        groups[net].append({("m1", j, r0): z for (j, r0), z in opts.items()})
    # connectivity: a unit flow from the first group to each other group
    for n in nets:
        gs = groups[n]
        for gi, grp in enumerate(gs[1:], 1):
            inflow: dict[Node, list] = {v: [] for v in grid.nodes}
            for e in grid.edges:
                u, v = e
                f1 = m.NewBoolVar("")
                f2 = m.NewBoolVar("")
                m.Add(f1 + f2 <= x[n, e])
                inflow[v] += [f1, -f2]
                inflow[u] += [f2, -f1]
            for v in grid.nodes:
                dem = [lit for vv, lit in grp.items() if vv == v]
                dem += [-lit for vv, lit in gs[0].items() if vv == v]
                m.Add(sum(inflow[v]) == sum(dem))
    cost = []
    for n in nets:
        for e in grid.edges:
            kind = "via" if e[0][0] != e[1][0] else e[0][0]
            cost.append(COST[kind] * x[n, e])
    m.Minimize(sum(cost))
    # deterministic budgets (same source, same layout); a larger one only when the
    # first finds nothing
    for budget in DET_TIME:
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = WORKERS
        solver.parameters.random_seed = 1
        solver.parameters.max_deterministic_time = budget
        status = solver.Solve(m)
        if status != cp_model.UNKNOWN:
            break
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise NetlistError(f"routing: no solution on {pl.sites} sites "
                           f"({solver.StatusName(status)})")
    out = Routed(strips, gates, {})
    for gi, lits in enumerate(choice):
        out.gate_rows[gi] = next(r for r, lit in lits.items() if solver.Value(lit))
    for n in nets:
        out.nodes[n] = {v for v in grid.nodes if solver.Value(y[n, v])}
        out.edges[n] = {e for e in grid.edges if solver.Value(x[n, e])}
    for net, opts in bars.items():
        j, r0 = next(k for k, z in opts.items() if solver.Value(z))
        out.pins[net] = (j, r0, r0 + PIN_ROWS - 1)
    out.cost = int(solver.ObjectiveValue())
    _prune(out)
    return out


def _prune(rt: Routed) -> None:
    """Drop routed pieces that touch no terminal of their net (the solver may leave
    an unconnected detour when its budget ends before optimality). Removing a whole
    unconnected piece only widens spacings."""
    anchors: dict[str, set[Node]] = {}
    for s in rt.strips:
        anchors.setdefault(s.net, set()).update(("li", s.slot, r) for r in s.rows)
    for gi, g in enumerate(rt.gates):
        anchors.setdefault(g.net, set()).add(("li", g.slot, rt.gate_rows[gi]))
    for net, (j, r0, r1) in rt.pins.items():
        anchors.setdefault(net, set()).update(("m1", j, r) for r in range(r0, r1 + 1))
    for net, edges in rt.edges.items():
        adj: dict[Node, set[Node]] = {}
        for u, v in edges:
            adj.setdefault(u, set()).add(v)
            adj.setdefault(v, set()).add(u)
        seen = set()
        stack = sorted(a for a in anchors.get(net, ()) if a in adj)
        while stack:
            u = stack.pop()
            if u in seen:
                continue
            seen.add(u)
            stack.extend(adj[u] - seen)
        rt.edges[net] = {e for e in edges if e[0] in seen}
        rt.nodes[net] = {v for v in rt.nodes[net] if v in seen or v in anchors.get(net, ())}
