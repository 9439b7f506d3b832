"""Our logic row cells against the sky130_fd_sc_hd cell of the same function and nearest
drive, both simulated the same way on their Magic R+C extraction.

The kit cell is extracted at run time from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds into
build/compare/ (measurement only; nothing of the kit is written into the repository).

Per cell and corner, one ngspice process (views/characterize.py machinery), input pin A,
input slew SLEW_NS (20-80 %) on both cells:
  point 0: load 4x a guess of the input capacitance -> Cin0
  point 1: load 4 x Cin0                            -> Cin (reported)
  point 2: load 4 x Cin (FO4 of its own input)     -> delay, transition, energy
Columns: area (placement boundary), Cin (mean of rise/fall input charge / VDD), delay
(mean of rise and fall, 50-50), output transition (mean, 20-80), energy per output
transition (VPWR energy, load included, mean of rise and fall), leakage (mean over the
input states).
At every corner the kit publishes a Liberty file for, a second table checks the bench
itself: what it measures on the kit cell against the kit's own Liberty (kitlib.py) at the
same slew and load.
"""

from __future__ import annotations

import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import paths
from ..verify import magic
from ..verify.tools import ToolError, pdk_path
from . import characterize as ch
from . import compare_lab1 as lab1
from . import kitlib, liberty
from .liberty import cell_area

SLEW_NS = 0.05
KIT = kitlib.KIT
KIT_DRIVES = {"inv": (1, 2, 4, 8, 16), "buf": (1, 2, 4, 8, 16), "nand2": (1, 2), "nor2": (1, 2),
              "maj3": (1, 2, 4)}
PER_INPUT = ("maj3",)   # functions whose every input gets its own row (inputs differ by stack position)
DOC = paths.ROOT / "docs" / "compare_kit.md"
COLUMNS = (("area", "area um^2"), ("cin", "Cin fF"), ("delay", "delay ps"),
           ("trans", "transition ps"), ("energy", "energy fJ"), ("leak", "leakage nW"))


def kit_gds() -> Path:
    return pdk_path("libs.ref", KIT, "gds", f"{KIT}.gds")


def kit_match(name: str) -> str:
    """Kit cell of the same function and nearest drive."""
    m = re.fullmatch(r"slewlab_(\w+?)_(\d+)", name)
    if not m or m.group(1) not in KIT_DRIVES:
        raise ValueError(f"{name}: no kit counterpart")
    fn, d = m.group(1), int(m.group(2))
    best = min(KIT_DRIVES[fn], key=lambda k: (abs(math.log(k / d)), k))
    return f"{KIT}__{fn}_{best}"


def pairs() -> list[tuple[str, str]]:
    return [(n, kit_match(n)) for n in paths.cell_names()
            if re.fullmatch(r"slewlab_(" + "|".join(KIT_DRIVES) + r")_\d+", n)]


KIT_BOUNDARY = (236, 0)   # the kit's cells draw their boundary on 236/0


def kit_area(name: str, lib: gdstk.Library) -> float:
    return liberty.boundary_area(lib, name, KIT_BOUNDARY)


@dataclass
class Measure:
    area: float
    cin: float      # fF
    load: float     # fF (FO4)
    delay: float    # ps
    trans: float    # ps
    energy: float   # fJ
    leak: float     # nW


def measure(info: ch.CellInfo, corner: str, area: float, workdir: Path, pin: str | None = None) -> Measure:
    """The bench on input `pin` (default the first; the others held as its arc holds them)."""
    _, _, vdd = ch.SIM_CORNERS[ch.CORNERS[corner]]
    pin = pin or info.arcs[0].pin
    guess = 4 * 0.003 * ch.drive(info.name)  # pF, sizes the first window only
    pts = [ch.Point(pin, SLEW_NS, guess, "cin0"),
           ch.Point(pin, SLEW_NS, guess, "cin", fo4_of=0),
           ch.Point(pin, SLEW_NS, guess, "fo4", fo4_of=1)]
    res, leaks = ch.simulate(info, corner, pts, workdir / f"{info.name}__{corner}__{pin}")
    cin = (res["cin"].cap["rise"] + res["cin"].cap["fall"]) / 2
    r = res["fo4"]
    cl = r.load_pf
    e_total = (r.energy["rise"] + cl * vdd * vdd + r.energy["fall"]) / 2  # pJ
    return Measure(area, cin * 1e3, cl * 1e3,
                   (r.delay["rise"] + r.delay["fall"]) / 2 * 1e3,
                   (r.trans["rise"] + r.trans["fall"]) / 2 * 1e3,
                   e_total * 1e3, sum(leaks) / len(leaks) * 1e9)


