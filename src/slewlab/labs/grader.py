"""`slewlab grade LAB LAYOUT`: a trainee's cell through the lab's three checks.

1. drc   Magic drc(full), the cell placed between two of the library's tap cells.
2. lvs   netgen, devices-only extraction against the target's reference schematic.
3. delay ngspice on the R+C extraction at the lab's corner: the trainee's cell and the
         reference cell in the same deck (same bench, same run), each input measured.
"""
from __future__ import annotations

import json
import math
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import paths
from ..generator import arrange
from ..verify import cell as libcell
from ..verify import lvs as lvs_mod
from ..verify import magic
from ..verify.model import SimError
from ..verify.tools import ToolError
from . import bench as B
from . import config
from .layout import InputError, Layout, check_pins, extract, resolve

SHOW_BOXES = 5   # error locations printed per rule (all of them go to the JSON)


@dataclass
class Check:
    name: str
    passed: bool
    summary: str
    details: list[str] = field(default_factory=list)
    data: dict = field(default_factory=dict)


@dataclass
class Grade:
    lab: str
    target: str
    reference: str
    layout: str
    cell: str
    checks: list[Check]
    seconds: float = 0.0
    workdir: str = ""

    @property
    def passed(self) -> bool:
        return all(c.passed for c in self.checks)

    def to_json(self) -> dict:
        d = asdict(self)
        d["passed"] = self.passed
        d["total"] = f"{sum(c.passed for c in self.checks)}/{len(self.checks)}"
        return d

    def text(self) -> str:
        L = [f"{self.lab}: {self.layout} cell {self.cell} "
             f"(target {self.target}, reference {self.reference})"]
        for c in self.checks:
            L.append(f"[{'PASS' if c.passed else 'FAIL'}] {c.name:6s} {c.summary}")
            L += [f"         {d}" for d in c.details]
        n = sum(c.passed for c in self.checks)
        L.append(f"total: {n} of {len(self.checks)} checks passed -> "
                 f"{'PASS' if self.passed else 'FAIL'} ({self.seconds:.1f} s)")
        return "\n".join(L)


def _ref_gds(name: str) -> Path:
    try:
        return libcell.gds(name)
    except FileNotFoundError as e:
        raise InputError("setup", f"reference {e}") from None


# ---------------------------------------------------------------------- checks


def check_drc(lay: Layout, wd: Path) -> Check:
    try:
        g, top, dx = arrange.between_taps_gds(lay.gds, lay.top, wd / "taps" / "cell_taps.gds")
    except FileNotFoundError as e:
        raise InputError("setup", str(e)) from None
    except ValueError as e:
        return Check("drc", False, f"cannot place the cell between taps: {e}")
    errors = magic.drc(g, top, wd / "drc")
    n = sum(len(b) for b in errors.values())
    where = "Magic drc(full), cell between two slewlab_tap cells"
    details, data = [], {}
    for rule, boxes in sorted(errors.items()):
        # cell coordinates: the left tap is dx um wide
        local = [tuple(round(v - (dx if i % 2 == 0 else 0), 3) for i, v in enumerate(b)) for b in boxes]
        data[rule] = local
        shown = "; ".join(f"({b[0]:.3f},{b[1]:.3f})-({b[2]:.3f},{b[3]:.3f})" for b in local[:SHOW_BOXES])
        more = f" and {len(local) - SHOW_BOXES} more" if len(local) > SHOW_BOXES else ""
        details.append(f"{len(boxes)} x {rule}: {shown}{more}")
    summary = f"{where}: {n} error{'s' if n != 1 else ''}" + (" (locations in um, cell frame)" if n else "")
    return Check("drc", n == 0, summary, details, {"errors": data, "count": n})


def check_lvs(spice: Path, lay: Layout, tgt: config.Target, wd: Path) -> Check:
    ref = libcell.schematic(tgt.reference)
    r = lvs_mod.lvs(spice, lay.top, ref, tgt.reference, wd / "lvs")
    what = f"netgen: extraction vs the {tgt.reference} schematic"
    if r.passed:
        return Check("lvs", True, f"{what}: circuits match uniquely, no property errors",
                     data={"report": str(r.report)})
    return Check("lvs", False, f"{what}: {'; '.join(r.reasons)}", [f"report: {r.report}"],
                 {"reasons": r.reasons, "report": str(r.report)})


def _ps(x: float) -> str:
    return "n/a" if math.isnan(x) else f"{x * 1e12:.1f} ps"


