"""Every check of one library cell, as the library's users place it. Each function
runs one step and returns measured values; callers (tests, `slewlab build`) decide."""
import os
import re
import threading
from dataclasses import dataclass
from pathlib import Path

from .. import corners as _corners, paths, ports
from ..generator import arrange
from . import klayout_drc, lvs as lvs_mod, magic, model, sim

# Stated bench conditions for the logic check (docs/verification.md).
LOAD_FF = 10.0        # every output
SLEW_PS = 50.0        # input 10-90 %
CORNERS = tuple(_corners.keys())   # every corner of the library (slewlab/corners.py)
TIE_LOAD_UA = 10.0    # DC load on a tie output
TIE_MARGIN = 0.1      # tie-high >= (1 - m) VDD, tie-low <= m VDD


def gds(name: str, build: Path = paths.BUILD) -> Path:
    p = build / "cells" / name / f"{name}.gds"
    if not p.exists():
        raise FileNotFoundError(f"{p} is missing: run `slewlab build` first")
    return p


def scratch(build: Path, kind: str, name: str) -> Path:
    """A work folder of this process and thread: two tests (or build threads) that check
    the same cell at once must not empty each other's folder (the CI race of voter_38)."""
    return build / kind / name / f"p{os.getpid()}-t{threading.get_ident()}"


def schematic(name: str) -> Path:
    return paths.CELLS / name / f"{name}.spice"


def _library_instances(text: str) -> list[str]:
    """Library cells a schematic instantiates without defining them (hierarchical)."""
    known = set(paths.source_cells())
    defined = {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}
    out = []
    for ln in text.splitlines():
        w = [t for t in ln.split() if "=" not in t]
        if w and w[0][0] in "xX" and w[-1] in known and w[-1].lower() not in defined and w[-1] not in out:
            out.append(w[-1])
    return out


def reference(name: str, workdir: Path) -> Path:
    """The hand schematic for LVS; a hierarchical one (slewlab_tmrdff_1: three flip-flops
    and a voter) with the schematics of the library cells it instantiates appended."""
    src = schematic(name)
    text, todo, seen = src.read_text(), _library_instances(src.read_text()), set()
    if not todo:
        return src
    while todo:
        sub = todo.pop(0)
        if sub in seen:
            continue
        seen.add(sub)
        body = schematic(sub).read_text()
        text += "\n" + body
        todo += _library_instances(body)
    out = Path(workdir) / f"{name}_reference.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def verilog(name: str) -> Path:
    return paths.CELLS / name / f"{name}.v"


@dataclass
class DrcCount:
    layout: str
    magic: dict[str, int]
    klayout: dict[str, int]

    @property
    def errors(self) -> int:
        return sum(self.magic.values()) + sum(self.klayout.values())


def _magic_counts(gds_path: Path, top: str, workdir: Path) -> dict[str, int]:
    return {rule: len(boxes) for rule, boxes in magic.drc(gds_path, top, workdir).items()}


def drc_layout(gds_path: Path, top: str, workdir: Path) -> DrcCount:
    """Magic drc(full) and the kit's KLayout deck on one layout."""
    kl = klayout_drc.drc(gds_path, top, workdir, threads=1)
    return DrcCount(top, _magic_counts(gds_path, top, workdir), kl)


def drc(name: str, build: Path = paths.BUILD) -> list[DrcCount]:
    """The cell between taps and in an abutment array (the KLayout deck on both in one
    KLayout process)."""
    lays = [place(name, build) for place in (arrange.between_taps, arrange.abutment_array)]
    kl = klayout_drc.drc_many([(g, top, build / "drc" / top) for g, top in lays],
                              scratch(build, "klayout_batch", name))
    return [DrcCount(top, _magic_counts(g, top, build / "drc" / top), k) for (g, top), k in zip(lays, kl)]


def lvs(name: str, build: Path = paths.BUILD, layout: Path | None = None) -> lvs_mod.LvsResult:
    """Extracted layout (devices only) against the hand schematic."""
    wd = scratch(build, "lvs", name)
    spice = magic.extract(layout or gds(name, build), name, wd, "lvs")
    return lvs_mod.lvs(spice, name, reference(name, wd), name, wd)


def io(name: str) -> tuple[list[str], list[str]]:
    """Inputs and outputs of the Verilog model, in the order it declares them."""
    return ports.model_io(verilog(name))


def logic(name: str, build: Path = paths.BUILD, layout: Path | None = None) -> dict[str, sim.LogicResult]:
    """ngspice on the R+C extraction against the Verilog truth table, at every corner."""
    wd = scratch(build, "sim", name)
    spice = magic.extract(layout or gds(name, build), name, wd, "rc")
    ins, outs = io(name)
    table = model.truth_table(verilog(name), name, ins, outs)
    ports = magic.subckt_ports(spice, name)
    return sim.check_corners(spice, name, ports, table, CORNERS, LOAD_FF, SLEW_PS, wd,
                             inputs=ins, outputs=outs)


def tie(name: str, build: Path = paths.BUILD, layout: Path | None = None) -> dict[str, tuple[float, float]]:
    """Tie output (volts, VDD) at each corner under TIE_LOAD_UA."""
    wd = scratch(build, "sim", name)
    spice = magic.extract(layout or gds(name, build), name, wd, "rc")
    _, outs = io(name)
    ports = magic.subckt_ports(spice, name)
    high = outs[0] == "HI"
    return {c: (sim.tie_level(spice, name, ports, outs[0], c, TIE_LOAD_UA, wd, high=high),
                sim.CORNERS[c][2]) for c in CORNERS}


def tie_ok(levels: dict[str, tuple[float, float]], high: bool) -> bool:
    return all((v >= (1 - TIE_MARGIN) * vdd) if high else (v <= TIE_MARGIN * vdd)
               for v, vdd in levels.values())


def extracted_ports(name: str, build: Path = paths.BUILD, layout: Path | None = None) -> tuple[list[str], int]:
    """Ports and device count of the devices-only extraction. Magic names a net once,
    so a tap that joins VPWR to VPB and VGND to VNB shows only two ports."""
    wd = scratch(build, "lvs", name)
    spice = magic.extract(layout or gds(name, build), name, wd, "lvs", ports=set())
    ports = magic.subckt_ports(spice, name)
    devices = sum(1 for line in spice.read_text().splitlines() if line[:1] and line[0].upper() in "XM")
    return ports, devices
