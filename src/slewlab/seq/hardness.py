"""Upset hardness of a sequential cell on its schematic (or an extracted netlist): the
critical charge per storage node (single strikes) and per node pair (double strikes)."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from . import spec as S, states, upset
from .strike import Strike


@dataclass(frozen=True)
class Search:
    q_min_fc: float = 1.0
    q_max_fc: float = 1000.0
    ratio: float = 1.5
    bisect: int = 7

    @property
    def charges(self) -> list[float]:
        return upset.ladder(self.q_min_fc, self.q_max_fc, self.ratio)


def schematic_dut(spec: S.SeqSpec) -> upset.Dut:
    text, _ = S.schematic_text(spec)
    return upset.Dut(text, spec.name, S.ports(text, spec.name), list(spec.storage),
                     spec.clock, spec.data, spec.output)


def critical_charges(cell: str, corner: str, hits: str = "single", search: Search = Search(),
                     strike: Strike = Strike(), workdir: Path | None = None,
                     jobs: int = os.cpu_count() or 2, dut: upset.Dut | None = None,
                     log=None) -> dict[str, upset.Outcome]:
    """Outcome per (struck nodes, value, clock phase) at one corner."""
    spec = S.load(cell)
    dut = dut or schematic_dut(spec)
    cases = hold_cases_of(cell, hits, search, strike)
    wd = Path(workdir or paths.BUILD / "upset" / cell / hits)
    return upset.run(dut, corner, cases, wd, strike, jobs, log)


def hold_cases_of(cell: str, hits: str, search: Search = Search(), strike: Strike = Strike()) -> list[upset.Case]:
    """The cases of critical_charges: every single node ('single') or pair ('pair'), each
    held value and clock phase, with the search's ladder and bisection."""
    spec = S.load(cell)
    sets = states.singles(spec) if hits == "single" else states.pairs(spec)
    return states.hold_cases(spec, sets, search.charges, search.bisect, strike)


def voted_sweep(cell: str, corner: str, charge_fc: float, nodes: list[str] | None = None,
                phases=states.SWEEP_PHASES, values=(0, 1), strike: Strike = Strike(),
                workdir: Path | None = None, jobs: int = os.cpu_count() or 2,
                dut: upset.Dut | None = None, log=None) -> dict[str, upset.Outcome]:
    """One strike of `charge_fc` on each storage node (default: all) at each clock phase."""
    spec = S.load(cell)
    dut = dut or schematic_dut(spec)
    cases = states.sweep_cases(spec, nodes or list(spec.storage), charge_fc, strike, values, phases)
    wd = Path(workdir or paths.BUILD / "upset" / cell / "sweep")
    return upset.run(dut, corner, cases, wd, strike, jobs, log)