def bench_deck(lab: config.Lab, tgt: config.Target, dut: tuple[Path, str] | None, wd: Path,
               corner: str, pins: list[str]) -> tuple[B.Deck, dict]:
    """The grading deck of some inputs: the reference inverter's chains (tau), the
    reference's and the trainee's chains (g, p) and fixed-load benches, one ngspice run."""
    bn = lab.bench
    inv_name = bn["inverter"]
    deck = B.Deck(corner, slew_ps=float(bn["slew_ps"]), width_ns=float(bn["width_ns"]),
                  tmax_ps=float(bn["tmax_ps"]))
    inv_txt, inv_hdr, inv_sub = B.netlist_text(
        magic.extract(_ref_gds(inv_name), inv_name, wd / "ref", "rc"), inv_name, "lib_")
    deck.add_cell(inv_txt)
    inv = B.Gate(inv_sub, inv_hdr, ["A"], "Y")
    if tgt.reference == inv_name:
        ref = B.Gate(inv_sub, inv_hdr, tgt.inputs, tgt.output, tgt.noncontrolling)
    else:
        t, h, s = B.netlist_text(magic.extract(_ref_gds(tgt.reference), tgt.reference, wd / "ref", "rc"),
                                 tgt.reference, "ref_")
        deck.add_cell(t)
        ref = B.Gate(s, h, tgt.inputs, tgt.output, tgt.noncontrolling)
    gates = {"ref": ref}
    if dut is not None:
        t, h, s = B.netlist_text(dut[0], dut[1], "dut_")
        deck.add_cell(t)
        gates["dut"] = B.Gate(s, h, tgt.inputs, tgt.output, tgt.noncontrolling)
    fanouts = [int(x) for x in bn["grade_fanouts"]]
    stages, measured = int(bn["stages"]), int(bn["measured_stage"])
    for h in fanouts:
        deck.chain(f"inv_h{h}", inv, "A", h, stages, measured)
    for key, g in gates.items():
        for pin in pins:
            if not (key == "ref" and g is ref and ref.subckt == inv_sub):
                for h in fanouts:
                    deck.chain(f"{key}_{pin}_h{h}".lower(), g, pin, h, stages, measured, optional=key == "dut")
            deck.fixed(f"fx_{key}_{pin}".lower(), inv, g, pin, int(bn["load_fanout"]), optional=key == "dut")
    return deck, {"fanouts": fanouts, "gates": gates}


def _chain_key(key: str, pin: str, ref_is_inv: bool) -> str:
    return "inv" if key == "ref" and ref_is_inv else f"{key}_{pin}".lower()


def check_delay(lab: config.Lab, tgt: config.Target, lay: Layout, spice: Path, wd: Path) -> Check:
    gr, bn = lab.grade, lab.bench
    corner = gr["corner"]
    tol, tol_in = float(gr["delay_tolerance"]), float(gr["input_load_tolerance"])
    g_tol = gr.get("g_tolerance")
    # one deck per input (each holds the trainee's and the reference's benches and the
    # inverter chains for tau), run in parallel
    decks = [bench_deck(lab, tgt, (spice, lay.top), wd / "sim" / pin, corner, [pin])[0]
             for pin in tgt.inputs]
    fanouts = [int(x) for x in bn["grade_fanouts"]]
    vals: dict[str, float] = {}
    with ThreadPoolExecutor(len(decks)) as ex:
        futs = [ex.submit(d.run, wd / "sim") for d in decks]
        for f in futs:
            try:
                vals.update(f.result())
            except SimError as e:
                return Check("delay", False, f"ngspice could not run the bench on {lay.top}: {e}")
    ref_is_inv = tgt.reference == bn["inverter"]
    tau = B.chain_fit(vals, "inv", fanouts).slope
    details, data, ok = [], {"corner": corner, "tau_ps": tau * 1e12, "inputs": {}}, True
    load = int(bn["load_fanout"])
    for pin in tgt.inputs:
        d = {}
        for key in ("dut", "ref"):
            r, f, a = B.edge_delays(vals, f"fx_{key}_{pin}_dut".lower())
            _, _, drv = B.edge_delays(vals, f"fx_{key}_{pin}_drv".lower())
            d[key] = {"delay_ps": a * 1e12, "rise_ps": r * 1e12, "fall_ps": f * 1e12,
                      "driver_ps": drv * 1e12}
            try:
                line = B.chain_fit(vals, _chain_key(key, pin, ref_is_inv), fanouts)
                d[key].update(g=line.slope / tau, p=line.intercept / tau, fit_rms_ps=line.rms * 1e12)
            except SimError:
                d[key].update(g=math.nan, p=math.nan, fit_rms_ps=math.nan)
        dut, ref = d["dut"], d["ref"]
        lim = ref["delay_ps"] * (1 + tol)
        slow = not (dut["delay_ps"] <= lim)          # nan (no switching) fails too
        lim_in = ref["driver_ps"] * (1 + tol_in)
        heavy = not (dut["driver_ps"] <= lim_in)
        bad_g = False
        if g_tol is not None:
            bad_g = not (abs(dut["g"] / ref["g"] - 1) <= float(g_tol))
        ok = ok and not (slow or heavy or bad_g)
        if math.isnan(dut["delay_ps"]):
            details.append(f"input {pin}: output {tgt.output} does not switch (no 50 % crossing)")
        else:
            details.append(
                f"input {pin}: delay into {load} x {bn['inverter']} {dut['delay_ps']:.1f} ps "
                f"(rise {dut['rise_ps']:.1f}, fall {dut['fall_ps']:.1f}); reference {ref['delay_ps']:.1f} ps, "
                f"limit {lim:.1f} ps" + (" -> TOO SLOW" if slow else ""))
            details.append(
                f"input {pin}: input load, driver delay {dut['driver_ps']:.1f} ps; reference "
                f"{ref['driver_ps']:.1f} ps, limit {lim_in:.1f} ps" + (" -> INPUT TOO HEAVY" if heavy else ""))
            gline = (f"input {pin}: logical effort g = {dut['g']:.3f}, parasitic p = {dut['p']:.2f} "
                     f"(reference g = {ref['g']:.3f}, p = {ref['p']:.2f}; tau = {tau * 1e12:.1f} ps)")
            if g_tol is not None:
                gline += (f", limit +-{float(g_tol) * 100:.0f} % of the reference's g"
                          + (" -> G OFF" if bad_g else ""))
            details.append(gline)
        d.update(too_slow=slow, input_too_heavy=heavy, g_off=bad_g, delay_limit_ps=lim, driver_limit_ps=lim_in)
        data["inputs"][pin] = d
    worst = max(data["inputs"].values(), key=lambda x: (math.isnan(x["dut"]["delay_ps"]),
                                                         x["dut"]["delay_ps"] / x["ref"]["delay_ps"]))
    ratio = worst["dut"]["delay_ps"] / worst["ref"]["delay_ps"]
    summary = (f"ngspice {corner}, R+C extraction, {load} x {bn['inverter']} load: worst delay "
               f"{'n/a' if math.isnan(ratio) else f'{ratio:.3f}'} x reference (tolerance +{tol * 100:.0f} %)")
    problems = [f"{what} ({', '.join(p for p, x in data['inputs'].items() if x[flag])})"
                for flag, what in (("too_slow", "too slow"), ("input_too_heavy", "input too heavy"),
                                   ("g_off", "g off"))
                if any(x[flag] for x in data["inputs"].values())]
    if problems:
        summary += ": " + "; ".join(problems)
    return Check("delay", ok, summary, details, data)


