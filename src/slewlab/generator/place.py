"""Transistor placement: order and orient the gate columns so that neighbours share
diffusion. Solved with OR-Tools CP-SAT; objective: fewest diffusion breaks (cell width),
then the summed span of every net (a wire-length estimate). Deterministic: one worker and
a deterministic-time budget; the gap to the proven bound is reported."""
from dataclasses import dataclass

from ortools.sat.python import cp_model

from .. import template as T
from .fingers import Column, Finger
from .netlist import NetlistError, POWER

BREAK_WEIGHT = 1000     # one break costs more than any wire-length saving
APART_WEIGHT = 15       # per half-pitch between the closest diffusions that must be apart:
                        # worth more than wire length, never a break (BREAK_WEIGHT / 60 columns)
DET_TIME = 5.0          # CP-SAT deterministic time budget (reproducible, not wall-clock)
SHARED_PITCH = 2 * T.HALF_PITCH                                   # gate to gate, shared contact
BREAK_PITCH = 2 * T.HALF_PITCH + 2 * T.EDGE_CONTACT - 0          # gate to gate across a break


@dataclass(frozen=True)
class Placed:
    col: Column
    x: int                  # gate centre, nm
    n_left: str | None
    n_right: str | None
    p_left: str | None
    p_right: str | None
    share_left: bool        # diffusion continues from the previous column


@dataclass
class Placement:
    cols: list[Placed]
    breaks: int
    span: int               # nm from the first gate to the last
    optimal: bool
    gap: float              # (objective - bound) / objective; 0 when proven optimal
    order: tuple[int, ...]  # column indices, for excluding this solution on a retry
    apart: int = 0          # half-pitches between the closest diffusions kept apart


def ends(f: Finger | None, flip: bool) -> tuple[str | None, str | None]:
    if f is None:
        return None, None
    return (f.b, f.a) if flip else (f.a, f.b)


def compatible(fa: Finger | None, fb: Finger | None, flip_a: bool, flip_b: bool) -> bool:
    """Can columns a and b stand one contacted pitch apart in this row? Two fingers must
    share their facing diffusion (a width step between two gates 0.42 apart leaves less
    than poly.7 past one of them, so only equal fingers share); a finger next to an empty
    row just ends at the shared contact position."""
    if fa is None or fb is None:
        return True
    return fa.w == fb.w and ends(fa, flip_a)[1] == ends(fb, flip_b)[0]


def _signature(c: Column) -> tuple:
    """Columns with equal signatures are interchangeable (fingers of one device)."""
    def f(x: Finger | None):
        return None if x is None else (x.gate, tuple(sorted((x.a, x.b))), x.w, x.device)
    return f(c.n), f(c.p)


