"""Checks of the Liberty views: a re-simulation off the table grid, and OpenSTA timing a
path through every combinational cell against the tables.

* ``measure_offgrid`` simulates, per cell, its first arc at one point between grid points
  (geometric middle of grid cells OFFGRID in slew and load) with the characterization's
  ngspice set-up; ``offgrid_errors`` compares it with the bilinear-interpolated tables.
* ``sta_chain`` writes a structural Verilog netlist that chains every combinational cell
  (alternating the related pin of the 2-input cells), an SDC and a Tcl script, runs
  OpenSTA (`sta`) and returns its log and arrival times; ``chain_arrival`` computes the
  same arrival from the tables (NLDM lookup, pin capacitance per transition).
"""

from __future__ import annotations

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from . import characterize as ch
from . import liberty as lb

OFFGRID = (3, 3)
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class OffGrid:
    cell: str
    pin: str
    out: str
    slew: float
    load: float
    measured: dict[str, float]


def offgrid_point(name: str) -> tuple[float, float]:
    sl, ld = ch.slew_axis(name), ch.load_axis(name)
    i, j = OFFGRID
    return math.sqrt(sl[i] * sl[i + 1]), math.sqrt(ld[j] * ld[j + 1])


def measure_offgrid(corner: str, names: list[str] | None = None, jobs: int = 2,
                    workdir: Path | None = None, build: Path = paths.BUILD,
                    arc: int = 0) -> dict[str, OffGrid]:
    """Off-grid simulation of arc number ``arc`` (index into the cell's inputs) per cell."""
    return measure_offgrid_corners({corner: arc}, names, jobs, workdir, build)[corner]


def measure_offgrid_corners(arcs: dict[str, int], names: list[str] | None = None, jobs: int = 2,
                            workdir: Path | None = None, build: Path = paths.BUILD
                            ) -> dict[str, dict[str, OffGrid]]:
    """{corner: {cell: OffGrid}}: arc ``arcs[corner]`` of every cell at every corner given,
    the cells extracted once and all (cell, corner) simulations run in one pool."""
    names = names or [n for n in ch.combinational_cells() if ch.cell_info(n).arcs]
    wd = Path(workdir or build / "libcheck")
    infos = ch.extract_all(names, wd, jobs, build)

    def one(task):
        n, corner = task
        info = infos[n]
        a = info.arcs[arcs[corner]]
        s, c = offgrid_point(n)
        res, _ = ch.simulate(info, corner, [ch.Point(a.pin, s, c, "off")],
                             wd / "sim" / f"{n}__{corner}", leakage=False)
        r = res["off"]
        return OffGrid(n, a.pin, info.outputs[0], s, c,
                       {"cell_rise": r.delay["rise"], "cell_fall": r.delay["fall"],
                        "rise_transition": r.trans["rise"], "fall_transition": r.trans["fall"]})

    tasks = [(n, c) for c in arcs for n in names]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        got = dict(zip(tasks, ex.map(one, tasks)))
    return {c: {n: got[(n, c)] for n in names} for c in arcs}


def offgrid_errors(lib: lb.Group, measured: dict[str, OffGrid]) -> dict[str, dict[str, float]]:
    """Relative error (table - simulation) / simulation per cell and table kind."""
    out = {}
    for n, m in measured.items():
        out[n] = {}
        for k in KINDS:
            t = lb.arc_table(lib, n, m.out, m.pin, k)
            v = lb.lookup(t, m.slew, m.load)
            out[n][k] = (v - m.measured[k]) / m.measured[k]
    return out


# --------------------------------------------------------------------------- OpenSTA


@dataclass
class Stage:
    cell: str
    inst: str
    pin: str        # related input on the path
    out: str
    side: dict[str, int]  # other inputs -> the value that sensitizes the arc (side0/side1 port)


def _eval(function: str, values: dict[str, int]) -> int:
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), function)
    expr = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expr, {"__builtins__": {}})))   # only 0/1 and operators left


def sensitizing(function: str, pin: str, others: list[str]) -> dict[str, int]:
    """First assignment of ``others`` under which ``pin`` controls the function."""
    for k in range(2 ** len(others)):
        vals = {p: (k >> i) & 1 for i, p in enumerate(others)}
        if _eval(function, {**vals, pin: 0}) != _eval(function, {**vals, pin: 1}):
            return vals
    raise ValueError(f"{pin} never controls {function}")


