"""Lab 4: a TMR voter (the MAJ3 mirror stage) driving a large load through an inverter
chain sized by logical effort (labs/sizing.py), and its single-fault test.

Benches (one ngspice process each, every netlist the hand schematic or the R+C extraction):

* chains of N-1, N and N+1 stages, each sized the same way (f = F^(1/M)): stage 1 is the
  library MAJ3's mirror stage (its inner net exposed, labs/inner.py) with its own output
  inverter counted as part of stage 2, and every later stage is library inverters in
  parallel (`sizing.realise`). Input A switches (B = 1, C = 0: the output follows A),
  driven by two unit inverters; the load is a capacitor. Delay A 50 % -> output 50 %.
* the reference voter cell (one cell: mirror stage + its sized chain) on the same bench.
* single faults: each input held at 0 and at 1 while the other two switch 0 -> 1 -> 0;
  the output must follow them (> 0.9 VDD / < 0.1 VDD when settled), at every corner.
"""
from __future__ import annotations

import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import ports
from .. import template as T
from ..verify import sim
from ..verify.model import SimError
from . import bench as B
from . import config, mirror, sizing

JOBS = 4
VOTER_IN, VOTER_OUT = ("A", "B", "C"), "X"     # the voter's ports (ports.order puts them in place)
N_UNIT_W, P_UNIT_W = T.WN_UNIT / 1000, T.WP_UNIT / 1000   # um


# ---------------------------------------------------------------------- configuration


@dataclass
class Setup:
    """[voter] of lab.toml with the numbers the sizing needs."""
    load_ff: float
    c_unit_ff: float          # the unit inverter's input capacitance the reference was sized with
    mirror_cell: str          # library MAJ3 whose mirror stage is stage 1 of the chains
    inverters: dict[int, str]  # drive -> library inverter
    path_input: str           # the voter input on the measured path
    held: dict[str, int]      # the other two inputs, so that the output follows path_input
    reference: str            # the reference voter cell


def setup(lab: config.Lab) -> Setup:
    v = lab.report.get("voter") or {}
    where = f"labs/{lab.name}/lab.toml [report.voter]"
    try:
        inv = {int(k): str(c) for k, c in v["inverters"].items()}
        s = Setup(float(v["load_ff"]), float(v["c_unit_ff"]), str(v["mirror_cell"]), inv,
                  str(v["path_input"]), {str(k): int(x) for k, x in v["held"].items()},
                  next(iter(lab.targets.values())).reference)
    except (KeyError, ValueError, TypeError, AttributeError) as e:
        raise config.LabError(f"{where}: missing or bad entry ({e})") from None
    if s.load_ff <= 0 or s.c_unit_ff <= 0:
        raise config.LabError(f"{where}: load_ff and c_unit_ff must be positive")
    if 1 not in s.inverters:
        raise config.LabError(f"{where}: inverters must include drive 1")
    return s


def textbook_plan(s: Setup, load_ff: float | None = None, n: int | None = None,
                  c_unit_ff: float | None = None) -> sizing.Plan:
    """The sizing in the reference's notation: the mirror input's g and p predicted from
    the schematic (mirror.predict), p_inv = 1, Cin of the path = the input's width units / 3
    unit inverters. N even (the voter must not invert), unless n is given."""
    pr = mirror.predict(s.mirror_cell)
    first = sizing.Stage(pr["g"][s.path_input], pr["p"])
    c_unit = c_unit_ff or s.c_unit_ff
    c_in = pr["cin_units"][s.path_input] / 3 * c_unit
    return sizing.plan(first, 1.0, c_in, load_ff or s.load_ff, c_unit, sorted(s.inverters),
                       n=n, parity=None if n else 0)


# ---------------------------------------------------------------------- the reference cell


def stage_units(p: sizing.Plan) -> list[int]:
    """Whole unit sizes of the inverter stages (stage 2 onwards), at least 1."""
    return [max(1, math.floor(u + 0.5)) for u in p.units[1:]]


def cell_name(p: sizing.Plan) -> str:
    return f"slewlab_voter_{stage_units(p)[-1]}"