class _Model:
    def __init__(self, cols: list[Column]):
        self.cols = cols
        self.m = cp_model.CpModel()
        k = len(cols)
        self.pos = [self.m.NewIntVar(0, k - 1, f"pos{i}") for i in range(k)]
        self.m.AddAllDifferent(self.pos)
        self.fn = [self.m.NewBoolVar(f"fn{i}") for i in range(k)]
        self.fp = [self.m.NewBoolVar(f"fp{i}") for i in range(k)]
        self.share: dict[tuple[int, int], tuple] = {}

    def orient(self) -> None:
        for i, c in enumerate(self.cols):
            if c.n is None:
                self.m.Add(self.fn[i] == 0)
            if c.p is None:
                self.m.Add(self.fp[i] == 0)

    def symmetry(self) -> None:
        groups: dict[tuple, list[int]] = {}
        for i, c in enumerate(self.cols):
            groups.setdefault(_signature(c), []).append(i)
        for members in groups.values():
            for a, b in zip(members, members[1:]):
                self.m.Add(self.pos[a] < self.pos[b])

    def adjacency(self) -> None:
        m, cols = self.m, self.cols
        k = len(cols)
        for a in range(k):
            for b in range(k):
                if a == b:
                    continue
                adj = m.NewBoolVar(f"adj{a}_{b}")
                m.Add(self.pos[b] == self.pos[a] + 1).OnlyEnforceIf(adj)
                m.Add(self.pos[b] != self.pos[a] + 1).OnlyEnforceIf(adj.Not())
                s = m.NewBoolVar(f"share{a}_{b}")
                m.AddImplication(s, adj)
                for row, flips in (("n", self.fn), ("p", self.fp)):
                    fa, fb = getattr(cols[a], row), getattr(cols[b], row)
                    for xa in (False, True):
                        for xb in (False, True):
                            if not compatible(fa, fb, xa, xb):
                                m.AddBoolOr([s.Not(),
                                             flips[a] if not xa else flips[a].Not(),
                                             flips[b] if not xb else flips[b].Not()])
                self.share[a, b] = (adj, s)

    def gaps(self) -> None:
        """A column with an empty row between two columns that both have a finger in it
        cannot share on both sides: the two diffusions would be only 0.17 apart."""
        cols, k = self.cols, len(self.cols)
        for b in range(k):
            for row in ("n", "p"):
                if getattr(cols[b], row) is not None:
                    continue
                full = [i for i in range(k) if i != b and getattr(cols[i], row) is not None]
                for a in full:
                    for c in full:
                        if a != c:
                            self.m.AddBoolOr([self.share[a, b][1].Not(), self.share[b, c][1].Not()])

    def objective(self, power: tuple[str, ...]) -> None:
        """Breaks first, then the span of every net in half-pitches: a gate sits at
        2 pos, its diffusions at 2 pos -/+ 1 (which side depends on the flip)."""
        m, k = self.m, len(self.cols)
        self.breaks = sum(adj for adj, _ in self.share.values()) - \
            sum(s for _, s in self.share.values())
        spans = []
        for net in sorted(set().union(*(c.nets() for c in self.cols)) - set(power)):
            terms = self._terms(net)
            if len(terms) < 2:
                continue
            lo = m.NewIntVar(-1, 2 * k, f"lo_{net}")
            hi = m.NewIntVar(-1, 2 * k, f"hi_{net}")
            for expr, lit in terms:
                m.Add(lo <= expr).OnlyEnforceIf(lit) if lit is not None else m.Add(lo <= expr)
                m.Add(hi >= expr).OnlyEnforceIf(lit) if lit is not None else m.Add(hi >= expr)
            spans.append(hi - lo)
        least = getattr(self, "least", 0)
        m.Minimize(BREAK_WEIGHT * self.breaks + sum(spans) - APART_WEIGHT * least)

    def _terms(self, net: str) -> list:
        """(position expression, literal it holds under or None) for each terminal."""
        out = []
        for i, c in enumerate(self.cols):
            p = 2 * self.pos[i]
            for f, flip in ((c.n, self.fn[i]), (c.p, self.fp[i])):
                if f is None:
                    continue
                if f.gate == net:
                    out.append((p, None))
                if f.a == net:        # a is on the left unless flipped
                    out += [(p - 1, flip.Not()), (p + 1, flip)]
                if f.b == net:
                    out += [(p + 1, flip.Not()), (p - 1, flip)]
        return out

    def _row_terms(self, net: str, row: str) -> list:
        """(position expression, literal) of net's diffusion terminals in row 'n' or 'p'."""
        out = []
        for i, c in enumerate(self.cols):
            f, flip = (c.n, self.fn[i]) if row == "n" else (c.p, self.fp[i])
            if f is None:
                continue
            p = 2 * self.pos[i]
            if f.a == net:
                out += [(p - 1, flip.Not()), (p + 1, flip)]
            if f.b == net:
                out += [(p + 1, flip.Not()), (p - 1, flip)]
        return out

    def _interval(self, net: str, row: str):
        """Bounds that enclose every diffusion terminal of net in row (half-pitches)."""
        k = len(self.cols)
        lo = self.m.NewIntVar(-1, 2 * k, f"alo_{net}_{row}")
        hi = self.m.NewIntVar(-1, 2 * k, f"ahi_{net}_{row}")
        for expr, lit in self._row_terms(net, row):
            self.m.Add(lo <= expr).OnlyEnforceIf(lit)
            self.m.Add(hi >= expr).OnlyEnforceIf(lit)
        return lo, hi

    def apart(self, pairs) -> None:
        """Diffusions one particle must not reach together, ((net, row), (net, row)) with
        row 'n' or 'p': their stretches of the row never overlap (hard), and the closest
        such pair is as far apart as the objective can afford (self.least)."""
        k = len(self.cols)
        spans: dict = {}
        seps = []
        for a, b in pairs:
            if not self._row_terms(*a) or not self._row_terms(*b):
                continue
            (la, ha), (lb, hb) = (spans.setdefault(x, self._interval(*x)) for x in (a, b))
            left = self.m.NewBoolVar("")
            sep = self.m.NewIntVar(1, 2 * k, "")
            self.m.Add(ha + sep <= lb).OnlyEnforceIf(left)
            self.m.Add(hb + sep <= la).OnlyEnforceIf(left.Not())
            seps.append(sep)
        if seps:
            self.least = self.m.NewIntVar(1, 2 * k, "least")
            self.m.AddMinEquality(self.least, seps)

    def exclude(self, order: tuple[int, ...]) -> None:
        """Forbid one earlier solution's column order (a routing retry)."""
        lits = []
        for p, i in enumerate(order):
            b = self.m.NewBoolVar("")
            self.m.Add(self.pos[i] == p).OnlyEnforceIf(b)
            self.m.Add(self.pos[i] != p).OnlyEnforceIf(b.Not())
            lits.append(b.Not())
        self.m.AddBoolOr(lits)


