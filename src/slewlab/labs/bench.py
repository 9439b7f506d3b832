"""Delay benches of the labs, on R+C extracted cells, many measurements per ngspice run.

Three benches, all driven by one ideal ramp source `vin` (a rising edge at T1, a falling
edge W later):

* fanout chain: `stages` copies of a gate in a row, each driving h copies of the gate
  (the next stage plus h-1 dummies whose outputs drive nothing; the last stage drives h
  dummies). Stages 1-2 shape the edge; the delay of stage `measured` (its input's 50 %
  crossing to its output's 50 %) is measured for a rising and a falling output. The
  electrical effort of a stage is h: it drives h times its own input.
* fixed load: vin -> 2 reference inverters -> reference inverter (the driver) -> gate ->
  `fo` reference inverters. Measures the gate's delay into a load that does not scale
  with the gate, and the driver's delay (how heavily the gate loads what drives it).
* ring oscillator: N gates in a loop, each at fanout 1, started from alternating levels
  by `.ic`; the period is measured over several cycles.

A measurement on a trainee's cell is optional (it may not switch); one on a reference
cell is required (its failure is an error of the bench, not of the trainee).
"""
from __future__ import annotations

import math
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..verify import models, sim
from ..verify.model import SimError

POWER_HIGH = ("VPWR", "VPB")
POWER_LOW = ("VGND", "VNB")

# the model lines of a deck (FET part or whole section) and ngspice's settings: verify/models.py
fet_section, only_library_fets = models.fet_section, models.only_library_fets


@dataclass
class Gate:
    """A cell as it appears in the deck."""
    subckt: str               # renamed subckt name in the deck
    header: list[str]         # its ports, in order
    inputs: list[str]
    output: str
    noncontrolling: int = 1   # level of the inputs that are not measured
    # per measured input, levels of the other inputs where one level for all does not
    # sensitise it (MAJ3: the other two must differ); overrides `noncontrolling`
    held: dict[str, dict[str, int]] = field(default_factory=dict)

    def level(self, pin: str, other: str) -> int:
        return self.held.get(pin, {}).get(other, self.noncontrolling)


def netlist_text(spice: Path, cell: str, prefix: str) -> tuple[str, list[str], str]:
    """Subckts of `spice` with every subckt name prefixed (so a trainee's cell and a
    library cell of the same name can share a deck); returns text, ports, new top name."""
    text, header = sim._sanitize(spice, cell)
    lines = text.splitlines()
    names = {ln.split()[1] for ln in lines if ln.split() and ln.split()[0].lower() == ".subckt"}
    out = []
    for ln in lines:
        toks = ln.split()
        word = toks[0].lower()
        if word in (".subckt", ".ends") and len(toks) > 1 and toks[1] in names:
            toks[1] = prefix + toks[1]
        elif word[0] == "x":
            i = max(k for k, t in enumerate(toks) if "=" not in t and t.lower() != "params:")
            if toks[i] in names:
                toks[i] = prefix + toks[i]
        out.append(" ".join(toks))
    return "\n".join(out) + "\n", header, prefix + cell


