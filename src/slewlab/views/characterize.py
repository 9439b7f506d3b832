"""NLDM characterization of row cells with ngspice on their Magic R+C extraction.

One ngspice process per (cell, corner): a control-only deck (no analysis card, so
``ngspice -b`` runs the ``.control`` block once -- TOOLCHAIN.md) that loads the model
library once, then for every grid point ``alter``s the input PWL sources and the load
capacitor and runs one transient (input rise, then fall; the time step fine near each
input edge only, held there by the corners of a step-mark source: _step_marks), and
finally one ``op`` per input state for leakage. Processes run in parallel; each is
deterministic, so the numbers do not depend on the number of jobs.

Conventions (the kit's): delays 50 % -> 50 %; transitions and the input-slew axis
20 % -> 80 % (slew_derate 1.0), so an input ramp lasts slew / 0.6; the load axis is the
total output capacitance; internal energy of a rising output is the VPWR energy minus
C_load * VDD^2 (what the load takes from the supply), of a falling output the VPWR
energy; in-state leakage is subtracted from both. Units: ns, pF, pJ, nW.
"""

from __future__ import annotations

import functools
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners as _corners, paths
from ..verify import cell as vcell, magic, model, models
from ..verify.model import SimError, _one_line
from ..verify.sim import CORNERS as SIM_CORNERS, _sanitize
from . import sequential

# Liberty corner name -> sim corner key (model section, temperature, VDD: SIM_CORNERS)
CORNERS: dict[str, str] = {c.name: c.key for c in _corners.CORNERS}

N_GRID = 7
SLEW_MIN_NS, SLEW_MAX_NS = 0.01, 1.5        # 20-80 % input transition axis
LOAD_MIN_PF, LOAD_MAX_PF = 0.0005, 0.17     # for a 1x drive; scaled by the drive
CAP_POINT = (3, 3)                          # grid point whose input charge gives pin capacitance
T_START_NS = 0.05                           # first input edge starts here
SETTLE = 0.02                               # output within 2 % of the rail at the end of a half period
NGSPICE_TIMEOUT = 1800.0
GROUND_FLOATING = True                      # tests switch it off to see the check fire
TMAX_SCALE = 1.0                            # largest time step, relative to the edge (tests vary it)


def _geom(lo: float, hi: float, n: int = N_GRID) -> list[float]:
    return [float(f"{lo * (hi / lo) ** (k / (n - 1)):.4g}") for k in range(n)]


