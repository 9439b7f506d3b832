"""The grader's checks of a sequential cell (labs 5 and 6), beside drc and lvs of grader.py:

* drc-array  Magic drc(full), the cell in a 3-row abutment array (rows flipped, the cell
             mirrored next to itself), the library's taps at the row ends;
* upset      strikes on every storage node of the trainee's R+C extraction (the nets
             labelled with the reference's storage names, seq.toml), at the lab's charge:
             latch: each node, both stored values, gate open and closed; voted flip-flop:
             each node at each clock phase, the output must not move at all;
* clk2q      the trainee's and the reference's extractions through the same capture bench
             (seq/capture.py, correct capture at every step) and the same clock-to-Q arc
             run at tt: at most delay_tolerance slower than the reference.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..generator import arrange
from ..seq import capture, extracted, spec as S, states, upset
from ..seq.strike import Strike
from ..verify import cell as libcell, magic
from ..verify.model import SimError
from ..views import characterize_seq as cs
from . import config
from .grader import Check
from .layout import InputError, Layout

ARRAY_ROWS = 3


def array_gds(lay: Layout, out: Path) -> tuple[Path, str]:
    """rows x (tap | cell | cell mirrored | cell | tap), the trainee's cell from any GDS."""
    lib = gdstk.read_gds(str(lay.gds))
    cell = {c.name: c for c in lib.cells}[lay.top]
    tap = arrange._load(arrange.TAP, libcell.paths.BUILD).copy(f"{arrange.TAP}__grader")
    top = gdstk.Cell(f"{lay.top}__grader_array")
    for r in range(ARRAY_ROWS):
        arrange._row(top, [(cell, False), (cell, True), (cell, False)], r, tap)
    lib_out = gdstk.Library(unit=1e-6, precision=1e-9)
    lib_out.add(top, cell, *cell.dependencies(True), tap)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib_out.write_gds(str(out))
    return out, top.name


def check_drc_array(lay: Layout, wd: Path) -> Check:
    try:
        g, top = array_gds(lay, wd / "array" / "cell_array.gds")
    except FileNotFoundError as e:
        raise InputError("setup", str(e)) from None
    errors = magic.drc(g, top, wd / "drc_array")
    n = sum(len(b) for b in errors.values())
    details = [f"{len(b)} x {rule}" for rule, b in sorted(errors.items())]
    return Check("drc-array", n == 0, f"Magic drc(full), {ARRAY_ROWS}-row abutment array: {n} error"
                 f"{'s' if n != 1 else ''}", details, {"count": n})


def _dut(rc_spice: Path, lay: Layout, ref: S.SeqSpec) -> upset.Dut:
    spec = S.SeqSpec(lay.top, ref.kind, ref.clock, ref.active, ref.data, ref.output,
                     ref.storage, [], ref.folder, ref.master)
    return extracted.dut_from_netlist(rc_spice, spec)


def lab_strike(lab: config.Lab) -> Strike:
    """The strike the lab's grade uses ([grade] strike_ps, else the default pulse)."""
    return Strike(*lab.grade.get("strike_ps", (Strike.tau_rise_ps, Strike.tau_fall_ps)))


def upset_cases(lab: config.Lab, ref: S.SeqSpec, strike: Strike) -> list[upset.Case]:
    q = float(lab.grade["upset_fc"])
    if lab.grade.get("upset") == "sweep":     # voted flip-flop
        return states.sweep_cases(ref, list(ref.storage), q, strike,
                                  phases=tuple(lab.grade.get("sweep_phases", states.SWEEP_PHASES)))
    return states.hold_cases(ref, states.singles(ref), [q], 0, strike)


