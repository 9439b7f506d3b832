"""One cell from its source folder to GDS and a short report: parse, place, route, draw."""
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths
from .. import template as T
from . import columns, draw, netlist, pin_access, place, route


@dataclass
class CellBuild:
    name: str
    gds: Path
    sites: int
    pins: dict[str, int] = field(default_factory=dict)   # pin -> free met1 tracks
    breaks: int = 0
    seconds: float = 0.0

    @property
    def width_um(self) -> float:
        return self.sites * T.SITE_W / 1000

    @property
    def area_um2(self) -> float:
        return round(self.width_um * T.HEIGHT / 1000, 4)


def fill_sites(name: str) -> int:
    return int(name.rsplit("_", 1)[1])


EXTRA_SITES = 2   # sites the router may add to the placer's width before giving up


def _route(name: str, pl: place.Placement, ports: list[str]) -> route.Routed:
    """Route; if the placer's width leaves no room, widen one site at a time."""
    base = pl.sites
    for extra in range(EXTRA_SITES + 1):
        pl.sites = base + extra
        try:
            return route.solve(pl, ports)
        except netlist.NetlistError as e:
            last = e
    raise netlist.NetlistError(f"{name} does not fit in {base}..{pl.sites} sites: {last}")


def generate(name: str, out_dir: Path | None = None) -> CellBuild:
    """Build one cell's GDS in out_dir (default build/cells/NAME)."""
    t0 = time.perf_counter()
    src = paths.CELLS / name / f"{name}.spice"
    out_dir = out_dir or paths.BUILD / "cells" / name
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{name}.gds"
    sub = netlist.parse(src, name)
    kind = paths.kind(name)
    if kind == "tap":
        cell, res = draw.tap_cell(name), CellBuild(name, gds, T.TAP_SITES)
    elif kind == "fill":
        cell, res = draw.fill_cell(name, fill_sites(name)), CellBuild(name, gds, fill_sites(name))
    else:
        pl = place.solve(columns.columns(sub))
        rt = _route(name, pl, sub.ports)
        scores = pin_access.score(rt, pl.slots)
        low = {p: s for p, s in scores.items() if s < pin_access.MIN_TRACKS}
        if low:
            raise netlist.NetlistError(f"{name}: pins reach too few free met1 tracks: {low}")
        cell = draw.logic_cell(name, pl, rt)
        res = CellBuild(name, gds, pl.sites, scores, pl.breaks)
    draw.write(cell, gds)
    res.seconds = time.perf_counter() - t0
    (out_dir / "build.json").write_text(json.dumps(
        {"name": name, "sites": res.sites, "pins": res.pins, "breaks": res.breaks,
         "seconds": round(res.seconds, 2)}, indent=1))
    return res


def report_md(res: CellBuild) -> str:
    """The short per-cell report committed beside the sources (no timings: reproducible)."""
    lines = [f"# {res.name}", "",
             f"- size: {res.sites} sites = {res.width_um:.2f} x {T.HEIGHT / 1000:.2f} um "
             f"({res.area_um2} um^2)",
             f"- diffusion breaks: {res.breaks}"]
    if res.pins:
        lines.append(f"- pin access (free met1 tracks per pin, minimum {pin_access.MIN_TRACKS}): "
                     + ", ".join(f"{p} {s}" for p, s in sorted(res.pins.items())))
    return "\n".join(lines) + "\n"
