"""Logical-effort sizing of a path (../shared/references/001_e8f7b8d19292ca1f.txt,
"Logical Effort Summary" and "Some Definitions"), as small pure functions.

Units: capacitances in any one unit (the callers use fF); delays in tau. A path is a list
of stages, each with its logical effort g, parasitic delay p and branching effort b.

    F = G B H,  N* = log4 F,  f = F^(1/N),  Cin_i = Cout_i g_i b_i / f,  D = N f + P

The only choices are N (rounded from N*, see `choose_stages`) and how a computed input
capacitance is realised with library inverters (`realise`).
"""
from __future__ import annotations

import math
from dataclasses import dataclass


class SizingError(ValueError):
    """Inputs no path can have (one line)."""


@dataclass(frozen=True)
class Stage:
    g: float        # logical effort
    p: float        # parasitic delay, tau
    b: float = 1.0  # branching effort


def path_effort(stages: list[Stage], c_in: float, c_load: float) -> float:
    """F = G B H."""
    if c_in <= 0 or c_load <= 0:
        raise SizingError(f"capacitances must be positive (Cin {c_in}, Cload {c_load})")
    if not stages:
        raise SizingError("a path needs at least one stage")
    G = math.prod(s.g for s in stages)
    B = math.prod(s.b for s in stages)
    return G * B * c_load / c_in


def best_stages(F: float) -> float:
    """N* = log4 F: the stage count for a stage effort of 4."""
    if F <= 0:
        raise SizingError(f"path effort must be positive, not {F}")
    return math.log(F, 4)


def stage_effort(F: float, n: int) -> float:
    """f = F^(1/N)."""
    if n < 1:
        raise SizingError(f"a path has at least one stage, not {n}")
    return F ** (1 / n)


def estimate(F: float, n: int, p_total: float) -> float:
    """D = N F^(1/N) + P, in tau."""
    return n * stage_effort(F, n) + p_total


def input_caps(stages: list[Stage], c_load: float, f: float) -> list[float]:
    """Each stage's input capacitance, working back from the load: Cin = Cout g b / f.
    The first entry is the path's input (it equals the given Cin when f = F^(1/N))."""
    caps = []
    c_out = c_load
    for s in reversed(stages):
        c_out = c_out * s.g * s.b / f
        caps.append(c_out)
    return caps[::-1]


def chain(first: Stage, n: int, p_inv: float) -> list[Stage]:
    """A first stage (the voter's mirror gate) followed by n - 1 inverters (g = 1)."""
    if n < 1:
        raise SizingError(f"a path has at least one stage, not {n}")
    return [first] + [Stage(1.0, p_inv) for _ in range(n - 1)]


def choose_stages(F: float, first: Stage, p_inv: float, parity: int | None = None) -> int:
    """The rounding rule: N = round(N*) (half up), at least 1. With `parity` (0: N even,
    1: N odd: the path's polarity), of the two neighbours of N* with that parity the one
    with the smaller estimate D = N F^(1/N) + P, P = p_first + (N - 1) p_inv."""
    ns = best_stages(F)
    if parity is None:
        return max(1, math.floor(ns + 0.5))
    below = math.floor(ns)
    if below % 2 != parity:
        below -= 1
    near = [k for k in (below, below + 2) if k >= 1]
    return min(near, key=lambda k: (estimate(F, k, first.p + (k - 1) * p_inv), k))


def realise(units: float, drives: list[int]) -> list[int]:
    """Library inverters in parallel for a stage of `units` x the unit inverter's input:
    the size rounded to the nearest whole unit (at least 1), then the largest drives first."""
    if units <= 0:
        raise SizingError(f"a stage size must be positive, not {units}")
    if 1 not in drives:
        raise SizingError("the drives must include the unit inverter (1)")
    left = max(1, math.floor(units + 0.5))
    out = []
    for d in sorted(drives, reverse=True):
        while left >= d:
            out.append(d)
            left -= d
    return out


@dataclass
class Plan:
    """A sized path: every number the lab prints."""
    c_in: float
    c_load: float
    stages: list[Stage]
    F: float
    n_star: float
    n: int
    f: float
    caps: list[float]         # input capacitance of each stage
    units: list[float]        # caps / the unit inverter's input capacitance
    cells: list[list[int]]    # inverter drives in parallel per stage (stage 1 excluded: [])
    d_estimate: float         # tau

    @property
    def P(self) -> float:
        return sum(s.p for s in self.stages)


def plan(first: Stage, p_inv: float, c_in: float, c_load: float, c_unit: float,
         drives: list[int], n: int | None = None, parity: int | None = None) -> Plan:
    """Size first stage + inverters from c_in to c_load; n given, or chosen by the rule.
    F is the same for every N (inverters have g = 1), so N-1, N, N+1 are sized alike."""
    F = path_effort([first], c_in, c_load)
    if n is None:
        n = choose_stages(F, first, p_inv, parity)
    st = chain(first, n, p_inv)
    f = stage_effort(F, n)
    caps = input_caps(st, c_load, f)
    units = [c / c_unit for c in caps]
    cells = [[]] + [realise(u, drives) for u in units[1:]]
    return Plan(c_in, c_load, st, F, best_stages(F), n, f, caps, units, cells,
                estimate(F, n, sum(s.p for s in st)))