def schematic(p: sizing.Plan, mirror_spice: Path, mirror_cell: str, load_ff: float) -> str:
    """The reference voter cell: the mirror stage of `mirror_cell` (its devices copied,
    its output inverter dropped) and the plan's inverters, one device pair per stage (the
    generator folds each into the fingers the row holds)."""
    name = cell_name(p)
    pr = mirror.predict(mirror_cell)
    inputs = list(pr["cin_units"])
    devs = [ln.split() for ln in mirror_spice.read_text().splitlines()
            if ln[:1].upper() == "X" and len(ln.split()) > 5 and ln.split()[2] in inputs]
    units = stage_units(p)
    nets = [f"v{k}" for k in range(1, p.n)] + ["X"]
    L = [f"* {name}: TMR voter X = MAJ(A, B, C) driving {load_ff:g} fF through {p.n - 1} inverters,",
         f"* sized by logical effort (src/slewlab/labs/sizing.py, `slewlab lab-report lab4_voter`):",
         f"* F = {p.F:.1f}, N* = {p.n_star:.2f}, N = {p.n}, f = {p.f:.2f}; stage sizes (x unit inverter) "
         + ", ".join(str(u) for u in units) + ".",
         f"* Stage 1 is the mirror stage of {mirror_cell} (output v1).",
         f".subckt {name} {' '.join(ports.order(VOTER_IN, [VOTER_OUT], ports.POWER))}"]
    for t in devs:   # the mirror stage's output net becomes v1
        L.append(" ".join("v1" if k in (1, 3) and x == pr["stage_output"] else x for k, x in enumerate(t)))
    for k, u in enumerate(units):
        a, y = nets[k], nets[k + 1]
        L.append(f"XMN{k + 2} {y} {a} VGND VNB sky130_fd_pr__nfet_01v8 w={u * N_UNIT_W:.2f} l=0.15")
        L.append(f"XMP{k + 2} {y} {a} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={u * P_UNIT_W:.2f} l=0.15")
    L.append(".ends")
    return "\n".join(L) + "\n"


def assembly(p: sizing.Plan, s: Setup) -> list[tuple[str, str, str]]:
    """The voter as library cells abutted in a row, (cell, input net, output net) each:
    the MAJ3 of the stage-2 drive (its mirror stage is stage 1, its output inverter stage 2),
    then each later stage's inverters in parallel. Equal to `schematic` once netgen joins
    parallel devices (same total widths per stage)."""
    units = stage_units(p)
    maj = f"slewlab_maj3_{units[0]}"
    from ..verify import cell as libcell
    if not libcell.schematic(maj).is_file():
        raise config.LabError(f"no library MAJ3 of drive {units[0]} for stage 2 ({maj})")
    nets = [f"v{k}" for k in range(2, p.n)] + ["X"]
    rows = [(maj, "A B C", nets[0])]
    for k, u in enumerate(units[1:]):
        rows += [(s.inverters[d], nets[k], nets[k + 1]) for d in sizing.realise(u, sorted(s.inverters))]
    return rows


# ---------------------------------------------------------------------- netlists


@dataclass
class Parts:
    """The netlists a corner's decks are built from (text to include, Gate to place)."""
    texts: list[str]
    inv: dict[int, B.Gate]     # drive -> library inverter
    stage: B.Gate              # the MAJ3 with its mirror stage's output exposed
    cell_out: str              # that MAJ3's own output port (joins stage 2)


def parts(s: Setup, level: str, wd: Path) -> Parts:
    texts, inv = [], {}
    for d, name in sorted(s.inverters.items()):
        t, h, sub = B.netlist_text(mirror.cell_netlist(name, level, wd), name, "inv_")
        texts.append(t)
        inv[d] = B.Gate(sub, h, ["A"], "Y")
    spice = mirror.cell_netlist(s.mirror_cell, level, wd)
    t, h, sub, node = mirror.stage(spice, s.mirror_cell, "X", ["A", "B", "C"], wd / "stage", "stg_")
    texts.append(t)
    held = {s.path_input: s.held}
    return Parts(texts, inv, B.Gate(sub, h, ["A", "B", "C"], node, held=held), "X")


