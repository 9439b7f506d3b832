"""A single-event strike as a double-exponential current (TOOLCHAIN.md, "Single-event upsets").

One shape source ``Vshape`` gives a unit pulse u(t) = (1 - exp(-(t-td)/tau_rise))
- (1 - exp(-(t-td)/tau_fall)) (ngspice EXP, both ramps from td); each struck node gets a
voltage-controlled current source g * u(t) out of the node, through a 0 V ammeter so that
the deck integrates the charge it really took. The integral of u is tau_fall - tau_rise, so
a charge Q needs g = Q / (tau_fall - tau_rise). A node at 1 is discharged (an n-drain hit),
a node at 0 charged (a p-drain hit): the sign of g is the node's level at the strike.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Strike:
    tau_rise_ps: float = 20.0      # the seegen model's default rise
    tau_fall_ps: float = 200.0     # collection (fall) time constant

    def __post_init__(self):
        if not 0 < self.tau_rise_ps < self.tau_fall_ps:
            raise ValueError(f"strike: need 0 < tau_rise < tau_fall, not {self.tau_rise_ps}/{self.tau_fall_ps} ps")

    @property
    def area_s(self) -> float:
        """Integral of the unit shape, in seconds (charge per ampere of g)."""
        return (self.tau_fall_ps - self.tau_rise_ps) * 1e-12

    def gain(self, charge_c: float) -> float:
        return charge_c / self.area_s

    @property
    def settle_ns(self) -> float:
        """Time after the strike's start for the pulse to die away (< 0.1 % left)."""
        return 7 * self.tau_fall_ps * 1e-3

    def shape_exp(self, t_ns: float) -> str:
        """The EXP vector of the shape source for a strike starting at t_ns."""
        return (f"0 1 {t_ns:g}n {self.tau_rise_ps:g}p {t_ns:g}n {self.tau_fall_ps:g}p")

    def lines(self, nodes: list[str], t_ns: float = 1.0) -> list[str]:
        """Shape source and one ammeter + VCCS per node (gain 0: set by ``alter``)."""
        L = [f"Vshape shape 0 EXP({self.shape_exp(t_ns)})"]
        for k, n in enumerate(nodes):
            L.append(f"Vhit{k} {n} hit{k} 0")
            L.append(f"Ghit{k} hit{k} 0 shape 0 0")
        return L
