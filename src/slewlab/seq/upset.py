"""Critical charge of storage nodes by strike injection, many cases per ngspice process.

A case is a stimulus (data and clock waveforms that leave the cell holding a known state),
the nodes struck together at t_hit, and a charge search: a ladder of charges tried upwards
until the cell is upset, then bisection between the last charge it survived and the first
that upset it. The search runs inside ngspice (control language), so one process loads the
models once and runs every trial of its cases.

Upset: any observed node (every storage node and the output) on the other side of VDD/2
at t_end than in the same case without a strike; with ``span`` also the output crossing
VDD/2 at any time between t_hit and t_end (a glitch the next stage would see). The sign of
each strike is the struck node's level in the strike-free run (strike.py).

Results per case: the smallest charge tried that upset the cell (None: none of the ladder
did), the largest that did not, and the charge the deck integrated at the upsetting (or
largest) trial, checked against the asked charge.
"""
from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..verify import models, sim
from ..verify.model import SimError, _one_line
from .strike import Strike

RAMP_NS = 0.05                 # data and clock edges, 0-100 %
# transient step hint and largest step. ngspice's own step control follows the strike and the
# edges (their sources' breakpoints); the largest step only bounds the quiet stretches. Against
# a 1 ps largest step, 20 ps moves a critical charge by at most 0.74 % and 5 ps by 0.55 %
# (slewlab_dlat_1 and slewlab_dff_1, R+C, tt, every single-node case: 12 thresholds), at a
# third of 5 ps's CPU (13 against 41 s; 147 s at 1 ps): tests/test_seq_sim.py holds it
TSTEP_PS, TMAX_PS = 1.0, 20.0
T_PAST_NS = 0.02               # the transient runs a little past t_end
CHARGE_TOL = 0.02              # integrated charge within 2 % of the asked one
NGSPICE_TIMEOUT = 3600.0


@dataclass
class Case:
    key: str                            # [a-z0-9_], unique in a deck
    hit: list[str]                      # struck nodes (storage node names of the cell)
    data: list[tuple[float, int]]       # (time ns, level) from t = 0; first at 0
    clock: list[tuple[float, int]]
    t_hit_ns: float
    t_end_ns: float
    charges_fc: list[float]             # ladder, increasing
    bisect: int = 0                     # bisection steps after the first upset
    span: bool = False                  # also fail on an output glitch
    info: dict = field(default_factory=dict)
    output_only: bool = False           # judge the output alone (a voted cell)

    @property
    def stimulus(self) -> tuple:
        return (tuple(self.data), tuple(self.clock), self.t_hit_ns, self.t_end_ns, self.span,
                self.output_only)


@dataclass
class Outcome:
    key: str
    upset_fc: float | None              # smallest charge tried that upset the cell
    survived_fc: float                  # largest charge tried that did not (0: none)
    integrated_fc: float                # charge integrated at the deciding trial
    info: dict = field(default_factory=dict)
    node_v: tuple[float, float] = (0.0, 0.0)   # first struck node's min, max at that trial

    @property
    def critical_fc(self) -> float | None:
        """Midpoint of the last bracket (None: no upset up to the ladder's top)."""
        return None if self.upset_fc is None else (self.upset_fc + self.survived_fc) / 2


@dataclass
class Dut:
    """The cell in the deck: netlist text, subckt name, its ports and the deck name of
    every storage node (schematic: xdut.<node>, hierarchy with dots)."""
    text: str
    cell: str
    ports: list[str]
    storage: list[str]
    clock: str
    data: str
    output: str
    load_ff: float = 2.0

    def node(self, name: str) -> str:
        return "xdut." + name.lower()


def pwl(levels: list[tuple[float, int]], vdd: float, t_end: float) -> str:
    pts = [(0.0, levels[0][1] * vdd)]
    for t, lv in levels[1:]:
        pts.append((t, pts[-1][1]))
        pts.append((t + RAMP_NS, lv * vdd))
    pts.append((max(t_end, pts[-1][0]) + 1, pts[-1][1]))
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts)