def voter_gate(s: Setup, spice: Path, cell: str, prefix: str) -> tuple[str, B.Gate]:
    t, h, sub = B.netlist_text(spice, cell, prefix)
    return t, B.Gate(sub, h, ["A", "B", "C"], "X", held={s.path_input: s.held})


# ---------------------------------------------------------------------- benches


def _drive(deck: B.Deck, pt: Parts, key: str) -> str:
    """Two unit inverters shape vin's edge into the path input (it rises on vin's rise)."""
    deck.inst(pt.inv[1], "A", "vin", f"{key}_d0")
    deck.inst(pt.inv[1], "A", f"{key}_d0", f"{key}_in")
    return f"{key}_in"


def add_chain(deck: B.Deck, pt: Parts, s: Setup, p: sizing.Plan, key: str, load_ff: float) -> None:
    """Stage 1: the mirror stage; its own inverter and realise(units - 1) more make
    stage 2; later stages realise(units). Delay key_f / key_r from the input to the load."""
    a = _drive(deck, pt, key)
    nodes = [f"{key}_s{k}" for k in range(1, p.n + 1)]
    if p.n == 1:
        deck.inst(pt.stage, s.path_input, a, nodes[0])
    else:
        deck.inst(pt.stage, s.path_input, a, nodes[0], extra={pt.cell_out: nodes[1]})
    for k in range(1, p.n):
        u = p.units[k] - (1 if k == 1 else 0)
        if k == 1 and u < 0.5:
            continue   # the MAJ3's own inverter is the whole stage
        for d in sizing.realise(u, sorted(pt.inv)):
            deck.inst(pt.inv[d], "A", nodes[k - 1], nodes[k])
    deck.lines.append(f"C{key} {nodes[-1]} 0 {load_ff:g}f")
    deck._delay(key, a, nodes[-1], False, rises_first=True, inverting=p.n % 2 == 1)


def add_cell(deck: B.Deck, pt: Parts, s: Setup, gate: B.Gate, key: str, load_ff: float,
             optional: bool = False) -> None:
    a = _drive(deck, pt, key)
    deck.inst(gate, s.path_input, a, f"{key}_y")
    deck.lines.append(f"C{key} {key}_y 0 {load_ff:g}f")
    deck._delay(key, a, f"{key}_y", optional, rises_first=True, inverting=False)


def base_deck(lab: config.Lab, corner: str, pt: Parts, s: Setup, fanouts: list[int]) -> B.Deck:
    """tau and p_inv (inverter chains), the unit inverter's and the path input's Cin, and
    the mirror stage's g and p on the path input (its chains): the measured parameters."""
    bn = lab.bench
    d = B.Deck(corner, slew_ps=float(bn["slew_ps"]), width_ns=float(bn["width_ns"]), tmax_ps=float(bn["tmax_ps"]))
    d.cells += pt.texts
    st, ms = int(bn["stages"]), int(bn["measured_stage"])
    for h in fanouts:
        d.chain(f"inv_h{h}", pt.inv[1], "A", h, st, ms)
        d.chain(f"mir_h{h}", pt.stage, s.path_input, h, st, ms)
    d.input_charge("q_inv", pt.inv[1], "A")
    d.input_charge("q_mir", pt.stage, s.path_input)
    return d


def fault_deck(corner: str, text: str, gate: B.Gate, load_ff: float, settle_ns: float) -> tuple[B.Deck, list]:
    """Each input held at 0 and at 1 (6 copies of the voter), the other two switching
    together 0 -> 1 -> 0 (vin). Output sampled settled at 0, 1 and 0 again."""
    d = B.Deck(corner, slew_ps=50.0, t1_ns=settle_ns, width_ns=settle_ns, tmax_ps=20.0,
               tstop_ns=3 * settle_ns)
    d.add_cell(text)
    cases = []
    for pin in gate.inputs:
        for lvl in (0, 1):
            key = f"f_{pin}{lvl}".lower()
            extra = {q: "vin" for q in gate.inputs if q != pin}
            extra[pin] = "vdd" if lvl else "0"
            d.inst(gate, pin, "vin", f"{key}_y", extra=extra)
            d.lines.append(f"C{key} {key}_y 0 {load_ff:g}f")
            for j, (t, want) in enumerate(((0.9, 0), (1.9, 1), (2.9, 0))):
                name = f"{key}_v{j}"
                d.meas.append(f".meas tran {name} FIND v({key}_y) AT={t * settle_ns:g}n")
                d.wanted.add(name)
                d.levels.add(name)
                cases.append((pin, lvl, j, want, name))
    return d, cases