def run(jobs: int = os.cpu_count() or 2, build: Path = paths.BUILD, log=print):
    """({corner: {our cell: (ours, kit)}}, {corner: {our cell: {input: (ours, kit)}}},
    {corner: {our inverter: (kit cell, lab-1 Fit ours, kit)}}): Measures, the second only
    for PER_INPUT functions (each input, others as its arc holds); the third lab 1's bench."""
    wd = build / "compare"
    prs = pairs()
    kgds = kit_gds()
    klib = gdstk.read_gds(str(kgds))

    def ours_info(ours):
        a = ch.cell_info(ours)
        a.netlist = magic.extract(ch.vcell.gds(ours, build), ours, wd / "extract", "rc")
        return a

    # each cell extracted once: a kit cell may stand beside two of ours (inv_16 and inv_32),
    # and two Magic runs in one work folder at once clobber each other
    kits = sorted({kit for _, kit in prs})
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        mine = list(ex.map(ours_info, [o for o, _ in prs]))
        kit_net = dict(zip(kits, ex.map(lambda k: magic.extract(kgds, k, wd / "extract", "rc"), kits)))
    infos = [(a, ch.CellInfo(kit, a.inputs, a.outputs, a.table, a.arcs, kit_net[kit], schematic_of=ours))
             for (ours, kit), a in zip(prs, mine)]
    areas = {}
    for (ours, kit), (a, b) in zip(prs, infos):
        areas[ours] = cell_area(ours, build)
        areas[kit] = kit_area(kit, klib)
    tasks = [(info, c, pin) for a, b in infos for info in (a, b) for c in ch.CORNERS for pin in _pins(a)]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = [ex.submit(measure, info, c, areas[info.name], wd / "sim", pin) for info, c, pin in tasks]
        got = {}
        for (info, c, pin), f in zip(tasks, futs):
            got[(info.name, c, pin)] = f.result()
            if log:
                log(f"measured {info.name} {c} {pin}")
    first = {ours: a.arcs[0].pin for (ours, _), (a, _) in zip(prs, infos)}
    data = {c: {ours: (got[(ours, c, first[ours])], got[(kit, c, first[ours])]) for ours, kit in prs}
            for c in ch.CORNERS}
    per_input = {c: {ours: {pin: (got[(ours, c, pin)], got[(kit, c, pin)]) for pin in _pins(a)}
                     for (ours, kit), (a, _) in zip(prs, infos) if len(_pins(a)) > 1} for c in ch.CORNERS}
    return data, per_input, run_lab1(infos, data, jobs, wd)


def run_lab1(infos, data, jobs: int, wd: Path) -> dict:
    """Lab 1's chain fit on every inverter pair, at every corner (compare_lab1.py)."""
    invs = [(a, b) for a, b in infos if lab1.is_inverter(a.name)]
    tasks = {(info.name, c): info for a, b in invs for info in (a, b) for c in ch.CORNERS}  # kit cells once
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = {(n, c): ex.submit(lab1.tau_p, info.netlist, n, c, wd / "lab1") for (n, c), info in tasks.items()}
        fits = {k: f.result() for k, f in futs.items()}
    width = {info.name: lab1.gate_width(info.netlist, "A") for a, b in invs for info in (a, b)}
    out = {}
    for c in ch.CORNERS:
        out[c] = {}
        for a, b in invs:
            o, k = data[c][a.name]
            out[c][a.name] = (b.name, *(lab1.Fit(*fits[(info.name, c)], m.cin / width[info.name])
                                        for info, m in ((a, o), (b, k))))
    return out


def _pins(info: ch.CellInfo) -> list[str]:
    """Inputs measured: every input of a PER_INPUT function, else the first."""
    fn = re.fullmatch(r"slewlab_(\w+?)_\d+", info.name)
    every = fn is not None and fn.group(1) in PER_INPUT
    return [a.pin for a in info.arcs] if every else [info.arcs[0].pin]


def ratios(data) -> dict[str, dict[str, float]]:
    """Geometric mean over the cells of ours/kit, per corner and column."""
    out = {}
    for c, rows in data.items():
        out[c] = {}
        for key, _ in COLUMNS:
            logs = [math.log(getattr(o, key) / getattr(k, key)) for o, k in rows.values()]
            out[c][key] = math.exp(sum(logs) / len(logs))
    return out


def kit_reference(data) -> dict[str, dict[str, tuple[float, float]]]:
    """{corner: {kit cell: (delay ps, transition ps)}} from the kit's own Liberty at that
    corner, at our bench's input slew and the FO4 load our bench measured on the kit cell;
    {} for a corner the kit publishes no Liberty for."""
    out = {}
    for c, rows in data.items():
        try:
            kitlib.lib_file(c)
        except ToolError:
            out[c] = {}
            continue
        out[c] = {}
        for ours, (_, k) in rows.items():
            kit = kit_match(ours)
            pin = ch.cell_info(ours).arcs[0].pin
            out[c][kit] = tuple(1e3 * kitlib.arc_value(c, kit, pin, kind, SLEW_NS, k.load / 1e3)
                                for kind in ("cell", "transition"))
    return out


