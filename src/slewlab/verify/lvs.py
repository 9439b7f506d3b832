"""netgen LVS of an extracted layout netlist against a reference netlist.

netgen exits 0 whatever the result and prints "Circuits match uniquely." even
when device sizes differ, so a pass is decided from the report text and JSON.
netgen pairs the top cells' pins by name ("Cell pin lists are equivalent." with two
ports swapped in a .subckt line), so the port order of both .subckt lines is checked
here: against each other and against the cell's interface (slewlab/ports.py).
"""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from .. import ports, tech
from .tools import ToolError, clean_dir, pdk_path, run

# Our own tap and fill cells hold no devices; the kit setup only ignores
# cells named sky130_fd_sc_*, so these need their own `ignore class` lines.
DEFAULT_IGNORE = ("slewlab_tap*", "slewlab_fill*")


@dataclass
class LvsResult:
    passed: bool
    reasons: list[str] = field(default_factory=list)
    report: Path = Path()


def _tcl(s: str | Path) -> str:
    s = str(s)
    if any(c in s for c in "{}\\\n"):
        raise ToolError(f"unsupported character in Tcl word: {s!r}")
    return "{" + s + "}"


def write_setup(workdir: Path, ignore: Sequence[str] = DEFAULT_IGNORE) -> Path:
    """Setup wrapper: the kit's netgen setup (sky130A_setup.tcl) plus `ignore class` for
    our cells."""
    kit = pdk_path("libs.tech", "netgen", f"{tech.KIT}_setup.tcl")
    patterns = " ".join(_tcl(p) for p in ignore)
    setup = Path(workdir) / "slewlab_setup.tcl"
    # `string match` so callers can pass exact names or glob patterns.
    setup.write_text(
        f"source {_tcl(kit)}\n"
        f"foreach pat [list {patterns}] {{\n"
        "    foreach cell [cells list -all -circuit1] {\n"
        '        if {[string match $pat $cell]} { ignore class "-circuit1 $cell" }\n'
        "    }\n"
        "    foreach cell [cells list -all -circuit2] {\n"
        '        if {[string match $pat $cell]} { ignore class "-circuit2 $cell" }\n'
        "    }\n"
        "}\n")
    return setup


def lvs(layout_spice: Path, layout_cell: str, ref_spice: Path, ref_cell: str,
        workdir: Path, ignore: Sequence[str] = DEFAULT_IGNORE,
        timeout: float = 600, interface: Sequence[str] | None = None) -> LvsResult:
    """Compare `layout_cell` of layout_spice with `ref_cell` of ref_spice: netgen, and the
    port order of both .subckt lines against each other and against `interface` (default:
    the fixed order of the library cell ref_cell, ports.interface; none for another cell)."""
    layout_spice, ref_spice = Path(layout_spice).resolve(), Path(ref_spice).resolve()
    for p in (layout_spice, ref_spice):
        if not p.is_file():
            raise ToolError(f"netlist not found: {p}")
    wd = clean_dir(Path(workdir) / f"netgen_lvs_{layout_cell}")
    setup = write_setup(wd, ignore)
    report = wd / "lvs.out"
    out = run(["netgen", "-batch", "lvs",
               f"{layout_spice} {layout_cell}", f"{ref_spice} {ref_cell}",
               setup, report, "-json"], cwd=wd, timeout=timeout)
    (wd / "netgen.log").write_text(out)
    if not report.is_file():
        # e.g. "Cannot find cell X in file Y": netgen then skips the comparison.
        why = [ln.strip() for ln in out.splitlines() if ln.startswith(("Cannot", "Error"))]
        raise ToolError(f"netgen wrote no report: {why[0] if why else wd / 'netgen.log'}")
    r = judge(report, out)
    fixed = ports.interface(ref_cell) if interface is None else list(interface)
    bad = port_order(ports.subckt_ports(layout_spice.read_text(), layout_cell),
                     ports.subckt_ports(ref_spice.read_text(), ref_cell), fixed)
    return LvsResult(passed=r.passed and not bad, reasons=r.reasons + bad, report=r.report)


def _shared(a: Sequence[str], b: Sequence[str]) -> list[str]:
    """a's names that b has too, in a's order (SPICE names are case-insensitive)."""
    low = {x.lower() for x in b}
    return [x.lower() for x in a if x.lower() in low]


def port_order(layout: Sequence[str] | None, schematic: Sequence[str] | None,
               interface: Sequence[str] | None) -> list[str]:
    """Reasons why the ports of the two .subckt lines are not in one order: the schematic's
    must be the interface exactly; the layout's in the same order as both (a port the layout
    lacks, or names once for two, as a tap's VPB for VPWR, is netgen's pin check's to judge).
    A side that netgen could not find (None) is netgen's error already."""
    out = []
    if schematic is not None and interface is not None and \
            [x.lower() for x in schematic] != [x.lower() for x in interface]:
        out.append(f"port order differs: schematic {' '.join(schematic)} vs the interface "
                   f"{' '.join(interface)}")
    for other, what in ((schematic, "schematic"), (interface, "the interface")):
        if layout is not None and other is not None and _shared(layout, other) != _shared(other, layout):
            out.append(f"port order differs: layout {' '.join(layout)} vs {what} {' '.join(other)}")
            break
    return out


def judge(report: Path, out: str) -> LvsResult:
    """The verdict of a netgen run from its report, its JSON and its console output."""
    text = report.read_text(errors="replace")
    reasons: list[str] = []

    for line in out.splitlines():
        if line.startswith(("Cannot", "Error")):
            reasons.append(f"netgen: {line.strip()}")
    if "Circuits match uniquely." not in text:
        # Nets swapped between two pins give "Netlists match uniquely." and an
        # empty badnets list; only the pin check says "failed pin matching".
        reasons.append("circuits do not match uniquely")
    if "failed pin matching" in text:
        reasons.append("top level cell failed pin matching")
    if "Property errors were found" in text:
        reasons.append("property (device size) errors")
    json_path = report.with_suffix(".json")
    if not json_path.is_file():
        raise ToolError(f"netgen wrote no JSON report ({json_path})")
    try:
        data = json.loads(json_path.read_text())
    except json.JSONDecodeError as exc:
        raise ToolError(f"unreadable netgen JSON {json_path}: {exc}") from None
    # The last element is the top-level comparison; earlier ones are subcells.
    last = data[-1] if isinstance(data, list) and data else {}
    if not isinstance(last, dict) or not last:
        reasons.append("netgen JSON has no top-level result")
    else:
        for key in ("badnets", "badelements"):
            if key not in last:
                reasons.append(f"JSON lacks {key}")
            elif last[key]:
                reasons.append(f"{len(last[key])} {key}")
        pins = last.get("pins")
        if isinstance(pins, list) and len(pins) == 2 and (
                pins[0] != pins[1] or any("no matching pin" in str(p) for p in pins[0] + pins[1])):
            bad = [f"{a}/{b}" for a, b in zip(pins[0], pins[1]) if a != b]
            reasons.append(f"pin mismatch: {' '.join(bad) or 'unmatched pins'}")
        if last.get("properties"):   # the key can be there with an empty list
            reasons.append("JSON lists property mismatches")
        for key, what in (("devices", "device counts"), ("nets", "net counts")):
            pair = last.get(key)
            if isinstance(pair, list) and len(pair) == 2 and pair[0] != pair[1]:
                reasons.append(f"{what} differ: {pair[0]} vs {pair[1]}")
    return LvsResult(passed=not reasons, reasons=reasons, report=report)