def fault_verdicts(vals: dict[str, float], cases: list, vdd: float) -> list[dict]:
    """One row per (held input, level, sample): the output level against the majority."""
    out = []
    for pin, lvl, j, want, name in cases:
        v = vals[name]
        ok = v > 0.9 * vdd if want else v < 0.1 * vdd
        out.append({"input": pin, "held": lvl, "others": want, "wrong": lvl != want,
                    "v": v, "want": want, "passed": ok})
    return out


def run_decks(decks: dict[str, B.Deck], wd: Path) -> dict[str, dict[str, float]]:
    with ThreadPoolExecutor(JOBS) as ex:
        futs = {k: ex.submit(d.run, wd / "sim") for k, d in decks.items()}
        return {k: f.result() for k, f in futs.items()}


# ---------------------------------------------------------------------- measurement


def _ref_gate(s: Setup, level: str, wd: Path) -> tuple[str, B.Gate]:
    return voter_gate(s, mirror.cell_netlist(s.reference, level, wd), s.reference, "ref_")


def measure(lab: config.Lab, wd: Path, level: str = "extracted", load_ff: float | None = None) -> dict:
    """Sizing (printed), measured parameters, chain delays for N-1, N, N+1 and the reference
    cell, the estimates, and the fault test, at every corner of the report."""
    s = setup(lab)
    rp = lab.report
    load = float(load_ff or s.load_ff)
    fanouts = config.fanouts(lab)
    pt = parts(s, level, wd)
    ref_text, ref = _ref_gate(s, level, wd)
    plan = textbook_plan(s, load)
    plans = {m: textbook_plan(s, load, n=m) for m in (plan.n - 1, plan.n, plan.n + 1) if m >= 1}
    decks, faults = {}, {}
    for c in rp["corners"]:
        decks[f"{c}/base"] = base_deck(lab, c, pt, s, fanouts)
        d = B.Deck(c, slew_ps=float(lab.bench["slew_ps"]), width_ns=float(rp["width_ns"]),
                   tmax_ps=float(lab.bench["tmax_ps"]))
        d.cells += pt.texts + [ref_text]
        for m, p in plans.items():
            add_chain(d, pt, s, p, f"chain{m}", load)
        if load == s.load_ff:   # the reference cell is sized for the stated load only
            add_cell(d, pt, s, ref, "cell", load)
        decks[f"{c}/chains"] = d
        decks[f"{c}/fault"], faults[c] = fault_deck(c, ref_text, ref, load, float(rp["settle_ns"]))
    vals = run_decks(decks, wd)
    out = {"level": level, "load_ff": load, "c_unit_design_ff": s.c_unit_ff, "reference": s.reference,
           "plan": _plan_dict(plan, s), "plans": {m: _plan_dict(p, s) for m, p in plans.items()},
           "assembly": assembly(plan, s) if load == s.load_ff else [],
           "areas": areas(s) if level == "extracted" else {}, "corners": {}}
    for c in rp["corners"]:
        out["corners"][c] = _corner_figures(vals, c, s, plan, plans, fanouts, load)
        out["corners"][c]["faults"] = fault_verdicts(vals[f"{c}/fault"], faults[c], sim.CORNERS[c][2])
    return out


RHBD_VOTER = ("sky130RHBDlib VOTER3X1 (issue 11)", 12.21 * 7.40)   # um^2, a voter without a chain


