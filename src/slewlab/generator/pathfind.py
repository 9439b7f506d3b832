"""A first routing found fast by negotiated congestion (PathFinder) on the same grid and
rules as the CP-SAT model (route.py), which takes it as a hint and improves it.

Each net grows a tree from its first terminal to the nearest unreached one (shortest
paths, Dijkstra); nodes another net holds, or that touch one it holds too closely, cost
more each round they stay shared, until no node is shared. Deterministic: fixed net
order, ties broken by node order."""
import heapq
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .. import template as T
from . import gates as G
from .grid import M1_REACH, ROWS, VIA_REACH, Grid, LI_REACH
from .layout import ACCESS_SLACK

MIN_ACCESS = 2

# wire cost per 10 nm (h) or per row (v, 340 nm), and per mcon; shared with route.py's
# objective. met1 costs 10x li1 and an mcon 2 um of li1, so that met1 inside a cell is
# used only where li1 cannot do it (the block router needs the met1 tracks)
COST = {"li_h": 1, "li_v": 34, "m1_h": 10, "m1_v": 340, "via": 200}
ROUNDS = 100
CONTACT_TRIES = 4
STALL = 20          # rounds without fewer shared nodes before giving up
_DEBUG = __import__("os").environ.get("SLEWLAB_PF_DEBUG")
Key = tuple[str, int, int]          # (layer, column, row)


@dataclass
class NetRoute:
    nodes: set[Key] = field(default_factory=set)
    edges: set[tuple[Key, Key]] = field(default_factory=set)
    contacts: list[int] = field(default_factory=list)    # chosen contact per gate group


class _Space:
    """Which nodes clash with which (grid.py's local rules), as neighbour lists."""

    def __init__(self, g: Grid):
        self.g = g
        self.near: dict[Key, list[Key]] = {}
        cols = range(len(g.xs))
        for i in cols:
            for r in ROWS:
                li, m1 = [], []
                for j in cols:
                    dx = abs(g.xs[j] - g.xs[i])
                    if 0 < dx < LI_REACH:
                        li.append(("li", j, r))
                    for dr in (-1, 0, 1):
                        if (j, r + dr) != (i, r) and r + dr in ROWS and dx < M1_REACH:
                            m1.append(("m1", j, r + dr))
                self.near["li", i, r] = li
                self.near["m1", i, r] = m1
                self.near["via", i, r] = [("via", j, s) for j in cols for s in (r - 1, r, r + 1)
                                          if s in ROWS and (j, s) != (i, r)
                                          and abs(g.xs[j] - g.xs[i]) < VIA_REACH]



