"""Stimuli that leave a sequential cell in a known state, for the upset benches.

Latch, gate closed: D = v while the gate is open, gate closes, then D turns to !v (the
latch must hold v against its input). Latch, gate open: D = v, gate stays open.
Flip-flop, clock at level l after capturing v on an edge: D = v, the clock rises (captures v),
D turns to !v, and the clock stays high (l = 1: master holding, slave open) or falls again
(l = 0: master open on !v, slave holding v). The strike comes after everything settled.
"""
from __future__ import annotations

import re
from itertools import combinations

from .spec import SeqSpec
from .strike import Strike
from .upset import Case

T_EDGE_NS = 0.4       # the gate closes / the clock rises
T_DATA_NS = 0.7       # data turns to !v
T_FALL_NS = 1.0       # the flip-flop's clock falls (phase 0)
T_HIT_NS = 1.5
T_AFTER_NS = 0.8      # observation after the strike has died away


def key(*parts) -> str:
    return re.sub(r"[^a-z0-9]+", "_", "_".join(str(p) for p in parts).lower()).strip("_")


def stimulus(spec: SeqSpec, v: int, phase: int) -> tuple[list, list]:
    """(data, clock) waveforms. `phase` is the clock level held at the strike."""
    a = spec.active
    if spec.kind == "latch":
        clock = [(0.0, a)] if phase == a else [(0.0, a), (T_EDGE_NS, 1 - a)]
        data = [(0.0, v)] if phase == a else [(0.0, v), (T_DATA_NS, 1 - v)]
        return data, clock
    clock = [(0.0, 1 - a), (T_EDGE_NS, a)] + ([] if phase == a else [(T_FALL_NS, 1 - a)])
    return [(0.0, v), (T_DATA_NS, 1 - v)], clock


def t_end(strike: Strike) -> float:
    return round(T_HIT_NS + strike.settle_ns + T_AFTER_NS, 3)


def hold_cases(spec: SeqSpec, hits: list[tuple[str, ...]], charges_fc: list[float], bisect: int,
               strike: Strike, phases=(0, 1), values=(0, 1)) -> list[Case]:
    """One case per struck node set, held value and clock phase."""
    cases = []   # stimulus outermost: cases of one stimulus share the strike-free run
    for v in values:
        for ph in phases:
            d, c = stimulus(spec, v, ph)
            for hit in hits:
                cases.append(Case(key("h", *hit, "v", v, "c", ph), list(hit), d, c, T_HIT_NS,
                                  t_end(strike), list(charges_fc), bisect,
                                  info={"nodes": list(hit), "value": v, "clock": ph}))
    return cases


def singles(spec: SeqSpec) -> list[tuple[str, ...]]:
    return [(n,) for n in spec.storage]


def pairs(spec: SeqSpec) -> list[tuple[str, ...]]:
    return list(combinations(spec.storage, 2))


# voted flip-flop sweep: clock period, first capturing edge, and the strike times as
# fractions of the period after the second edge (just before it, at it, just after it,
# high, at the falling edge, low)
PERIOD_NS = 2.0
T_FIRST_NS = 0.5
SWEEP_PHASES = (-0.05, 0.0, 0.05, 0.25, 0.5, 0.55, 0.75)


def clock_train(spec: SeqSpec, t_stop: float) -> list[tuple[float, int]]:
    a = spec.active
    out, t = [(0.0, 1 - a)], T_FIRST_NS
    while t < t_stop:
        out += [(t, a), (t + PERIOD_NS / 2, 1 - a)]
        t += PERIOD_NS
    return out


def sweep_cases(spec: SeqSpec, nodes: list[str], charge_fc: float, strike: Strike,
                values=(0, 1), phases=SWEEP_PHASES) -> list[Case]:
    """Constant D = v under a running clock; one strike of `charge_fc` on one node at each
    phase; the output alone is judged, at the end and for glitches (span)."""
    cases = []
    for v in values:
        for ph in phases:
            t_hit = round(T_FIRST_NS + PERIOD_NS * (1 + ph), 4)
            end = round(t_hit + strike.settle_ns + T_AFTER_NS, 3)
            clock = clock_train(spec, end)
            for n in nodes:
                cases.append(Case(key("s", n, "v", v, "p", f"{'m' if ph < 0 else 'p'}{abs(ph):.2f}"), [n], [(0.0, v)], clock,
                                  t_hit, end, [charge_fc], 0, span=True, output_only=True,
                                  info={"nodes": [n], "value": v, "phase": ph}))
    return cases
