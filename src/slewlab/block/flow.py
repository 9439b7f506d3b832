"""The block flow: ORFS on the slewlab platform (and on the kit's sky130hd for the
comparison), then sign-off of the merged GDS, multi-corner STA and gate-level
simulation. Each step prints a progress line; `summary` is the closing table."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import paths, tech, template
from ..verify.cell import DrcCount
from ..verify.lvs import LvsResult
from . import checks, gatesim, orfs, platform, selftap, signoff, sta

TOP = orfs.DESIGN


@dataclass
class PlatformRun:
    platform: str
    metrics: dict[str, float]
    corners: dict[str, sta.Corner]
    flow_s: float
    drt_iters: list[int] = field(default_factory=list)   # violations after each iteration


@dataclass
class BlockResult:
    ours: PlatformRun
    kit: PlatformRun | None
    cells: dict[str, int]
    tap_pitch_um: float
    self_tapped: list[str]         # not FIXED, overlapping a tap, or with a VPB/VNB pin
    drc: DrcCount
    lvs: LvsResult
    sim: gatesim.SimResult
    seconds: float
    cores: int
    failures: list[str] = field(default_factory=list)


def require_cells(build: Path) -> None:
    """The block reads the generated layouts and the committed LEF and Liberty views."""
    for view in (platform.TT_LIB, platform.VIEWS / "slewlab.lef"):
        if not view.is_file():
            raise FileNotFoundError(f"view {view} missing")
    missing = [n for n in paths.cell_names()
               if not (build / "cells" / n / f"{n}.gds").is_file()]
    if missing:
        raise FileNotFoundError(f"cell layouts missing in {build / 'cells'} "
                                f"({', '.join(missing[:3])}...): run `make cells` first")


def _platform(plat: str, build: Path, cores: int, progress) -> tuple[orfs.Run, float]:
    t0 = time.perf_counter()
    run = orfs.run_flow(plat, build, cores, progress)
    return run, time.perf_counter() - t0


def _timing(run: orfs.Run, libs: dict[str, Path], work: Path, jobs: int) -> dict[str, sta.Corner]:
    r = run.results
    return sta.all_corners(libs, r / "6_final.v", r / "6_final.spef", r / "6_final.sdc",
                           work, TOP, jobs)


def _signoff(run: orfs.Run, build: Path, work: Path, jobs: int, progress):
    """DRC, LVS, STA and gate-level simulation of our block, in parallel."""
    pwr = orfs.export(run, build)
    gds = signoff.prepare_gds(run.gds, work / f"{TOP}.gds", TOP)
    progress(f"  merged GDS {gds} ({gds.stat().st_size // 1024} kB); sign-off on {jobs} threads")
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        f_drc = ex.submit(signoff.drc, gds, TOP, work / "drc", max(1, jobs // 2))
        f_lvs = ex.submit(signoff.lvs, gds, TOP, pwr, work / "lvs")
        f_sta = ex.submit(_timing, run, sta.slewlab_libs(), work / "sta", 1)
        f_sim = ex.submit(gatesim.simulate, run.results / "6_final.v", work)
        out = {}
        for name, f in (("sim", f_sim), ("sta", f_sta), ("lvs", f_lvs), ("drc", f_drc)):
            out[name] = f.result()
            progress(f"  {name}: {_brief(name, out[name])}")
    return pwr, out


def _brief(step: str, res) -> str:
    if step == "sim":
        return f"{res.vectors} vectors, {res.mismatches} mismatches"
    if step == "sta":
        return ", ".join(f"{c.name} setup {c.setup_ns:+.3f} hold {c.hold_ns:+.3f} ns"
                         for c in res.values())
    if step == "lvs":
        return "match" if res.passed else "FAIL"
    return f"Magic {sum(res.magic.values())}, KLayout {sum(res.klayout.values())} errors"


def _kit(build: Path, cores: int, progress) -> PlatformRun:
    run, secs = _platform(tech.FLOW_PLATFORM, build, cores, progress)
    libs = sta.kit_libs(list(sta.slewlab_libs()))
    corners = _timing(run, libs, build / "kit_sta", 1)
    return PlatformRun(tech.FLOW_PLATFORM, checks.metrics(run.logs), corners, secs,
                       checks.drt_per_iteration(run.logs))


def run_block(build: Path, cores: int, kit: bool = True,
              progress: Callable[[str], None] = print) -> BlockResult:
    """Everything `slewlab block` does; returns the measured figures."""
    require_cells(paths.BUILD)
    t0 = time.perf_counter()
    progress(f"block flow on {cores} cores: ORFS slewlab" + (f" + {tech.FLOW_PLATFORM}" if kit else ""))
    with ThreadPoolExecutor(2) as ex:
        f_kit = ex.submit(_kit, build, cores, progress) if kit else None
        run, secs = _platform("slewlab", build, cores, progress)
        pwr, so = _signoff(run, build, build / "signoff", cores, progress)
        kit_run = f_kit.result() if f_kit else None
    final_def = run.results / "6_final.def"
    own = selftap.built()       # the self-tapped cells' own taps, measured once
    res = BlockResult(
        ours=PlatformRun("slewlab", checks.metrics(run.logs), so["sta"], secs,
                         checks.drt_per_iteration(run.logs)),
        kit=kit_run, cells=checks.cells_used(pwr),
        tap_pitch_um=max(checks.tap_pitches(final_def, self_tapped=own)),
        self_tapped=checks.self_tapped_faults(final_def, self_tapped=own)
        + [f for n in own for f in selftap.body_pins(n)],
        drc=so["drc"], lvs=so["lvs"], sim=so["sim"],
        seconds=time.perf_counter() - t0, cores=cores)
    res.failures = failures(res)
    return res


def failures(r: BlockResult) -> list[str]:
    """Every sign-off figure that is not what a clean block must give."""
    out = []
    m = r.ours.metrics
    if m["drt_violations"]:
        out.append(f"{m['drt_violations']:.0f} detailed-route violations")
    if sum(r.drc.magic.values()):
        out.append(f"Magic drc(full): {sum(r.drc.magic.values())} errors")
    if sum(r.drc.klayout.values()):
        out.append(f"KLayout deck: {sum(r.drc.klayout.values())} errors")
    if not r.lvs.passed:
        out.append("LVS: " + "; ".join(r.lvs.reasons))
    for c in r.ours.corners.values():
        if c.setup_ns < 0 or c.hold_ns < 0 or c.unannotated or c.untimed:
            out.append(f"STA {c.name}: setup {c.setup_ns:.3f} hold {c.hold_ns:.3f} ns, "
                       f"{c.unannotated} nets without parasitics, {c.untimed} untimed "
                       "register pins or endpoints")
    if not r.sim.passed:
        out.append(f"gate-level sim: {r.sim.mismatches}/{r.sim.vectors} vectors differ "
                   f"{r.sim.first}")
    unused = checks.unused(r.cells)
    if unused:
        out.append(f"cells not in the block: {', '.join(unused)}")
    if r.tap_pitch_um > template.MAX_TAP_PITCH / 1000:
        out.append(f"tap pitch {r.tap_pitch_um:.2f} um > {template.MAX_TAP_PITCH / 1000} um")
    out += [f"self-tapped: {f}" for f in r.self_tapped]
    return out


def summary(r: BlockResult) -> str:
    m = r.ours.metrics
    lines = [
        f"slewlab_block on the slewlab platform ({r.cores} cores, {r.seconds / 60:.1f} min)",
        f"  utilisation {m['utilisation']:.1%}, cell area {m['cell_area_um2']:.0f} um^2, "
        f"core {m['core_area_um2']:.0f} um^2, wire length {m['wirelength_um']:.0f} um",
        f"  detailed-route violations {m['drt_violations']:.0f} "
        f"({', '.join(map(str, r.ours.drt_iters))} after each of {m['drt_iterations']:.0f} "
        "iterations)",
        f"  merged GDS: Magic drc(full) {sum(r.drc.magic.values())} "
        f"{rule_counts(r.drc.magic)}, KLayout deck {sum(r.drc.klayout.values())} "
        f"{rule_counts(r.drc.klayout)}",
        f"  LVS: {'match' if r.lvs.passed else 'FAIL ' + '; '.join(r.lvs.reasons)}",
    ]
    for c in r.ours.corners.values():
        lines.append(f"  STA {c.name}: setup {c.setup_ns:+.3f} ns, hold {c.hold_ns:+.3f} ns, "
                     f"power {c.power_w * 1e6:.1f} uW")
    lines.append(f"  gate-level sim: {r.sim.vectors} vectors, {r.sim.mismatches} mismatches")
    lines.append(f"  cells used: {sum(1 for k in r.cells.values() if k)}/{len(r.cells)}; "
                 f"widest tap pitch {r.tap_pitch_um:.2f} um; self-tapped fixed: "
                 f"{', '.join(n.removeprefix('slewlab_') for n in paths.SELF_TAPPED if r.cells.get(n)) or 'none built'}"
                 f", {len(r.self_tapped)} faults")
    lines.append("PASS" if not r.failures else "FAIL: " + " | ".join(r.failures))
    return "\n".join(lines)


def rule_counts(counts: dict[str, int]) -> str:
    return "(" + ", ".join(f"{k}: {v}" for k, v in sorted(counts.items())) + ")" if counts else ""