class PathFinder:
    def __init__(self, g: Grid, cs: list[G.Contact], nets: dict, layers: tuple[str, ...], width: int):
        self.g, self.cs, self.nets, self.layers, self.width = g, cs, nets, layers, width
        self.space = _Space(g)
        self.hist: dict[Key, float] = {}
        self.owner: dict[Key, set[str]] = {}
        self.near_count: dict[Key, int] = {}            # owners summed over a node's near nodes
        self.near_own: dict[tuple[str, Key], int] = {}  # of them, the net's own
        self.fixed_memo: dict[tuple[str, Key], bool] = {}
        self.routes: dict[str, NetRoute] = {}
        self.access_nodes = self._access_nodes()
        self.crowded: set = set()
        self.clash = {}
        for i, j in G.clashes(cs, g):
            self.clash.setdefault(i, set()).add(j)
            self.clash.setdefault(j, set()).add(i)

    # -- costs ------------------------------------------------------------------------
    def _blocked(self, net: str, k: Key) -> bool:
        if k[0] == "via":
            return k[2] in (T.FIRST_ROW, T.LAST_ROW)
        if k[0] == "li" and (net, k[1], k[2]) in self.crowded:
            return True
        if k[0] == "li":
            return self._fixed_near(net, k)
        return k[0] not in self.layers

    def _fixed_near(self, net: str, k: Key) -> bool:
        """Another net's strip on the li1 node k or within li.3 of it (fixed: kept)."""
        if (net, k) not in self.fixed_memo:
            o = self.g.fixed.get((k[1], k[2]))
            self.fixed_memo[net, k] = (o is not None and o != net) or any(
                self.g.fixed.get((j, r)) not in (None, net) for _, j, r in self.space.near[k])
        return self.fixed_memo[net, k]

    def _shared(self, net: str, k: Key) -> int:
        """Other nets on k or too close to it (any net, the own too, for an mcon). The
        neighbours' owners are counted as they are claimed (_claim): this is asked at
        every step of every path."""
        here = self.owner.get(k, ())
        n = len(here) - (net in here) + self.near_count.get(k, 0)
        if k[0] != "via":
            n -= self.near_own.get((net, k), 0)
        return n

    def _node_cost(self, net: str, k: Key, pres: float) -> float:
        return (1 + self.hist.get(k, 0.0)) * (1 + pres * self._shared(net, k))

    # -- one net ------------------------------------------------------------------------
    def _steps(self, net: str, k: Key, window: range):
        layer, i, r = k
        g = self.g
        if layer == "li":
            for j in (i - 1, i + 1):
                if j in window:
                    yield ("li", j, r), COST["li_h"] * abs(g.xs[j] - g.xs[i]) // 10
            for s in (r - 1, r + 1):
                if s in ROWS:
                    yield ("li", i, s), COST["li_v"]
            if "m1" in self.layers:
                yield ("m1", i, r), COST["via"]
        else:
            for j in (i - 1, i + 1):
                if j in window:
                    yield ("m1", j, r), COST["m1_h"] * abs(g.xs[j] - g.xs[i]) // 10
            for s in (r - 1, r + 1):
                if s in ROWS:
                    yield ("m1", i, s), COST["m1_v"]
            yield ("li", i, r), COST["via"]

    def _path(self, net: str, tree: set[Key], targets: dict[Key, list], window: range,
              pres: float, chosen: dict[int, int], li_end: bool = False):
        """Cheapest path from the tree to a target node; a gate target adds the cost of
        the contact choice. Returns (path, (terminal, contact or None))."""
        dist = {k: 0.0 for k in tree}
        prev: dict = {}
        heap = [(0.0, k) for k in sorted(tree)]
        heapq.heapify(heap)
        while heap:
            d, k = heapq.heappop(heap)
            if d > dist.get(k, float("inf")):
                continue
            if k[0] == "done":
                path = [prev[k]]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1], (k[1], k[2])
            if k in targets and k not in tree and not (li_end and prev[k][0] != "li"):
                for t, c in targets[k]:
                    done = ("done", t, c)
                    nd = d + (0 if c is None else self._contact_cost(c, chosen, pres))
                    if nd < dist.get(done, float("inf")):
                        dist[done], prev[done] = nd, k
                        heapq.heappush(heap, (nd, done))
            for q, c in self._steps(net, k, window):
                if self._blocked(net, q):
                    continue
                nd = d + c + self._node_cost(net, q, pres)
                if q[0] != k[0]:                 # a via: its own neighbourhood
                    if self._blocked(net, ("via", q[1], q[2])):
                        continue
                    nd += self._node_cost(net, ("via", q[1], q[2]), pres)
                if nd < dist.get(q, float("inf")):
                    dist[q], prev[q] = nd, k
                    heapq.heappush(heap, (nd, q))
        return None, None

    def _contact_cost(self, k: int, chosen: dict[int, int], pres: float) -> float:
        bad = sum(1 for c in chosen.values() if c in self.clash.get(k, ()))
        return self.cs[k].cost * 0.1 + (1 + self.hist.get(("gc", k, 0), 0.0)) * pres * 50 * bad

    def route_net(self, net, pres: float, chosen: dict[int, int]) -> NetRoute | None:
        """Prim-like growth over the net's terminals (strips fixed, gate groups by contact)."""
        rt = NetRoute()
        pending = list(net.terminals)
        kind, data = pending.pop(0)
        if kind == "strip":
            rt.nodes |= {("li", data[0], r) for r in data[1]}
        else:
            k = min(data, key=lambda k: (self._contact_cost(k, chosen, pres), k))
            self._take(rt, k, chosen)
        while pending:
            targets: dict[Key, list] = {}
            for t, (kind, data) in enumerate(pending):
                if kind == "strip":
                    for r in data[1]:
                        targets.setdefault(("li", data[0], r), []).append((t, None))
                else:
                    for k in data:
                        targets.setdefault(("li", *self.cs[k].li[0]), []).append((t, k))
            path, hit = self._path(net.name, rt.nodes, targets, net.cols, pres, chosen)
            if path is None:
                return None
            t, k = hit
            kind, data = pending.pop(t)
            rt.nodes |= set(path)
            rt.edges |= set(zip(path, path[1:]))
            if kind == "strip":
                rt.nodes |= {("li", data[0], r) for r in data[1]}
            else:
                self._take(rt, k, chosen)
        if net.pin:
            self._reach_tracks(net, rt, pres)
        rt.nodes |= {("via", a[1], a[2]) for a, b in rt.edges if a[0] != b[0]}
        return rt

    def _access_nodes(self) -> dict[Key, int]:
        """li1 nodes that cover a met1 x met2 crossing (a pin's li1 is widened to it)."""
        tracks = T.met2_tracks(self.width)
        return {("li", i, r): 0 for i, x in enumerate(self.g.xs) for r in ROWS
                if any(abs(x - t) <= ACCESS_SLACK for t in tracks)}

    def _access_count(self, rt: NetRoute, net: str = "") -> int:
        """Crossings the pin's li1 covers, less those another net's met1 or mcon crowds
        (route.py's rule)."""
        tracks = T.met2_tracks(self.width)
        pts = {(t, k[2]) for k in rt.nodes if k[0] == "li" for t in tracks
               if abs(self.g.xs[k[1]] - t) <= ACCESS_SLACK}
        pts |= {(t, a[2]) for a, b in rt.edges if a[0] == b[0] == "li" and a[2] == b[2]
                for t in tracks if min(self.g.xs[a[1]], self.g.xs[b[1]]) <= t <= max(self.g.xs[a[1]], self.g.xs[b[1]])}
        from .route import ACCESS_REACH
        # the pin's own met1 on the crossing's row leaves no via1 landing either (route.py)
        own = [(self.g.xs[k[1]], k[2]) for k in rt.nodes if k[0] == "m1"]
        pts = {(t, r) for t, r in pts if not any(rr == r and abs(x - t) < ACCESS_REACH for x, rr in own)}
        return sum(1 for t, r in pts if not self._crowded(net, t, r))

    def _crowded(self, net: str, t: int, r: int) -> bool:
        from .route import ACCESS_REACH
        for (layer, i, rr), owners in self.owner.items():
            if layer in ("m1", "via") and owners - {net} and abs(rr - r) <= 1 \
                    and abs(self.g.xs[i] - t) < ACCESS_REACH:
                return True
        return False

    def _reach_tracks(self, net, rt: NetRoute, pres: float) -> None:
        """Grow a pin's tree to crossings until it has MIN_ACCESS of them. A crossing is
        entered on li1: one reached straight from an mcon would be a lone li1 square
        under it, which the routing model forbids (li.6)."""
        targets = {k: [(0, None)] for k in self.access_nodes}
        while self._access_count(rt, net.name) < MIN_ACCESS:
            path, _ = self._path(net.name, rt.nodes, {k: v for k, v in targets.items() if k not in rt.nodes},
                                 net.cols, pres, {}, li_end=True)
            if path is None:
                return
            rt.nodes |= set(path)
            rt.edges |= set(zip(path, path[1:]))

    def _take(self, rt: NetRoute, k: int, chosen: dict[int, int]) -> None:
        c = self.cs[k]
        chosen[c.group] = k
        rt.contacts.append(k)
        nodes = [("li", *n) for n in c.li]
        rt.nodes |= set(nodes)
        rt.edges |= set(zip(nodes, nodes[1:]))


    # -- negotiation --------------------------------------------------------------------
    def _claim(self, name: str, rt: NetRoute, sign: int) -> None:
        for k in rt.nodes:
            s = self.owner.setdefault(k, set())
            if (name in s) == (sign > 0):
                continue
            if sign > 0:
                s.add(name)
            else:
                s.discard(name)
            for q in self.space.near[k]:        # near is symmetric: k is near q
                self.near_count[q] = self.near_count.get(q, 0) + sign
                self.near_own[name, q] = self.near_own.get((name, q), 0) + sign

    def overused(self, chosen: dict[int, int]) -> list:
        bad = [k for k, s in self.owner.items() if s and self._shared(min(s), k) > 0
               or len(s) > 1]
        bad += [("gc", k, 0) for k in chosen.values()
                if any(c in self.clash.get(k, ()) for c in chosen.values())]
        bad += [("acc", n.name, 0) for n in self.nets.values()
                if n.pin and self._access_count(self.routes[n.name], n.name) < MIN_ACCESS]
        return bad

    def fix_contacts(self) -> bool:
        """One contact per gate group, no two that clash, cheapest first (a small CP-SAT
        model); the nets then route to these."""
        m = cp_model.CpModel()
        v = [m.NewBoolVar("") for _ in self.cs]
        for i, js in self.clash.items():
            for j in js:
                if i < j:
                    m.AddBoolOr([v[i].Not(), v[j].Not()])
        groups: dict[int, list[int]] = {}
        for k, c in enumerate(self.cs):
            groups.setdefault(c.group, []).append(k)
        for ks in groups.values():
            m.AddExactlyOne(v[k] for k in ks)
        for kept in self.routed:            # a choice already routed: another one
            m.AddBoolOr([v[k].Not() for k in sorted(kept)])
        m.Minimize(sum((c.cost + 100 * self.blame.get(k, 0)) * v[k] for k, c in enumerate(self.cs)))
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.max_deterministic_time = 5.0
        if solver.Solve(m) not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return False
        self.kept = {k for k in range(len(self.cs)) if solver.Value(v[k])}
        from .route import pad_crowds
        self.crowded = {(n.name, *node) for k in self.kept
                        for n, node in pad_crowds(self.g, self.cs[k], self.nets)}
        return True

    def run(self, sets: int = 1) -> dict[str, NetRoute] | None:
        """Contacts, then negotiation; contacts whose li1 stayed contested are blamed and
        the contacts chosen again, a few times. With sets > 1, the cheapest of the first
        `sets` contact choices that route (each routed choice is excluded from the next):
        the cheapest contacts often block the li1 channel another net needs, so their
        routing jumps to met1 where a slightly dearer contact leaves li1 through."""
        saved = {n.name: list(n.terminals) for n in self.nets.values()}
        self.blame: dict[int, int] = {}
        self.routed: list[set[int]] = []
        best, fails = None, 0
        try:
            while fails < CONTACT_TRIES and len(self.routed) < sets:
                if not self.fix_contacts():
                    break
                for net in self.nets.values():
                    net.terminals = [(kind, data if kind == "strip" else [k for k in data if k in self.kept])
                                     for kind, data in saved[net.name]]
                self.routes, self.owner, self.hist = {}, {}, {}
                self.near_count, self.near_own = {}, {}
                routes, bad = self._negotiate()
                if routes is not None:
                    self.routed.append(set(self.kept))
                    cost = self.cost(routes)
                    if best is None or cost < best[0]:
                        best = (cost, routes)
                    continue
                fails += 1
                for k in self.kept:
                    if any(("li", *n) in bad or any(q in bad for q in self.space.near[("li", *n)])
                           for n in self.cs[k].li):
                        self.blame[k] = self.blame.get(k, 0) + 1
            return None if best is None else best[1]
        finally:
            for n in self.nets.values():
                n.terminals = saved[n.name]

    def cost(self, routes: dict[str, NetRoute]) -> int:
        """A routing's wire, via and contact cost (the CP-SAT objective's terms)."""
        total = 0
        for rt in routes.values():
            total += sum(self.cs[k].cost for k in rt.contacts)
            total += COST["via"] * sum(1 for k in rt.nodes if k[0] == "via")
            for a, b in rt.edges:
                if a[0] != b[0]:
                    continue                # a via, counted above
                if a[2] == b[2]:
                    total += COST[a[0] + "_h"] * abs(self.g.xs[a[1]] - self.g.xs[b[1]]) // 10
                else:
                    total += COST[a[0] + "_v"]
        return total

    def _negotiate(self):
        """(routes, None) when no node is shared in the end, else (None, contested nodes)."""
        order = sorted(self.nets.values(), key=lambda n: (len(n.cols), n.name))
        pres = 0.5
        bad: set = set()
        best, since = None, 0
        for _ in range(ROUNDS):
            chosen: dict[int, int] = {}
            for net in order:
                if net.name in self.routes:
                    self._claim(net.name, self.routes[net.name], -1)
                rt = self.route_net(net, pres, chosen)
                if rt is None:
                    if _DEBUG:
                        print("no path for", net.name)
                    return None, bad
                self.routes[net.name] = rt
                self._claim(net.name, rt, +1)
            now = self.overused(chosen)
            if _DEBUG:
                print("round", len(now), sorted(now)[:8])
            if not now:
                return self.routes, None
            bad |= set(now)
            if best is None or len(now) < best:
                best, since = len(now), 0
            else:
                since += 1
                if since > STALL:           # no progress: give up this contact choice
                    return None, bad
            for k in now:
                self.hist[k] = self.hist.get(k, 0.0) + 1.0
            pres *= 1.6
        return None, bad
