"""Route a placed design (DEF) with OpenROAD and read back the detailed-route violations.

Flow, all with the kit's sky130hd platform files where they lie ($FLOW_HOME):
make_tracks.tcl, pdn.tcl (power: met1 follow-pin rails joined by met4/met5 straps;
it names the nets VDD/VSS and connects VPWR/VPB/VGND/VNB to them), place_pins for the
primary IOs, global_route, then detailed_route bounded to `iters` iterations with
-verbose 1 (one "Number of violations" line per iteration) and -output_drc.
"""
from __future__ import annotations

import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .pin_access import tcl_read
from .tools import ToolError, clean_dir, platform_path, run

MIN_LAYER, MAX_LAYER = "met1", "met5"     # as the platform's config.mk
_ITER = re.compile(r"Start (\d+)\w* [a-z ]*iteration")
_VIOL = re.compile(r"Number of violations = (\d+)")
_DRC_ITEM = re.compile(r"^\s*violation type:", re.M)


@dataclass
class RouteResult:
    per_iter: list[int] = field(default_factory=list)   # violations after each iteration
    final: int = -1
    drc_items: int = -1          # entries in the -output_drc report
    seconds: float = 0.0
    log: Path | None = None

    @property
    def iterations(self) -> int:
        return len(self.per_iter)


def route_tcl(lefs: list[Path], def_file: str, iters: int) -> str:
    return tcl_read(lefs, def_file) + f"""
source {{{platform_path('pdn.tcl')}}}
pdngen
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal {MIN_LAYER}-{MAX_LAYER}
global_route
detailed_route -droute_end_iter {iters} -verbose 1 -output_drc drc.rpt
puts "SLEWLAB_ROUTED"
"""


def parse_route(log: str, drc_report: str) -> RouteResult:
    """Violations per iteration from the detailed router's log."""
    if "SLEWLAB_ROUTED" not in log:
        raise ToolError("openroad stopped before the end of detailed routing")
    res = RouteResult()
    it = None
    for ln in log.splitlines():
        m = _ITER.search(ln)
        if m:
            it = int(m.group(1))
            continue
        m = _VIOL.search(ln)
        if m and it is not None:
            res.per_iter.append(int(m.group(1)))
            it = None
    if not res.per_iter:
        raise ToolError("no 'Number of violations' line in the detailed router's log")
    res.final = res.per_iter[-1]
    res.drc_items = len(_DRC_ITEM.findall(drc_report))
    return res


def route(lefs: list[Path], def_text: str, iters: int, workdir: Path,
          threads: int = 2, timeout: float = 1800) -> RouteResult:
    wd = clean_dir(workdir)
    (wd / "design.def").write_text(def_text)
    (wd / "route.tcl").write_text(route_tcl(lefs, "design.def", iters))
    t0 = time.perf_counter()
    out = run(["openroad", "-no_init", "-no_splash", "-threads", str(threads), "-exit",
               "route.tcl"], cwd=wd, timeout=timeout)
    (wd / "route.log").write_text(out)
    drc = wd / "drc.rpt"
    res = parse_route(out, drc.read_text() if drc.exists() else "")
    res.seconds, res.log = time.perf_counter() - t0, wd / "route.log"
    return res


def default_threads() -> int:
    return min(2, os.cpu_count() or 1)
