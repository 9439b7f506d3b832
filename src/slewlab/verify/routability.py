"""Routability of a cell library, proven by OpenROAD itself (issue 7).

Two measurements on the kit's tech LEF (sky130_fd_sc_hd__nom.tlef) and a cell LEF:
1. pin access (pin_access.py): per signal pin, in each of the four orientations, the
   access points OpenROAD finds; counted are those with a via up that sit on a
   met1-track x met2-track crossing (see pin_access.py for how they are read back);
2. a dense placed design (placed_design.py) routed by global_route and a bounded
   detailed_route (route_run.py): violations per iteration and at the end.

Libraries: "ours" is views/slewlab.lef on SITE slewlab_tall, every logic MACRO of it
(so new cells join by themselves), taps every template.MAX_TAP_PITCH. "kit" is
sky130_fd_sc_hd.lef on SITE unithd with the kit cell of the same function as each of
ours (KIT_NAME below), tapvpwrvgnd_1 every 14 um (the sky130hd platform's tapcell
distance) and fill_1/2/4/8. Kit cells are read from $PDK_ROOT at run time only.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import paths, tech
from .. import template as T
from . import pin_access, placed_design, route_run
from .lef_macros import Macro, obs_on_pins, read_macros
from .pin_access import PinAccess
from .placed_design import Design, Library, tap_pitch_sites
from .route_run import RouteResult
from .tools import pdk_path

TECH_LEF = ("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
KIT_LEF = ("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
OUR_LEF = paths.ROOT / "views" / "slewlab.lef"
REPORT = paths.ROOT / "docs" / "routability.md"
KIT = "sky130_fd_sc_hd__"
KIT_SITE = "unithd"
KIT_TAP = KIT + "tapvpwrvgnd_1"
KIT_FILLS = [KIT + f"fill_{n}" for n in (1, 2, 4, 8)]
KIT_TAP_PITCH_UM = 14.0      # $FLOW_HOME/platforms/sky130hd/tapcell.tcl -distance
# function -> kit cell where the names differ; the kit has no voter: its majority gate of
# the highest drive stands in for it; its latch and flip-flop for ours (and for the DICE latch)
KIT_SPECIAL = {"tiehi": "conb_1", "tielo": "conb_1", "dlat_1": "dlxtp_1", "dicelat_1": "dlxtp_1",
               "dff_1": "dfxtp_1", "voter_38": "maj3_4"}


def _site_size(lef: Path, site: str) -> tuple[float, float]:
    """SIZE of SITE `site` in a LEF file."""
    inside = False
    for ln in Path(lef).read_text().splitlines():
        w = ln.replace(";", " ").split()
        if w[:2] == ["SITE", site]:
            inside = True
        elif inside and w[:1] == ["SIZE"]:
            return float(w[1]), float(w[3])
    raise ValueError(f"{lef}: no SITE {site} with a SIZE")


def our_library(lef: Path = OUR_LEF) -> tuple[Library, list[Path]]:
    """Our cells from `lef` (every logic macro), with the LEF files to read."""
    macros = read_macros(lef)
    site_w, row_h = _site_size(lef, T.SITE)
    by_kind = {k: [m for m in macros.values() if m.kind == k] for k in ("logic", "tap", "fill")}
    # the self-tapped cells (wider than a stretch between the bench block's taps) are left
    # out of the bench block (the block flow places them, block/), not out of pin access
    wide = [m for m in by_kind["logic"] if m.name in paths.SELF_TAPPED]
    by_kind["logic"] = [m for m in by_kind["logic"] if m.name not in paths.SELF_TAPPED]
    if not by_kind["logic"] or len(by_kind["tap"]) > 1:
        raise ValueError(f"{lef}: needs logic cells and at most one tap cell")
    tap = by_kind["tap"][0] if by_kind["tap"] else None
    lib = Library("ours", T.SITE, site_w, row_h, by_kind["logic"], tap,
                  by_kind["fill"], tap_pitch_sites(T.MAX_TAP_PITCH / 1000, site_w), wide)
    return lib, [pdk_path(*TECH_LEF), Path(lef)]


def kit_name(ours: str) -> str:
    """The kit cell of the same function as our cell `ours`, at the nearest drive the kit has
    (slewlab_inv_2 -> ..._inv_2, slewlab_inv_32 -> ..._inv_16)."""
    func = ours.removeprefix(T.LIB + "_")
    if func in KIT_SPECIAL:
        return KIT + KIT_SPECIAL[func]
    from ..views.compare import kit_match   # the comparison's own rule (lazy: a heavier module)
    return kit_match(ours)


def kit_library(lef: Path = OUR_LEF) -> tuple[Library, list[Path]]:
    """The kit's cells of the same functions as our logic cells."""
    kit_lef = pdk_path(*KIT_LEF)
    kit = read_macros(kit_lef)
    names = sorted({kit_name(m.name) for m in our_library(lef)[0].logic})
    missing = [n for n in names + [KIT_TAP] + KIT_FILLS if n not in kit]
    if missing:
        raise ValueError(f"kit LEF has no {', '.join(missing)}")
    site_w, row_h = _site_size(pdk_path(*TECH_LEF), KIT_SITE)
    lib = Library("kit", KIT_SITE, site_w, row_h, [kit[n] for n in names], kit[KIT_TAP],
                  [kit[n] for n in KIT_FILLS], tap_pitch_sites(KIT_TAP_PITCH_UM, site_w))
    return lib, [pdk_path(*TECH_LEF), kit_lef]


