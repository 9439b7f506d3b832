"""OpenSTA on the routed block: setup and hold slack at every corner of a library,
with the OpenRCX parasitics (SPEF) of the routed wires.

Corners are the Liberty files found at run time (views/slewlab__<corner>.lib), so
a corner added to views/ is timed without a code change. Each corner also reads the
sequential Liberty of the same corner (views/slewlab_seq__<corner>.lib, the latches and
flip-flops); a corner without it while another corner has one is an error, and a cell of
the netlist that no Liberty read defines fails the corner (OpenSTA would make it a black
box and time nothing through it).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..verify.tools import ToolError, clean_dir, pdk_path, run
from . import platform

KIT_LIBS = ("libs.ref", "sky130_fd_sc_hd", "lib")
_NUM = r"(-?[\d.]+(?:e[-+]?\d+)?)"


@dataclass
class Corner:
    name: str           # the Liberty corner name (corners.py)
    setup_ns: float     # worst setup slack
    hold_ns: float      # worst hold slack
    tns_ns: float
    power_w: float      # total power (default activity), reported at every corner
    unannotated: int    # nets the SPEF did not cover
    untimed: int        # unclocked register/latch pins and unconstrained endpoints


def slewlab_libs(views: Path = platform.VIEWS) -> dict[str, tuple[Path, ...]]:
    """Per corner: the combinational Liberty and the sequential one of the same corner."""
    comb = {p.stem.split("__", 1)[1]: p for p in sorted(views.glob("slewlab__*.lib"))}
    if not comb:
        raise ToolError(f"no Liberty views/slewlab__*.lib in {views}")
    seq = {c: views / f"slewlab_seq__{c}.lib" for c in comb}
    have = [c for c, p in seq.items() if p.is_file()]
    missing = [c for c, p in seq.items() if not p.is_file()]
    if have and missing:
        raise ToolError(f"no sequential Liberty {seq[missing[0]].name} for corner "
                        f"{missing[0]} (the other corners have theirs)")
    return {c: (p, seq[c]) if c in have else (p,) for c, p in comb.items()}


def kit_libs(corners: list[str]) -> dict[str, Path]:
    """The kit's sky130_fd_sc_hd Liberty for each of our corners it has."""
    d = pdk_path(*KIT_LIBS)
    return {c: d / f"sky130_fd_sc_hd__{c}.lib" for c in corners
            if (d / f"sky130_fd_sc_hd__{c}.lib").is_file()}


def _lib_list(lib: Path | Sequence[Path]) -> list[Path]:
    return [lib] if isinstance(lib, Path) else list(lib)


def _script(lib: Path | Sequence[Path], netlist: Path, spef: Path, sdc: Path,
            top: str) -> str:
    return "\n".join([
        *(f"read_liberty {{{p}}}" for p in _lib_list(lib)),
        f"read_verilog {{{netlist}}}",
        f"link_design {top}",
        f"read_spef {{{spef}}}",
        f"read_sdc {{{sdc}}}",
        # a SPEF that misses nets would time them with no wire load
        "report_parasitic_annotation",
        # a latch or flip-flop without a clock, an endpoint no constraint reaches: untimed
        "check_setup -verbose -no_clock -unconstrained_endpoints",
        'puts "SLEWLAB_SETUP [sta::format_time [sta::worst_slack_cmd max] 6]"',
        'puts "SLEWLAB_HOLD [sta::format_time [sta::worst_slack_cmd min] 6]"',
        'puts "SLEWLAB_TNS [sta::format_time [sta::total_negative_slack_cmd max] 6]"',
        "report_checks -path_delay max -digits 3",
        "report_checks -path_delay min -digits 3",
        "report_power -digits 6",
        "exit",
    ]) + "\n"


def _value(out: str, key: str) -> float:
    m = re.search(rf"^{key} {_NUM}\s*$", out, re.M)
    if not m:
        raise ToolError(f"OpenSTA printed no {key} value")
    return float(m.group(1))


def _power(out: str) -> float:
    m = re.search(rf"^Total\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM}", out, re.M)
    if not m:
        raise ToolError("OpenSTA report_power has no Total line")
    return float(m.group(4))


def _unannotated(out: str) -> int:
    """Drivers without (or with partial) parasitics, from report_parasitic_annotation."""
    found = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers", out, re.M)
    if len(found) != 2:
        raise ToolError("OpenSTA report_parasitic_annotation gave no driver counts")
    return sum(map(int, found))


def _untimed(out: str) -> int:
    """Unclocked register/latch pins and unconstrained endpoints (check_setup)."""
    return sum(int(n) for n in re.findall(
        r"There (?:is|are) (\d+) (?:unclocked register/latch pins?|unconstrained endpoints?)",
        out))


def corner(name: str, lib: Path | Sequence[Path], netlist: Path, spef: Path, sdc: Path, work: Path,
           top: str) -> Corner:
    wd = clean_dir(work / f"sta_{name}")
    (wd / "sta.tcl").write_text(_script(lib, netlist, spef, sdc, top))
    out = run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=wd, timeout=600)
    (wd / "sta.log").write_text(out)
    bad = [ln for ln in out.splitlines() if ln.startswith(("Error", "Warning: ", "[ERROR"))]
    if any(ln.startswith(("Error", "[ERROR")) for ln in bad):
        raise ToolError(f"OpenSTA {name}: {bad[0]}")
    unknown = re.findall(r"module (\S+) not found", out)
    if unknown:
        raise ToolError(f"OpenSTA {name}: no Liberty read defines {', '.join(sorted(set(unknown)))}")
    return Corner(name, _value(out, "SLEWLAB_SETUP"), _value(out, "SLEWLAB_HOLD"),
                  _value(out, "SLEWLAB_TNS"), _power(out), _unannotated(out),
                  _untimed(out))


def all_corners(libs: dict[str, Path | Sequence[Path]], netlist: Path, spef: Path, sdc: Path, work: Path,
                top: str, jobs: int = 2) -> dict[str, Corner]:
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = {c: ex.submit(corner, c, p, netlist, spef, sdc, work, top) for c, p in libs.items()}
        return {c: f.result() for c, f in futs.items()}