def _port_node(p: str, dut: Dut) -> str:
    u = p.upper()
    if u in ("VPWR", "VPB"):
        return "vdd"
    if u in ("VGND", "VNB"):
        return "0"
    return {dut.clock: "nclk", dut.data: "nd", dut.output: "nq"}.get(p, f"nx_{p.lower()}")


def _head(dut: Dut, corner: str, strike: Strike) -> list[str]:
    section, temp, vdd = sim.CORNERS[corner]
    nodes = [dut.node(n) for n in dut.storage]
    L = [f"* slewlab upset bench {dut.cell} {corner}",
         *models.card(section, dut.text),
         ".include dut.spice",
         f".temp {temp}",
         ".option noinit",
         f"Vdd vdd 0 {vdd}",
         "Vd nd 0 PWL(0 0 1n 0)",
         "Vclk nclk 0 PWL(0 0 1n 0)",
         f"Xdut {' '.join(_port_node(p, dut) for p in dut.ports)} {dut.cell}",
         f"Cq nq 0 {dut.load_ff:g}f"]
    for p in dut.ports:   # unknown signal ports: held at 0 through 1 GOhm
        if _port_node(p, dut).startswith("nx_"):
            L.append(f"Rx_{p.lower()} {_port_node(p, dut)} 0 1G")
    return L + strike.lines(nodes)


def _trial(c: Case, idx: dict[str, int], observed: list[str], vh: float, strike: Strike) -> list[str]:
    """Run at charge vector `q`; leave `flip` (0/1) and `qint` in the const plot."""
    L = []
    for n in c.hit:
        k = idx[n]
        L.append(f"let gg = $s_sgn{k} * q / {strike.area_s:.6g}")
        L.append(strike.set_line(k, strike.pulse(c.t_hit_ns, "$&gg")))
    L.append(f"tran {TSTEP_PS:g}p {c.t_end_ns + T_PAST_NS:g}n 0 {TMAX_PS:g}p")
    terms = []
    for j, o in enumerate(observed):
        L.append(f"meas tran ob{j} find v({o}) at={c.t_end_ns:g}n")
        terms.append(f"abs((ob{j} gt {vh:g}) - $s_ref{j})")
    if c.span:
        L.append(f"meas tran qmx max v(nq) from={c.t_hit_ns:g}n to={c.t_end_ns:g}n")
        L.append(f"meas tran qmn min v(nq) from={c.t_hit_ns:g}n to={c.t_end_ns:g}n")
        terms.append(f"abs((qmx gt {vh:g}) - $s_qref) + abs((qmn gt {vh:g}) - $s_qref)")
    k0 = idx[c.hit[0]]
    L.append(f"meas tran qi integ i(vhit{k0}) from={c.t_hit_ns - 0.01:g}n to={c.t_end_ns:g}n")
    n0 = f"xdut.{c.hit[0].lower()}"
    L.append(f"meas tran vmx max v({n0}) from={c.t_hit_ns:g}n to={c.t_end_ns:g}n")
    L.append(f"meas tran vmn min v({n0}) from={c.t_hit_ns:g}n to={c.t_end_ns:g}n")
    L.append(f"let tf = ({' + '.join(terms)}) gt 0")
    L += ['set s_tf = "$&tf"', 'set s_qi = "$&qi"', 'set s_mx = "$&vmx"', 'set s_mn = "$&vmn"',
          "destroy all", "let flip = $s_tf", "let qint = $s_qi", "let vx = $s_mx", "let vn = $s_mn"]
    return L


