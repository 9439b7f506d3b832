"""Lab 3: logical effort g and parasitic delay p of the MAJ3 mirror stage, per input.

The library's MAJ3 is a mirror stage (inverting) and an output inverter. The stage is
measured on its own: its output net is exposed as a port (labs/inner.py, found by
structure, so it works on a schematic, the reference's extraction and a trainee's), and
chains of copies of the stage drive h copies of themselves through one input, the other
two held at different levels (MAJ3 passes an input only when the other two differ; each
input is measured with both choices). Each stage also drives its own cell's output
inverter, a fixed side load: the fit's intercept is p + g C_side / Cin, and p is
reported with that term taken out (C_side taken as the unit inverter's measured input).

The prediction follows the reference's notation (../shared/references/001_e8f7b8d19292ca1f.txt,
"Calculating Logical Effort for a Gate"): widths in units of the unit nMOS, the unit
inverter's input 3 units; a stage's drive is its worst series stack's conductance
relative to the unit inverter's. It is computed from the hand schematic (`predict`).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import template as T
from ..generator import netlist as gen_netlist
from ..verify import cell as libcell
from ..verify import magic, sim
from . import bench as B
from . import config, inner

LEVELS = ("schematic", "extracted")
JOBS = 4


# ---------------------------------------------------------------------- netlists


def cell_netlist(cell: str, level: str, wd: Path) -> Path:
    """The hand schematic, or the Magic R+C extraction of the built cell."""
    if level == "schematic":
        return libcell.schematic(cell)
    if level == "extracted":
        return magic.extract(libcell.gds(cell), cell, wd / "ext", "rc")
    raise config.LabError(f"netlist level must be one of {', '.join(LEVELS)}, not {level}")


def sides(pin: str, inputs: list[str]) -> list[dict[str, int]]:
    """The two ways to hold the other two inputs of a MAJ3 so that `pin` decides."""
    a, b = [p for p in inputs if p != pin]
    return [{a: 1, b: 0}, {a: 0, b: 1}]


def side_name(held: dict[str, int]) -> str:
    return ",".join(f"{k}={v}" for k, v in held.items())


def stage(spice: Path, cell: str, output: str, inputs: list[str], wd: Path, prefix: str
          ) -> tuple[str, list[str], str, str]:
    """Netlist text of `cell` with its inner stage exposed, prefixed for a shared deck:
    (text, header, subckt name, exposed port)."""
    text, header, node = inner.expose(spice, cell, output)
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / f"{prefix}{cell}.stage.spice"
    f.write_text(text)
    t, h, sub = B.netlist_text(f, cell, prefix)
    return t, h, sub, node


def stage_gates(sub: str, header: list[str], node: str, inputs: list[str]) -> dict[str, B.Gate]:
    """One Gate per (input, side condition), keyed 'A:B=1,C=0'."""
    out = {}
    for pin in inputs:
        for held in sides(pin, inputs):
            out[f"{pin}:{side_name(held)}"] = B.Gate(sub, header, inputs, node, held={pin: held})
    return out


def key_of(name: str) -> str:
    """A deck-safe measurement key for 'A:B=1,C=0'."""
    return "m_" + name.replace(":", "_").replace(",", "_").replace("=", "").lower()


# ---------------------------------------------------------------------- prediction


def predict(cell: str) -> dict:
    """Textbook g per input and p of the mirror stage from the hand schematic: widths in
    unit-nMOS units (T.WN_UNIT), the unit inverter's input = 3 units, drive = the
    conductance of the weakest pull-down path over the unit nMOS (series widths add as
    resistances; the p network has the same shape at twice the width: the same drive in
    the notation's 2:1 world). p = drain width on the stage's output / (3 x drive)."""
    sub = gen_netlist.parse(libcell.schematic(cell), cell)
    inputs = _inputs(sub)
    out = next(p for p in sub.signal_ports if p not in inputs)
    xb = inner.driver_net(libcell.schematic(cell).read_text(), cell, out)
    stage_devs = [d for d in sub.devices if d.g in inputs]
    unit = T.WN_UNIT
    drive = _weakest_path(stage_devs, xb, "VGND") / unit
    cin = {p: sum(d.w for d in stage_devs if d.g == p) / unit for p in inputs}
    drains = sum(d.w for d in stage_devs if xb in (d.d, d.s)) / unit
    return {"drive": drive, "cin_units": cin, "g": {p: c / (3 * drive) for p, c in cin.items()},
            "p": drains / (3 * drive), "output_drain_units": drains, "stage_output": xb}


def _inputs(sub) -> list[str]:
    """Ports that drive gates of the first stage (the cell's inputs)."""
    gates = {d.g for d in sub.devices}
    return [p for p in sub.signal_ports if p in gates]


def _weakest_path(devs, src: str, dst: str) -> float:
    """Smallest conductance (sum over series of 1/w, inverted) among the simple n paths
    from src to dst: the drive of the worst input pattern that pulls src down."""
    ns = [d for d in devs if d.kind == "n"]
    best = [float("inf")]

    def walk(node, used, r):
        if node == dst:
            best[0] = min(best[0], 1 / r)
            return
        for i, d in enumerate(ns):
            if i in used or node not in (d.d, d.s):
                continue
            walk(d.s if node == d.d else d.d, used | {i}, r + 1 / d.w)
    walk(src, frozenset(), 0.0)
    if best[0] == float("inf"):
        raise config.LabError(f"no pull-down path from {src} to {dst}")
    return best[0]


# ---------------------------------------------------------------------- benches


def _deck(lab: config.Lab, corner: str) -> B.Deck:
    bn = lab.bench
    return B.Deck(corner, slew_ps=float(bn["slew_ps"]), width_ns=float(lab.report.get("width_ns", 2.0)),
                  tmax_ps=float(bn["tmax_ps"]))


def decks(lab: config.Lab, corner: str, inv: tuple[str, B.Gate], stg: tuple[str, dict[str, B.Gate]],
          cellg: tuple[str, B.Gate], fanouts: list[int]) -> dict[str, B.Deck]:
    """Per corner: the inverter's chains (tau), the stage's chains per input and side,
    the input charges (Cin), and the whole cell into a fixed load per input and side."""
    bn = lab.bench
    stages, measured = int(bn["stages"]), int(bn["measured_stage"])
    out = {}
    d = _deck(lab, corner)
    d.add_cell(inv[0])
    for h in fanouts:
        d.chain(f"inv_h{h}", inv[1], "A", h, stages, measured)
    out["inv"] = d
    for name, g in stg[1].items():   # one deck per input: both side choices, every fanout
        pin = name.split(":")[0]
        if pin not in out:
            out[pin] = _deck(lab, corner)
            out[pin].add_cell(stg[0])
        for h in fanouts:
            out[pin].chain(f"{key_of(name)}_h{h}", g, pin, h, stages, measured)
    q = _deck(lab, corner)
    q.add_cell(inv[0])
    q.add_cell(stg[0])
    q.input_charge("q_inv", inv[1], "A")
    inputs = next(iter(stg[1].values())).inputs
    for pin in inputs:   # Cin does not depend on the side levels: the first choice
        name = f"{pin}:{side_name(sides(pin, inputs)[0])}"
        q.input_charge(f"q_{key_of(name)}", stg[1][name], pin)
    for name, g in stg[1].items():
        pin = name.split(":")[0]
        cg = B.Gate(cellg[1].subckt, cellg[1].header, g.inputs, cellg[1].output, held=g.held)
        q.fixed(f"fx_{key_of(name)}", inv[1], cg, pin, int(bn["load_fanout"]), inverting=False)
    if cellg[0] != stg[0]:
        q.add_cell(cellg[0])
    out["cin"] = q
    return out


def measure(lab: config.Lab, wd: Path, level: str = "extracted") -> dict:
    """Every figure of lab 3 at every corner of the report."""
    rp = lab.report
    fanouts = config.fanouts(lab)
    tgt = next(iter(lab.targets.values()))
    inv_name = lab.bench["inverter"]
    inv_t, inv_h, inv_s = B.netlist_text(cell_netlist(inv_name, level, wd), inv_name, "lib_")
    inv = B.Gate(inv_s, inv_h, ["A"], "Y")
    spice = cell_netlist(tgt.reference, level, wd)
    st_t, st_h, st_s, node = stage(spice, tgt.reference, tgt.output, tgt.inputs, wd / "stage", "stg_")
    c_t, c_h, c_s = B.netlist_text(spice, tgt.reference, "cell_")
    cellg = B.Gate(c_s, c_h, tgt.inputs, tgt.output)
    gates = stage_gates(st_s, st_h, node, tgt.inputs)
    all_decks = {}
    for c in rp["corners"]:
        for k, d in decks(lab, c, (inv_t, inv), (st_t, gates), (c_t, cellg), fanouts).items():
            all_decks[f"{c}/{k}"] = d
    from .report import device_currents   # lab 2's unit-device bench
    with ThreadPoolExecutor(JOBS) as ex:
        devs = {c: ex.submit(device_currents, c, wd / "devices") for c in rp["corners"]}
        futs = {k: ex.submit(d.run, wd / "sim") for k, d in all_decks.items()}
        vals = {k: f.result() for k, f in futs.items()}
    out = {"cell": tgt.reference, "level": level, "fanouts": fanouts, "stage_port": node,
           "predict": predict(tgt.reference), "corners": {}}
    for c in rp["corners"]:
        out["corners"][c] = _figures(vals, c, gates, tgt.inputs, fanouts)
        dv = devs[c].result()
        out["corners"][c].update(n_stack=dv["n_stack2"] / dv["n_on"], p_stack=dv["p_stack2"] / dv["p_on"])
        out["corners"][c]["first_order"] = first_order(out["corners"][c])
    return out


def first_order(x: dict) -> dict[str, dict[str, float]]:
    """g per input from measured parts, as lab 2 does: every path of the mirror stage is
    two unit devices in series, so its drive is the two-in-series current ratio of the
    unit device (n for the falling output, p for the rising); g_edge = Cin ratio / drive;
    the edges weighted by the inverter's rise/fall slope ratio w."""
    w = x["inv_rise_fall"]
    out = {}
    for pin, v in x["inputs"].items():
        gf, gr = v["cin_ratio"] / x["n_stack"], v["cin_ratio"] / x["p_stack"]
        out[pin] = {"g_fall": gf, "g_rise": gr, "g": (gf + w * gr) / (1 + w)}
    return out


def _figures(vals: dict, c: str, gates: dict[str, B.Gate], inputs: list[str], fanouts: list[int]) -> dict:
    iv = vals[f"{c}/inv"]
    lines = {e: B.chain_fit(iv, "inv", fanouts, e) for e in ("avg", "rise", "fall")}
    tau = lines["avg"].slope
    vdd = sim.CORNERS[c][2]
    qv = vals[f"{c}/cin"]

    def cin(key):
        return (abs(qv[f"{key}_qr"]) + abs(qv[f"{key}_qf"])) / 2 / vdd
    c_inv = cin("q_inv")
    x = {"tau": tau, "p_inv": lines["avg"].intercept / tau, "cin_inv": c_inv, "cases": {}, "inputs": {},
         "inv_rise_fall": lines["rise"].slope / lines["fall"].slope}
    for name in gates:
        pin = name.split(":")[0]
        k = key_of(name)
        fl = {e: B.chain_fit(vals[f"{c}/{pin}"], k, fanouts, e) for e in ("avg", "rise", "fall")}
        r, f, a = B.edge_delays(qv, f"fx_{k}_dut")
        x["cases"][name] = {
            "pin": pin, "g": fl["avg"].slope / tau, "p_raw": fl["avg"].intercept / tau,
            "g_rise": fl["rise"].slope / lines["rise"].slope, "g_fall": fl["fall"].slope / lines["fall"].slope,
            "rms": fl["avg"].rms, "cell_delay": a, "cell_rise": r, "cell_fall": f}
    for pin in inputs:
        cs = [v for v in x["cases"].values() if v["pin"] == pin]
        q = cin(f"q_{key_of(pin + ':' + side_name(sides(pin, inputs)[0]))}")
        g = sum(v["g"] for v in cs) / len(cs)
        p_raw = sum(v["p_raw"] for v in cs) / len(cs)
        x["inputs"][pin] = {"g": g, "p_raw": p_raw, "cin": q, "cin_ratio": q / c_inv,
                            "p": p_raw - g * c_inv / q,
                            "g_rise": sum(v["g_rise"] for v in cs) / len(cs),
                            "g_fall": sum(v["g_fall"] for v in cs) / len(cs),
                            "cell_delay": sum(v["cell_delay"] for v in cs) / len(cs)}
    return x