def _solve(model: _Model, det_time: float) -> cp_model.CpSolver:
    solver = cp_model.CpSolver()
    solver.parameters.max_deterministic_time = det_time
    solver.parameters.num_workers = 1          # deterministic: same source, same layout
    solver.parameters.random_seed = 1
    status = solver.Solve(model.m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise NetlistError("placement: no order of the gate columns exists "
                           f"({solver.status_name(status)})")
    return solver, status


def _extract(model: _Model, solver: cp_model.CpSolver, status) -> Placement:
    cols = model.cols
    order = tuple(sorted(range(len(cols)), key=lambda i: solver.Value(model.pos[i])))
    placed: list[Placed] = []
    x = 0
    nbreaks = 0
    for idx, i in enumerate(order):
        shared = idx > 0 and bool(solver.Value(model.share[order[idx - 1], i][1]))
        if idx:
            x += SHARED_PITCH if shared else BREAK_PITCH
            nbreaks += not shared
        c = cols[i]
        nl, nr = ends(c.n, bool(solver.Value(model.fn[i])))
        pl, pr = ends(c.p, bool(solver.Value(model.fp[i])))
        placed.append(Placed(c, x, nl, nr, pl, pr, shared))
    obj, bound = solver.ObjectiveValue(), solver.BestObjectiveBound()
    optimal = status == cp_model.OPTIMAL
    gap = 0.0 if optimal or obj == 0 else (obj - bound) / obj
    least = solver.Value(model.least) if hasattr(model, "least") else 0
    return Placement(placed, nbreaks, x, optimal, gap, order, least)


def solve(cols: list[Column], exclude: list[tuple[int, ...]] = (), min_breaks: int = 0,
          power: tuple[str, ...] = POWER, det_time: float = DET_TIME, apart=()) -> Placement:
    """The best placement that is none of `exclude` and has at least min_breaks breaks
    (a retry when a denser one does not route); `apart`: see _Model.apart."""
    model = _Model(cols)
    model.orient()
    model.symmetry()
    model.adjacency()
    model.gaps()
    model.apart(apart)
    model.objective(power)
    for order in exclude:
        model.exclude(order)
    if min_breaks:
        model.m.Add(model.breaks >= min_breaks)
    return _extract(model, *_solve(model, det_time))