def chain(lib: lb.Group) -> list[Stage]:
    """Every cell with a timing arc, sorted by name; 2-input cells alternate A/B."""
    stages = []
    k = 0
    for c in sorted(lib.find("cell"), key=lambda g: g.name):
        outs = [p for p in c.find("pin") if p.attrs.get("direction") == "output" and p.find("timing")]
        if not outs:
            continue
        ins = [p.name for p in c.find("pin") if p.attrs.get("direction") == "input"]
        pin = ins[k % len(ins)]
        if len(ins) > 1:
            k += 1
        others = [p for p in ins if p != pin]
        stages.append(Stage(c.name, f"u{len(stages)}", pin, outs[0].name,
                            sensitizing(outs[0].attrs["function"], pin, others)))
    return stages


def chain_verilog(stages: list[Stage]) -> str:
    L = ["module slewlab_chain (in, side0, side1, out);", "  input in, side0, side1;", "  output out;"]
    nets = ["in"] + [f"n{k}" for k in range(1, len(stages))] + ["out"]
    if len(stages) > 1:
        L.append("  wire " + ", ".join(nets[1:-1]) + ";")
    for k, s in enumerate(stages):
        conns = [f".{s.pin}({nets[k]})", f".{s.out}({nets[k + 1]})"] + [f".{p}(side{v})" for p, v in s.side.items()]
        L.append(f"  {s.cell} {s.inst} ({', '.join(conns)});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def sta_chain(lib_file: Path, workdir: Path, in_slew: float, out_load: float,
              lib: lb.Group | None = None) -> tuple[str, dict[str, float], list[Stage]]:
    """Run OpenSTA on the chain; returns (log, {'rise'/'fall' at the input: arrival ns}, stages)."""
    lib = lib or lb.parse(Path(lib_file).read_text())
    stages = chain(lib)
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "chain.v").write_text(chain_verilog(stages))
    # Side inputs hold the arc's sensitizing values. OpenSTA still merges the slew of a
    # side arc (computed at 0 input slew) into the output even under set_case_analysis:
    # the side arcs are disabled, so the path slew is the path arc's own.
    sdc = [f"set_input_transition {in_slew} [get_ports in]",
           "set_case_analysis 0 [get_ports side0]",
           "set_case_analysis 1 [get_ports side1]",
           f"set_load {out_load} [get_ports out]"]
    sdc += [f"set_disable_timing -from {p} -to {s.out} [get_cells {s.inst}]"
            for s in stages for p in s.side]
    (wd / "chain.sdc").write_text("\n".join(sdc) + "\n")
    (wd / "run.tcl").write_text(
        f"read_liberty {Path(lib_file).resolve()}\n"
        f"read_verilog {(wd / 'chain.v').resolve()}\n"
        "link_design slewlab_chain\n"
        f"read_sdc {(wd / 'chain.sdc').resolve()}\n"
        "puts SLEWLAB_RISE\n"
        "report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -digits 6\n"
        "puts SLEWLAB_FALL\n"
        "report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -digits 6\n"
        "puts SLEWLAB_DONE\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=wd,
                       capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (wd / "sta.log").write_text(log)
    if r.returncode != 0 or "SLEWLAB_DONE" not in log:
        raise RuntimeError(f"sta failed (rc={r.returncode}), see {wd / 'sta.log'}")
    arr = {}
    for edge, part in (("rise", log.split("SLEWLAB_RISE")[1].split("SLEWLAB_FALL")[0]),
                       ("fall", log.split("SLEWLAB_FALL")[1].split("SLEWLAB_DONE")[0])):
        m = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", part, re.M)
        if not m:
            raise RuntimeError(f"sta printed no arrival time for {edge}, see {wd / 'sta.log'}")
        arr[edge] = float(m.group(1))
    return log, arr, stages


def chain_arrival(lib: lb.Group, stages: list[Stage], in_slew: float, out_load: float,
                  edge: str) -> float:
    """Arrival at `out` from the tables for an `edge` ('rise'/'fall') at `in`."""
    t, slew, e = 0.0, in_slew, edge
    for k, s in enumerate(stages):
        cell = lib.one("cell", s.cell)
        timing = next(g for g in cell.one("pin", s.out).find("timing")
                      if g.attrs["related_pin"] == s.pin)
        positive = timing.attrs["timing_sense"] == "positive_unate"
        oe = e if positive else ("fall" if e == "rise" else "rise")
        if k + 1 < len(stages):
            nxt = stages[k + 1]
            load = float(lib.one("cell", nxt.cell).one("pin", nxt.pin).attrs[f"{oe}_capacitance"])
        else:
            load = out_load
        t += lb.lookup(lb.table(timing.one(f"cell_{oe}")), slew, load)
        slew = lb.lookup(lb.table(timing.one(f"{oe}_transition")), slew, load)
        e = oe
    return t
