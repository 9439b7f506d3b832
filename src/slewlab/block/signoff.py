"""Sign-off of the merged block GDS: Magic drc(full), the kit's KLayout deck, and
netgen LVS of the Magic extraction against the routed netlist with power pins."""
from __future__ import annotations

from pathlib import Path

import gdstk

from .. import paths, tech
from ..verify import klayout_drc, lvs as lvs_mod, magic
from ..verify.cell import DrcCount
from ..verify.tools import ToolError, clean_dir, run
from .netlist import top_ports

_ROUTING = {layer for name, layer in tech.ROUTING_GDS.items() if name not in tech.CUT_LAYERS}


def prepare_gds(src: Path, dst: Path, top: str) -> Path:
    """Copy of the merged GDS with the top-level pin shapes also on the drawing datatype.

    KLayout's DEF reader writes a block pin only on the pin datatype; DRC and
    extraction read the drawing one, so without this a pin's own min-area error
    would hide and the pin would not connect to its wire.
    """
    lib = gdstk.read_gds(str(src))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise ToolError(f"top cell {top} not in {src}")
    cell = cells[top]
    pins = [p for p in cell.polygons if p.layer in _ROUTING and p.datatype == tech.DT_PIN]
    for p in pins:
        cell.add(gdstk.Polygon(p.points, layer=p.layer, datatype=tech.DT_DRAWING))
    dst.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(dst))
    return dst


def drc(gds: Path, top: str, work: Path, threads: int = 2) -> DrcCount:
    """Magic drc(full) (flattened) and the kit's KLayout deck (feol, beol, offgrid)."""
    mg = {rule: len(boxes) for rule, boxes in magic.drc(gds, top, work, timeout=1800).items()}
    kl = klayout_drc.drc(gds, top, work, threads=threads)
    return DrcCount(top, mg, kl)


def reference_cells(netlist: Path) -> list[Path]:
    """Hand schematics of every library cell the netlist instantiates."""
    text = netlist.read_text()
    used = [n for n in paths.cell_names() if f"{n} " in text]
    if not used:
        raise ToolError(f"{netlist} instantiates no slewlab cell")
    return [paths.CELLS / n / f"{n}.spice" for n in used]


def _tcl(p: Path | str) -> str:
    s = str(p)
    if any(c in s for c in "{}\\\n"):
        raise ToolError(f"unsupported character in Tcl word: {s!r}")
    return "{" + s + "}"


def lvs(gds: Path, top: str, netlist: Path, work: Path) -> lvs_mod.LvsResult:
    """Extract the block with Magic and compare it with the routed netlist (power pins).

    The reference is the netlist read as Verilog on top of the cells' hand
    schematics, so each cell is compared down to its devices. Tap and fill cells
    hold no device and are ignored by name (the kit's setup ignores only
    sky130_fd_sc_*); VPB/VNB reach VPWR/VGND in the netlist by the flow's global
    connections, and in the layout through the taps' diffusion.
    """
    ports = {b for p in top_ports(netlist, top) for b in p.bits()}
    layout = magic.extract(gds, top, work, "lvs", ports=ports, timeout=1800)
    wd = clean_dir(work / "netgen_block")
    setup = lvs_mod.write_setup(wd)
    report = wd / "lvs.out"
    cells = reference_cells(netlist)
    lines = [f"set c1 [readnet spice {_tcl(layout)}]",
             f"set c2 [readnet spice {_tcl(cells[0])}]"]
    lines += [f"readnet spice {_tcl(c)} $c2" for c in cells[1:]]
    lines += [f"readnet verilog {_tcl(netlist)} $c2",
              f'lvs "$c1 {top}" "$c2 {top}" {_tcl(setup)} {_tcl(report)} -json']
    script = wd / "lvs.tcl"
    script.write_text("\n".join(lines) + "\n")
    out = run(["netgen", "-batch", "source", script.name], cwd=wd, timeout=1800)
    (wd / "netgen.log").write_text(out)
    if not report.is_file():
        why = [ln.strip() for ln in out.splitlines() if ln.startswith(("Cannot", "Error"))]
        raise ToolError(f"netgen wrote no report: {why[0] if why else wd / 'netgen.log'}")
    return lvs_mod.judge(report, out)
