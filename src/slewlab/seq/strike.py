"""A single-event strike as a double-exponential current (TOOLCHAIN.md, "Single-event upsets").

Each struck node gets an independent current source ``Ihit`` out of the node, an ngspice EXP
pulse g * u(t), u(t) = (1 - exp(-(t-td)/tau_rise)) - (1 - exp(-(t-td)/tau_fall)) (both ramps
from td), through a 0 V ammeter so that the deck integrates the charge it really took. The
integral of u is tau_fall - tau_rise, so a charge Q needs g = Q / (tau_fall - tau_rise). A node
at 1 is discharged (an n-drain hit), a node at 0 charged (a p-drain hit): the sign of g is the
node's level at the strike. An independent source adds nothing to the circuit matrix (issue 26:
a voltage-controlled source behind the ammeter left KLU no first time point on the voted
flip-flop's R+C netlist); its amplitude and start are set per trial by ``alter``.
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

    def pulse(self, t_ns: float, amplitude: str = "0") -> str:
        """The EXP parameters of a strike starting at t_ns (`amplitude`: amperes, or a
        control-language substitution such as $&gg)."""
        return (f"0 {amplitude} {t_ns:g}n {self.tau_rise_ps:g}p {t_ns:g}n {self.tau_fall_ps:g}p")

    def lines(self, nodes: list[str], t_ns: float = 1.0) -> list[str]:
        """One ammeter + current source per node (amplitude 0: set by ``alter``)."""
        L = []
        for k, n in enumerate(nodes):
            L.append(f"Vhit{k} {n} hit{k} 0")
            L.append(f"Ihit{k} hit{k} 0 EXP({self.pulse(t_ns)})")
        return L

    @staticmethod
    def set_line(k: int, pulse: str) -> str:
        """The control line that gives node k's source the EXP parameters `pulse`."""
        return f"alter @ihit{k}[exp] = [ {pulse} ]"
