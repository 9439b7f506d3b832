"""Lab 3's simulation check for `slewlab grade` ([grade] checks = "mirror").

Per input (the other two held at the first of their two sensitising choices, as in the
report), at the lab's corner: the reference's and the trainee's mirror-stage chains (g: the
stage's output found by structure in each extraction, over the unit inverter's tau) and
both whole cells (mirror stage + output inverter) on the fixed-load bench (delay into
`load_fanout` unit inverters, and the driver's delay into the input). Each bench is a deck
of one cell (and the inverter): the reference's and the inverter's are the same in every
grade, so a session that grades several layouts (the tests) simulates them once.
Pass: per input, delay and driver delay within the tolerances of the reference's, and g
within g_tolerance of the reference's g (both sides).
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..verify import cell as libcell
from ..verify import magic
from ..verify.model import SimError
from . import bench as B
from . import config, mirror
from .grader import SIM_JOBS, Check, _ref_gds


def _parts(lab, tgt, dut: tuple[Path, str], wd: Path) -> dict:
    """Inverter, reference and trainee: whole cell and exposed stage of each."""
    inv_name = lab.bench["inverter"]
    inv_t, inv_h, inv_s = B.netlist_text(magic.extract(_ref_gds(inv_name), inv_name, wd / "ref", "rc"),
                                         inv_name, "lib_")
    out = {"inv_text": inv_t, "inv": B.Gate(inv_s, inv_h, ["A"], "Y")}
    ref_spice = magic.extract(_ref_gds(tgt.reference), tgt.reference, wd / "ref", "rc")
    for key, (spice, cell) in (("ref", (ref_spice, tgt.reference)), ("dut", dut)):
        t, h, s = B.netlist_text(spice, cell, f"{key}_")
        out[f"{key}_text"] = t
        out[f"{key}_cell"] = B.Gate(s, h, tgt.inputs, tgt.output)
        try:
            st, sh, ss, node = mirror.stage(spice, cell, tgt.output, tgt.inputs, wd / "stage", f"{key}s_")
        except SimError as e:
            if key == "ref":
                raise
            out["dut_stage_error"] = str(e)
            continue
        out[f"{key}_stage"] = (ss, sh, node, st)
    return out


def _deck(lab, *texts: str) -> B.Deck:
    bn = lab.bench
    d = B.Deck(lab.grade["corner"], slew_ps=float(bn["slew_ps"]), width_ns=float(bn["width_ns"]),
               tmax_ps=float(bn["tmax_ps"]))
    d.cells += texts
    return d


def inv_decks(lab, pt: dict) -> list[B.Deck]:
    """The unit inverter's chains (tau), one deck per fanout: the same for every input and
    every trainee, so a session's later grades find them in the ngspice cache."""
    bn = lab.bench
    out = []
    for h in config.fanouts(lab):
        d = _deck(lab, pt["inv_text"])
        d.chain(f"inv_h{h}", pt["inv"], "A", h, int(bn["stages"]), int(bn["measured_stage"]))
        out.append(d)
    return out


def pin_decks(lab, tgt, pt: dict, pin: str, key: str) -> list[B.Deck]:
    """The reference's or the trainee's (`key`) benches of one input: one deck per fanout
    (the mirror stage's chain at that h) and one for the fixed-load bench. Small decks of
    one cell each: they run side by side (one deck of them all took over 300 s on the R+C
    extraction of the MAJ3), and the reference's are the same in every grade (cached)."""
    bn = lab.bench
    held = {pin: mirror.sides(pin, tgt.inputs)[0]}
    st, ms = int(bn["stages"]), int(bn["measured_stage"])
    out = []
    if f"{key}_stage" in pt:
        s, hdr, node, text = pt[f"{key}_stage"]
        g = B.Gate(s, hdr, tgt.inputs, node, held=held)
        for h in config.fanouts(lab):
            d = _deck(lab, text)
            d.chain(f"{key}_{pin}_h{h}".lower(), g, pin, h, st, ms, optional=key == "dut")
            out.append(d)
    c = pt[f"{key}_cell"]
    d = _deck(lab, pt["inv_text"], pt[f"{key}_text"])
    d.fixed(f"fx_{key}_{pin}".lower(), pt["inv"], B.Gate(c.subckt, c.header, tgt.inputs, tgt.output, held=held),
            pin, int(bn["load_fanout"]), optional=key == "dut", inverting=False)
    return out + [d]