def library(which: str, lef: Path = OUR_LEF) -> tuple[Library, list[Path]]:
    if which == "ours":
        return our_library(lef)
    if which == "kit":
        return kit_library(lef)
    raise ValueError(f"unknown library {which!r} (ours or kit)")


def signal_pins(macros: list[Macro]) -> list[tuple[str, str]]:
    return [(m.name, p) for m in macros for p in m.inputs + m.outputs]


# ---- the measurement --------------------------------------------------------------------

# Block size: two of our tap pitches wide (plus a tap), 14 of our rows (28 kit rows) tall:
# every logic cell twice in each row orientation (four orientations) is about 870 of our
# sites, and 8 rows at 60 % left eight cells short of an orientation once the DICE latch
# (48 sites) came in; 12 rows still missed two at seed 1.
BLOCK_ROWS_TALL = 14
DEFAULT_UTIL = 0.6
DEFAULT_ITERS = 6     # detailed-route iterations 0..5 (the kit's block is clean after 4)
MIN_VIA_AP = T.MIN_VIA_AP   # via access points on track crossings each signal pin needs


def short_pins(access: list[PinAccess], need: int = MIN_VIA_AP) -> list[str]:
    """Signal pins with fewer than `need` via access points on crossings (worst orientation)."""
    return [f"{m}/{p} {r.orient}: {r.via_on_grid}"
            for (m, p), r in sorted(pin_access.worst(access).items()) if r.via_on_grid < need]


@dataclass
class Measurement:
    lib: str
    design: Design
    access: list[PinAccess]
    obs_on_pins: list[str]
    route: RouteResult
    seconds: float
    util_target: float = DEFAULT_UTIL

    def worst(self) -> dict[tuple[str, str], PinAccess]:
        return pin_access.worst(self.access)

    def short_pins(self, need: int = MIN_VIA_AP) -> list[str]:
        return short_pins(self.access, need)

    def planar_only(self) -> list[str]:
        return [f"{m}/{p}" for (m, p), r in sorted(self.worst().items()) if r.via == 0]


def block_size(lib: Library) -> tuple[int, int]:
    """(rows, sites per row) of the bench block for `lib`: the same area for every library."""
    h = BLOCK_ROWS_TALL * T.HEIGHT / 1000
    w = (2 * tap_pitch_sites(T.MAX_TAP_PITCH / 1000, T.SITE_W / 1000) + T.TAP_SITES) \
        * T.SITE_W / 1000
    return round(h / lib.row_h), round(w / lib.site_w)


def probe(which: str, workdir: Path, jobs: int = 2, lef: Path = OUR_LEF) \
        -> tuple[list[PinAccess], list[str]]:
    """Pin access of every probed cell in all four orientations (the wide, self-tapped ones
    in runs of their own: they cost most), and the LEF's OBS touching their pins."""
    lib, lefs = library(which, lef)
    access = pin_access.probe_all(lefs, lib.probed, lib.site, lib.site_w, lib.row_h,
                                  Path(workdir) / "pin_access", jobs,
                                  alone=frozenset(m.name for m in lib.wide))
    names = {m.name for m in lib.probed}
    obs = obs_on_pins({n: m for n, m in read_macros(lefs[-1]).items() if n in names})
    return access, obs


def bench(which: str, workdir: Path, util: float = DEFAULT_UTIL, seed: int = 1,
          iters: int = DEFAULT_ITERS, jobs: int = 2, lef: Path = OUR_LEF,
          log=print) -> tuple[Design, RouteResult]:
    """The dense bench block of the library, placed and routed."""
    lib, lefs = library(which, lef)
    rows, sites = block_size(lib)
    design = placed_design.build(lib, rows, sites, util, seed)
    log(f"[{which}] {len(design.insts)} instances in {rows} rows x {sites} sites, "
        f"utilisation {design.utilisation():.1%}, {len(design.nets)} nets")
    route = route_run.route(lefs, placed_design.to_def(design), iters, Path(workdir) / "route",
                            max(1, jobs))
    return design, route