def areas(s: Setup) -> dict[str, float]:
    """Placement-boundary areas (um^2): ours from the built GDS, the kit's maj3_1 from the kit."""
    import gdstk
    from ..views import compare, liberty
    out = {n: liberty.cell_area(n) for n in (s.mirror_cell, s.reference)}
    kit = compare.kit_match(s.mirror_cell)
    out[kit] = compare.kit_area(kit, gdstk.read_gds(str(compare.kit_gds())))
    out[RHBD_VOTER[0]] = RHBD_VOTER[1]
    return out


def _plan_dict(p: sizing.Plan, s: Setup) -> dict:
    return {"G": p.F * p.c_in / p.c_load, "F": p.F, "n_star": p.n_star, "n": p.n, "f": p.f, "P": p.P, "d_estimate": p.d_estimate,
            "c_in": p.c_in, "caps": p.caps, "units": p.units,
            "cells": [[s.inverters[d] for d in ds] for ds in p.cells]}


def _corner_figures(vals, c, s, plan, plans, fanouts, load) -> dict:
    bv, cv = vals[f"{c}/base"], vals[f"{c}/chains"]
    tau_line = B.chain_fit(bv, "inv", fanouts)
    tau, p_inv = tau_line.slope, tau_line.intercept / tau_line.slope
    vdd = sim.CORNERS[c][2]
    q = {k: (abs(bv[f"{k}_qr"]) + abs(bv[f"{k}_qf"])) / 2 / vdd for k in ("q_inv", "q_mir")}
    mir = B.chain_fit(bv, "mir", fanouts)
    g_m = mir.slope / tau
    # the stage also drives its own 1x output inverter (side load): take it out of p
    p_m = mir.intercept / tau - g_m * q["q_inv"] / q["q_mir"]
    F_meas = g_m * load * 1e-15 / q["q_mir"]
    x = {"tau": tau, "p_inv": p_inv, "c_unit": q["q_inv"], "c_in": q["q_mir"], "g_mirror": g_m,
         "p_mirror": p_m, "F_measured": F_meas, "chains": {}}
    for m in plans:
        r, f, a = B.edge_delays(cv, f"chain{m}")
        est_meas = m * F_meas ** (1 / m) + p_m + (m - 1) * p_inv
        x["chains"][m] = {"rise": r, "fall": f, "delay": a, "d_tau": a / tau,
                          "estimate_textbook": plans[m].d_estimate, "estimate_measured": est_meas}
    best = min(v["delay"] for v in x["chains"].values())
    x["chosen_over_best"] = x["chains"][plan.n]["delay"] / best
    if "cell_r" in cv:
        r, f, a = B.edge_delays(cv, "cell")
        x["cell"] = {"rise": r, "fall": f, "delay": a, "d_tau": a / tau}
    return x


# ---------------------------------------------------------------------- the cell's sources


def cell_sources(lab: config.Lab) -> dict[Path, str]:
    """The reference voter's schematic and Verilog model as the sizing makes them (the
    committed files must equal these: tests/test_lab34.py)."""
    from .. import paths
    from ..verify import cell as libcell
    s = setup(lab)
    p = textbook_plan(s)
    name = cell_name(p)
    if name != s.reference:
        raise config.LabError(f"labs/{lab.name}/lab.toml: the sizing gives {name}, the target names {s.reference}")
    folder = paths.CELLS / name
    v = (f"// {name}: TMR voter X = MAJ(A, B, C), mirror stage and a {p.n - 1}-inverter chain "
         f"sized for {s.load_ff:g} fF\nmodule {name} ({', '.join(ports.order(VOTER_IN, [VOTER_OUT], ()))});\n"
         "  output X;\n  input A, B, C;\n"
         "  assign X = (A & B) | (C & (A | B));\nendmodule\n")
    return {folder / f"{name}.spice": schematic(p, libcell.schematic(s.mirror_cell), s.mirror_cell, s.load_ff),
            folder / f"{name}.v": v}


def main(argv: list[str] | None = None) -> int:
    """`python -m slewlab.labs.voter`: rewrite the reference voter's sources from the sizing."""
    lab = config.load("lab4_voter")
    for f, text in cell_sources(lab).items():
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(text)
        print(f"wrote {f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
