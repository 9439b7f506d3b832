"""OpenROAD pin access per macro pin, read back from the database.

How the access points are read (OpenROAD 26Q2): after `pin_access`, the block's
`getAccessPoints` lists every dbAccessPoint; each gives its dbMPin (so master and pin),
`getPoint` (relative to the lower-left corner of the placed instance, in its placed
orientation), its layer and `hasAccess UP` (a via up from the pin layer is legal
there). The access types (OnGrid, HalfGrid, ...) and the via lists come back as opaque
SWIG pointers in Tcl and Python, and nothing in the API names the unique instance an
access point belongs to. So:
- every probe design holds ONE instance of each master in ONE orientation (one run per
  orientation), so an access point's master pin identifies its unique instance;
- "on a crossing" is decided here from the point itself: its design x on a met2 track
  and its y on a met1 track, the tracks being those the database holds after sourcing
  the kit's sky130hd platform's $FLOW_HOME/platforms/sky130hd/make_tracks.tcl;
- a "via access point" is an access point with `hasAccess UP`.
A pin whose access points all lack UP is planar-only; a pin OpenROAD finds no access
point for (DRT-0073) counts 0.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .lef_macros import Macro
from .tools import ToolError, clean_dir, platform_path, run

ORIENTS = ("N", "FN", "FS", "S")
ROW_OF = {"N": "N", "FN": "N", "FS": "FS", "S": "FS"}
GAP_SITES = 4
DBU = 1000


@dataclass(frozen=True)
class Tracks:
    """Track patterns (origin, pitch in nm) of the met2 columns and met1 rows."""
    xs: tuple[tuple[int, int], ...]
    ys: tuple[tuple[int, int], ...]

    def crossing(self, x: int, y: int) -> bool:
        return any((x - o) % p == 0 for o, p in self.xs) and \
            any((y - o) % p == 0 for o, p in self.ys)


def make_tracks_file() -> Path:
    return platform_path("make_tracks.tcl")


def parse_tracks(text: str) -> Tracks:
    """Tracks as the database holds them after make_tracks (SLEWLAB_TRACK lines)."""
    xs, ys = [], []
    for ln in text.splitlines():
        w = ln.split()
        if w[:1] == ["SLEWLAB_TRACK"]:
            (xs if w[1] == "met2" else ys).append((int(w[2]), int(w[4])))
    if not xs or not ys:
        raise ToolError("openroad reported no met1/met2 tracks")
    return Tracks(tuple(xs), tuple(ys))


@dataclass
class PinAccess:
    macro: str
    pin: str
    orient: str
    total: int = 0          # access points of any kind
    via: int = 0            # with a legal via up
    via_on_grid: int = 0    # ... on a met1-track x met2-track crossing


def probe_def(macros: list[Macro], orient: str, site: str, site_w: float,
              row_h: float, skip: frozenset = frozenset()) -> str:
    """One instance of each macro in `orient`, every signal pin on a net of its own
    (except the (macro, pin) pairs in `skip`, left unconnected)."""
    sw = round(site_w * DBU)
    x0, y0 = 10 * sw, round(row_h * DBU)      # on both track grids (site = met2 pitch)
    comps, nets, x = [], [], x0
    for k, m in enumerate(macros):
        comps.append(f"- u{k} {m.name} + PLACED ( {x} {y0} ) {orient} ;")
        nets += [f"- u{k}_{p} ( u{k} {p} ) ;" for p in m.inputs + m.outputs
                 if (m.name, p) not in skip]
        x += round(m.width * DBU) + GAP_SITES * sw
    width = x - x0
    die = (x + x0, 3 * y0)
    return "\n".join([
        "VERSION 5.8 ;", "DESIGN probe ;", f"UNITS DISTANCE MICRONS {DBU} ;",
        f"DIEAREA ( 0 0 ) ( {die[0]} {die[1]} ) ;",
        f"ROW r0 {site} {x0} {y0} {ROW_OF[orient]} DO {width // sw} BY 1 STEP {sw} 0 ;",
        f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS",
        f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""])


def tcl_read(lefs: list[Path], def_file: str) -> str:
    return "".join(f"read_lef {{{Path(p).resolve()}}}\n" for p in lefs) + \
        f"read_def {{{def_file}}}\nsource {{{make_tracks_file()}}}\n"


# met2 column patterns and met1 row patterns: "SLEWLAB_TRACK layer origin count step"
TRACKS_TCL = """
set blk [ord::get_db_block]
foreach {layer axis} {met2 X met1 Y} {
  set tg [$blk findTrackGrid [[ord::get_db_tech] findLayer $layer]]
  for {set i 0} {$i < [$tg getNumGridPatterns$axis]} {incr i} {
    puts "SLEWLAB_TRACK $layer [$tg getGridPattern$axis $i]"
  }
}
"""

DUMP_TCL = TRACKS_TCL + """
set_routing_layers -signal met1-met5
if {[catch {pin_access} msg]} { puts "SLEWLAB_PA_ERROR $msg" }
foreach inst [$blk getInsts] {
  puts "SLEWLAB_INST [$inst getName] [[$inst getMaster] getName] [$inst getLocation]"
}
foreach ap [$blk getAccessPoints] {
  set mp [$ap getMPin]
  if {$mp eq "NULL"} { continue }
  set mt [$mp getMTerm]
  puts "SLEWLAB_AP [[$mt getMaster] getName] [$mt getName] [$ap getPoint] [$ap hasAccess UP]"
}
puts SLEWLAB_DONE
"""

_NO_AP = re.compile(r"DRT-0073\] No access point for u(\d+)/(\S+?)[ .]")


def no_access(text: str, macros: list[Macro]) -> set[tuple[str, str]]:
    """(macro, pin) pairs OpenROAD found no access point for (it then stops pin access)."""
    return {(macros[int(m.group(1))].name, m.group(2)) for m in _NO_AP.finditer(text)}


def parse_probe(text: str, orient: str, macros: list[Macro]) -> list[PinAccess]:
    if "SLEWLAB_DONE" not in text:
        raise ToolError("openroad stopped before the pin-access dump")
    tracks = parse_tracks(text)
    loc = {}
    for ln in text.splitlines():
        w = ln.split()
        if w[:1] == ["SLEWLAB_INST"]:
            loc[w[2]] = (int(w[3]), int(w[4]))
    res = {(m.name, p): PinAccess(m.name, p, orient) for m in macros for p in m.inputs + m.outputs}
    for ln in text.splitlines():
        w = ln.split()
        if w[:1] != ["SLEWLAB_AP"] or (w[1], w[2]) not in res:
            continue
        pa = res[(w[1], w[2])]
        x, y = loc[w[1]][0] + int(w[3]), loc[w[1]][1] + int(w[4])
        up = w[5] == "1"
        pa.total += 1
        pa.via += up
        pa.via_on_grid += up and tracks.crossing(x, y)
    return list(res.values())


def probe(lefs: list[Path], macros: list[Macro], site: str, site_w: float, row_h: float,
          orient: str, workdir: Path) -> list[PinAccess]:
    """Run OpenROAD pin access on one orientation of every macro. A pin without any
    access point stops OpenROAD's pin access for all: it is counted 0 and the probe
    runs again without it."""
    wd = clean_dir(workdir)
    skip: set[tuple[str, str]] = set()
    while True:
        (wd / "probe.def").write_text(probe_def(macros, orient, site, site_w, row_h,
                                                frozenset(skip)))
        (wd / "probe.tcl").write_text(tcl_read(lefs, "probe.def") + DUMP_TCL)
        out = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                   "probe.tcl"], cwd=wd, timeout=600)
        (wd / "probe.log").write_text(out)
        if "SLEWLAB_PA_ERROR" not in out:
            return parse_probe(out, orient, macros)
        new = no_access(out, macros) - skip
        if not new:
            raise ToolError(f"openroad pin_access failed: {_pa_error(out)}")
        skip |= new


def _pa_error(text: str) -> str:
    return next((ln for ln in text.splitlines() if "[ERROR" in ln), "no ERROR line")


# the orientations in the order their runs start: a mirrored instance of the self-tapped
# cells takes OpenROAD's pattern search about three times as long as the unmirrored one
# (slewlab_tmrdff_1: 112 s FN, 115 s S, 29 s N, 33 s FS on one core)
START_ORDER = ("FN", "S", "N", "FS")


def probe_tasks(macros: list[Macro], alone: frozenset = frozenset()) \
        -> list[tuple[str, list[Macro], str]]:
    """The OpenROAD runs of a probe in the order they start: (orientation, macros, folder).
    Each macro named in `alone` has a run of its own in each orientation, started first;
    the other macros share one run per orientation."""
    own = [m for m in macros if m.name in alone]
    rest = [m for m in macros if m.name not in alone]
    tasks = [(o, [m], f"{o}_{m.name}") for o in START_ORDER for m in own]
    return tasks + [(o, rest, o) for o in START_ORDER if rest]


def probe_all(lefs: list[Path], macros: list[Macro], site: str, site_w: float,
              row_h: float, workdir: Path, jobs: int = 2,
              alone: frozenset = frozenset()) -> list[PinAccess]:
    """Pin access of every signal pin in all four orientations, on `jobs` threads: one
    OpenROAD run per orientation, and for each macro in `alone` (the costly ones) one run
    of its own per orientation, started first, so that the threads end together. Each
    instance of a probe is apart from the others and a unique instance of its own: its
    access points are the same whichever run holds it. Results in the order of ORIENTS,
    then `macros`, then pins."""
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = [ex.submit(probe, lefs, ms, site, site_w, row_h, o, Path(workdir) / sub)
                for o, ms, sub in probe_tasks(macros, frozenset(alone))]
        found = {(r.orient, r.macro, r.pin): r for f in futs for r in f.result()}
    return [found[(o, m.name, p)] for o in ORIENTS for m in macros for p in m.inputs + m.outputs]


def worst(results: list[PinAccess]) -> dict[tuple[str, str], PinAccess]:
    """Per (macro, pin) the orientation with the fewest on-grid via access points."""
    out: dict[tuple[str, str], PinAccess] = {}
    for r in results:
        k = (r.macro, r.pin)
        if k not in out or (r.via_on_grid, r.via, r.total) < \
                (out[k].via_on_grid, out[k].via, out[k].total):
            out[k] = r
    return out


def table(results: list[PinAccess]) -> str:
    """Markdown: per pin the access points in each orientation (via on grid / via / all)."""
    by = {}
    for r in results:
        by.setdefault((r.macro, r.pin), {})[r.orient] = r
    lines = ["| cell | pin | " + " | ".join(ORIENTS) + " | min via on grid |",
             "|---|---|" + "---|" * (len(ORIENTS) + 1)]
    for (m, p), d in sorted(by.items()):
        cells = [f"{d[o].via_on_grid}/{d[o].via}/{d[o].total}" if o in d else "-" for o in ORIENTS]
        lo = min(d[o].via_on_grid for o in d)
        lines.append(f"| {m} | {p} | " + " | ".join(cells) + f" | {lo} |")
    return "\n".join(lines)