# ---------------------------------------------------------------------- grade


def sim_checks(lab: config.Lab):
    """The lab's checks on the R+C extraction: delay (labs 1, 2) or, for [grade] kind =
    "sequential", those of labs/seq_checks.py. Called as f(lab, tgt, lay, spice, wd) -> list."""
    if lab.grade.get("kind") == "sequential":
        from . import seq_checks
        return seq_checks.run
    return lambda *a: [check_delay(*a)]


def grade(lab_name: str, layout: Path, cell: str | None = None, target: str | None = None,
          workdir: Path | None = None) -> Grade:
    """Grade one layout. Raises config.LabError (bad lab/target) or InputError (bad input)."""
    t0 = time.perf_counter()
    lab = config.load(lab_name)
    if workdir is None:
        root = paths.BUILD / "grade"
        root.mkdir(parents=True, exist_ok=True)
        workdir = Path(tempfile.mkdtemp(prefix=f"{lab_name}_", dir=root))
    wd = Path(workdir)
    try:
        lay = resolve(Path(layout), cell, wd)
        tgt = lab.target_for(lay.top, target)
        check_pins(lay, tgt.pins)
        lvs_spice = extract(lay, tgt.pins, wd / "ext", "lvs")
        rc_spice = extract(lay, tgt.pins, wd / "ext", "rc")
        with ThreadPoolExecutor(3) as ex:
            f_drc = ex.submit(check_drc, lay, wd)
            f_lvs = ex.submit(check_lvs, lvs_spice, lay, tgt, wd)
            f_sim = ex.submit(sim_checks(lab), lab, tgt, lay, rc_spice, wd)
            checks = [f_drc.result(), f_lvs.result(), *f_sim.result()]
    except ToolError as e:
        raise InputError("setup", str(e)) from None
    except SimError as e:   # the reference bench itself failed
        raise InputError("setup", f"reference bench: {e}") from None
    return Grade(lab_name, tgt.name, tgt.reference, str(layout), lay.top, checks,
                 time.perf_counter() - t0, str(wd))


def write_json(g: Grade, out: Path) -> None:
    def clean(o):
        if isinstance(o, float) and math.isnan(o):
            return None
        if isinstance(o, dict):
            return {k: clean(v) for k, v in o.items()}
        if isinstance(o, (list, tuple)):
            return [clean(v) for v in o]
        return o
    Path(out).write_text(json.dumps(clean(g.to_json()), indent=1) + "\n")
