"""`slewlab lab-report`: the figures of each lab, measured on the library's reference
cells (R+C extracted), written to labs/<lab>/report.md; plots only with --png.

Lab 1: tau, p_inv and the FO4 delay from a straight-line fit d = tau (g h + p) (g = 1)
over several fanouts, at each corner, with its residual; an N-stage ring oscillator
beside the textbook relation f = 1 / (2 N d).
Lab 2: the same fit for the inverter, NAND2 (each input) and NOR2 (each input): the
slope ratio to the inverter is the measured g, the intercept over tau is p; the unit
nfet/pfet on-current ratio (the mobility ratio the textbook takes as 2) and the
current of two devices in series against one (the textbook takes 1/2).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import paths
from ..verify import cell as libcell
from ..verify import magic, models, sim
from ..verify.model import SimError
from . import bench as B
from . import config

REF = "../shared/references/001_e8f7b8d19292ca1f.txt"
# tau and p have one definition: `slewlab grade` fits the same fanouts (lab.toml [bench] fanouts)
SAME_FIT = ("`slewlab grade` fits the same fanouts (`[bench] fanouts` in lab.toml), so its tau, "
            "p_inv, g and p at tt are the ones below.")
JOBS = 4   # ngspice processes at once (each loads the model library, ~4 s)


def _gate(cell: str, wd: Path, prefix: str, inputs: list[str], noncontrolling: int = 1):
    spice = magic.extract(libcell.gds(cell), cell, wd / "ext", "rc")
    text, header, sub = B.netlist_text(spice, cell, prefix)
    return text, B.Gate(sub, header, inputs, "Y", noncontrolling)


def chains(lab: config.Lab, corner: str, text: str, gate: B.Gate, pin: str, key: str,
            fanouts: list[int]) -> B.Deck:
    bn = lab.bench
    d = B.Deck(corner, slew_ps=float(bn["slew_ps"]), width_ns=float(lab.report.get("width_ns", 2.0)),
               tmax_ps=float(bn["tmax_ps"]))
    d.add_cell(text)
    for h in fanouts:
        d.chain(f"{key}_h{h}", gate, pin, h, int(bn["stages"]), int(bn["measured_stage"]))
    return d


def _run_all(decks: dict[str, B.Deck], wd: Path) -> dict[str, dict[str, float]]:
    with ThreadPoolExecutor(JOBS) as ex:
        futs = {k: ex.submit(d.run, wd / "sim") for k, d in decks.items()}
        return {k: f.result() for k, f in futs.items()}


def device_currents(corner: str, wd: Path) -> dict[str, float]:
    """Drain currents (A) of 1 um / 0.15 um devices: nfet_01v8 and pfet_01v8_hvt alone and
    two in series, at |Vgs| = VDD with |Vds| = VDD (on-current) and |Vds| = 50 mV (linear)."""
    lib_section, temp, vdd = sim.CORNERS[corner]
    n, p = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
    dims = "w=1 l=0.15"
    L = [f"* slewlab unit device currents corner={corner}", *models.card(lib_section, f"{n} {p}"),
         f".temp {temp}", f"Vdd vdd 0 {vdd}", f"Vlo vlo 0 0.05", f"Vhi vhi 0 {vdd - 0.05:g}",
         "Vsw sw 0 0",
         # nfets: source and bulk at 0, gate at VDD
         f"Xn1 dn1 vdd 0 0 {n} {dims}", "Vn1 vdd dn1 0",
         f"Xn2 dn2 vdd 0 0 {n} {dims}", "Vn2 vlo dn2 0",
         f"Xs1 ds1 vdd ms 0 {n} {dims}", f"Xs2 ms vdd 0 0 {n} {dims}", "Vs1 vdd ds1 0",
         # pfets: source and bulk at VDD, gate at 0
         f"Xp1 dp1 0 vdd vdd {p} {dims}", "Vp1 dp1 0 0",
         f"Xp2 dp2 0 vdd vdd {p} {dims}", "Vp2 dp2 vhi 0",
         f"Xt1 dt1 0 mt vdd {p} {dims}", f"Xt2 mt 0 vdd vdd {p} {dims}", "Vt1 dt1 0 0",
         ".dc Vsw 0 0.01 0.01"]
    names = {"n_on": "Vn1", "n_lin": "Vn2", "n_stack2": "Vs1", "p_on": "Vp1", "p_lin": "Vp2", "p_stack2": "Vt1"}
    for k, v in names.items():
        L.append(f".meas dc {k} FIND i({v}) AT=0")
    L.append(".end")
    import tempfile
    wd.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix=f"devices_{corner}_", dir=wd))
    models.write_spiceinit(d)
    deck = d / "deck.sp"
    deck.write_text("\n".join(L) + "\n")
    vals = sim._run(deck, set(names), set())
    return {k: abs(v) for k, v in vals.items()}


# ---------------------------------------------------------------------- lab 1


def lab1(lab: config.Lab, wd: Path) -> dict:
    rp = lab.report
    fanouts = config.fanouts(lab)
    inv_name = lab.bench["inverter"]
    text, inv = _gate(inv_name, wd, "lib_", ["A"])
    decks = {}
    for c in rp["corners"]:
        decks[f"chain_{c}"] = chains(lab, c, text, inv, "A", "inv", fanouts)
        r = B.Deck(c, slew_ps=float(lab.bench["slew_ps"]), width_ns=float(rp["ring_width_ns"]),
                   tmax_ps=float(lab.bench["tmax_ps"]))
        r.add_cell(text)
        r.ring("ring", inv, "A", int(rp["ring_stages"]), int(rp["ring_periods"]))
        decks[f"ring_{c}"] = r
    vals = _run_all(decks, wd)
    out = {"cell": inv_name, "fanouts": fanouts, "ring_stages": int(rp["ring_stages"]), "corners": {}}
    for c in rp["corners"]:
        v = vals[f"chain_{c}"]
        line = B.chain_fit(v, "inv", fanouts)
        tau, p = line.slope, line.intercept / line.slope
        pts = [dict(zip(("h", "rise", "fall", "avg"), (h, *B.edge_delays(v, f"inv_h{h}")))) for h in fanouts]
        fo4 = next((x["avg"] for x in pts if x["h"] == 4), tau * (4 + p))
        d1 = next((x["avg"] for x in pts if x["h"] == 1), tau * (1 + p))
        n = int(rp["ring_stages"])
        period = vals[f"ring_{c}"]["ring_per"]
        out["corners"][c] = {
            "vdd": sim.CORNERS[c][2], "temp": sim.CORNERS[c][1], "points": pts,
            "tau": tau, "p_inv": p, "fo4": fo4, "fo4_tau": fo4 / tau, "fo4_fit": tau * (4 + p),
            "rms": line.rms, "max_abs": line.max_abs, "max_rel": line.max_rel,
            "ring_period": period, "ring_f": 1 / period, "ring_stage": period / (2 * n),
            "d_fo1": d1, "ring_f_pred": 1 / (2 * n * d1),
            "ring_f_textbook": 1 / (2 * n * tau * (1 + 1.0)),   # p = 1: d(FO1) = 2 tau
        }
    return out


def lab1_md(r: dict) -> str:
    n = r["ring_stages"]
    L = ["# Lab 1 report: slewlab_inv_1 (the reference)", "",
         "Regenerated by `slewlab lab-report lab1_inverter` (plots: add `--png DIR`). Reference cell "
         f"`{r['cell']}`, Magic R+C extraction, ngspice, SKY130 combined models. Bench: chains of "
         "4 inverters, each driving h copies of itself; stage 3 measured (50 %-50 %), rise and fall "
         "averaged; fit d = tau (g h + p) with g = 1 over " + config.fanout_text(r["fanouts"]) + ". "
         + SAME_FIT,
         "", "## Figures", "",
         "| corner | tau (ps) | p_inv | FO4 (ps) | FO4 / tau | fit residual rms (ps) | max residual |",
         "|---|---|---|---|---|---|---|"]
    for c, x in r["corners"].items():
        L.append(f"| {c} ({x['temp']:g} C, {x['vdd']:.2f} V) | {x['tau'] * 1e12:.1f} | {x['p_inv']:.2f} | "
                 f"{x['fo4'] * 1e12:.1f} | {x['fo4_tau']:.2f} | {x['rms'] * 1e12:.2f} | "
                 f"{x['max_abs'] * 1e12:.2f} ps ({x['max_rel'] * 100:.1f} %) |")
    L += ["", "## Delay against fanout", ""]
    for c, x in r["corners"].items():
        L += [f"{c}:", "", "| h | rise (ps) | fall (ps) | d (ps) | fit (ps) | d / tau |", "|---|---|---|---|---|---|"]
        for pt in x["points"]:
            fitv = x["tau"] * (pt["h"] + x["p_inv"])
            L.append(f"| {pt['h']} | {pt['rise'] * 1e12:.1f} | {pt['fall'] * 1e12:.1f} | {pt['avg'] * 1e12:.1f} | "
                     f"{fitv * 1e12:.1f} | {pt['avg'] / x['tau']:.2f} |")
        L.append("")
    L += ["## Ring oscillator", "",
          f"{n} inverters in a loop (each at fanout 1), started by `.ic`, period averaged over "
          "cycles 2 onwards.", "",
          "| corner | period (ps) | f (GHz) | T / 2N (ps) | FO1 chain d(1) (ps) | 1 / (2 N d(1)) (GHz) | "
          "textbook 1 / (4 N tau) (GHz) |", "|---|---|---|---|---|---|---|"]
    for c, x in r["corners"].items():
        L.append(f"| {c} | {x['ring_period'] * 1e12:.0f} | {x['ring_f'] / 1e9:.3f} | {x['ring_stage'] * 1e12:.1f} | "
                 f"{x['d_fo1'] * 1e12:.1f} | {x['ring_f_pred'] / 1e9:.3f} | {x['ring_f_textbook'] / 1e9:.3f} |")
    tt = next(iter(r["corners"].values()))
    L += ["", "## Beside the textbook", "",
          f"- The notes ({REF}, \"Warm-ups with Logical Effort\") give an N-stage ring at FO1 a "
          "frequency of 1/(4N) in units of tau, i.e. 1/(2 N d) with d = 2 tau at FO1 when p = 1. "
          "Measured, the ring runs at 1/(2 N d(1)) with d(1) from the fanout chain to within "
          f"{abs(tt['ring_f'] / tt['ring_f_pred'] - 1) * 100:.1f} % ({next(iter(r['corners']))}): the relation holds. "
          f"It misses 1/(4 N tau) because p_inv is {tt['p_inv']:.2f}, not 1: d(1) = "
          f"{tt['d_fo1'] / tt['tau']:.2f} tau.",
          f"- The notes put the FO4 delay at about 5 tau (p = 1). Measured FO4 = "
          + ", ".join(f"{x['fo4_tau']:.2f} tau ({c})" for c, x in r["corners"].items())
          + ": 4 + p_inv, as d = tau (h + p) says, and the straight line fits within the residual above.",
          "- p_inv below 1 means the inverter's own drain capacitance is smaller than its input "
          "capacitance (gate plus the routed input wire of the tall cell); both scale with the corner "
          "together with tau, so p_inv hardly moves from tt to ss while tau grows with the slower corner.",
          ""]
    return "\n".join(L)


# ---------------------------------------------------------------------- lab 2


def lab2(lab: config.Lab, wd: Path) -> dict:
    rp = lab.report
    fanouts = config.fanouts(lab)
    inv_name = lab.bench["inverter"]
    inv_text, inv = _gate(inv_name, wd, "lib_", ["A"])
    gates = {"inv": (inv_name, inv_text, inv, ["A"])}
    for t in lab.targets.values():
        text, g = _gate(t.reference, wd, f"{t.name}_", t.inputs, t.noncontrolling)
        gates[t.name] = (t.reference, text, g, t.inputs)
    decks = {}
    for c in rp["corners"]:
        for name, (_, text, g, pins) in gates.items():
            for pin in pins:
                decks[f"{c}/{name}/{pin}"] = chains(lab, c, text, g, pin, f"{name}_{pin}".lower(), fanouts)
        q = B.Deck(c, slew_ps=float(lab.bench["slew_ps"]), width_ns=float(rp.get("width_ns", 2.0)),
                   tmax_ps=float(lab.bench["tmax_ps"]))
        for name, (_, text, g, pins) in gates.items():
            q.add_cell(text)
            for pin in pins:
                q.input_charge(f"q_{name}_{pin}".lower(), g, pin)
        decks[f"{c}/cin"] = q
    with ThreadPoolExecutor(len(rp["corners"])) as ex:
        devs = {c: ex.submit(device_currents, c, wd / "devices") for c in rp["corners"]}
        vals = _run_all(decks, wd)
        devs = {c: f.result() for c, f in devs.items()}
    out = {"fanouts": fanouts, "corners": {}}
    for c in rp["corners"]:
        inv_v = vals[f"{c}/inv/A"]
        lines = {e: B.chain_fit(inv_v, "inv_a", fanouts, e) for e in ("avg", "rise", "fall")}
        tau = lines["avg"].slope
        dv = devs[c]
        cor = {"tau": tau, "p_inv": lines["avg"].intercept / tau,
               "mobility_on": dv["n_on"] / dv["p_on"], "mobility_lin": dv["n_lin"] / dv["p_lin"],
               "n_stack": dv["n_stack2"] / dv["n_on"], "p_stack": dv["p_stack2"] / dv["p_on"],
               "inv_rise_fall": lines["rise"].slope / lines["fall"].slope, "devices": dv, "gates": {}}
        vdd = sim.CORNERS[c][2]
        qv = vals[f"{c}/cin"]
        cin = {k: (abs(qv[f"q_{k}_qr"]) + abs(qv[f"q_{k}_qf"])) / 2 / vdd
               for k in [f"{n}_{p}".lower() for n, (_, _, _, pins) in gates.items() for p in pins]}
        cor["cin_inv"] = cin["inv_a"]
        for name, (cell, _, _, pins) in gates.items():
            for pin in pins:
                v = vals[f"{c}/{name}/{pin}"]
                key = f"{name}_{pin}".lower()
                fl = {e: B.chain_fit(v, key, fanouts, e) for e in ("avg", "rise", "fall")}
                cor["gates"][f"{name}.{pin}"] = {
                    "cell": cell, "g": fl["avg"].slope / tau, "p": fl["avg"].intercept / tau,
                    "g_rise": fl["rise"].slope / lines["rise"].slope,
                    "g_fall": fl["fall"].slope / lines["fall"].slope,
                    "rms": fl["avg"].rms, "max_rel": fl["avg"].max_rel, "cin": cin[key],
                    "points": [dict(zip(("h", "rise", "fall", "avg"), (h, *B.edge_delays(v, f"{key}_h{h}"))))
                               for h in fanouts]}
        out["corners"][c] = cor
    return out


TEXTBOOK = {"inv": (1.0, 1.0), "nand2": (4 / 3, 2.0), "nor2": (5 / 3, 2.0)}


def lab2_md(r: dict) -> str:
    L = ["# Lab 2 report: logical effort of slewlab_nand2_1 and slewlab_nor2_1", "",
         "Regenerated by `slewlab lab-report lab2_nand_nor` (plots: `--png DIR`). Reference cells, "
         "Magic R+C extraction, ngspice. Bench: for each gate and each input, chains of 4 copies of "
         "the gate, each driving h copies of itself through the same input (the other input held "
         "non-controlling: VDD for NAND2, 0 for NOR2), stage 3 measured; h = "
         + ", ".join(map(str, r["fanouts"])) + ". " + SAME_FIT + " Fit d = s h + i; tau = s of the inverter; "
         "g = s / tau, p = i / tau. Per edge: g_rise = s_rise / s_rise(inverter), likewise fall.", ""]
    for c, x in r["corners"].items():
        L += [f"## {c}", "",
              f"tau = {x['tau'] * 1e12:.1f} ps, p_inv = {x['p_inv']:.2f}", "",
              "| gate.input | g | textbook g | g_rise | g_fall | p | p / p_inv | textbook p / p_inv | fit rms (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for k, gx in x["gates"].items():
            tg, tp = TEXTBOOK[k.split(".")[0]]
            L.append(f"| {k} | {gx['g']:.3f} | {tg:.3f} | {gx['g_rise']:.3f} | {gx['g_fall']:.3f} | "
                     f"{gx['p']:.2f} | {gx['p'] / x['p_inv']:.2f} | {tp:.0f} | {gx['rms'] * 1e12:.2f} |")
        dv = x["devices"]
        L += ["", "Unit devices (W 1 um, L 0.15 um, |Vgs| = VDD):", "",
              "| | nfet_01v8 | pfet_01v8_hvt | n / p |", "|---|---|---|---|",
              f"| on-current, abs(Vds) = VDD (uA) | {dv['n_on'] * 1e6:.0f} | {dv['p_on'] * 1e6:.0f} | "
              f"{x['mobility_on']:.2f} |",
              f"| linear, abs(Vds) = 50 mV (uA) | {dv['n_lin'] * 1e6:.1f} | {dv['p_lin'] * 1e6:.1f} | "
              f"{x['mobility_lin']:.2f} |",
              f"| two in series / one, on-current | {x['n_stack']:.2f} | {x['p_stack']:.2f} | |",
              "", f"Inverter: rise slope / fall slope = {x['inv_rise_fall']:.2f}.", ""]
    return "\n".join(L)


TEXTBOOK_CIN = {"inv": 1.0, "nand2": 4 / 3, "nor2": 5 / 3}


def first_order(x: dict) -> dict[str, dict]:
    """First-order g per gate input from measured parts: g_edge = Cin ratio x drive factor,
    the drive factor 1 for a parallel edge and 0.5 / (stack current ratio) for a stacked
    edge (NAND2 fall, NOR2 rise); averaged with the inverter's rise/fall weight w."""
    w = x["inv_rise_fall"]
    out = {}
    for k, gx in x["gates"].items():
        kind = k.split(".")[0]
        cr = gx["cin"] / x["cin_inv"]
        kf = 0.5 / x["n_stack"] if kind == "nand2" else 1.0
        kr = 0.5 / x["p_stack"] if kind == "nor2" else 1.0
        gf, gr = cr * kf, cr * kr
        out[k] = {"cin_ratio": cr, "g_fall": gf, "g_rise": gr, "g": (gf + w * gr) / (1 + w)}
    return out


