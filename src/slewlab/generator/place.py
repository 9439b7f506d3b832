"""Transistor placement: order and orient the gate columns so that neighbours share
diffusion. Solved with OR-Tools CP-SAT; objective: fewest diffusion breaks (cell
width), then the summed span of every net (a wire-length estimate)."""
from dataclasses import dataclass
from math import ceil

from ortools.sat.python import cp_model

from .. import template as T
from .columns import Column, Finger
from .netlist import NetlistError

BREAK_WEIGHT = 1000   # one break costs more than any wire-length saving
SOLVER_SECONDS = 20.0


@dataclass(frozen=True)
class Placed:
    col: Column
    gate_slot: int
    n_left: str | None
    n_right: str | None
    p_left: str | None
    p_right: str | None


@dataclass
class Placement:
    cols: list[Placed]
    sites: int
    breaks: int

    @property
    def slots(self) -> int:
        return self.sites * T.SLOTS_PER_SITE


def _ends(f: Finger | None, flip: bool) -> tuple[str | None, str | None]:
    if f is None:
        return None, None
    return (f.b, f.a) if flip else (f.a, f.b)


def _compatible(fa: Finger | None, fb: Finger | None, flip_a: bool, flip_b: bool) -> bool:
    """Can column a's right diffusion abut column b's left one in this row?"""
    if fa is None or fb is None:
        return fa is None and fb is None
    # a width step between two gates 0.46 apart leaves < poly.7 (0.25) of diffusion
    # past one of them, so only equal fingers share
    return fa.w == fb.w and _ends(fa, flip_a)[1] == _ends(fb, flip_b)[0]


def _nets(c: Column) -> set[str]:
    out: set[str] = set()
    for f in (c.n, c.p):
        if f:
            out |= {f.gate, f.a, f.b}
    return out


def solve(cols: list[Column], power: tuple[str, ...] = ("VPWR", "VGND")) -> Placement:
    m = cp_model.CpModel()
    k = len(cols)
    pos = [m.NewIntVar(0, k - 1, f"pos{i}") for i in range(k)]
    m.AddAllDifferent(pos)
    fn = [m.NewBoolVar(f"fn{i}") for i in range(k)]
    fp = [m.NewBoolVar(f"fp{i}") for i in range(k)]
    # a finger with no device in a row has nothing to flip
    for i, c in enumerate(cols):
        if c.n is None:
            m.Add(fn[i] == 0)
        if c.p is None:
            m.Add(fp[i] == 0)
    share = {}
    for a in range(k):
        for b in range(k):
            if a == b:
                continue
            adj = m.NewBoolVar(f"adj{a}_{b}")
            m.Add(pos[b] == pos[a] + 1).OnlyEnforceIf(adj)
            m.Add(pos[b] != pos[a] + 1).OnlyEnforceIf(adj.Not())
            s = m.NewBoolVar(f"share{a}_{b}")
            m.AddImplication(s, adj)
            for row, flips in (("n", fn), ("p", fp)):
                fa, fb = getattr(cols[a], row), getattr(cols[b], row)
                for xa in (False, True):
                    for xb in (False, True):
                        if not _compatible(fa, fb, xa, xb):
                            m.AddBoolOr([s.Not(),
                                         flips[a] if not xa else flips[a].Not(),
                                         flips[b] if not xb else flips[b].Not()])
            share[a, b] = (adj, s)
    breaks = sum(adj for adj, _ in share.values()) - sum(s for _, s in share.values())
    spans = []
    for net in sorted(set().union(*map(_nets, cols)) - set(power)):
        members = [pos[i] for i, c in enumerate(cols) if net in _nets(c)]
        if len(members) < 2:
            continue
        lo = m.NewIntVar(0, k - 1, f"lo_{net}")
        hi = m.NewIntVar(0, k - 1, f"hi_{net}")
        m.AddMinEquality(lo, members)
        m.AddMaxEquality(hi, members)
        spans.append(hi - lo)
    m.Minimize(BREAK_WEIGHT * breaks + sum(spans))
    solver = cp_model.CpSolver()
    solver.parameters.max_time_in_seconds = SOLVER_SECONDS
    solver.parameters.num_workers = 1          # deterministic: same source, same layout
    solver.parameters.random_seed = 1
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise NetlistError("placement: no solution")
    order = sorted(range(k), key=lambda i: solver.Value(pos[i]))
    placed: list[Placed] = []
    slot = T.FIRST_CONTACT_SLOT + 1
    nbreaks = 0
    for idx, i in enumerate(order):
        if idx:
            prev = order[idx - 1]
            if solver.Value(share[prev, i][1]):
                slot += 2
            else:
                slot += 2 + T.BREAK_SLOTS
                nbreaks += 1
        c = cols[i]
        nl, nr = _ends(c.n, bool(solver.Value(fn[i])))
        pl, pr = _ends(c.p, bool(solver.Value(fp[i])))
        placed.append(Placed(c, slot, nl, nr, pl, pr))
    # last contact at slot+1, then one empty edge slot
    sites = ceil((slot + 3) / T.SLOTS_PER_SITE)
    return Placement(placed, sites, nbreaks)