@dataclass
class Deck:
    corner: str
    slew_ps: float = 50.0
    t1_ns: float = 0.2            # rising edge of vin
    width_ns: float = 3.0         # vin high for this long
    tstop_ns: float | None = None
    tmax_ps: float = 2.0          # largest time step
    cells: list[str] = field(default_factory=list)
    lines: list[str] = field(default_factory=list)
    meas: list[str] = field(default_factory=list)
    wanted: set[str] = field(default_factory=set)
    optional: set[str] = field(default_factory=set)
    ic: dict[str, float] = field(default_factory=dict)
    periods: dict[str, int] = field(default_factory=dict)
    charges: set[str] = field(default_factory=set)
    levels: set[str] = field(default_factory=set)   # node voltages (FIND ... AT=), not delays
    _n: int = 0

    @property
    def vdd(self) -> float:
        return sim.CORNERS[self.corner][2]

    def add_cell(self, text: str) -> None:
        self.cells.append(text)

    # ------------------------------------------------------------------ elements
    def inst(self, gate: Gate, pin: str, inp: str, out: str, extra: dict[str, str] | None = None) -> None:
        """One instance: `pin` on inp, the output on out, other inputs held; `extra`
        connects further ports by name (e.g. a buffered cell's own output)."""
        self._n += 1
        nodes = []
        for p in gate.header:
            u = p.upper()
            if extra and p in extra:
                nodes.append(extra[p])
            elif u in POWER_HIGH:
                nodes.append("vdd")
            elif u in POWER_LOW:
                nodes.append("0")
            elif p == gate.output:
                nodes.append(out)
            elif p == pin:
                nodes.append(inp)
            elif p in gate.inputs:
                nodes.append("vdd" if gate.level(pin, p) else "0")
            else:   # a port the lab does not know: its own node, held by 1 GOhm
                n = f"xp{self._n}_{p}".lower()
                self.lines.append(f"R{n} {n} 0 1G")
                nodes.append(n)
        self.lines.append(f"X{self._n} {' '.join(nodes)} {gate.subckt}")

    def _delay(self, name: str, i: str, o: str, optional: bool, rises_first: bool = True,
               inverting: bool = True) -> None:
        """Inverting stage: i rises -> o falls (name_f), i falls -> o rises (name_r).
        `rises_first`: i rises on vin's rising edge (an even number of stages before it).
        A non-inverting path (inverting=False): o's edge follows i's (name_r: both rise)."""
        vh = self.vdd / 2
        td1, td2 = self.t1_ns / 2, self.t1_ns + self.width_ns / 2
        tf, tr = (td1, td2) if rises_first else (td2, td1)
        if not inverting:
            tf, tr = tr, tf
        i_f, i_r = ("RISE", "FALL") if inverting else ("FALL", "RISE")
        self.meas.append(f".meas tran {name}_f TRIG v({i}) VAL={vh:g} TD={tf:g}n {i_f}=1 "
                         f"TARG v({o}) VAL={vh:g} TD={tf:g}n FALL=1")
        self.meas.append(f".meas tran {name}_r TRIG v({i}) VAL={vh:g} TD={tr:g}n {i_r}=1 "
                         f"TARG v({o}) VAL={vh:g} TD={tr:g}n RISE=1")
        for e in "fr":
            self.wanted.add(f"{name}_{e}")
            if optional:
                self.optional.add(f"{name}_{e}")

    def chain(self, key: str, gate: Gate, pin: str, h: int, stages: int = 4,
              measured: int = 3, optional: bool = False) -> None:
        if not 2 <= measured <= stages or h < 1:
            raise SimError(f"bad chain: h={h} stages={stages} measured={measured}")
        prev = "vin"
        for k in range(1, stages + 1):
            out = f"{key}_{k}"
            self.inst(gate, pin, prev, out)
            for j in range(h - 1 if k < stages else h):
                self.inst(gate, pin, out, f"{key}_{k}_d{j}")
            prev = out
        self._delay(key, f"{key}_{measured - 1}", f"{key}_{measured}", optional)

    def fixed(self, key: str, driver: Gate, gate: Gate, pin: str, fo: int, optional: bool = False,
              inverting: bool = True) -> None:
        self.inst(driver, driver.inputs[0], "vin", f"{key}_a0")
        self.inst(driver, driver.inputs[0], f"{key}_a0", f"{key}_a1")
        self.inst(driver, driver.inputs[0], f"{key}_a1", f"{key}_a2")
        self.inst(gate, pin, f"{key}_a2", f"{key}_y")
        for j in range(fo):
            self.inst(driver, driver.inputs[0], f"{key}_y", f"{key}_l{j}")
        self._delay(f"{key}_drv", f"{key}_a1", f"{key}_a2", optional, rises_first=True)
        self._delay(f"{key}_dut", f"{key}_a2", f"{key}_y", optional, rises_first=False,
                    inverting=inverting)

    def ring(self, key: str, gate: Gate, pin: str, n: int, periods: int = 4, optional: bool = False) -> None:
        if n < 3 or n % 2 == 0:
            raise SimError(f"a ring needs an odd number of stages >= 3, not {n}")
        for k in range(n):
            self.inst(gate, pin, f"{key}_{k}", f"{key}_{(k + 1) % n}")
            self.ic[f"{key}_{k}"] = 0.0 if k % 2 == 0 else self.vdd
        vh = self.vdd / 2
        # skip the first cycle (start-up from the forced levels)
        self.meas.append(f".meas tran {key}_per TRIG v({key}_0) VAL={vh:g} RISE=2 "
                         f"TARG v({key}_0) VAL={vh:g} RISE={2 + periods}")
        self.wanted.add(f"{key}_per")
        if optional:
            self.optional.add(f"{key}_per")
        self.periods[key] = periods

    def input_charge(self, key: str, gate: Gate, pin: str) -> None:
        """Charge drawn by one input from vin (through a 0 V source) on the rising and
        the falling edge, the output loaded by one copy of the gate: Cin = Q / VDD,
        gate capacitance, routed input wire and the Miller overlap included."""
        self.lines.append(f"V{key} vin {key}_in 0")
        self.inst(gate, pin, f"{key}_in", f"{key}_y")
        self.inst(gate, pin, f"{key}_y", f"{key}_l")
        t1, w = self.t1_ns, self.width_ns
        self.meas.append(f".meas tran {key}_qr INTEG i(V{key}) FROM={t1 / 2:g}n TO={t1 + w / 2:g}n")
        self.meas.append(f".meas tran {key}_qf INTEG i(V{key}) FROM={t1 + w / 2:g}n TO={t1 + 1.5 * w:g}n")
        self.wanted |= {f"{key}_qr", f"{key}_qf"}
        self.charges |= {f"{key}_qr", f"{key}_qf"}

    # ------------------------------------------------------------------ run
    def model_lines(self) -> list[str]:
        return models.card(sim.CORNERS[self.corner][0], "".join(self.cells))

    def text(self) -> str:
        _, temp, vdd = sim.CORNERS[self.corner]
        ramp = self.slew_ps / 0.8 * 1e-3   # ns, 0-100 % for a 10-90 % slew
        t1, t2 = self.t1_ns, self.t1_ns + self.width_ns
        tstop = self.tstop_ns or (t2 + self.width_ns)
        L = [f"* slewlab lab bench corner={self.corner}",
             *self.model_lines(),
             ".include cells.spice",
             f".temp {temp}",
             f"Vdd vdd 0 {vdd}",
             f"Vin vin 0 PWL(0 0 {t1:g}n 0 {t1 + ramp:g}n {vdd} {t2:g}n {vdd} {t2 + ramp:g}n 0)",
             *self.lines]
        if self.ic:
            L.append(".ic " + " ".join(f"v({n})={v:g}" for n, v in self.ic.items()))
        L.append(f".tran 1p {tstop:g}n 0 {self.tmax_ps:g}p")
        L += self.meas
        L.append(".end")
        return "\n".join(L) + "\n"

    def run(self, workdir: Path) -> dict[str, float]:
        """Run ngspice; measured values in seconds (ring entries: the period)."""
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        d = Path(tempfile.mkdtemp(prefix=f"bench_{self.corner}_", dir=workdir))
        models.write_spiceinit(d)
        (d / "cells.spice").write_text("".join(self.cells))
        deck = d / "deck.sp"
        deck.write_text(self.text())
        vals = sim._run(deck, self.wanted, self.optional)
        limit = self.width_ns * 1e-9 / 3
        for k, v in vals.items():
            if k in self.charges or k in self.levels:
                continue
            if k.endswith("_per"):
                vals[k] = v / self.periods[k[:-4]]
            elif not (0 < v < limit):
                # a crossing outside its own edge window: the stage did not switch in time
                if k in self.optional:
                    vals[k] = math.nan
                else:
                    raise SimError(f"bench {deck}: {k} = {v:g} s is outside (0, {limit:g}) s")
        return vals


