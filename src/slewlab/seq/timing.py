"""Transistor-level timing of a sequential cell: the ngspice control code of two kinds of
runs, shared by the Liberty characterisation (views/characterize_seq.py).

* Arc run: fixed data and clock waveforms, one load; for each listed output edge the
  input's and the output's 50 % times, the output's 20 % / 80 % times, the VPWR charge
  over the edge's window and the charge each input drew (names p<k>_<edge>_<what>).
* Search: a waveform parameter x (ns) moved by bisection until the cell just works.
  "Works" means the output is on its expected side of VDD/2 at a deadline (the reference
  delay + 10 %: the kit's 10 % delay-degradation criterion) and at the end, and for a
  no-glitch check that it never crossed VDD/2 the wrong way. The reference delay is
  measured first, at x_ref. Larger x must be the safer side (setup, hold, pulse width).

Times are affine in x: (a, b) means a + b * x ns. Edges are ramps through their 50 %
point lasting slew / 0.6 (slews are 20-80 %, as in the combinational views).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..verify import models, sim

DEGRADE = 0.10
TSTEP_PS = 1.0
# a search's reference run is also its trial at x_hi when x_ref == x_hi (the same run: the
# same numbers, one transient fewer); tests switch it off to compare
REUSE_REF = True


@dataclass
class Edge:
    t50: tuple[float, float]      # (a, b): a + b * x ns
    level: int                    # level after the edge
    slew_ns: float


@dataclass
class Pulse:
    """A pulse to `level` and back: 50 % of its first edge at t50, of its second at
    t50 + width (both affine in x). Narrower than its ramp it is drawn as a triangle
    through the same 50 % points (it no longer reaches the full level)."""
    t50: tuple[float, float]
    width: tuple[float, float]
    level: int
    slew_ns: float


def ramp(slew_ns: float) -> float:
    return slew_ns / 0.6


def _fixed(t: tuple[float, float]) -> bool:
    return t[1] == 0


PULSE_HAIR_NS = 1e-3     # the flat top of a triangle pulse (t2 to t3)


class Pwl:
    """A PWL text whose x-dependent times are control-language variables."""

    def __init__(self, tag: str):
        self.tag, self.lets, self.k = tag, [], 0

    def time(self, a: float, b: float, shift: float) -> str:
        if b == 0:
            return f"{a + shift:.6g}n"
        self.k += 1
        v = f"{self.tag}{self.k}"
        self.lets += [f"let {v} = ({a + shift:.6g} + {b:g} * x) * 1e-9", f'set s_{v} = "$&{v}"']
        return f"$s_{v}"

    def pulse(self, p: Pulse, base: float, vdd: float) -> list[tuple[str, str]]:
        """Four PWL points of a pulse (trapezoid, or triangle when narrow)."""
        self.k += 1
        v, r = f"{self.tag}{self.k}", ramp(p.slew_ns)
        (a, b), (wa, wb) = p.t50, p.width
        top = p.level * vdd
        self.lets += [f"let {v}w = {wa:.6g} + {wb:g} * x", f"let {v}h = ({v}w + {r:.6g}) / 2",
                      f"if {v}h gt {r:.6g}", f"let {v}h = {r:.6g}", "end",
                      f"let {v}s = {a:.6g} + {b:g} * x - {r / 2:.6g}"]
        pts = [("t1", f"{v}s"), ("t2", f"{v}s + {v}h"), ("t3", f"{v}s + {r:.6g} + {v}w - {v}h"),
               ("t4", f"{v}s + {r:.6g} + {v}w")]
        for name, expr in pts:   # t3 a hair after t2: PWL times must increase; 1 ps, as a
            # 0.01 fs step stopped ngspice ("timestep too small" on the clock source, DICE
            # flip-flop at ss, a triangle pulse at the largest slew)
            extra = f" + {PULSE_HAIR_NS:g}" if name == "t3" else ""
            self.lets += [f"let {v}{name} = ({expr}{extra}) * 1e-9", f'set s_{v}{name} = "$&{v}{name}"']
        self.lets += [f"let {v}lv = {base:.6g} + ({top - base:.6g}) * {v}h / {r:.6g}",
                      f'set s_{v}lv = "$&{v}lv"']
        return [(f"$s_{v}t1", f"{base:.6g}"), (f"$s_{v}t2", f"$s_{v}lv"), (f"$s_{v}t3", f"$s_{v}lv"),
                (f"$s_{v}t4", f"{base:.6g}")]

    def text(self, start: int, edges: list, stop_ns: float, vdd: float) -> str:
        pts, lv = [("0", start * vdd)], start * vdd
        for e in edges:
            if isinstance(e, Pulse):
                pts += self.pulse(e, lv, vdd)
                continue
            r = ramp(e.slew_ns)
            pts.append((self.time(*e.t50, -r / 2), lv))
            lv = e.level * vdd
            pts.append((self.time(*e.t50, r / 2), lv))
        pts.append((f"{stop_ns + 1:.6g}n", lv))
        return " ".join(f"{t} {v if isinstance(v, str) else f'{v:.6g}'}" for t, v in pts)


@dataclass
class Run:
    """One waveform set. `data`, `clock`: (initial level, edges)."""
    data: tuple[int, list[Edge]]
    clock: tuple[int, list[Edge]]
    load_pf: float
    stop_ns: float


def _waves(run: Run, vdd: float) -> list[str]:
    L = []
    for src, (start, edges), tag in (("vd", run.data, "td"), ("vclk", run.clock, "tc")):
        p = Pwl(tag)
        txt = p.text(start, edges, run.stop_ns, vdd)
        L += p.lets + [f"alter @{src}[pwl] = [ {txt} ]"]
    L.append(f"alter cload {run.load_pf * 1e-12:.6g}")
    return L


SEARCH_TMAX_NS = 0.005   # searches and pin-energy runs: the PWL corners are breakpoints


def _tran(stop_ns: float, slews: list[float], load_pf: float, fine: bool = True,
          tmax_ns: float = SEARCH_TMAX_NS) -> str:
    """Arc runs (fine): the largest step as characterize.py's (edge / 20); else tmax_ns."""
    if fine:
        tmax = min(max(min(ramp(s) for s in slews) / 20, 0.001), 0.01 + load_pf * 0.05)
    else:
        tmax = tmax_ns
    return f"tran {TSTEP_PS:g}p {stop_ns:.6g}n 0 {tmax:.4g}n"