def _g(vals, key: str, pin: str, fan: list[int], tau: float) -> float:
    try:
        return B.chain_fit(vals, f"{key}_{pin}".lower(), fan).slope / tau
    except SimError:
        return math.nan


def check(lab: config.Lab, tgt: config.Target, lay, spice: Path, wd: Path) -> list[Check]:
    gr, bn = lab.grade, lab.bench
    corner = gr["corner"]
    tol, tol_in, g_tol = (float(gr[k]) for k in ("delay_tolerance", "input_load_tolerance", "g_tolerance"))
    pt = _parts(lab, tgt, (spice, lay.top), wd / "sim")
    decks = inv_decks(lab, pt) + [d for pin in tgt.inputs for key in ("ref", "dut")
                                  for d in pin_decks(lab, tgt, pt, pin, key)]
    vals: dict[str, float] = {}
    with ThreadPoolExecutor(SIM_JOBS) as ex:
        for f in [ex.submit(d.run, wd / "sim") for d in decks]:
            try:
                vals.update(f.result())
            except SimError as e:
                return [Check("delay", False, f"ngspice could not run the bench on {lay.top}: {e}")]
    fan = config.fanouts(lab)
    details, data, bad = [], {"corner": corner, "inputs": {}}, []
    if "dut_stage_error" in pt:
        details.append(f"mirror stage not found: {pt['dut_stage_error']}")
        bad.append("no mirror stage")
    tau = B.chain_fit(vals, "inv", fan).slope
    for pin in tgt.inputs:
        x = {}
        for key in ("ref", "dut"):
            _, _, a = B.edge_delays(vals, f"fx_{key}_{pin}_dut".lower())
            _, _, drv = B.edge_delays(vals, f"fx_{key}_{pin}_drv".lower())
            x[key] = {"delay_ps": a * 1e12, "driver_ps": drv * 1e12, "g": _g(vals, key, pin, fan, tau)}
        r, t = x["ref"], x["dut"]
        lim, lim_in = r["delay_ps"] * (1 + tol), r["driver_ps"] * (1 + tol_in)
        g_lo, g_hi = r["g"] * (1 - g_tol), r["g"] * (1 + g_tol)
        slow = not t["delay_ps"] <= lim                  # nan (no switching, no fit) fails too
        heavy = not t["driver_ps"] <= lim_in
        g_off = not g_lo <= t["g"] <= g_hi               # two-sided: the handout's "within 10 %"
        for flag, what in ((slow, "too slow"), (heavy, "input too heavy"), (g_off, "g off")):
            if flag:
                bad.append(f"{what} ({pin})")
        held = mirror.side_name(mirror.sides(pin, tgt.inputs)[0])
        details.append(f"input {pin} ({held}): delay into {bn['load_fanout']} x {bn['inverter']} "
                       f"{t['delay_ps']:.1f} ps, reference {r['delay_ps']:.1f} ps, limit {lim:.1f} ps"
                       + (" -> TOO SLOW" if slow else ""))
        details.append(f"input {pin}: driver delay {t['driver_ps']:.1f} ps, reference {r['driver_ps']:.1f} ps, "
                       f"limit {lim_in:.1f} ps" + (" -> INPUT TOO HEAVY" if heavy else ""))
        details.append(f"input {pin}: mirror stage g = {t['g']:.3f}, reference {r['g']:.3f}, "
                       f"limit {g_lo:.3f}-{g_hi:.3f} (+-{g_tol * 100:.0f} %)" + (" -> G OFF" if g_off else ""))
        data["inputs"][pin] = {**x, "too_slow": slow, "input_too_heavy": heavy, "g_off": g_off,
                               "delay_limit_ps": lim, "driver_limit_ps": lim_in, "g_limits": [g_lo, g_hi]}
    summary = (f"ngspice {corner}, R+C extraction: cell delay, input load and mirror-stage g per input "
               "against the reference" + (": " + "; ".join(bad) if bad else ""))
    return [Check("delay", not bad, summary, details, data)]