def gate_widths(cell: str, pin: str) -> tuple[float, float]:
    """Total nfet and pfet width (um) on the gate of `pin` in the hand schematic."""
    from ..generator import netlist
    sub = netlist.parse(libcell.schematic(cell), cell)
    n = sum(d.w for d in sub.devices if d.g == pin and d.kind == "n") / 1000
    p = sum(d.w for d in sub.devices if d.g == pin and d.kind == "p") / 1000
    return n, p


def cin_split(x: dict) -> tuple[float, float, float] | None:
    """Solve Cin = Cn Wn + Cp Wp + C0 over the A inputs of inv, nand2, nor2 (F/um, F/um, F)."""
    rows = []
    for k in ("inv.A", "nand2.A", "nor2.A"):
        if k not in x["gates"]:
            return None
        wn, wp = gate_widths(x["gates"][k]["cell"], "A")
        rows.append((wn, wp, 1.0, x["gates"][k]["cin"]))
    (a1, b1, c1, d1), (a2, b2, c2, d2), (a3, b3, c3, d3) = rows
    det = a1 * (b2 * c3 - b3 * c2) - b1 * (a2 * c3 - a3 * c2) + c1 * (a2 * b3 - a3 * b2)
    if abs(det) < 1e-12:
        return None
    cn = (d1 * (b2 * c3 - b3 * c2) - b1 * (d2 * c3 - d3 * c2) + c1 * (d2 * b3 - d3 * b2)) / det
    cp = (a1 * (d2 * c3 - d3 * c2) - d1 * (a2 * c3 - a3 * c2) + c1 * (a2 * d3 - a3 * d2)) / det
    c0 = (a1 * (b2 * d3 - b3 * d2) - b1 * (a2 * d3 - a3 * d2) + d1 * (a2 * b3 - a3 * b2)) / det
    return cn, cp, c0


