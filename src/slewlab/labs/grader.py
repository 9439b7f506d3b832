"""`slewlab grade LAB LAYOUT`: a trainee's cell through the lab's checks.

The layout is copied into a work folder and flattened (a note says so), its placement
boundary read from the layers Magic and the kit use, then:

1. template  the cell against the slewlab_tall template (origin, height, width on the
             site grid, rails, nothing outside the boundary but wells and rails).
2. drc       Magic drc(full) of the cell between taps, next to a copy of itself, next to
             its mirror image and under a flipped row (one Magic run, errors per arrangement).
3. klayout   the kit's KLayout deck (feol, beol, offgrid) on the same arrangements.
4. lvs       netgen, devices-only extraction against the target's reference schematic.
5. delay     ngspice on the R+C extraction at the lab's corner: the trainee's cell and the
             reference cell on the same benches (a small deck each), each input measured.

drc and klayout run only on a cell that fits the template (else their errors mislead);
the work folder is removed after the grade unless asked to keep it.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import gdstk

from .. import paths
from .. import template as T
from ..verify import cell as libcell
from ..verify import magic
from ..verify.model import SimError
from ..verify.tools import ToolError
from . import bench as B
from . import config
from . import abutment, lvs_verdict, template_check
from .layout import InputError, Layout, check_pins, extract, resolve

SIM_JOBS = 4   # ngspice processes at once in a grade (the machine's rule: at most 4 heavy jobs)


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
    workdir: str = ""          # empty when the work folder was removed
    notes: list[str] = field(default_factory=list)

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
        L += [f"note: {n}" for n in self.notes]
        for c in self.checks:
            L.append(f"[{'PASS' if c.passed else 'FAIL'}] {c.name:8s} {c.summary}")
            L += [f"           {d}" for d in c.details]
        n = sum(c.passed for c in self.checks)
        L.append(f"total: {n} of {len(self.checks)} checks passed -> "
                 f"{'PASS' if self.passed else 'FAIL'} ({self.seconds:.1f} s)")
        if self.workdir:
            L.append(f"work folder kept: {self.workdir}")
        return "\n".join(L)


def _ref_gds(name: str) -> Path:
    try:
        return libcell.gds(name)
    except FileNotFoundError as e:
        raise InputError("setup", f"reference {e}") from None


# ---------------------------------------------------------------------- checks


def check_template(lay: Layout) -> Check:
    cell = next(c for c in layout_cells(lay.gds) if c.name == lay.top)
    faults = template_check.faults(cell, lay.boundary, lay.faults)
    w, h = lay.boundary[2] - lay.boundary[0], lay.boundary[3] - lay.boundary[1]
    what = f"row template {T.SITE} (boundary {w:.3f} x {h:.3f} um)"
    if not faults:
        return Check("template", True, f"{what}: origin, height, site grid, rails and overhang as the template wants")
    return Check("template", False, f"{what}: {len(faults)} fault{'s' if len(faults) != 1 else ''}",
                 faults, {"faults": faults})


def layout_cells(gds: Path) -> list[gdstk.Cell]:
    return gdstk.read_gds(str(gds)).cells


def check_drc_both(lay: Layout, wd: Path, template_ok: bool) -> list[Check]:
    """Magic and KLayout over the arrangements, or both not run (template faults)."""
    if not template_ok:
        why = "not run: the cell does not fit the template (see template), so its placement next to taps and copies would mislead"
        return [Check("drc", False, why), Check("klayout", False, why)]
    try:
        res = abutment.check(lay.gds, lay.top, wd / "drc")
    except FileNotFoundError as e:
        raise InputError("setup", str(e)) from None
    except ValueError as e:
        why = f"cannot place the cell: {e}"
        return [Check("drc", False, why), Check("klayout", False, why)]
    checks = [Check(name, *res[name]) for name in ("drc", "klayout")]
    hint = magic_implant_hint(lay, res["klayout"][3])
    if hint:
        checks[1].details.append(hint)
    return checks


IMPLANTS = ("hvtp", "nsdm", "psdm")


def magic_implant_hint(lay: Layout, data: dict) -> str | None:
    """Magic has no implant layers: it writes hvtp/nsdm/psdm grown around the devices, not the
    template's full-width bands, unless the .mag carries them as MASKHINTS_* properties.
    Say so when that is what the KLayout errors are."""
    if lay.source.suffix != ".mag":
        return None
    rules = {r.split(".")[0] for a in data["arrangements"].values() for r in a["errors"]}
    if not rules & set(IMPLANTS):
        return None
    text = lay.source.read_text(errors="replace")
    missing = [m for m in IMPLANTS if f"MASKHINTS_{m.upper()}" not in text]
    if not missing:
        return None
    return ("hint: the .mag has no MASKHINTS_" + "/".join(m.upper() for m in missing) +
            " property, so Magic wrote those implants only around the devices; the template wants "
            "them as full-width bands (docs/template.md). Start from the reference with "
            "`gds maskhints yes` before `gds read`, or add the properties.")


def check_lvs(lay: Layout, tgt: config.Target, wd: Path) -> Check:
    spice = extract(lay, tgt.pins, wd / "ext", "lvs")
    # the reference as the library's own LVS reads it: a hierarchical schematic (lab 6's voted
    # flip-flop: three flip-flops and a voter) with the library cells it instantiates
    ref = libcell.reference(tgt.reference, wd / "lvs_ref")
    ok, summary, details, data = lvs_verdict.verdict(
        spice, lay.top, ref, tgt.reference, [*tgt.inputs, tgt.output], wd / "lvs")
    return Check("lvs", ok, summary, details, data)


def reference_netlists(lab: config.Lab, tgt: config.Target, wd: Path) -> dict[str, tuple[str, list[str], str]]:
    """R+C netlists (text, ports, deck name) of the lab's inverter and the target's reference,
    extracted once per grade, in parallel."""
    names = {"inv": lab.bench["inverter"], "ref": tgt.reference}
    prefix = {"inv": "lib_", "ref": "ref_"}

    def one(key):
        n = names[key]
        return key, B.netlist_text(magic.extract(_ref_gds(n), n, wd / "ref" / key, "rc"), n, prefix[key])
    keys = ["inv"] if names["ref"] == names["inv"] else ["inv", "ref"]
    with ThreadPoolExecutor(len(keys)) as ex:
        return dict(ex.map(one, keys))


def bench_decks(lab: config.Lab, tgt: config.Target, refs: dict, dut: tuple[Path, str],
                corner: str) -> list[B.Deck]:
    """The grading benches, one small deck each (an ngspice run takes the smallest time step
    of everything in it: small decks cost less in all, and run in parallel): the reference
    inverter's chains (tau), the reference's and the trainee's chains (g, p) per input, and
    the fixed-load bench per input. A bench of the trainee's cell and the same bench of the
    reference are the same circuit but for the cell, so identical cells give identical numbers."""
    bn = lab.bench
    texts = {"inv": refs["inv"][0], "ref": refs.get("ref", refs["inv"])[0]}
    inv = B.Gate(refs["inv"][2], refs["inv"][1], ["A"], "Y")
    _, h_ref, s_ref = refs.get("ref", refs["inv"])
    gates = {"ref": B.Gate(s_ref, h_ref, tgt.inputs, tgt.output, tgt.noncontrolling)}
    texts["dut"], h_dut, s_dut = B.netlist_text(dut[0], dut[1], "dut_")
    gates["dut"] = B.Gate(s_dut, h_dut, tgt.inputs, tgt.output, tgt.noncontrolling)
    stages, measured = int(bn["stages"]), int(bn["measured_stage"])

    # a trainee's cell with devices beyond the library's two FETs needs the whole model
    # section (~9 s to load): then all its benches share one deck
    shared = None if B.only_library_fets(texts["dut"]) else B.Deck(
        corner, slew_ps=float(bn["slew_ps"]), width_ns=float(bn["width_ns"]), tmax_ps=float(bn["tmax_ps"]),
        cells=list(dict.fromkeys([texts["inv"], texts["dut"]])))

    def deck(*cells: str) -> B.Deck:
        if shared is not None and "dut" in cells:
            return shared
        d = B.Deck(corner, slew_ps=float(bn["slew_ps"]), width_ns=float(bn["width_ns"]),
                   tmax_ps=float(bn["tmax_ps"]))
        for t in dict.fromkeys(texts[c] for c in cells):   # the reference may be the inverter
            d.add_cell(t)
        return d
    decks = []
    for h in config.fanouts(lab):
        decks.append(deck("inv"))
        decks[-1].chain(f"inv_h{h}", inv, "A", h, stages, measured)
        for key, g in gates.items():
            if key == "ref" and "ref" not in refs:
                continue          # the reference is the inverter: its chains are the ones above
            for pin in tgt.inputs:
                decks.append(deck(key))
                decks[-1].chain(f"{key}_{pin}_h{h}".lower(), g, pin, h, stages, measured, optional=key == "dut")
    for key, g in gates.items():
        for pin in tgt.inputs:
            decks.append(deck("inv", key))
            decks[-1].fixed(f"fx_{key}_{pin}".lower(), inv, g, pin, int(bn["load_fanout"]), optional=key == "dut")
    # largest first, so the pool ends together
    return sorted({id(d): d for d in decks}.values(), key=lambda d: -len(d.lines))


def _chain_key(key: str, pin: str, ref_is_inv: bool) -> str:
    return "inv" if key == "ref" and ref_is_inv else f"{key}_{pin}".lower()


def g_too_high(g: float, g_ref: float, tol: float) -> bool:
    """One-sided: a lower logical effort (less input capacitance for the same drive) is
    better; the delay and input-load checks catch a cell that is merely weak or small."""
    return not (g <= g_ref * (1 + tol))          # nan (no fit) fails too


def check_delay(lab: config.Lab, tgt: config.Target, lay: Layout, wd: Path) -> Check:
    with ThreadPoolExecutor(1) as ex:   # the trainee's extraction beside the references'
        f_dut = ex.submit(extract, lay, tgt.pins, wd / "ext", "rc")
        refs = reference_netlists(lab, tgt, wd)
        spice = f_dut.result()
    gr, bn = lab.grade, lab.bench
    corner = gr["corner"]
    tol, tol_in = float(gr["delay_tolerance"]), float(gr["input_load_tolerance"])
    g_tol = gr.get("g_tolerance")
    decks = bench_decks(lab, tgt, refs, (spice, lay.top), corner)
    fanouts = config.fanouts(lab)
    vals: dict[str, float] = {}
    with ThreadPoolExecutor(SIM_JOBS) as ex:
        futs = [ex.submit(d.run, wd / "sim") for d in decks]
        for f in futs:
            try:
                vals.update(f.result())
            except SimError as e:   # the work folder's path means nothing to a trainee
                why = re.sub(r"\s+on \S*deck\.sp", "", str(e).replace(str(wd.resolve()), ""))
                return Check("delay", False, f"ngspice could not simulate the extracted {lay.top}: {why}")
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
            bad_g = g_too_high(dut["g"], ref["g"], float(g_tol))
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
                     f"(reference g = {ref['g']:.3f}, p = {ref['p']:.2f}; {config.fit_text(fanouts, tau)})")
            if g_tol is not None:
                gline += (f"; limit g <= {ref['g'] * (1 + float(g_tol)):.3f} (reference + {float(g_tol) * 100:.0f} %, "
                          "one-sided: a lower g passes)" + (" -> G TOO HIGH" if bad_g else ""))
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
                                   ("g_off", "g too high"))
                if any(x[flag] for x in data["inputs"].values())]
    if problems:
        summary += ": " + "; ".join(problems)
    return Check("delay", ok, summary, details, data)


# ---------------------------------------------------------------------- grade


def _workdir(lab_name: str, workdir: Path | None) -> tuple[Path, bool]:
    """The work folder and whether the grader made it (then it may remove it)."""
    if workdir is not None:
        return Path(workdir), False
    root = paths.BUILD / "grade"
    root.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{lab_name}_", dir=root)), True


def run_checks(lab: config.Lab, tgt: config.Target, lay: Layout, wd: Path) -> list[Check]:
    """Template first; then DRC (Magic + KLayout), LVS and delay in parallel."""
    tmpl = check_template(lay)
    # the devices-only extraction first: it is quick (~1 s) and names a missing pin or an
    # unextractable cell (its own exit code) before the long checks start
    extract(lay, tgt.pins, wd / "ext", "lvs")
    with ThreadPoolExecutor(3) as ex:
        f_drc = ex.submit(check_drc_both, lay, wd, tmpl.passed)   # the longest: KLayout
        f_lvs = ex.submit(check_lvs, lay, tgt, wd)
        f_sim = ex.submit(sim_checks(lab), lab, tgt, lay, wd)
        return [tmpl, *f_drc.result(), f_lvs.result(), *f_sim.result()]


def seq_sim(lab: config.Lab, tgt: config.Target, lay: Layout, wd: Path) -> list[Check]:
    """The sequential labs' checks (labs/seq_checks.py) on the trainee's R+C extraction."""
    from . import seq_checks
    return seq_checks.run(lab, tgt, lay, extract(lay, tgt.pins, wd / "ext", "rc"), wd)


def sim_checks(lab: config.Lab):
    """check_delay, or the lab's own simulation checks: [grade] checks = "x" names the
    module labs/grade_x.py, whose check() (on the trainee's R+C extraction) returns a
    list of Checks (labs 3 and 4); sequential labs use labs/seq_checks.py."""
    if lab.grade.get("kind") == "sequential":      # labs 5, 6
        return seq_sim
    name = lab.grade.get("checks")
    if not name:
        return lambda lab, tgt, lay, wd: [check_delay(lab, tgt, lay, wd)]
    import importlib
    try:
        mod = importlib.import_module(f"{__package__}.grade_{name}")
    except ModuleNotFoundError:
        raise config.LabError(f"labs/{lab.name}/lab.toml: [grade] checks = {name!r}: no labs/grade_{name}.py") from None
    return lambda lab, tgt, lay, wd: mod.check(lab, tgt, lay, extract(lay, tgt.pins, wd / "ext", "rc"), wd)


def grade(lab_name: str, layout: Path, cell: str | None = None, target: str | None = None,
          workdir: Path | None = None, keep: bool = False) -> Grade:
    """Grade one layout. Raises config.LabError (bad lab/target) or InputError (bad input).
    A work folder the grader makes itself is removed afterwards unless `keep`."""
    t0 = time.perf_counter()
    lab = config.load(lab_name)
    wd, made = _workdir(lab_name, workdir)
    try:
        lay = resolve(Path(layout), cell, wd)
        tgt = lab.target_for(lay.top, target)
        check_pins(lay, tgt.pins)
        checks = run_checks(lab, tgt, lay, wd)
    except ToolError as e:
        raise InputError("setup", str(e)) from None
    except SimError as e:   # the reference bench itself failed
        raise InputError("setup", f"reference bench: {e}") from None
    finally:
        if made and not keep:
            shutil.rmtree(wd, ignore_errors=True)
    kept = str(wd) if (keep or not made) else ""
    return Grade(lab_name, tgt.name, tgt.reference, str(layout), lay.top, checks,
                 time.perf_counter() - t0, kept, lay.notes)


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