# ------------------------------------------------------------------------ arc runs


@dataclass
class EdgeMeas:
    """An output edge caused by input `pin` ('d' or 'clk') crossing in `in_dir`."""
    name: str
    pin: str
    in_dir: str
    out_dir: str
    t_from_ns: float     # window start (before the input edge)
    t_to_ns: float       # window end (output settled)


def arc_lines(k: int, run: Run, meas: list[EdgeMeas], vdd: float) -> tuple[list[str], list[str]]:
    """Control lines of arc run k and the names it prints."""
    L = _waves(run, vdd) + [_tran(run.stop_ns, [e.slew_ns for _, es in (run.data, run.clock) for e in es],
                                  run.load_pf)]
    vh, names = vdd / 2, []
    for m in meas:
        p = f"p{k}_{m.name}"
        td, te = f"{m.t_from_ns:.6g}n", f"{m.t_to_ns:.6g}n"
        node = "nd" if m.pin == "d" else "nclk"
        L += [f"meas tran {p}_ti when v({node})={vh:g} {m.in_dir}=1 td={td}",
              f"meas tran {p}_to when v(nq)={vh:g} {m.out_dir}=1 td={td}",
              f"meas tran {p}_t2 when v(nq)={0.2 * vdd:g} {m.out_dir}=1 td={td}",
              f"meas tran {p}_t8 when v(nq)={0.8 * vdd:g} {m.out_dir}=1 td={td}",
              f"meas tran {p}_q integ i(vdd) from={td} to={te}",
              f"meas tran {p}_il find i(vdd) at={te}",
              f"meas tran {p}_ve find v(nq) at={te}",
              f"meas tran {p}_qd integ i(vd) from={td} to={te}",
              f"meas tran {p}_qc integ i(vclk) from={td} to={te}"]
        names += [f"{p}_{s}" for s in ("ti", "to", "t2", "t8", "q", "il", "ve", "qd", "qc")]
    L.append("destroy all")
    return L, names


def energy_lines(k: int, run: Run, windows: list[tuple[str, float, float]], vdd: float
                 ) -> tuple[list[str], list[str]]:
    """A run with no output edge: VPWR and input charges over each window (pin power)."""
    L = _waves(run, vdd) + [_tran(run.stop_ns, [], run.load_pf, fine=False)]
    names = []
    for name, t0, t1 in windows:
        p = f"w{k}_{name}"
        a, b = f"{t0:.6g}n", f"{t1:.6g}n"
        L += [f"meas tran {p}_q integ i(vdd) from={a} to={b}", f"meas tran {p}_il find i(vdd) at={b}",
              f"meas tran {p}_qd integ i(vd) from={a} to={b}", f"meas tran {p}_qc integ i(vclk) from={a} to={b}",
              f"meas tran {p}_ve find v(nq) at={b}",
              # every source's power at the end: leakage, the inputs' gate leakage included
              f"meas tran {p}_id find i(vd) at={b}", f"meas tran {p}_ic find i(vclk) at={b}",
              f"meas tran {p}_vd find v(nd) at={b}", f"meas tran {p}_vc find v(nclk) at={b}"]
        names += [f"{p}_{s}" for s in ("q", "il", "qd", "qc", "ve", "id", "ic", "vd", "vc")]
    L.append("destroy all")
    return L, names


