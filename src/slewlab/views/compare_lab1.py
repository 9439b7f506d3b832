"""Lab 1's bench in the kit comparison: tau and p_inv of our inverters and the kit's, and
their input capacitance per um of gate width.

The same fanout chains as `slewlab lab-report lab1_inverter` (labs/report.py, lab.toml's
[bench]): each cell drives h copies of itself, stage 3 measured, d = tau (h + p) fitted
over the lab's fanouts. Here the chain is built from the cell itself (ours or the kit's,
each on its Magic R+C extraction), so tau and p_inv compare the two inverters on one bench.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..labs import bench as B
from ..labs import config
from ..labs import report as labreport
from . import characterize as ch

LAB = "lab1_inverter"
INVERTER = re.compile(r"slewlab_inv_\d+")


@dataclass
class Fit:
    tau: float      # ps
    p_inv: float
    cin_per_um: float   # fF per um of gate width on A (Cin from the comparison's bench)


def gate_width(netlist: Path, pin: str) -> float:
    """Total gate width (um) of the devices whose gate is `pin` in an extracted netlist
    (Magic names the gate node pin.tN in an R+C extraction)."""
    total = 0.0
    for ln in Path(netlist).read_text().splitlines():
        toks = ln.split()
        if not toks or toks[0][0].upper() != "X" or len(toks) < 6:
            continue
        if toks[2].split(".")[0] != pin:
            continue
        w = next((t for t in toks if t.lower().startswith("w=")), None)
        if w is None:
            raise ValueError(f"{netlist}: device {toks[0]} has no w=")
        total += float(w[2:])
    if total <= 0:
        raise ValueError(f"{netlist}: no device gate on {pin}")
    return total


def tau_p(netlist: Path, cell: str, corner: str, workdir: Path) -> tuple[float, float]:
    """(tau in ps, p_inv) of lab 1's chain fit on `cell` at a comparison corner."""
    lab = config.load(LAB)
    fanouts = config.fanouts(lab)
    text, header, sub = B.netlist_text(netlist, cell, "c_")
    gate = B.Gate(sub, header, ["A"], "Y")
    deck = labreport.chains(lab, ch.CORNERS[corner], text, gate, "A", "inv", fanouts)
    line = B.chain_fit(deck.run(workdir), "inv", fanouts)
    return line.slope * 1e12, line.intercept / line.slope


def is_inverter(name: str) -> bool:
    return INVERTER.fullmatch(name) is not None


def table(rows: dict[str, dict[str, tuple[str, Fit, Fit]]]) -> list[str]:
    """{corner: {our cell: (kit cell, ours, kit)}} as the report's section."""
    L = ["## Lab 1's bench on the inverters", "",
         "Fanout chains of each inverter driving h copies of itself (lab 1's bench, "
         "`labs/lab1_inverter/lab.toml`), fitted d = tau (h + p_inv); ours and the kit's each "
         "on its own R+C extraction. p_inv tau: the parasitic delay in ps (p_inv alone is "
         "relative to each cell's own tau). Cin/um: the table's Cin over the total gate width on A.", "",
         "| corner | cell | kit cell | tau ps ours/kit | p_inv ours/kit | p_inv tau ps ours/kit | "
         "Cin/um fF ours/kit |",
         "|---|---|---|---|---|---|---|"]
    for c, cells in rows.items():
        for ours, (kit, o, k) in cells.items():
            L.append(f"| {c} | {ours} | {kit} | {o.tau:.2f} / {k.tau:.2f} | {o.p_inv:.3f} / {k.p_inv:.3f} | "
                     f"{o.tau * o.p_inv:.1f} / {k.tau * k.p_inv:.1f} | "
                     f"{o.cin_per_um:.3f} / {k.cin_per_um:.3f} |")
    L.append("")
    return L