def lab2_explain(r: dict) -> str:
    c, x = next(iter(r["corners"].items()))
    g = x["gates"]
    mu, mu_lin = x["mobility_on"], x["mobility_lin"]
    w = x["inv_rise_fall"]
    fo = first_order(x)
    left = [g[k]["g"] / fo[k]["g"] for k in g if not k.startswith("inv")]
    sp = cin_split(x)
    split_text = "" if sp is None else (
        f" Solved over the A inputs, Cin = {sp[0] * 1e15:.2f} fF/um x nMOS width + {sp[1] * 1e15:.2f} fF/um "
        f"x pMOS width + {sp[2] * 1e15:.2f} fF: the hvt pMOS presents {sp[1] / sp[0]:.2f} x the nMOS "
        "capacitance per width, and the fixed part (pin wire) is shared by every gate, so the pMOS-heavy "
        "NOR2 lands far under 5/3.")
    L = ["## Why the measured g differs from 4/3 and 5/3", "",
         f"The notes ({REF}, \"Calculating Logical Effort for a Gate\") size every gate for the drive "
         "of an inverter with a 2x pMOS and a 1x nMOS, which assumes a mobility ratio of 2, and count "
         "input capacitance as transistor width. Then NAND2 (2x nMOS in series, 2x pMOS in "
         "parallel) has g = 4/3 and NOR2 (1x nMOS in parallel, 4x pMOS in series) g = 5/3. The library "
         f"keeps that sizing. Measured at {c}:", "",
         f"1. **Mobility ratio.** A unit nfet carries {mu:.2f} x the on-current of a unit hvt pfet "
         f"({mu_lin:.2f} x at 50 mV, where the ratio is closest to the mobility ratio itself), not 2. "
         "With pMOS sized 2x, every pull-up (inverter and gates alike) is slower than its pull-down: the "
         f"inverter's rise slope is w = {w:.2f} x its fall slope. At this sizing the ratio does not change "
         "the g of an edge (gate and inverter pull up through the same hvt pfets), it weights the edges: "
         f"g = (g_fall + w g_rise) / (1 + w). Had the cells been sized for equal rise and fall at the "
         f"measured ratio (pMOS {mu:.2f}x), the textbook formulas would give (2 + mu)/(1 + mu) = "
         f"{(2 + mu) / (1 + mu):.2f} for NAND2 and (1 + 2 mu)/(1 + mu) = {(1 + 2 * mu) / (1 + mu):.2f} for "
         "NOR2: a weak pMOS makes NAND2 cheaper and NOR2 dearer than 4/3 and 5/3.",
         f"2. **Stacks are not two resistors.** Two unit nfets in series carry {x['n_stack']:.2f} x the current "
         f"of one (the resistor model says 0.50): each sees half the drain voltage and loses less to velocity "
         f"saturation, so the NAND2's pull-down is {0.5 / x['n_stack']:.2f} x the textbook's resistance. "
         f"Two hvt pfets carry {x['p_stack']:.2f} x (the slow, less saturated pMOS stays near 0.5): the "
         "NOR2's series pull-up is about as the textbook says.",
         "3. **Input capacitance is not only width.** The charge each input draws on a full swing "
         "(gate, routed input wire, Miller overlap; output loaded by one copy) gives the measured "
         f"Cin ratio below (inverter: {x['cin_inv'] * 1e15:.2f} fF)." + split_text + " The input B is "
         "lighter than A: its series device has the inner node on its drain, not the swinging output, "
         "so it draws less Miller charge.", "",
         "| gate.input | Cin ratio (textbook) | first-order g_fall | g_fall | first-order g_rise | g_rise | "
         "first-order g | measured g | measured / first-order |", "|---|---|---|---|---|---|---|---|---|"]
    for k, f in fo.items():
        if k.startswith("inv"):
            continue
        m = g[k]
        L.append(f"| {k} | {f['cin_ratio']:.2f} ({TEXTBOOK_CIN[k.split('.')[0]]:.2f}) | {f['g_fall']:.2f} | "
                 f"{m['g_fall']:.2f} | {f['g_rise']:.2f} | {m['g_rise']:.2f} | {f['g']:.2f} | {m['g']:.2f} | "
                 f"{m['g'] / f['g']:.2f} |")
    L += ["",
          f"These three account for most of the gap: from 4/3 and 5/3 to the first-order column. The "
          f"measured g is then {min(left):.2f}..{max(left):.2f} x the first-order value for every gate "
          "and input alike. This bench does not separate that remainder; the likely part is what "
          "d = tau (g h + p) leaves out: in a chain a stage's input ramp also slows with h, and the "
          "charge-based Cin (output at fanout 1) is not the capacitance seen at every h.",
          ""]
    pairs = [(g[f"{n}.A"], g[f"{n}.B"]) for n in ("nand2", "nor2") if f"{n}.A" in g and f"{n}.B" in g]
    if pairs and all(b["g"] < a["g"] and b["p"] > a["p"] for a, b in pairs):
        L.append("The inputs differ: B, the input nearest the rail, has the lower g and the higher p "
                 "(when it switches, its device must also charge or discharge the inner node between "
                 "the series devices), A the reverse. At small h the p term wins: drive a late-arriving "
                 "signal into A, the input next to the output.")
    else:
        L.append("The inputs differ: see g and p per input in the tables above.")
    L.append("")
    return "\n".join(L)