# ------------------------------------------------------------------------ searches


@dataclass
class Search:
    key: str
    run: Run                         # waveforms with x-dependent edges
    trigger: tuple[str, str, tuple[float, float]] | None   # ('d'|'clk', rise|fall, 50 % time);
                                     # None: no output edge expected (no deadline)
    q_final: int                     # expected output level at the end
    q_dir: str                       # the output's edge after the trigger ('rise'/'fall')
    x_lo: float                      # expected to fail
    x_hi: float                      # expected to work
    x_ref: float                     # reference delay measured here
    steps: int = 10
    no_glitch: bool = False          # also: the output never crosses VDD/2 from t_watch on
    t_watch: float = 0.0
    info: dict = field(default_factory=dict)
    tmax_ns: float = SEARCH_TMAX_NS  # largest time step (the Liberty's searches: this default)


def _x(v: float) -> list[str]:
    return [f"let x = {v:.6g}"]


def search_lines(s: Search, vdd: float) -> tuple[list[str], list[str]]:
    """Control lines; prints <key>_ref (s), <key>_lo, <key>_hi (ns: the bracket), <key>_okhi
    and <key>_oklo (1: the range's end worked)."""
    vh = vdd / 2
    slews = [e.slew_ns for _, es in (s.run.data, s.run.clock) for e in es]
    tran = _tran(s.run.stop_ns, slews, s.run.load_pf, fine=False, tmax_ns=s.tmax_ns)
    stop = f"{s.run.stop_ns - 0.05:.6g}n"
    a, b = s.trigger[2] if s.trigger is not None else (0.0, 0.0)

    def judge(tdl: str) -> list[str]:
        """After a run: `wk` (1: the cell worked), `tdl`: the deadline's time."""
        T = [f"meas tran vend find v(nq) at={stop}"]
        ok = f"((vend gt {vh:g}) eq {s.q_final})"
        if s.trigger is not None:
            T.append(f"meas tran vdl find v(nq) at={tdl}")
            ok += f" & ((vdl gt {vh:g}) eq {s.q_final})"
        if s.no_glitch:
            T += [f"meas tran vmx max v(nq) from={s.t_watch:.6g}n to={stop}",
                  f"meas tran vmn min v(nq) from={s.t_watch:.6g}n to={stop}"]
            ok += f" & ((vmx gt {vh:g}) eq {s.q_final}) & ((vmn gt {vh:g}) eq {s.q_final})"
        return T + [f"let wk = {ok}", 'set s_wk = "$&wk"']

    def trial() -> list[str]:
        T = _waves(s.run, vdd)
        if s.trigger is not None:   # deadline: computed before the run (const plot)
            T += [f"let tdl = ({a:.6g} + {b:g} * x) * 1e-9 + {1 + DEGRADE:g} * dref",
                  'set s_tdl = "$&tdl"']
        return T + [tran] + judge("$s_tdl") + ["destroy all", "let works = $s_wk"]

    reuse = REUSE_REF and s.trigger is not None and s.x_ref == s.x_hi
    if s.trigger is not None:
        node = "nd" if s.trigger[0] == "d" else "nclk"
        L = _x(s.x_ref) + _waves(s.run, vdd) + [tran]
        L += [f"let tt = ({a:.6g} + {b:g} * x - 0.5) * 1e-9", 'set s_tt = "$&tt"',
              f"meas tran dref trig v({node}) val={vh:g} td=$s_tt {s.trigger[1]}=1 "
              f"targ v(nq) val={vh:g} td=$s_tt {s.q_dir}=1",
              'set s_dref = "$&dref"']
        if reuse:   # the run at x_hi is this run: judge it here (the deadline as a trial has it)
            L += [f"let tdl = ({a:.6g} + {b:g} * x) * 1e-9 + {1 + DEGRADE:g} * $s_dref",
                  'set s_tdl = "$&tdl"'] + judge("$s_tdl")
        L += ["destroy all", "let dref = $s_dref"]
        if reuse:
            L += ["let works = $s_wk"]
    else:
        L = ["let dref = 0"]

    L += (["let okhi = works"] if reuse else _x(s.x_hi) + trial() + ["let okhi = works"])
    L += _x(s.x_lo) + trial() + ["let oklo = works"]
    L += [f"let lo = {s.x_lo:.6g}", f"let hi = {s.x_hi:.6g}", "let n = 0",
          f"while (n lt {s.steps}) & (okhi eq 1) & (oklo eq 0)", "let x = (lo + hi) / 2"]
    L += trial()
    L += ["if works eq 1", "let hi = x", "else", "let lo = x", "end", "let n = n + 1", "end",
          ]
    names = []
    for v, src in (("ref", "dref"), ("lo", "lo"), ("hi", "hi"), ("okhi", "okhi"), ("oklo", "oklo")):
        L += [f"let {s.key}_{v} = {src}", f"print {s.key}_{v}"]
        names.append(f"{s.key}_{v}")
    return L, names


