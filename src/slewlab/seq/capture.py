"""Clock-edge capture on the transistor level: the cell's netlist through the model
testbench's steps (models.STEPS) at a corner, Q sampled at the end of every step and
compared with the seq.toml behaviour. Data changes at the start of a step, the clock
T_CLK_NS later, so data is set up well before the edge."""
from __future__ import annotations

from pathlib import Path

from ..verify import models as kit_models, sim
from . import models
from .spec import SeqSpec
from .upset import Dut, pwl

STEP_NS = 2.0
T_CLK_NS = 0.6
T_SAMPLE_NS = 1.9
MARGIN = 0.1      # a 1 above 0.9 VDD, a 0 below 0.1 VDD


def deck(dut: Dut, spec: SeqSpec, corner: str, steps=models.STEPS) -> tuple[str, list[str]]:
    section, temp, vdd = sim.CORNERS[corner]
    data = [(0.0, steps[0][1])] + [(k * STEP_NS, d) for k, (_, d) in enumerate(steps) if k]
    clk = [(0.0, steps[0][0] if spec.active else 1 - steps[0][0])]
    for k, (c, _) in enumerate(steps[1:], 1):
        clk.append((k * STEP_NS + T_CLK_NS, c if spec.active else 1 - c))
    stop = len(steps) * STEP_NS
    ports = {dut.clock: "nclk", dut.data: "nd", dut.output: "nq"}
    nodes = []
    for p in dut.ports:
        u = p.upper()
        nodes.append("vdd" if u in ("VPWR", "VPB") else "0" if u in ("VGND", "VNB") else ports.get(p, "0"))
    L = [f"* slewlab capture {dut.cell} {corner}", *kit_models.card(section, dut.text),
         ".include dut.spice", f".temp {temp}", f"Vdd vdd 0 {vdd}",
         f"Vd nd 0 PWL({pwl(data, vdd, stop)})", f"Vclk nclk 0 PWL({pwl(clk, vdd, stop)})",
         f"Xdut {' '.join(nodes)} {dut.cell}", f"Cq nq 0 {dut.load_ff:g}f",
         f".tran 2p {stop:g}n 0 10p"]
    names = []
    for k in range(len(steps)):
        L.append(f".meas tran q{k} find v(nq) at={k * STEP_NS + T_SAMPLE_NS:g}n")
        names.append(f"q{k}")
    L.append(".end")
    return "\n".join(L) + "\n", names


def check(dut: Dut, spec: SeqSpec, corner: str, workdir: Path, steps=models.STEPS) -> list[str]:
    """Failures (empty: every step right)."""
    text, names = deck(dut, spec, corner, steps)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit_models.write_spiceinit(workdir)
    (workdir / "dut.spice").write_text(dut.text)
    d = workdir / "capture.sp"
    d.write_text(text)
    vals = sim._run(d, set(names), set())
    vdd = sim.CORNERS[corner][2]
    bad = []
    for k, want in enumerate(models.expected(spec, steps)):
        v = vals[f"q{k}"]
        if want is None:
            continue
        ok = v > (1 - MARGIN) * vdd if want else v < MARGIN * vdd
        if not ok:
            bad.append(f"{corner} step {k}: Q {v:.3f} V, expected {want}")
    return bad