def measure(which: str, workdir: Path, util: float = DEFAULT_UTIL, seed: int = 1,
            iters: int = DEFAULT_ITERS, jobs: int = 2, lef: Path = OUR_LEF,
            log=print) -> Measurement:
    """Pin access, LEF OBS check, placed design and routing of one library (the probe and
    the bench block side by side, each on `jobs` threads: the bench's route ends long
    before the probe)."""
    t0 = time.perf_counter()
    with ThreadPoolExecutor(2) as ex:
        fb = ex.submit(bench, which, workdir, util, seed, iters, jobs, lef, log)
        access, obs = probe(which, workdir, jobs, lef)
        log(f"[{which}] pin access done ({time.perf_counter() - t0:.0f} s), routing ...")
        design, route = fb.result()
    m = Measurement(which, design, access, obs, route, time.perf_counter() - t0, util)
    log(f"[{which}] detailed route: violations per iteration {route.per_iter}, "
        f"final {route.final} ({m.seconds:.0f} s)")
    return m


def route_problems(design: Design, route: RouteResult, util_target: float = DEFAULT_UTIL) \
        -> list[str]:
    """What keeps the bench block from passing: utilisation, violations at the end."""
    bad = []
    if design.utilisation() < util_target:
        bad.append(f"utilisation {design.utilisation():.1%} below the target "
                   f"{util_target:.0%}")
    if route.final != 0:
        bad.append(f"{route.final} detailed-route violations after {route.iterations} "
                   "iterations")
    return bad


def access_problems(access: list[PinAccess], obs: list[str]) -> list[str]:
    """What keeps the pins from passing: too few via access points, OBS on a pin."""
    bad = []
    short = short_pins(access)
    if short:
        bad.append(f"{len(short)} signal pins with < {MIN_VIA_AP} via access points on "
                   f"track crossings: {', '.join(short)}")
    if obs:
        bad.append(f"{len(obs)} OBS rectangles touch a pin on its layer: "
                   + "; ".join(obs[:3]) + (" ..." if len(obs) > 3 else ""))
    return bad


def verdict(m: Measurement) -> list[str]:
    """What keeps the library from passing ([] = routable by this bench's rules)."""
    return route_problems(m.design, m.route, m.util_target) + \
        access_problems(m.access, m.obs_on_pins)


def _summary_rows(ms: list[Measurement]) -> list[str]:
    rows = [("instances (logic cells)", lambda m: f"{len(m.design.insts)} "
             f"({sum(i.macro.kind == 'logic' for i in m.design.insts)})"),
            ("logic utilisation", lambda m: f"{m.design.utilisation():.1%}"),
            ("nets", lambda m: str(len(m.design.nets))),
            ("detailed-route violations per iteration", lambda m: " ".join(map(str, m.route.per_iter))),
            ("**final violations**", lambda m: f"**{m.route.final}**"),
            ("signal pins", lambda m: str(len(m.worst()))),
            (f"pins with >= {MIN_VIA_AP} via APs on crossings (worst orientation)",
             lambda m: str(len(m.worst()) - len(m.short_pins()))),
            ("planar-only pins (no via AP)", lambda m: str(len(m.planar_only()))),
            ("OBS touching a pin on its layer", lambda m: str(len(m.obs_on_pins))),
            ("run time (s)", lambda m: f"{m.seconds:.0f}")]
    out = ["| | " + " | ".join(m.lib for m in ms) + " |", "|---|" + "---|" * len(ms)]
    out += [f"| {name} | " + " | ".join(f(m) for m in ms) + " |" for name, f in rows]
    return out


def report_md(ms: list[Measurement], util: float, seed: int, iters: int) -> str:
    lines = ["# Routability, measured by OpenROAD", "",
             "Generated by `slewlab routability --lib both --report` "
             f"(utilisation target {util}, seed {seed}, detailed_route bounded to {iters} "
             "iterations); see src/slewlab/verify/routability.py. Tech LEF: the kit's "
             f"sky130_fd_sc_hd__nom.tlef; tracks and power grid from the {tech.FLOW_PLATFORM} platform. "
             "The block is the same size for both libraries; rows alternate N/FS and every "
             "logic cell is placed in all four orientations, with taps and fillers.", "",
             *_summary_rows(ms), "",
             "Pin access per signal pin: via access points on met1-track x met2-track "
             "crossings / via access points / all access points, per orientation.", ""]
    for m in ms:
        lines += [f"## {m.lib}", "", pin_access.table(m.access), ""]
        bad = verdict(m)
        lines += [f"Verdict: {'routable' if not bad else 'NOT routable'}", ""]
        lines += [f"- {b}" for b in bad] + ([""] if bad else [])
    return "\n".join(lines)