# ---------------------------------------------------------------------- output


def plot_series(x: dict) -> dict[str, dict]:
    """Each measured line of a corner: points, g and p (lab 1 has only the inverter)."""
    if "gates" in x:
        return x["gates"]
    return {"inv.A": {"points": x["points"], "g": 1.0, "p": x["p_inv"]}}


def _plot_corner(plt, lab: str, c: str, x: dict, fanouts: list[int]):
    """Delay (ps) against h: the measured points, each fitted line drawn from h = 0 (its
    intercept is p tau), axes from 0, tau marked as the inverter line's rise over one h."""
    fig, ax = plt.subplots(figsize=(7, 4.5))
    tau = x["tau"] * 1e12
    hmax = max(fanouts)
    for k, gx in plot_series(x).items():
        pts = gx["points"]
        line = ax.plot([0, hmax], [tau * gx["p"], tau * (gx["g"] * hmax + gx["p"])], "-", lw=1)[0]
        ax.plot([q["h"] for q in pts], [q["avg"] * 1e12 for q in pts], "o", color=line.get_color(),
                label=f"{k}: g = {gx['g']:.2f}, p = {gx['p']:.2f}")
        ax.plot([0], [tau * gx["p"]], "s", color=line.get_color(), mfc="none")
    p_inv = x["p_inv"]
    ax.annotate(f"p_inv tau = {p_inv * tau:.1f} ps\n(p_inv = {p_inv:.2f}, intercept at h = 0)",
                (0, p_inv * tau), xytext=(0.3, p_inv * tau * 0.35), arrowprops={"arrowstyle": "->"})
    # slope triangle on the inverter's line: one unit of h adds tau
    h0 = 1.0
    y0 = tau * (h0 + p_inv)
    ax.plot([h0, h0 + 1, h0 + 1], [y0, y0, y0 + tau], "k:", lw=1)
    ax.annotate(f"tau = {tau:.1f} ps", (h0 + 1, y0 + tau / 2), xytext=(h0 + 1.15, y0 + tau / 3))
    ax.set_xlim(0, hmax + 0.5)
    ax.set_ylim(0, None)
    ax.set_xlabel("electrical effort h (fanout)")
    ax.set_ylabel("stage delay d (ps)")
    ax.set_title(f"{lab} {c}: d = tau (g h + p), fit over {config.fanout_text(fanouts)}")
    ax.grid(True)
    ax.legend(fontsize=8, loc="lower right")
    return fig