def _nominal(c: Case, idx: dict[str, int], observed: list[str], vh: float) -> list[str]:
    """Strike-free run (every source at 0, case_lines): reference end state and the sign of
    a strike on every node."""
    L = [f"tran {TSTEP_PS:g}p {c.t_end_ns + T_PAST_NS:g}n 0 {TMAX_PS:g}p"]
    for j, o in enumerate(observed):
        L.append(f"meas tran rf{j} find v({o}) at={c.t_end_ns:g}n")
        L.append(f"let rb{j} = rf{j} gt {vh:g}")
        L.append(f'set s_ref{j} = "$&rb{j}"')
    if c.span:
        L.append(f"meas tran rq find v(nq) at={c.t_hit_ns:g}n")
        L.append(f"let rqb = rq gt {vh:g}")
        L.append('set s_qref = "$&rqb"')
    for n, k in idx.items():
        L.append(f"meas tran sv{k} find v(xdut.{n.lower()}) at={c.t_hit_ns:g}n")
        L.append(f"let sg{k} = 2 * (sv{k} gt {vh:g}) - 1")
        L.append(f'set s_sgn{k} = "$&sg{k}"')
    L.append("destroy all")
    return L


# after a trial: the bracket and the deciding trial's integrated charge and node extremes
_KEEP = ["if flip gt 0", "let hi = q", "let qhi = qint", "let xhi = vx", "let nhi = vn", "else",
         "let lo = q", "let qlo = qint", "let xlo = vx", "let nlo = vn", "end"]


def case_lines(c: Case, dut: Dut, corner: str, strike: Strike, same_stimulus: bool = False) -> list[str]:
    """Control lines of one case; `same_stimulus`: the previous case's strike-free run holds."""
    vdd = sim.CORNERS[corner][2]
    vh = vdd / 2
    idx = {n: k for k, n in enumerate(dut.storage)}
    observed = ([] if c.output_only else [dut.node(n) for n in dut.storage]) + ["nq"]
    for n in c.hit:
        if n not in idx:
            raise SimError(f"{dut.cell}: {n} is not a storage node")
    L = [f"* case {c.key}",
         f"alter @vd[pwl] = [ {pwl(c.data, vdd, c.t_end_ns)} ]",
         f"alter @vclk[pwl] = [ {pwl(c.clock, vdd, c.t_end_ns)} ]"]
    # the last case's strike off; only the struck nodes' sources are set again (_trial)
    L += [strike.set_line(k, strike.pulse(c.t_hit_ns)) for k in idx.values()]
    if not same_stimulus:
        L += _nominal(c, idx, observed, vh)
    L.append("compose ladder values " + " ".join(f"{q * 1e-15:.6g}" for q in c.charges_fc))
    L += ["let m = 0", "let hi = -1", "let lo = 0", "let qhi = 0", "let qlo = 0", "let xhi = 0", "let xlo = 0", "let nhi = 0", "let nlo = 0",
          f"while (m lt {len(c.charges_fc)}) & (hi lt 0)",
          "let q = ladder[m]" if len(c.charges_fc) > 1 else "let q = ladder"]   # one value: a scalar
    T = _trial(c, idx, observed, vh, strike)
    L += T
    L += [*_KEEP, "let m = m + 1", "end"]
    if c.bisect:
        L += ["let b = 0", f"while (b lt {c.bisect}) & (hi gt 0)", "let q = (lo + hi) / 2"]
        L += T
        L += [*_KEEP, "let b = b + 1", "end"]
    L += ["if hi gt 0", "let qd = qhi", "let ex = xhi", "let en = nhi", "else", "let qd = qlo",
          "let ex = xlo", "let en = nlo", "end"]
    for v in ("hi", "lo", "qd", "ex", "en"):
        L += [f"let {c.key}_{v} = {v}", f"print {c.key}_{v}"]
    L.append("destroy all")
    return L


def deck_text(dut: Dut, corner: str, cases: list[Case], strike: Strike) -> str:
    L = _head(dut, corner, strike) + [".control", "set noaskquit"]
    prev = None
    for c in cases:
        L += case_lines(c, dut, corner, strike, c.stimulus == prev)
        prev = c.stimulus
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