# ------------------------------------------------------------------------ deck


def head(dut, corner: str) -> list[str]:
    section, temp, vdd = sim.CORNERS[corner]
    ports = {dut.clock: "nclk", dut.data: "nd", dut.output: "nq"}
    nodes = []
    for p in dut.ports:
        u = p.upper()
        nodes.append("vdd" if u in ("VPWR", "VPB") else "0" if u in ("VGND", "VNB") else ports.get(p, "0"))
    return [f"* slewlab sequential timing {dut.cell} {corner}", *models.card(section, dut.text),
            ".include dut.spice", f".temp {temp}", ".option noinit",
            f"Vdd vdd 0 {vdd}",
            "Vd nd 0 PWL(0 0 1n 0)", "Vclk nclk 0 PWL(0 0 1n 0)",
            f"Xdut {' '.join(nodes)} {dut.cell}", "Cload nq 0 1f"]


SETTLE_NS = 20.0        # the relaxation before a leakage operating point (see settle_deck)


def _static_sources(L: list[str], vdd: float, clock: int, d: int) -> list[str]:
    L[L.index("Vd nd 0 PWL(0 0 1n 0)")] = f"Vd nd 0 {d * vdd:g}"
    L[L.index("Vclk nclk 0 PWL(0 0 1n 0)")] = f"Vclk nclk 0 {clock * vdd:g}"
    return L


def settle_deck(dut, corner: str, held: dict[str, int], clock: int, d: int, tmax_ps: float = 10.0) -> str:
    """First half of a leakage point: the bias solution with the storage nodes forced to
    `held` (.ic without uic), then SETTLE_NS of transient in which the cell relaxes into
    the stable state nearest to it; every node voltage at the end is written to
    settled.txt. A bare .nodeset on the storage nodes is not enough: in a DICE flip-flop
    at ff the operating point could land on a mid-rail (unstable) solution of its loops."""
    vdd = sim.CORNERS[corner][2]
    L = _static_sources(head(dut, corner), vdd, clock, d)
    L.append(".ic " + " ".join(f"v({dut.node(n)})={v * vdd:g}" for n, v in held.items()))
    end = SETTLE_NS * 1e-9
    L += [".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale",
          # the largest step stated: without it ngspice takes (stop - start) / 50 = 0.4 ps
          # (a minute a state for slewlab_tmrdff_1; 10 ps gives the same leakage to 7 digits)
          f"tran 10p {end:g} {end * 0.999:g} {tmax_ps:g}p", "wrdata settled.txt all", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def settled_voltages(path) -> dict[str, float]:
    """Node -> voltage at the last time point of settle_deck's wrdata (currents left out)."""
    rows = [ln.split() for ln in open(path).read().splitlines() if ln.strip()]
    names, last = rows[0], rows[-1]
    return {n: float(v) for n, v in zip(names, last)
            if n != "time" and "#branch" not in n and not n.startswith("i(")}


def leak_deck(dut, corner: str, nodes: dict[str, float], clock: int, d: int, tag: str
              ) -> tuple[str, list[str]]:
    """Second half: the DC operating point with every node nodeset to its settled voltage
    (`nodes`, from settle_deck): the power drawn from every source (nW) and the output
    voltage. A transient would still be settling floating stack nodes; the kit's leakage
    is the DC value."""
    vdd = sim.CORNERS[corner][2]
    L = _static_sources(head(dut, corner), vdd, clock, d)
    ns = [f"v({n})={v:.6g}" for n, v in sorted(nodes.items()) if n not in ("0", "gnd")]
    for k in range(0, len(ns), 8):
        L.append(".nodeset " + " ".join(ns[k:k + 8]))
    L += [".control", "set noaskquit", "op",
          f"let {tag}_p = -({vdd:g} * i(vdd) + {d * vdd:g} * i(vd) + {clock * vdd:g} * i(vclk)) * 1e9",
          f"let {tag}_vq = v(nq)", f"print {tag}_p", f"print {tag}_vq", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", [f"{tag}_p", f"{tag}_vq"]