def _kit_table(c: str, rows, ref: dict[str, tuple[float, float]]) -> list[str]:
    if not ref:
        return [f"The kit has no Liberty file at {c}: no reference table.", ""]
    L = [f"The bench on the kit cell against the kit's own `{KIT}__{c}.lib` (same slew, the FO4",
         "load measured on the kit cell; table lookup):", "",
         "| kit cell | load fF | delay ps bench/lib | transition ps bench/lib |", "|---|---|---|---|"]
    logs = [[], []]
    for ours, (_, k) in rows.items():
        kit = kit_match(ours)
        d, t = ref[kit]
        logs[0].append(math.log(k.delay / d))
        logs[1].append(math.log(k.trans / t))
        L.append(f"| {kit} | {_f(k.load)} | {_f(k.delay)} / {_f(d)} | {_f(k.trans)} / {_f(t)} |")
    g = [math.exp(sum(x) / len(x)) for x in logs]
    L += [f"| ratio bench/lib | | {g[0]:.2f} | {g[1]:.2f} |", ""]
    return L


def _f(x: float) -> str:
    return f"{x:.3g}" if abs(x) < 100 else f"{x:.0f}"


def report(data, ref: dict | None = None) -> str:
    rat = ratios(data)
    ref = ref or {}
    L = ["# slewlab row cells against sky130_fd_sc_hd",
         "",
         "Regenerate with `slewlab compare` (writes this file). Both cells of a row are",
         "extracted with Magic (R+C) and simulated with ngspice the same way: input A, "
         f"{SLEW_NS * 1e3:.0f} ps (20-80 %) input slew,",
         "load = 4 x the cell's own input capacitance (FO4). Cin: input charge / VDD (mean of",
         "rise and fall). Delay: mean of rise and fall, 50-50. Transition: mean, 20-80. Energy:",
         "VPWR energy per output transition, load included (mean of rise and fall). Leakage:",
         "mean over the input states. Area: placement boundary. Ratio row: geometric mean of",
         "ours/kit over the cells.",
         "",
         "Below each table, the bench run on the kit cell is set against the kit's own Liberty",
         "file at that corner: the bench/lib ratio shows how far our bench (Magic R+C extraction",
         "of the kit's GDS, today's models) is from the kit's published numbers. The ours/kit",
         "ratios compare like with like (the same bench on both cells).",
         ""]
    for c, rows in data.items():
        L.append(f"## {c}")
        L.append("")
        hdr = ["cell", "kit cell"] + [f"{t} ours/kit" for _, t in COLUMNS]
        L.append("| " + " | ".join(hdr) + " |")
        L.append("|" + "---|" * len(hdr))
        for ours, (o, k) in rows.items():
            cells = [ours, kit_match(ours)] + [f"{_f(getattr(o, key))} / {_f(getattr(k, key))}"
                                              for key, _ in COLUMNS]
            L.append("| " + " | ".join(cells) + " |")
        L.append("| ratio ours/kit | | " + " | ".join(f"{rat[c][key]:.2f}" for key, _ in COLUMNS) + " |")
        L.append("")
        if c in ref:
            L += _kit_table(c, rows, ref[c])
    return "\n".join(L)


def report_inputs(per_input) -> str:
    """Per-input rows (MAJ3: the inputs sit in different stack positions, ours and the kit's)."""
    L = []
    for c, cells in per_input.items():
        if not cells:
            continue
        L += [f"## {c}, every input", "",
              "The same bench on each input, the other inputs held so that it decides "
              "(the first sensitising vector of the truth table).", ""]
        hdr = ["cell", "kit cell", "input"] + [f"{t} ours/kit" for _, t in COLUMNS]
        L.append("| " + " | ".join(hdr) + " |")
        L.append("|" + "---|" * len(hdr))
        for ours, pins in cells.items():
            for pin, (o, k) in pins.items():
                L.append("| " + " | ".join([ours, kit_match(ours), pin] + [
                    f"{_f(getattr(o, key))} / {_f(getattr(k, key))}" for key, _ in COLUMNS]) + " |")
        L.append("")
    return "\n".join(L)


def main(jobs: int, out: Path = DOC, build: Path = paths.BUILD) -> dict:
    t0 = time.perf_counter()
    data, per_input, fits = run(jobs, build, log=None)
    text = (report(data, kit_reference(data)) + "\n" + "\n".join(lab1.table(fits)) + "\n"
            + report_inputs(per_input))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(text)
    for c, r in ratios(data).items():
        print(f"{c} ours/kit: " + ", ".join(f"{t} {r[k]:.2f}" for k, t in COLUMNS))
    print(f"wrote {out} ({time.perf_counter() - t0:.0f} s)")
    return data