_VAL = re.compile(r"^\s*(?:const\.)?([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.I)


def run_deck(workdir: Path, dut: Dut, corner: str, cases: list[Case], strike: Strike) -> list[Outcome]:
    workdir.mkdir(parents=True, exist_ok=True)
    models.write_spiceinit(workdir)
    (workdir / "dut.spice").write_text(dut.text)
    deck = workdir / "deck.sp"
    deck.write_text(deck_text(dut, corner, cases, strike))
    r = models.run(workdir, deck.name, NGSPICE_TIMEOUT)
    out = r.stdout + "\n" + r.stderr
    (workdir / "ngspice.log").write_text(out)
    errors = [ln.strip() for ln in out.splitlines()
              if re.match(r"^\s*(error|fatal)", ln, re.I) or "singular matrix" in ln.lower()
              or "timestep too small" in ln.lower()]
    if r.returncode != 0 or errors:
        raise SimError(_one_line(f"ngspice failed (rc={r.returncode}) on {deck}: "
                                 f"{errors[0] if errors else out.strip().splitlines()[-1:]}"))
    vals = {}
    for ln in out.splitlines():
        m = _VAL.match(ln)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    res = []
    for c in cases:
        try:
            hi, lo, qd, ex, en = (vals[f"{c.key}_{v}"] for v in ("hi", "lo", "qd", "ex", "en"))
        except KeyError:
            raise SimError(f"ngspice printed no result for case {c.key} in {deck}") from None
        o = _outcome(c, hi, lo, qd, deck)
        o.node_v = (en, ex)
        res.append(o)
    return res


def _outcome(c: Case, hi: float, lo: float, qd: float, deck: Path) -> Outcome:
    asked = hi if hi > 0 else lo
    if asked > 0 and abs(abs(qd) / asked - 1) > CHARGE_TOL:
        raise SimError(f"case {c.key}: integrated charge {abs(qd) * 1e15:.3f} fC, asked "
                       f"{asked * 1e15:.3f} fC ({deck})")
    return Outcome(c.key, hi * 1e15 if hi > 0 else None, lo * 1e15, abs(qd) * 1e15, dict(c.info))


def run(dut: Dut, corner: str, cases: list[Case], workdir: Path, strike: Strike = Strike(),
        jobs: int = os.cpu_count() or 2, log=None) -> dict[str, Outcome]:
    """Every case, split over `jobs` ngspice processes (cases keep their order in a deck)."""
    if len({c.key for c in cases}) != len(cases):
        raise SimError("upset: case keys must be unique")
    n = max(1, min(jobs, len(cases)))
    size = -(-len(cases) // n)     # contiguous chunks: cases of one stimulus stay together
    chunks = [cases[k:k + size] for k in range(0, len(cases), size)]
    n = len(chunks)
    out: dict[str, Outcome] = {}
    with ThreadPoolExecutor(n) as ex:
        futs = [ex.submit(run_deck, Path(workdir) / f"{corner}_{k}", dut, corner, ch, strike)
                for k, ch in enumerate(chunks)]
        for k, f in enumerate(futs):
            for o in f.result():
                out[o.key] = o
            if log:
                log(f"upset {dut.cell} {corner}: deck {k + 1}/{n} done")
    return {c.key: out[c.key] for c in cases}


def ladder(q_min_fc: float, q_max_fc: float, ratio: float) -> list[float]:
    if not (0 < q_min_fc <= q_max_fc and ratio > 1):
        raise ValueError("ladder: need 0 < q_min <= q_max and ratio > 1")
    n = int(math.floor(math.log(q_max_fc / q_min_fc) / math.log(ratio) + 1e-9))
    qs = [q_min_fc * ratio ** k for k in range(n + 1)]
    if qs[-1] < q_max_fc * (1 - 1e-9):
        qs.append(q_max_fc)
    return [float(f"{q:.4g}") for q in qs]
