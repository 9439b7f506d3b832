"""Lab 4's simulation checks for `slewlab grade` ([grade] checks = "voter").

* fault: the single-fault test (labs/voter.py `fault_deck`) on the trainee's R+C
  extraction at every corner of [grade] fault_corners: every sample correct.
* delay: the trainee's voter and the reference in one deck at the lab's corner, each
  driven by two unit inverters (input A, B = 1, C = 0) into the stated load: delay within
  delay_tolerance of the reference's, the driver's delay into A within input_load_tolerance.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..verify import magic, sim
from ..verify.model import SimError
from . import bench as B
from . import config, voter
from .grader import Check, _ref_gds


def _delay_deck(lab, s: voter.Setup, texts: list[str], inv: B.Gate, gates: dict[str, B.Gate]) -> B.Deck:
    rp = lab.report
    d = B.Deck(lab.grade["corner"], slew_ps=float(lab.bench["slew_ps"]), width_ns=float(rp["width_ns"]),
               tmax_ps=float(lab.bench["tmax_ps"]))
    d.cells += texts
    for key, g in gates.items():
        d.inst(inv, "A", "vin", f"{key}_d0")
        d.inst(inv, "A", f"{key}_d0", f"{key}_in")
        d.inst(g, s.path_input, f"{key}_in", f"{key}_y")
        d.lines.append(f"C{key} {key}_y 0 {s.load_ff:g}f")
        d._delay(f"{key}_drv", f"{key}_d0", f"{key}_in", key == "dut", rises_first=False)
        d._delay(key, f"{key}_in", f"{key}_y", key == "dut", rises_first=True, inverting=False)
    return d


def check_faults(lab, s: voter.Setup, text: str, gate: B.Gate, wd: Path) -> Check:
    corners = [str(c) for c in lab.grade.get("fault_corners", [lab.grade["corner"]])]
    settle = float(lab.report["settle_ns"])
    decks = {c: voter.fault_deck(c, text, gate, s.load_ff, settle) for c in corners}
    details, data, n_bad = [], {}, 0
    with ThreadPoolExecutor(len(decks)) as ex:
        futs = {c: ex.submit(d.run, wd / "sim") for c, (d, _) in decks.items()}
        for c, f in futs.items():
            try:
                rows = voter.fault_verdicts(f.result(), decks[c][1], sim.CORNERS[c][2])
            except SimError as e:
                return Check("fault", False, f"ngspice could not run the fault test at {c}: {e}")
            data[c] = rows
            for x in rows:
                if not x["passed"]:
                    n_bad += 1
                    details.append(f"{c}: input {x['input']} held at {x['held']}, others at {x['others']}: "
                                   f"X = {x['v']:.3f} V, want {x['want']}")
    total = sum(len(r) for r in data.values())
    return Check("fault", n_bad == 0, f"single faults at {', '.join(corners)} (each input held at 0 and 1, "
                 f"the others switching, {s.load_ff:g} fF load): {total - n_bad} of {total} samples correct",
                 details, data)


def check_delay(lab, s: voter.Setup, texts, inv, gates, wd: Path) -> Check:
    gr = lab.grade
    tol, tol_in = float(gr["delay_tolerance"]), float(gr["input_load_tolerance"])
    try:
        v = _delay_deck(lab, s, texts, inv, gates).run(wd / "sim")
    except SimError as e:
        return Check("delay", False, f"ngspice could not run the delay bench: {e}")
    x = {k: {"delay_ps": B.edge_delays(v, k)[2] * 1e12, "driver_ps": B.edge_delays(v, f"{k}_drv")[2] * 1e12}
         for k in gates}
    r, t = x["ref"], x["dut"]
    lim, lim_in = r["delay_ps"] * (1 + tol), r["driver_ps"] * (1 + tol_in)
    slow = not t["delay_ps"] <= lim              # nan (no switching) fails too
    heavy = not t["driver_ps"] <= lim_in
    details = [f"delay A -> X into {s.load_ff:g} fF: {t['delay_ps']:.1f} ps, reference {r['delay_ps']:.1f} ps, "
               f"limit {lim:.1f} ps (+{tol * 100:.0f} %)" + (" -> TOO SLOW" if slow else ""),
               f"driver delay into A: {t['driver_ps']:.1f} ps, reference {r['driver_ps']:.1f} ps, "
               f"limit {lim_in:.1f} ps (+{tol_in * 100:.0f} %)" + (" -> INPUT TOO HEAVY" if heavy else "")]
    bad = [w for f, w in ((slow, "too slow"), (heavy, "input too heavy")) if f]
    return Check("delay", not bad, f"ngspice {gr['corner']}, R+C extraction, {s.load_ff:g} fF: delay against "
                 f"the reference {s.reference}" + (": " + "; ".join(bad) if bad else ""), details,
                 {**x, "too_slow": slow, "input_too_heavy": heavy, "delay_limit_ps": lim, "driver_limit_ps": lim_in})


def _benches(lab: config.Lab, lay, spice: Path, wd: Path):
    """The lab's setup, the netlist texts and gates of the unit inverter, the reference voter
    and the trainee's voter (as the fault and delay benches use them)."""
    s = voter.setup(lab)
    inv_name = lab.bench["inverter"]
    inv_t, inv_h, inv_s = B.netlist_text(magic.extract(_ref_gds(inv_name), inv_name, wd / "ref", "rc"),
                                         inv_name, "lib_")
    ref_t, ref = voter.voter_gate(s, magic.extract(_ref_gds(s.reference), s.reference, wd / "ref", "rc"),
                                  s.reference, "ref_")
    dut_t, dut = voter.voter_gate(s, spice, lay.top, "dut_")
    return s, (inv_t, ref_t, dut_t), B.Gate(inv_s, inv_h, ["A"], "Y"), ref, dut


def delay(lab: config.Lab, tgt: config.Target, lay, spice: Path, wd: Path) -> Check:
    """The delay check alone (the fault test takes four times as long)."""
    s, texts, inv, ref, dut = _benches(lab, lay, spice, wd)
    return check_delay(lab, s, list(texts), inv, {"ref": ref, "dut": dut}, wd / "delay")


def check(lab: config.Lab, tgt: config.Target, lay, spice: Path, wd: Path) -> list[Check]:
    s, texts, inv, ref, dut = _benches(lab, lay, spice, wd)
    with ThreadPoolExecutor(2) as ex:
        f1 = ex.submit(check_faults, lab, s, texts[2], dut, wd / "fault")
        f2 = ex.submit(check_delay, lab, s, list(texts), inv, {"ref": ref, "dut": dut}, wd / "delay")
        return [f1.result(), f2.result()]
