"""Checks of the placed block that need no sign-off tool: every library cell used,
taps within the template's pitch, ORFS's own figures (from its metrics JSON)."""
from __future__ import annotations

import json
import re
from pathlib import Path

from .. import corners, paths, template
from ..verify.tools import ToolError

VIEWS = paths.ROOT / "views"


def seq_liberty(corner: str, views: Path = VIEWS) -> Path:
    """The sequential Liberty file of a corner (Liberty name, corners.py)."""
    return views / f"slewlab_seq__{corner}.lib"


def liberty_cell_names(lib: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', lib.read_text(), re.M))


def seq_cells(views: Path = VIEWS) -> list[str]:
    """The built sequential cells (paths.LAYOUT_PENDING excluded) that are in the
    sequential Liberty of every corner of corners.py; a corner without its file has none."""
    built = [n for n in paths.cell_names() if paths.kind(n) == "seq"]
    have = set(built)
    for c in corners.names():
        lib = seq_liberty(c, views)
        have &= liberty_cell_names(lib) if lib.is_file() else set()
    return [n for n in built if n in have]


def block_cells(views: Path = VIEWS) -> list[str]:
    """The cells the block must use: those with Liberty at every corner of the library
    (paths.LIBERTY_PENDING names cells without Liberty), the sequential ones included
    when their own Liberty (views/slewlab_seq__<corner>.lib) has them at every corner."""
    return paths.liberty_cells() + seq_cells(views)


def cells_used(netlist: Path) -> dict[str, int]:
    """Instances per block cell in the routed netlist (with power pins, so taps and fill)."""
    text = netlist.read_text()
    return {n: len(re.findall(rf"^\s*{n}\s", text, re.M)) for n in block_cells()}


def unused(counts: dict[str, int]) -> list[str]:
    return sorted(n for n, k in counts.items() if k == 0)


def tap_pitches(def_file: Path, tap: str = "slewlab_tap",
                tap_w: float = template.TAP_SITES * template.SITE_W / 1000) -> list[float]:
    """Pitch (um) of the taps in each row: centre to centre between neighbours, and
    twice the distance from each row end to the nearest tap's centre."""
    text = def_file.read_text()
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M)
    if not m:
        raise ToolError(f"{def_file}: no UNITS DISTANCE")
    dbu = int(m.group(1))
    taps: dict[int, list[int]] = {}
    for x, y in re.findall(rf"-\s+\S+\s+{tap}\s+(?:\+\s+SOURCE\s+\S+\s+)?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                           text):
        taps.setdefault(int(y), []).append(int(x))
    rows = re.findall(r"^ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)",
                      text, re.M)
    if not rows:
        raise ToolError(f"{def_file}: no ROW statements")
    out = []
    for x0, y, n, step in rows:
        xs = sorted(taps.get(int(y), []))
        if not xs:
            raise ToolError(f"{def_file}: row at y={int(y) / dbu} um has no tap")
        x1 = int(x0) + int(n) * int(step)
        half = tap_w * dbu / 2
        out.append(2 * (xs[0] + half - int(x0)) / dbu)
        out.append(2 * (x1 - xs[-1] - half) / dbu)
        out += [(b - a) / dbu for a, b in zip(xs, xs[1:])]
    return out


def metrics(logs: Path) -> dict[str, float]:
    """ORFS's figures of the routed block from its per-stage metrics JSON."""
    merged: dict = {}
    for name in ("5_2_route.json", "6_report.json"):
        p = logs / name
        if not p.is_file():
            raise ToolError(f"ORFS metrics {p} missing")
        merged.update(json.loads(p.read_text()))
    want = {
        "drt_violations": "detailedroute__route__drc_errors",
        "wirelength_um": "detailedroute__route__wirelength",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "utilisation": "finish__design__instance__utilization__stdcell",
        "power_w": "finish__power__total",
        "setup_ws_ns": "finish__timing__setup__ws",
    }
    missing = [k for k in want.values() if k not in merged]
    if missing:
        raise ToolError(f"ORFS metrics lack {', '.join(missing)}")
    out = {k: float(merged[v]) for k, v in want.items()}
    iters = sorted((int(k.rsplit(":", 1)[1]), v) for k, v in merged.items()
                   if k.startswith("detailedroute__route__drc_errors__iter:"))
    if not iters:
        raise ToolError("ORFS metrics lack the detailed-route iterations")
    out["drt_first_iter"] = float(iters[0][1])
    out["drt_iterations"] = float(len(iters))
    return out
