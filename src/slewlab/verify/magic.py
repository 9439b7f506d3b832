"""Magic wrappers: full DRC and netlist extraction of one top cell of a GDS.

Magic exits 0 and prints "No errors found" in many broken set-ups (no tech,
unknown cell, unknown layer). Every script therefore runs inside a Tcl guard
that prints sentinels, and the Python side refuses output without them.
"""

from __future__ import annotations

import fcntl
import hashlib
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

import gdstk

from .. import paths, tech
from .. import ports as ports_mod
from . import parasitics
from .tools import ToolError, clean_dir, pdk_path, run

# Output lines that mean the run did not check what we asked for.
_BAD_OUTPUT = (
    "Unknown layer",          # GDS layer/datatype the tech does not map: geometry dropped
    "Unrecognized layer",     # paint/select with a layer name the tech lacks
    "is not one of the DRC styles",
    "Error while reading cell",
    "couldn't be read",       # `load` of a cell that is neither in memory nor on disk
)

# Text layers whose labels name pins, as in the kit's cells: nwell label (VPB),
# pwell label (VNB), li and metal label purposes.
_PIN_TEXT_LAYERS = {(64, 5), (64, 59), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}


def _tcl(s: str | Path) -> str:
    """Quote a string for Tcl as a braced word (paths and cell names)."""
    s = str(s)
    if any(c in s for c in "{}\\\n"):
        raise ToolError(f"unsupported character in Tcl word: {s!r}")
    return "{" + s + "}"


def rcfile() -> Path:
    """The kit's Magic rcfile: it loads the kit's tech."""
    return pdk_path("libs.tech", "magic", f"{tech.KIT}.magicrc")


