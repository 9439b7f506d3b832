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

from pathlib import Path

from .. import paths
from .. import template as T
from .lef_macros import Macro, read_macros
from .placed_design import Library, tap_pitch_sites
from .tools import pdk_path

TECH_LEF = ("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
KIT_LEF = ("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
OUR_LEF = paths.ROOT / "views" / "slewlab.lef"
KIT = "sky130_fd_sc_hd__"
KIT_SITE = "unithd"
KIT_TAP = KIT + "tapvpwrvgnd_1"
KIT_FILLS = [KIT + f"fill_{n}" for n in (1, 2, 4, 8)]
KIT_TAP_PITCH_UM = 14.0      # $FLOW_HOME/platforms/sky130hd/tapcell.tcl -distance
KIT_SPECIAL = {"tiehi": "conb_1", "tielo": "conb_1"}   # function -> kit cell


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
    if not by_kind["logic"] or len(by_kind["tap"]) != 1 or not by_kind["fill"]:
        raise ValueError(f"{lef}: needs logic cells, one tap cell and fillers")
    lib = Library("ours", T.SITE, site_w, row_h, by_kind["logic"], by_kind["tap"][0],
                  by_kind["fill"], tap_pitch_sites(T.MAX_TAP_PITCH / 1000, site_w))
    return lib, [pdk_path(*TECH_LEF), Path(lef)]


def kit_name(ours: str) -> str:
    """The kit cell of the same function as our cell `ours` (slewlab_inv_2 -> ..._inv_2)."""
    func = ours.removeprefix(T.LIB + "_")
    return KIT + KIT_SPECIAL.get(func, func)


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