# ---------------------------------------------------------------------- fits


@dataclass
class Line:
    """Least-squares line d = slope * h + intercept over the measured points."""
    hs: list[float]
    ds: list[float]
    slope: float
    intercept: float

    @property
    def residuals(self) -> list[float]:
        return [d - (self.slope * h + self.intercept) for h, d in zip(self.hs, self.ds)]

    @property
    def rms(self) -> float:
        r = self.residuals
        return math.sqrt(sum(x * x for x in r) / len(r))

    @property
    def max_abs(self) -> float:
        return max(abs(x) for x in self.residuals)

    @property
    def max_rel(self) -> float:
        return max(abs(x) / d for x, d in zip(self.residuals, self.ds))


def fit(hs: list[float], ds: list[float]) -> Line:
    if len(hs) < 2 or len(hs) != len(ds) or any(math.isnan(d) for d in ds):
        raise SimError(f"cannot fit a line to {len(ds)} points (some missing?)")
    n = len(hs)
    mh, md = sum(hs) / n, sum(ds) / n
    sxx = sum((h - mh) ** 2 for h in hs)
    if sxx == 0:
        raise SimError("a line fit needs at least two different fanouts")
    slope = sum((h - mh) * (d - md) for h, d in zip(hs, ds)) / sxx
    return Line(list(hs), list(ds), slope, md - slope * mh)


def edge_delays(vals: dict[str, float], key: str) -> tuple[float, float, float]:
    """(rise, fall, average) delay of a measured stage, in seconds (nan if missing)."""
    r = vals.get(f"{key}_r", math.nan)
    f = vals.get(f"{key}_f", math.nan)
    return r, f, (r + f) / 2


def chain_fit(vals: dict[str, float], prefix: str, fanouts: list[int], edge: str = "avg") -> Line:
    """Line through the average (or 'rise'/'fall') stage delays of chains prefix_h<h>."""
    i = {"rise": 0, "fall": 1, "avg": 2}[edge]
    return fit([float(h) for h in fanouts], [edge_delays(vals, f"{prefix}_h{h}")[i] for h in fanouts])