def command(script: str) -> list:
    """Batch Magic on `script` (a file in the run's folder) with the kit's rcfile."""
    return ["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), script]


def _run_magic(body: str, workdir: Path, name: str, timeout: float) -> str:
    """Run `body` in batch Magic with the kit's rcfile; return output after checks."""
    script = workdir / f"{name}.tcl"
    # `catch` turns any Tcl error into a SLEWLAB_FAIL line; SLEWLAB_DONE proves
    # the whole body ran; SLEWLAB_TECH proves the rcfile loaded the kit's tech.
    script.write_text(
        'puts "SLEWLAB_TECH [tech name]"\n'
        "if {[catch {\n" + body + "\n} err]} {\n"
        '    puts "SLEWLAB_FAIL: [string map {\\n { }} $err]"\n'
        "} else {\n"
        '    puts "SLEWLAB_DONE"\n'
        "}\n"
        "quit -noprompt\n")
    cmd = command(script.name)
    out = run(cmd, cwd=workdir, timeout=timeout)
    (workdir / f"{name}.log").write_text(out)
    if f"SLEWLAB_TECH {tech.KIT}" not in out:
        raise ToolError(f"Magic did not load the {tech.KIT} tech from {cmd[4]}")
    for line in out.splitlines():
        if line.startswith("SLEWLAB_FAIL:"):
            raise ToolError(f"Magic {name}: {line[len('SLEWLAB_FAIL:'):].strip()}")
    for bad in _BAD_OUTPUT:
        for line in out.splitlines():
            if bad in line:
                raise ToolError(f"Magic {name}: {line.strip()}")
    if "SLEWLAB_DONE" not in out:
        raise ToolError(f"Magic {name} stopped early (see {workdir / (name + '.log')})")
    return out


def _read_top(gds: Path, top: str) -> str:
    """Tcl that reads the GDS and loads `top`, failing if the GDS lacks it."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"GDS not found: {gds}")
    # `load` of a missing cell silently creates an empty one, or worse picks the
    # kit's .mag of the same name from the rcfile's search path: check first.
    return (f"gds read {_tcl(gds)}\n"
            f"if {{[lsearch -exact [cellname list allcells] {_tcl(top)}] < 0}} "
            f"{{ error {{top cell {top} not in {gds.name}}} }}\n"
            f"load {_tcl(top)}\n"
            "select top cell\n"
            "set bb [box values]\n"
            "if {[lindex $bb 2] - [lindex $bb 0] <= 1 || [lindex $bb 3] - [lindex $bb 1] <= 1} "
            f"{{ error {{top cell {top} is empty}} }}\n")


def drc(gds: Path, top: str, workdir: Path,
        timeout: float = 600) -> dict[str, list[tuple[float, float, float, float]]]:
    """Full DRC of `top` in `gds`: rule message -> error boxes (llx, lly, urx, ury) in um."""
    wd = clean_dir(Path(workdir) / f"magic_drc_{top}")
    flat = f"{top}__slewlab_flat"
    body = _read_top(gds, top) + (
        # Flatten so errors inside subcells and between abutting subcells all
        # land in one cell that `drc listall why` reports.
        f"flatten {_tcl(flat)}\n"
        f"load {_tcl(flat)}\n"
        # drc(fast), the rcfile default, lacks nwell.4 and the latch-up rules.
        "drc style drc(full)\n"
        'if {[drc list style] ne "drc(full)"} { error "drc(full) style not available" }\n'
        "select top cell\n"
        # Without the margin, errors on shapes touching the bounding box can be missed.
        "box grow c 2um\n"
        "drc check\n"
        "drc catchup\n"
        'puts "SLEWLAB_SCALE [cif scale out]"\n'
        "set nbox 0\n"
        "foreach {msg boxes} [drc listall why] {\n"
        "    foreach b $boxes {\n"
        '        puts "SLEWLAB_BOX\\t[join $b { }]\\t[string map {\\n { } \\t { }} $msg]"\n'
        "        incr nbox\n"
        "    }\n"
        "}\n"
        # Cross-check against Magic's own tally (not `drc count`, which can say 0).
        "set tot [drc list count total]\n"
        'if {$tot ne "" && $tot > 0 && $nbox == 0} { error "drc reports $tot errors but listed none" }\n'
    )
    out = _run_magic(body, wd, "drc", timeout)
    scale = None
    errors: dict[str, list[tuple[float, float, float, float]]] = {}
    for line in out.splitlines():
        if line.startswith("SLEWLAB_SCALE "):
            scale = float(line.split()[1])  # microns per internal unit
        elif line.startswith("SLEWLAB_BOX\t"):
            _, coords, msg = line.split("\t", 2)
            if scale is None:
                raise ToolError("Magic drc: box before scale")
            box = tuple(round(int(v) * scale, 4) for v in coords.split())
            errors.setdefault(msg.strip(), []).append(box)  # type: ignore[arg-type]
    if scale is None or not 0.0001 < scale < 1:
        raise ToolError(f"Magic drc: bad CIF output scale {scale}")
    return errors


def gds_pin_labels(gds: Path, top: str) -> set[str]:
    """Label texts on pin-text layers of the top cell itself (the ports it should have)."""
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise ToolError(f"top cell {top} not in {Path(gds).name}")
    return {lb.text for lb in cells[top].labels if (lb.layer, lb.texttype) in _PIN_TEXT_LAYERS}


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell` in a SPICE file, in order (ports.subckt_ports)."""
    found = ports_mod.subckt_ports(Path(spice).read_text(), cell)
    if found is None:
        raise ToolError(f"no .subckt {cell} in {spice}")
    return found


# A folder shared by the processes of one run (the test session sets it): there each
# (layout bytes, top cell, mode) is extracted once, by the first caller, and the others
# copy its netlist; the port checks below still run on every call. Unset: Magic every time.
CACHE_ENV = "SLEWLAB_EXTRACT_CACHE"


def _cache_key(gds: Path, top: str, commands: str) -> str:
    """Everything Magic's netlist depends on: the layout's bytes, the top cell, the
    extraction commands, the tech's rcfile and the Magic binary."""
    h = hashlib.sha256(Path(gds).read_bytes())
    rc = rcfile()
    tool = Path(shutil.which("magic") or "magic")
    for part in (top, commands, str(rc), str(rc.stat().st_mtime_ns),
                 str(tool.resolve()), str(tool.stat().st_mtime_ns) if tool.exists() else ""):
        h.update(b"\0" + part.encode())
    return h.hexdigest()[:40]


@contextmanager
def _cached(gds: Path, top: str, commands: str):
    """The cache file of this extraction (None without a cache), held under a lock so
    that a second caller waits for the first one's netlist instead of extracting again."""
    folder = os.environ.get(CACHE_ENV)
    if not folder:
        yield None
        return
    d = Path(folder)
    d.mkdir(parents=True, exist_ok=True)
    key = _cache_key(gds, top, commands)
    with open(d / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield d / f"{key}.spice"


_ALIAS = "* slewlab alias "


def _note_aliases(spice: Path, ext: Path) -> None:
    """Keep the top cell's `equiv` names (labels Magic merged into one net, such as a tap's
    VPWR into VPB) in the netlist as comments: the subckt names each net once."""
    if not ext.is_file():
        raise ToolError(f"Magic extract: {ext.name} not written")
    pairs = re.findall(r'^equiv\s+"([^"]+)"\s+"([^"]+)"', ext.read_text(), re.M)
    if pairs:
        with spice.open("a") as f:
            f.writelines(f"{_ALIAS}{a} {b}\n" for a, b in pairs)


def _with_aliases(names: set[str], spice: Path) -> set[str]:
    """`names` and the body port or rail noted as the same net as one of them
    (paths.BODY_TIES: a tap joins them); two signal ports on one net stay a missing port."""
    pairs = {frozenset(line[len(_ALIAS):].split()) for line in spice.read_text().splitlines()
             if line.startswith(_ALIAS)}
    out = set(names)
    for tie in map(frozenset, paths.BODY_TIES):
        if tie in pairs and tie & out:
            out |= tie
    return out


# Magic commands of each extraction mode, after the layout is loaded and the top selected.
_COMMANDS = {
    # No parasitics: netgen would count every R and C as a device.
    "lvs": ("extract no all\n"
            "extract all\n"
            "ext2spice lvs\n"),
    # TOOLCHAIN.md C recipe: `ext2spice lvs` for the wrapper, cthresh 0 for every cap
    "c": ("extract do all\n"
          "extract all\n"
          "ext2spice lvs\n"
          "ext2spice cthresh 0\n"),
    # TOOLCHAIN.md R+C recipe. `ext2spice lvs` first keeps the subckt wrapper/port list;
    # cthresh 0 then re-enables all coupling caps. The top cell is selected (_read_top):
    # without a selection extresist splits only the labelled nets (dicelat_1: 434
    # resistors against 515 with every net).
    "rc": ("extract do resistance\n"
           "extract all\n"
           "ext2sim labels on\n"
           "ext2sim\n"
           "extresist tolerance 10\n"
           "extresist all\n"
           "ext2spice lvs\n"
           "ext2spice extresist on\n"
           "ext2spice cthresh 0\n"),
}


def extract(gds: Path, top: str, workdir: Path, mode: str,
            ports: set[str] | None = None, timeout: float = 600) -> Path:
    """Extract `top` to SPICE: mode 'lvs' (devices only), 'c' (devices and parasitic C:
    the strike sweeps of a large cell, where R+C takes ten times as long) or 'rc' (R+C
    parasitics, with the capacitance of the C-only extraction: parasitics.py).

    The subckt must carry every pin label of the top cell as a port (or the
    given `ports`); missing ports raise ToolError.
    """
    if mode not in _COMMANDS:
        raise ToolError(f"extract mode must be 'lvs', 'c' or 'rc', not {mode!r}")
    if mode == "rc":
        out_spice = _extract_rc(gds, top, workdir, ports, timeout)
    else:
        out_spice = _netlist(gds, top, workdir, mode, timeout)
    _check_ports(out_spice, gds, top, ports)
    if mode == "lvs" and re.search(r"^\s*[RC]\S*\s", out_spice.read_text(), re.M | re.I):
        raise ToolError(f"LVS netlist {out_spice.name} contains parasitic R/C")
    return out_spice


def _netlist(gds: Path, top: str, workdir: Path, mode: str, timeout: float) -> Path:
    """Magic's netlist of `top` in one mode (from the session's cache when it has it)."""
    wd = clean_dir(Path(workdir) / f"magic_ext_{mode}_{top}")
    out_spice = wd / f"{top}.{mode}.spice"
    commands = _COMMANDS[mode]
    body = _read_top(gds, top) + commands + f"ext2spice -o {_tcl(out_spice)}\n"
    with _cached(gds, top, commands) as cache:
        if cache is not None and cache.is_file():
            shutil.copyfile(cache, out_spice)
        else:
            _run_magic(body, wd, f"extract_{mode}", timeout)
            if not out_spice.is_file():
                raise ToolError(f"Magic extract: {out_spice.name} not written")
            if mode != "lvs":
                out_spice.write_text(parasitics.canonical(out_spice.read_text()))
            _note_aliases(out_spice, wd / f"{top}.ext")
            if cache is not None:   # only a finished run is kept; written whole, then renamed
                shutil.copyfile(out_spice, cache.with_suffix(".tmp"))
                os.replace(cache.with_suffix(".tmp"), cache)
    return out_spice


def _extract_rc(gds: Path, top: str, workdir: Path, ports: set[str] | None,
                timeout: float) -> Path:
    """The R+C netlist: Magic's resistance network with the C-only capacitance."""
    c_only = extract(gds, top, workdir, "c", ports, timeout)
    if not _has_devices(c_only):
        # No device terminals for a resistance network to join; and Magic's extresist
        # segfaults on slewlab_tap (no devices, VPWR shorted to VPB, VGND to VNB).
        out_spice = clean_dir(Path(workdir) / f"magic_ext_rc_{top}") / f"{top}.rc.spice"
        shutil.copyfile(c_only, out_spice)
        return out_spice
    out_spice = _netlist(gds, top, workdir, "rc", timeout)
    # extresist counts each coupling capacitor twice (parasitics.py): every pair of nets
    # gets back the capacitance of the C-only extraction of the same layout.
    try:
        parasitics.conserve_file(out_spice, c_only)
    except ValueError as e:
        raise ToolError(f"Magic extract {top}: {e}") from None
    return out_spice


def _has_devices(spice: Path) -> bool:
    return any(line[:1] and line[0] in "XxMm" for line in spice.read_text().splitlines())


def _check_ports(spice: Path, gds: Path, top: str, ports: set[str] | None) -> None:
    want = set(ports) if ports is not None else gds_pin_labels(gds, top)
    have = _with_aliases(set(subckt_ports(spice, top)), spice)
    missing = sorted(want - have)
    if missing:
        # A label without a pin shape (or on an unmapped layer) is no port:
        # the cell would not connect when placed.
        raise ToolError(f"extracted {top} lacks ports: {' '.join(missing)}")