def check_upset(lab: config.Lab, tgt: config.Target, lay: Layout, rc_spice: Path, wd: Path) -> Check:
    ref = S.load(tgt.reference)
    strike = lab_strike(lab)
    try:
        dut = _dut(rc_spice, lay, ref)
    except SimError as e:
        return Check("upset", False, f"cannot strike the storage nodes: {e}")
    cases = upset_cases(lab, ref, strike)
    corner = lab.grade["corner"]
    try:
        res = upset.run(dut, corner, cases, wd / "upset", strike, int(lab.grade.get("jobs", 2)))
    except SimError as e:
        return Check("upset", False, f"ngspice could not run the upset bench: {e}")
    bad = [o for o in res.values() if o.upset_fc is not None]
    q = float(lab.grade["upset_fc"])
    what = (f"{len(cases)} strikes of {q:g} fC (double exponential {strike.tau_rise_ps:g}/"
            f"{strike.tau_fall_ps:g} ps) at {corner}")
    details = [f"upset: nodes {'+'.join(o.info['nodes'])}, value {o.info['value']}, "
               + (f"phase {o.info['phase']:+.2f}" if "phase" in o.info else f"clock {o.info['clock']}")
               for o in bad]
    return Check("upset", not bad, f"{what}: {len(bad)} changed the cell", details,
                 {"strikes": len(cases), "upsets": len(bad), "charge_fc": q})


def _clk2q(dut: upset.Dut, spec: S.SeqSpec, corner: str, slew: float, load: float, wd: Path) -> dict:
    key, run, meas = cs.clock_arc(spec, "g", slew, load)
    p = cs.Plan(arcs=[(key, run, meas)])
    deck = [d for d in cs.decks(dut, corner, p, spec) if d[0].startswith("arcs")][0]
    vals = cs.ch.run_deck(wd, deck[1], dut.text, deck[2])
    return {m.out_dir: (vals[f"pg_{m.name}_to"] - vals[f"pg_{m.name}_ti"]) * 1e12 for m in meas}


def check_clk2q(lab: config.Lab, tgt: config.Target, lay: Layout, rc_spice: Path, wd: Path) -> Check:
    ref = S.load(tgt.reference)
    g = lab.grade
    corner_lib = next(c for c, s in cs.ch.CORNERS.items() if s == g["corner"])
    try:
        dut = _dut(rc_spice, lay, ref)
        bad = capture.check(dut, ref, g["corner"], wd / "capture")
    except SimError as e:
        return Check("clk2q", False, f"ngspice could not run the capture bench: {e}")
    if bad:
        return Check("clk2q", False, f"capture bench at {g['corner']}: {len(bad)} wrong step(s)", bad)
    ref_dut = extracted.extracted_dut(tgt.reference, workdir=wd / "ref")
    slew, load = float(g["clk2q_slew_ns"]), float(g["clk2q_load_pf"])
    try:
        d = _clk2q(dut, ref, corner_lib, slew, load, wd / "c2q_dut")
        r = _clk2q(ref_dut, ref, corner_lib, slew, load, wd / "c2q_ref")
    except SimError as e:
        return Check("clk2q", False, f"clock-to-Q did not measure: {e}")
    tol = float(g["delay_tolerance"])
    # each edge of Q against its own limit: a cell whose rise is late fails however fast its fall
    slow = {k: not d[k] <= r[k] * (1 + tol) for k in d}      # nan (no edge) fails too
    worst = max(d[k] / r[k] for k in d)
    details = [f"Q {k}: {d[k]:.1f} ps, reference {r[k]:.1f} ps, limit {r[k] * (1 + tol):.1f} ps"
               + (" -> TOO SLOW" if slow[k] else "") for k in sorted(d)]
    late = [k for k in sorted(d) if slow[k]]
    return Check("clk2q", not late, f"captures every step; clock-to-Q {worst:.3f} x the reference "
                 f"(tolerance +{tol * 100:.0f} %)" + (f": too slow (Q {', '.join(late)})" if late else ""),
                 details, {"dut_ps": d, "ref_ps": r, "too_slow": slow})


def run(lab: config.Lab, tgt: config.Target, lay: Layout, rc_spice: Path, wd: Path) -> list[Check]:
    """Checks after drc and lvs (grader.grade's hook for [grade] kind = "sequential")."""
    return [check_drc_array(lay, wd), check_upset(lab, tgt, lay, rc_spice, wd),
            check_clk2q(lab, tgt, lay, rc_spice, wd)]
