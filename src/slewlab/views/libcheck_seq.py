"""Checks of the sequential Liberty views:

* ``offgrid``: per cell, its clock-to-Q arc re-simulated at a point between grid points
  (characterize_seq's clock arc run, the same set-up) against the bilinear table value;
* ``sta_flops``: OpenSTA reads the file and times one instance of every sequential cell
  (D from an input port, clock from a clock port, Q to an output port): its log (no
  warning may appear), the clock-to-Q arrival per cell and the setup / hold slacks.
"""
from __future__ import annotations

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..seq import hardness, spec as S
from . import characterize as ch
from . import characterize_seq as cs
from . import liberty as lb

OFFGRID = (3, 3)
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PERIOD_NS = 10.0


@dataclass
class OffGrid:
    cell: str
    slew: float
    load: float
    measured: dict[str, float]


def offgrid_point(name: str) -> tuple[float, float]:
    sl, ld = ch.slew_axis(name), ch.load_axis(name)
    i, j = OFFGRID
    return math.sqrt(sl[i] * sl[i + 1]), math.sqrt(ld[j] * ld[j + 1])


def measure_one(name: str, corner: str, workdir: Path, dut=None) -> OffGrid:
    spec = S.load(name)
    dut = dut or hardness.schematic_dut(spec)
    s, c = offgrid_point(name)
    key, run, meas = cs.clock_arc(spec, "o", s, c)
    deck = next(d for d in cs.decks(dut, corner, cs.Plan(arcs=[(key, run, meas)]), spec)
                if d[0].startswith("arcs"))
    v = ch.run_deck(Path(workdir) / f"{name}__{corner}", deck[1], dut.text, deck[2])
    out = {}
    for m in meas:
        p = f"po_{m.name}"
        out[f"cell_{m.out_dir}"] = (v[f"{p}_to"] - v[f"{p}_ti"]) * 1e9
        out[f"{m.out_dir}_transition"] = abs(v[f"{p}_t8"] - v[f"{p}_t2"]) * 1e9
    return OffGrid(name, s, c, out)


def characterised_dut(name: str, workdir: Path):
    """The netlist the cell's Liberty entries come from (liberty_seq.generate): its
    extraction once its layout is built (R+C, or C-only: liberty_seq.NETLIST), its schematic
    (None) while pending or where NETLIST says so. Extracted into workdir, apart from the
    other benches' extractions."""
    from .liberty_seq import netlist_mode
    if name in paths.LAYOUT_PENDING or netlist_mode(name) == "schematic":
        return None
    from ..seq import extracted
    return extracted.extracted_dut(name, workdir=Path(workdir) / "extract" / name, mode=netlist_mode(name))


def offgrid(corner: str, names: list[str], workdir: Path, jobs: int = 2) -> dict[str, OffGrid]:
    """Each cell's clock arc re-simulated off the grid on the netlist its tables come from."""
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return dict(zip(names, ex.map(
            lambda n: measure_one(n, corner, workdir, characterised_dut(n, Path(workdir) / corner)), names)))


def clock_arc_table(lib: lb.Group, cell: str, kind: str) -> lb.Table:
    spec = S.load(cell)
    for t in lib.one("cell", cell).one("pin", spec.output).find("timing"):
        if t.attrs["related_pin"] == spec.clock:
            return lb.table(t.one(kind))
    raise ValueError(f"{cell}: no clock arc")


def offgrid_errors(lib: lb.Group, measured: dict[str, OffGrid]) -> dict[str, dict[str, float]]:
    """(table - simulation) / simulation per cell and table kind."""
    return {n: {k: (lb.lookup(clock_arc_table(lib, n, k), m.slew, m.load) - m.measured[k]) / m.measured[k]
                for k in KINDS} for n, m in measured.items()}


# ------------------------------------------------------------------ OpenSTA


def flops_verilog(cells: list[str]) -> str:
    L = ["module slewlab_seq_check (clk, " + ", ".join(f"d{k}, q{k}" for k in range(len(cells))) + ");",
         "  input clk;"]
    for k, n in enumerate(cells):
        spec = S.load(n)
        L += [f"  input d{k};", f"  output q{k};",
              f"  {n} u{k} (.{spec.clock}(clk), .{spec.data}(d{k}), .{spec.output}(q{k}));"]
    return "\n".join(L + ["endmodule"]) + "\n"


def sta_flops(lib_file: Path, workdir: Path, cells: list[str], slew: float, load: float) -> tuple[str, dict]:
    """OpenSTA on one instance per cell; (log, {cell: (pin the path enters by, Q edge,
    delay into Q ns)}): a flip-flop's path starts at its clock, a latch's (time borrowing)
    at D."""
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "flops.v").write_text(flops_verilog(cells))
    sdc = [f"create_clock -name clk -period {PERIOD_NS:g} [get_ports clk]",
           f"set_clock_transition {slew:g} [get_clocks clk]",
           f"set_input_transition {slew:g} [all_inputs]",
           f"set_input_delay 1.0 -clock clk [get_ports d*]",
           f"set_output_delay 1.0 -clock clk [get_ports q*]",
           f"set_load {load:g} [get_ports q*]"]
    (wd / "flops.sdc").write_text("\n".join(sdc) + "\n")
    tcl = [f"read_liberty {Path(lib_file).resolve()}", f"read_verilog {(wd / 'flops.v').resolve()}",
           "link_design slewlab_seq_check", f"read_sdc {(wd / 'flops.sdc').resolve()}"]
    for k in range(len(cells)):
        tcl += [f"puts SLEWLAB_Q{k}", f"report_checks -from [get_pins u{k}/*] -to [get_ports q{k}] -digits 6",
                f"puts SLEWLAB_D{k}", f"report_checks -from [get_ports d{k}] -path_delay min_max -digits 6"]
    tcl.append("puts SLEWLAB_DONE")
    (wd / "run.tcl").write_text("\n".join(tcl) + "\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=wd, capture_output=True,
                       text=True, timeout=300, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (wd / "sta.log").write_text(log)
    if r.returncode != 0 or "SLEWLAB_DONE" not in log:
        raise RuntimeError(f"sta failed (rc={r.returncode}), see {wd / 'sta.log'}")
    arr = {}
    for k, n in enumerate(cells):
        part = log.split(f"SLEWLAB_Q{k}\n")[1].split(f"SLEWLAB_D{k}")[0]
        steps = re.findall(r"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+([v^])\s+u%d/(\S+) \(%s\)" % (k, re.escape(n)),
                           part, re.M)
        out = S.load(n).output
        hit = [(i, st) for i, st in enumerate(steps) if st[2] == out]
        if not hit or hit[0][0] == 0:
            raise RuntimeError(f"sta: no step into u{k}/{out} ({n}), see {wd / 'sta.log'}")
        i, (delay, edge, _) = hit[0]
        arr[n] = (steps[i - 1][2], "rise" if edge == "^" else "fall", float(delay))
    return log, arr


def problems(log: str) -> list[str]:
    return [ln for ln in log.splitlines() if re.match(r"^\s*(warning|error)", ln, re.I)]