def drive(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def slew_axis(name: str) -> list[float]:
    return _geom(SLEW_MIN_NS, SLEW_MAX_NS)


def load_axis(name: str) -> list[float]:
    d = drive(name)
    return _geom(LOAD_MIN_PF * d, LOAD_MAX_PF * d)


# --------------------------------------------------------------------------- cell logic


@dataclass
class Arc:
    pin: str                 # related (switching) input
    others: dict[str, int]   # the other inputs, held at these values
    positive: bool           # output follows the input (positive_unate)


@dataclass
class CellInfo:
    name: str
    inputs: list[str]
    outputs: list[str]
    table: dict[tuple[int, ...], tuple[int, ...]]
    arcs: list[Arc]          # one per input (single output cells)
    netlist: Path | None = None
    # the cell whose hand schematic gives the settle window: a kit cell has none here and
    # borrows ours of the same function (views/compare.py)
    schematic_of: str | None = None

    @property
    def schematic_name(self) -> str:
        return self.schematic_of or self.name


def cell_info(name: str) -> CellInfo:
    ins, outs = vcell.io(name)
    if len(outs) != 1:
        raise SimError(f"{name}: characterization supports one output, not {outs}")
    table = model.truth_table(vcell.verilog(name), name, ins, outs) if ins else {(): model_const(name, outs)}
    arcs = []
    for i, pin in enumerate(ins):
        for vec in sorted(table):
            if vec[i] != 0:
                continue
            hi = vec[:i] + (1,) + vec[i + 1:]
            if table[vec][0] != table[hi][0]:
                arcs.append(Arc(pin, {p: vec[k] for k, p in enumerate(ins) if k != i},
                                positive=table[hi][0] == 1))
                break  # first sensitizing vector (nand2/nor2/inv/buf have one)
        else:
            raise SimError(f"{name}: input {pin} never changes the output")
    return CellInfo(name, ins, outs, table, arcs)


def model_const(name: str, outs: list[str]) -> tuple[int, ...]:
    """Output of a cell without inputs (tie cell), from its Verilog model."""
    text = model._strip_comments(vcell.verilog(name).read_text())
    m = re.search(r"assign\s+" + re.escape(outs[0]) + r"\s*=\s*1'b([01])\s*;", text)
    if not m:
        raise SimError(f"{name}: no constant assign for {outs[0]} in the Verilog model")
    return (int(m.group(1)),)


# --------------------------------------------------------------------------- decks


@dataclass
class Point:
    """One transient: input ``pin`` rises then falls at ``slew_ns``, output loaded by ``load_pf``.

    With ``fo4_of`` = k the load is instead 4x the input capacitance measured at point k
    of the same deck (computed inside ngspice); ``load_pf`` is then only the estimate that
    sizes the time window, and the load used is returned in PointResult.load_pf."""
    pin: str
    slew_ns: float
    load_pf: float
    key: str
    fo4_of: int | None = None


@dataclass
class PointResult:
    delay: dict[str, float]       # output 'rise'/'fall' -> ns
    trans: dict[str, float]       # ns
    energy: dict[str, float]      # internal, pJ
    cap: dict[str, float]         # input 'rise'/'fall' charge / VDD, pF
    leak_end: dict[str, float] = field(default_factory=dict)
    load_pf: float = 0.0


def _n(x: float) -> str:
    return f"{x:.6g}"


STAGE_PAIR_NS = 0.5     # settle time for every two stages of a cell's deepest input-output path


@functools.lru_cache(maxsize=None)
def stage_depth(name: str) -> int:
    """Stages on the cell's deepest input-to-output path in its hand schematic: a stage
    is the channel-connected group that drives a net; each gate it sees is one stage
    back (a voter with its chain: 5, a buffer 2, an inverter 1)."""
    from ..generator import netlist as gnet
    sub = gnet.parse(vcell.schematic(name), name)
    power = set(gnet.POWER)
    drives: dict[str, set[str]] = {}      # net -> gate nets of its channel-connected group
    groups: list[set[str]] = []           # channel-connected nets (drain/source, not power)
    for dv in sub.devices:
        ends = {dv.d, dv.s} - power
        hit = [g for g in groups if g & ends]
        merged = set(ends).union(*hit) if hit else set(ends)
        groups = [g for g in groups if g not in hit] + [merged]
    for g in groups:
        gates = {dv.g for dv in sub.devices if {dv.d, dv.s} & g} - power
        for n in g:
            drives[n] = gates
    memo: dict[str, int] = {}

    def depth(net: str, seen: frozenset) -> int:
        if net not in drives or net in seen:
            return 0
        if net not in memo:
            memo[net] = 1 + max((depth(g, seen | {net}) for g in drives[net]), default=0)
        return memo[net]
    outs = [p for p in sub.signal_ports if p in drives]
    return max((depth(o, frozenset()) for o in outs), default=1) or 1


def _half_period_ns(info: CellInfo, slew_ns: float, load_pf: float) -> float:
    """Generous time for one edge to settle (checked after each run): the ramp, 0.5 ns
    for every two stages (one for inverters and two-stage cells alike) and the load."""
    ramp = slew_ns / 0.6
    base = STAGE_PAIR_NS * max(1, -(-stage_depth(info.schematic_name) // 2))
    return ramp + base + 60.0 * load_pf / drive(info.name)


def _tmax_ns(name: str, pt: Point) -> float:
    """Largest time step of a point's transient: a tenth of the output edge the load
    gives, at most 20 ps. Near each input edge the step marks (_step_marks) hold it
    finer."""
    return TMAX_SCALE * min(0.02, max(0.001, (0.01 + 10 * pt.load_pf / drive(name)) / 10))


MARK_GAP = 5            # step marks inside a ramp: this many fine steps apart
MARK_GROWTH = 1.5       # after the ramp, each gap between marks this much longer than the last


def _step_marks(slew_ns: float, half: float, tmax: float) -> list[float]:
    """Times (ns) of the step marks of a point: ngspice lands a time point on every
    corner of a PWL source and takes the next step at most a tenth of the gap to the
    corner after it, so marks hold the step near the fine one (a twentieth of the input
    ramp, at least 1 ps) through each ramp and let it grow by MARK_GROWTH a mark after
    it, up to tmax. One largest step for the whole window stepped a 10 ns settle at
    1 ps (the three Liberty files: 1733 CPU s, with marks 812); the numbers move by
    about the step's own error (docs/voter_liberty_profile.md, last section)."""
    ramp = slew_ns / 0.6
    fine = max(ramp / 20, 0.001)
    if fine >= tmax:
        return []
    marks = []
    n = max(1, round(ramp / (MARK_GAP * fine)))
    for edge in (T_START_NS, T_START_NS + half):
        marks += [edge + ramp * j / n for j in range(n + 1)]
        gap, t = ramp / n, edge + ramp
        while t + gap < edge + half and gap / 10 < tmax:
            t += gap
            marks.append(t)
            gap *= MARK_GROWTH
    return sorted({round(t, 7) for t in marks})


def _pwl_marks(marks: list[float], stop: float) -> str:
    """The step-mark source's PWL: a corner at each mark (alternating 0 and 1 mV on a
    node of its own: nothing is connected to it)."""
    pts = [(0.0, 0.0)] + [(t, 1e-3 * (k % 2)) for k, t in enumerate(marks)] + [(stop, 0.0)]
    return " ".join(f"{_n(t * 1e-9)} {_n(v)}" for t, v in pts)


def _pwl_edges(vdd: float, ramp: float, half: float, ends: float) -> str:
    t0 = T_START_NS
    pts = [(0, 0), (t0, 0), (t0 + ramp, vdd), (t0 + half, vdd), (t0 + half + ramp, 0), (ends, 0)]
    return " ".join(f"{_n(t * 1e-9)} {_n(v)}" for t, v in pts)


def _pwl_const(v: float, ends: float) -> str:
    return f"0 {_n(v)} {_n(ends * 1e-9)} {_n(v)}"


def build_deck(info: CellInfo, corner: str, header: list[str], points: list[Point],
               leakage: bool, netlist_text: str) -> tuple[str, dict]:
    """Control-only deck text and the expected result names per point/state
    (`netlist_text`: the cell's netlist, which decides the model lines)."""
    section, temp, vdd = SIM_CORNERS[CORNERS[corner]]
    node = {}
    for p in header:
        u = p.upper()
        node[p] = "vdd" if u in ("VPWR", "VPB") else "0" if u in ("VGND", "VNB") else f"n_{p.lower()}"
    for p in info.inputs + info.outputs:
        if p not in node:
            raise SimError(f"{info.name}: pin {p} not a port of the extracted subckt ({header})")
    out = node[info.outputs[0]]
    L = [f"* slewlab characterize {info.name} {corner}",
         *models.card(section, netlist_text),
         ".include dut.spice",
         f".temp {temp}",
         ".option noinit",
         f"Vdd vdd 0 {vdd}"]
    for p in info.inputs:
        L.append(f"V_{p} {node[p]} 0 PWL(0 0 1n 0)")
    L.append(f"Xdut {' '.join(node[h] for h in header)} {info.name}")
    L.append(f"Cload {out} 0 1f")
    L.append("Vmarks n_marks 0 PWL(0 0 1n 0)")      # step marks (_step_marks)
    L += [".control", "set noaskquit"]
    # keep only the vectors the measures read (the same solution; not every node of the
    # R+C network at every time point: the voter's runs take a fifth less CPU)
    L.append("save " + " ".join([f"v({node[p]})" for p in info.inputs + info.outputs]
                                + ["vdd#branch"] + [f"v_{p.lower()}#branch" for p in info.inputs]))
    expect: dict = {}
    arcs = {a.pin: a for a in info.arcs}
    refs = {pt.fo4_of for pt in points if pt.fo4_of is not None}
    for k, pt in enumerate(points):
        if pt.fo4_of is not None and not 0 <= pt.fo4_of < k:
            raise SimError(f"point {k}: fo4_of must name an earlier point")
        a = arcs[pt.pin]
        ramp = pt.slew_ns / 0.6
        half = _half_period_ns(info, pt.slew_ns, pt.load_pf)
        stop = T_START_NS + 2 * half
        for p in info.inputs:
            pwl = _pwl_edges(vdd, ramp, half, stop) if p == pt.pin else _pwl_const(a.others[p] * vdd, stop)
            L.append(f"alter @v_{p.lower()}[pwl] = [ {pwl} ]")
        if pt.fo4_of is None:
            L.append(f"alter cload {_n(pt.load_pf * 1e-12)}")
        else:
            L.append(f"alter cload $cfo4_{pt.fo4_of}")
        tmax = _tmax_ns(info.name, pt)
        L.append(f"alter @vmarks[pwl] = [ {_pwl_marks(_step_marks(pt.slew_ns, half, tmax), stop)} ]")
        L.append(f"tran {_n(tmax * 1e-10)} {_n(stop * 1e-9)} 0 {_n(tmax * 1e-9)}")
        inp = node[pt.pin]
        names = []
        for e, (td, in_dir) in enumerate(((T_START_NS, "rise"), (T_START_NS + half, "fall"))):
            o_dir = in_dir if a.positive else ("fall" if in_dir == "rise" else "rise")
            tdn = _n(td * 1e-9)
            end = _n((td + half) * 1e-9 - 1e-12)
            m = f"p{k}e{e}"
            L += [f"meas tran {m}ti when v({inp})={_n(vdd / 2)} {in_dir}=1 td={tdn}",
                  f"meas tran {m}to when v({out})={_n(vdd / 2)} {o_dir}=1 td={tdn}",
                  f"meas tran {m}t2 when v({out})={_n(0.2 * vdd)} {o_dir}=1 td={tdn}",
                  f"meas tran {m}t8 when v({out})={_n(0.8 * vdd)} {o_dir}=1 td={tdn}",
                  f"meas tran {m}q integ i(vdd) from={tdn} to={end}",
                  f"meas tran {m}qi integ i(v_{pt.pin.lower()}) from={tdn} to={end}",
                  f"meas tran {m}il find i(vdd) at={end}",
                  f"meas tran {m}ve find v({out}) at={end}"]
            names += [f"{m}{s}" for s in ("ti", "to", "t2", "t8", "q", "qi", "il", "ve")]
        if k in refs:  # 4x the mean of the rise and fall input charge / VDD
            L.append(f"let cfo4 = 4*(abs(p{k}e0qi)+abs(p{k}e1qi))/2/{_n(vdd)}")
            L.append(f"set cfo4_{k} = \"$&cfo4\"")
        L.append(f"let p{k}cl = @cload[capacitance]")
        L.append(f"print p{k}cl")
        names.append(f"p{k}cl")
        expect[pt.key] = names
        L.append("destroy all")
    if leakage:
        states = sorted(info.table)
        for s, vec in enumerate(states):
            for i, p in enumerate(info.inputs):
                L.append(f"alter @v_{p.lower()}[pwl] = [ {_pwl_const(vec[i] * vdd, 1.0)} ]")
            L.append("op")
            # power from every source: VDD and the inputs held high (gate leakage)
            terms = [f"{_n(vdd)}*i(vdd)"] + [f"{_n(vec[i] * vdd)}*i(v_{p.lower()})"
                                             for i, p in enumerate(info.inputs) if vec[i]]
            L.append(f"let leak{s} = -({' + '.join(terms)})")
            L.append(f"print leak{s}")
            L.append("destroy all")
        expect["leakage"] = [f"leak{s}" for s in range(len(states))]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", expect


_VAL = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*(?:$|\S+=)", re.I)


FLOAT_R = "1e15"   # DC path for floating extracted nodes: tau = 1e15 * 0.1 fF = 100 s


def ground_floating(text: str, cell: str) -> str:
    """``text`` with a FLOAT_R resistor to ground on every floating node of ``cell``."""
    nodes = models.floating_nodes(text, cell)
    if not nodes:
        return text
    lines = text.splitlines()
    out, inside = [], False
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1] == cell
        if w and w[0].lower() == ".ends" and inside:
            out += [f"Rslewlab_float{k} {n} 0 {FLOAT_R}" for k, n in enumerate(nodes)]
            inside = False
        out.append(ln)
    return "\n".join(out) + "\n"


def run_deck(workdir: Path, text: str, netlist_text: str, wanted: set[str]) -> dict[str, float]:
    workdir.mkdir(parents=True, exist_ok=True)
    models.write_spiceinit(workdir)
    (workdir / "dut.spice").write_text(netlist_text)
    (workdir / "deck.sp").write_text(text)
    r = models.run(workdir, "deck.sp", NGSPICE_TIMEOUT)
    out = r.stdout + "\n" + r.stderr
    (workdir / "ngspice.log").write_text(out)
    errors = [ln.strip() for ln in out.splitlines()
              if re.match(r"^\s*(error|fatal)", ln, re.I) or "singular matrix" in ln.lower()]
    if r.returncode != 0 or errors:
        raise SimError(_one_line(f"ngspice failed (rc={r.returncode}) on {workdir}/deck.sp: "
                                 f"{errors[0] if errors else out.strip().splitlines()[-1:]}"))
    vals: dict[str, float] = {}
    for ln in out.splitlines():
        m = _VAL.match(ln)
        if m and m.group(1).lower() in wanted:
            vals[m.group(1).lower()] = float(m.group(2))
    missing = sorted(wanted - vals.keys())
    if missing:
        raise SimError(_one_line(f"ngspice printed no value for {missing[0]} ({len(missing)} missing) "
                                 f"in {workdir}/deck.sp"))
    return vals


def simulate(info: CellInfo, corner: str, points: list[Point], workdir: Path,
             leakage: bool = True) -> tuple[dict[str, PointResult], list[float]]:
    """Run ``points`` (and the leakage states) in one ngspice process."""
    if info.netlist is None:
        raise SimError(f"{info.name}: no extracted netlist")
    _, _, vdd = SIM_CORNERS[CORNERS[corner]]
    text, header = _sanitize(info.netlist, info.name)
    if GROUND_FLOATING:
        text = ground_floating(text, info.name)
    deck, expect = build_deck(info, corner, header, points, leakage, text)
    wanted = {n for names in expect.values() for n in names}
    vals = run_deck(workdir, deck, text, wanted)
    arcs = {a.pin: a for a in info.arcs}
    res = {}
    for k, pt in enumerate(points):
        a = arcs[pt.pin]
        r = PointResult({}, {}, {}, {}, load_pf=vals[f"p{k}cl"] * 1e12)
        for e, in_dir in enumerate(("rise", "fall")):
            m = f"p{k}e{e}"
            v = {s: vals[f"{m}{s}"] for s in ("ti", "to", "t2", "t8", "q", "qi", "il", "ve")}
            o_dir = in_dir if a.positive else ("fall" if in_dir == "rise" else "rise")
            target = vdd if o_dir == "rise" else 0.0
            if abs(v["ve"] - target) > SETTLE * vdd:
                raise SimError(f"{info.name} {corner} {pt.key}: output at {v['ve']:.3f} V at the end "
                               f"of the {in_dir} half period (not settled; see {workdir})")
            half = _half_period_ns(info, pt.slew_ns, pt.load_pf) * 1e-9
            r.delay[o_dir] = (v["to"] - v["ti"]) * 1e9
            r.trans[o_dir] = abs(v["t8"] - v["t2"]) * 1e9
            # energy from VPWR over the window, minus in-state leakage, in pJ
            e_sup = -vdd * v["q"] + vdd * v["il"] * half
            if o_dir == "rise":
                e_sup -= r.load_pf * 1e-12 * vdd * vdd
            r.energy[o_dir] = e_sup * 1e12
            r.cap[in_dir] = abs(v["qi"]) / vdd * 1e12
            r.leak_end[o_dir] = -v["il"] * vdd
        res[pt.key] = r
    leaks = [vals[n] for n in expect.get("leakage", [])]
    return res, leaks


# --------------------------------------------------------------------------- library


@dataclass
class ArcTables:
    pin: str
    positive: bool
    others: dict[str, int]
    slews: list[float]
    loads: list[float]
    cell_rise: list[list[float]]
    cell_fall: list[list[float]]
    rise_transition: list[list[float]]
    fall_transition: list[list[float]]
    rise_power: list[list[float]]
    fall_power: list[list[float]]
    rise_cap: float
    fall_cap: float


@dataclass
class CellChar:
    name: str
    corner: str
    inputs: list[str]
    outputs: list[str]
    table: dict
    arcs: list[ArcTables]
    leakage_nw: dict[tuple[int, ...], float]   # input state -> nW
    seconds: float = 0.0


def arc_points(info: CellInfo, a: Arc) -> list[Point]:
    sl, ld = slew_axis(info.name), load_axis(info.name)
    return [Point(a.pin, s, c, f"{a.pin}_{i}_{j}") for i, s in enumerate(sl) for j, c in enumerate(ld)]


def grid_points(info: CellInfo) -> list[Point]:
    return [pt for a in info.arcs for pt in arc_points(info, a)]


@dataclass
class DeckRun:
    """One ngspice process of a (cell, corner): the grid of one arc; the last arc's run
    also holds the leakage states (after the same transients as when one deck held the
    whole grid), a cell without arcs (tie) only them."""
    name: str
    corner: str
    label: str
    points: list[Point]
    leakage: bool


def cell_runs(info: CellInfo, corner: str) -> list[DeckRun]:
    if not info.arcs:
        return [DeckRun(info.name, corner, "leakage", [], True)]
    return [DeckRun(info.name, corner, a.pin, arc_points(info, a), k == len(info.arcs) - 1)
            for k, a in enumerate(info.arcs)]


def run_cost(info: CellInfo, run: DeckRun) -> float:
    """Relative CPU time of a run, to start the longest first: time steps (window over
    largest step) times the extracted circuit's elements (the leakage op: a few steps)."""
    text = info.netlist.read_text() if info.netlist else ""
    elements = sum(1 for ln in text.splitlines() if ln[:1].upper() in "RCXM")
    def point_steps(pt):   # the largest step over the window, about four steps a mark
        half = _half_period_ns(info, pt.slew_ns, pt.load_pf)
        tmax = _tmax_ns(info.name, pt)
        return 2 * half / tmax + 4 * len(_step_marks(pt.slew_ns, half, tmax))
    steps = sum(point_steps(pt) for pt in run.points)
    return (steps + 10 * run.leakage) * max(1, elements)


def tables(info: CellInfo, corner: str, res: dict[str, PointResult], leaks: list[float],
           seconds: float = 0.0) -> CellChar:
    """The cell's tables from the results of all its runs."""
    sl, ld = slew_axis(info.name), load_axis(info.name)
    arcs = []
    for a in info.arcs:
        def tab(kind, d):
            return [[getattr(res[f"{a.pin}_{i}_{j}"], kind)[d] for j in range(len(ld))]
                    for i in range(len(sl))]
        cp = res[f"{a.pin}_{CAP_POINT[0]}_{CAP_POINT[1]}"]
        arcs.append(ArcTables(a.pin, a.positive, a.others, sl, ld,
                              tab("delay", "rise"), tab("delay", "fall"),
                              tab("trans", "rise"), tab("trans", "fall"),
                              tab("energy", "rise"), tab("energy", "fall"),
                              cp.cap["rise"], cp.cap["fall"]))
    states = sorted(info.table)
    leak = {s: v * 1e9 for s, v in zip(states, leaks)}
    return CellChar(info.name, corner, info.inputs, info.outputs, info.table, arcs, leak, seconds)


def simulate_run(info: CellInfo, run: DeckRun,
                 workdir: Path) -> tuple[dict[str, PointResult], list[float], float]:
    t0 = time.perf_counter()
    res, leaks = simulate(info, run.corner, run.points,
                          workdir / f"{info.name}__{run.corner}__{run.label}", leakage=run.leakage)
    return res, leaks, time.perf_counter() - t0


def characterize_cell(info: CellInfo, corner: str, workdir: Path) -> CellChar:
    """One (cell, corner), its runs one after the other."""
    res: dict[str, PointResult] = {}
    leaks: list[float] = []
    seconds = 0.0
    for run in cell_runs(info, corner):
        r, lk, t = simulate_run(info, run, workdir)
        res |= r
        leaks += lk
        seconds += t
    return tables(info, corner, res, leaks, seconds)


def logic_cells() -> list[str]:
    """Logic cells to characterise (paths.LIBERTY_PENDING: built, not yet characterised)."""
    return [n for n in paths.liberty_cells() if paths.kind(n) == "logic"]


def combinational_cells() -> list[str]:
    """Logic cells this characteriser handles (sequential ones: views/sequential.py)."""
    return sequential.split(logic_cells())[0]


def extract_all(names: list[str], workdir: Path, jobs: int, build: Path = paths.BUILD) -> dict[str, CellInfo]:
    def one(n):
        info = cell_info(n)
        info.netlist = magic.extract(vcell.gds(n, build), n, workdir / "extract", "rc")
        return info
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return dict(zip(names, ex.map(one, names)))


def characterize(names: list[str] | None = None, corners: list[str] | None = None,
                 jobs: int = os.cpu_count() or 2, workdir: Path | None = None,
                 build: Path = paths.BUILD, log=print) -> dict[str, dict[str, CellChar]]:
    """{corner: {cell: CellChar}} for the logic cells; one ngspice process per (cell,
    corner, arc), the costliest started first so that the last ones to finish are short."""
    names = names or combinational_cells()
    corners = corners or list(CORNERS)
    workdir = Path(workdir or build / "liberty")
    infos = extract_all(names, workdir, jobs, build)
    runs = [r for n in names for c in corners for r in cell_runs(infos[n], c)]
    runs.sort(key=lambda r: (-run_cost(infos[r.name], r), r.name, r.corner, r.label))
    got: dict[tuple[str, str], list] = {}
    out: dict[str, dict[str, CellChar]] = {c: {} for c in corners}
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = {ex.submit(simulate_run, infos[r.name], r, workdir / "sim"): r for r in runs}
        for f in as_completed(futs):
            r = futs[f]
            got.setdefault((r.name, r.corner), []).append((r, f.result()))
            done = got[(r.name, r.corner)]
            if len(done) < len(cell_runs(infos[r.name], r.corner)):
                continue
            res, leaks, seconds = {}, [], 0.0
            for _, (rs, lk, t) in sorted(done, key=lambda d: d[0].leakage):   # leakage last
                res |= rs
                leaks += lk
                seconds += t
            out[r.corner][r.name] = tables(infos[r.name], r.corner, res, leaks, seconds)
            if log:
                log(f"[{sum(map(len, out.values()))}/{len(names) * len(corners)}] {r.name} {r.corner}: "
                    f"{seconds:.1f} s in {len(done)} ngspice runs")
    return {c: {n: out[c][n] for n in sorted(out[c])} for c in corners}


def ngspice_processes(names: list[str] | None = None, corners: list[str] | None = None) -> int:
    runs = sum(max(1, len(cell_info(n).arcs)) for n in names or combinational_cells())
    return runs * len(corners or CORNERS)