def plot(lab: str, r: dict, out: Path) -> list[Path]:
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SimError("--png needs matplotlib (pip install -r requirements.txt)") from None
    out.mkdir(parents=True, exist_ok=True)
    files = []
    for c, x in r["corners"].items():
        fig = _plot_corner(plt, lab, c, x, r["fanouts"])
        f = out / f"{lab}_{c}_delay_vs_fanout.png"
        fig.savefig(f, dpi=100, bbox_inches="tight")
        plt.close(fig)
        files.append(f)
    return files


def measure(lab_name: str, wd: Path | None = None, load_ff: float | None = None) -> tuple[dict, str]:
    """The figures and the report text of a lab, measured in `wd` (default
    build/lab-report/<lab>); no file written (tests/test_lab_reports.py compares the text
    with the committed report)."""
    lab = config.load(lab_name)
    if lab.report.get("kind") == "upset":   # labs 5, 6 (labs/seq_report.py)
        from . import seq_report
        return seq_report.measure(lab, wd)
    wd = Path(wd or paths.BUILD / "lab-report" / lab_name)
    for t in lab.targets.values():
        libcell.gds(t.reference)   # FileNotFoundError: run slewlab build first
    kind = lab.report.get("kind")
    if kind == "inverter":
        r = lab1(lab, wd)
        return r, lab1_md(r)
    if kind == "gates":
        r = lab2(lab, wd)
        return r, lab2_md(r) + "\n" + lab2_explain(r)
    if kind in ("mirror", "voter"):   # labs 3 and 4: labs/mirror.py, labs/voter.py
        from . import report34
        return report34.measure(lab, wd, load_ff)
    raise config.LabError(f"labs/{lab_name}/lab.toml: [report] kind must be inverter, gates, mirror, voter "
                          "or upset")


def write(lab_name: str, png: Path | None = None, out: Path | None = None,
          load_ff: float | None = None, measure_again: bool = True) -> str:
    """Measure, write the report (default labs/<lab>/report.md), optionally the plots."""
    lab = config.load(lab_name)
    if lab.report.get("kind") == "upset":   # labs 5, 6 (labs/seq_report.py)
        from . import seq_report
        return seq_report.write(lab, out, measure_again)
    wd = paths.BUILD / "lab-report" / lab_name
    kind = lab.report.get("kind")
    r, text = measure(lab_name, wd, load_ff)
    if kind == "voter" and load_ff is not None and out is None:   # a trainee's load: not the committed report
        out = wd / f"report_{load_ff:g}fF.md"
    Path(out or lab.folder / "report.md").write_text(text)
    import json
    (wd / "figures.json").write_text(json.dumps(r, indent=1))
    if png is not None and kind in ("mirror", "voter"):
        text += "\n(no plots for this lab: the figures are in the report's tables)"
    elif png is not None:
        for f in plot(lab_name, r, png):
            text += f"\nwrote {f}"
    return text
