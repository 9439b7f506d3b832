"""Run OpenROAD-flow-scripts on the block, one stage at a time (for progress).

The block's configuration is block/designs/<platform>.mk; each run works in its
own folder under build/block/<platform>/ (ORFS's WORK_HOME), cleaned first.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .. import kit, paths, tech
from ..verify.tools import ToolError, clean_dir, tool_env, tool_wrapper
from . import platform

DESIGNS = paths.ROOT / "block" / "designs"
SCRIPTS = paths.ROOT / "block" / "scripts"
DESIGN = "slewlab_block"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
PLATFORMS = (kit.OWN, tech.FLOW_PLATFORM)   # ours (block/platform) and the kit's


@dataclass
class Run:
    platform: str
    work: Path

    def _dir(self, kind: str) -> Path:
        return self.work / kind / self.platform / DESIGN / "base"

    @property
    def results(self) -> Path:
        return self._dir("results")

    @property
    def reports(self) -> Path:
        return self._dir("reports")

    @property
    def logs(self) -> Path:
        return self._dir("logs")

    @property
    def gds(self) -> Path:
        return self.results / "6_final.gds"


def flow_home() -> Path:
    try:
        home = kit.flow_home()
    except kit.KitError as e:
        raise ToolError(str(e)) from None
    if not (home / "Makefile").is_file():
        raise ToolError("FLOW_HOME does not point at OpenROAD-flow-scripts (no Makefile)")
    return home


def openroad_exe() -> Path:
    """The openroad ORFS starts (its variables.mk): OPENROAD_EXE if set, else its own build."""
    exe = os.environ.get("OPENROAD_EXE")
    return Path(exe) if exe else \
        (flow_home() / ".." / "tools" / "install" / "OpenROAD" / "bin" / "openroad").resolve()


def environment(build: Path, cores: int) -> dict[str, str]:
    """The flow's environment. OpenROAD runs with jemalloc (verify/tools.py) through a
    wrapper given as OPENROAD_EXE; the flow's other tools keep their malloc."""
    env = dict(os.environ)
    env.update(platform.flow_env(build))
    env["NUM_CORES"] = str(cores)
    env["OPENROAD_EXE"] = str(tool_wrapper("openroad", openroad_exe(), build / "bin"))
    return env


def _make(target: str, run: Run, env: dict[str, str], log: Path, timeout: float) -> None:
    cmd = ["make", "-f", str(flow_home() / "Makefile"),
           f"DESIGN_CONFIG={DESIGNS / (run.platform + '.mk')}", target]
    if shutil.which("make") is None:
        raise ToolError("make not found on PATH")
    with log.open("a") as fh:
        try:
            proc = subprocess.run(cmd, cwd=run.work, env=env, stdin=subprocess.DEVNULL,
                                  stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ToolError(f"ORFS {run.platform} {target} timed out after {timeout:g} s") from None
    if proc.returncode != 0:
        errors = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
                  if ln.lstrip().startswith(("Error", "[ERROR"))]
        raise ToolError(f"ORFS {run.platform} {target} failed: "
                        f"{errors[-1] if errors else 'see ' + str(log)}")


def run_flow(plat: str, build: Path, cores: int,
             progress: Callable[[str], None] = print, timeout: float = 1800) -> Run:
    """Verilog to merged GDS on `plat`, stage by stage."""
    if plat not in PLATFORMS:
        raise ValueError(f"unknown platform {plat!r} (known: {', '.join(PLATFORMS)})")
    run = Run(plat, clean_dir(build / plat))
    env = environment(build, cores)
    log = run.work / "flow.log"
    for i, stage in enumerate(STAGES, 1):
        t0 = time.perf_counter()
        _make(stage, run, env, log, timeout)
        progress(f"  {plat} [{i}/{len(STAGES)}] {stage} ({time.perf_counter() - t0:.0f} s)")
    return run


def export(run: Run, build: Path, timeout: float = 600) -> Path:
    """The routed netlist with power pins (for LVS) from 6_final.odb."""
    out = run.results / "6_final_pwr.v"
    env = tool_env("openroad", environment(build, 1))
    env.update({"ODB": str(run.results / "6_final.odb"), "PWR_V": str(out)})
    try:
        proc = subprocess.run(["openroad", "-exit", "-no_init", str(SCRIPTS / "export.tcl")],
                              cwd=run.work, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ToolError(f"openroad export: {exc}") from None
    (run.work / "export.log").write_text(proc.stdout)
    if proc.returncode != 0 or not out.is_file():
        raise ToolError(f"openroad export failed: see {run.work / 'export.log'}")
    return out
