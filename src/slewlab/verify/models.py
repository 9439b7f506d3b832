"""What every ngspice deck of the project loads from the kit, and how ngspice runs: one place.

* ``card(section, netlist_text)``: the deck's model lines. The combined lib's section loads
  every device of the kit (about 6 s of CPU at each ngspice start); a deck whose netlists use
  only the library's two FETs gets just the section's parameters, models_global and the two
  FETs' subckts (the same files, so the same numbers: tests/test_models.py compares both at
  every corner, for each deck writer). Any other device, or a section of another shape, gets
  the whole section.
* ``fet_models()``: those two subckts, byte for byte as the kit's models_fet.spice has them
  (2 MB of 22 FETs; the two are a quarter of it), written at run time into build/models/
  under the hash of the kit file's contents, so a changed kit gets a new file. It halves
  what is left of the model load (0.12 -> 0.06 CPU s a process); with no build/ to write
  to, the deck includes the kit's whole models_fet.spice.
* ``SPICEINIT`` / ``write_spiceinit``: the kit's recommended settings plus one OpenMP thread
  (ngspice's default threads spin against each other when several processes run side by
  side, as every bench here does: a 13 s deck took 230 s, 8 at a time; one thread gives the
  same numbers).
* ``run(folder, deck)``: every ngspice process of the project, its solver chosen on the
  whole circuit the deck holds (KLU, or Sparse 1.3: ``solver``). With $SLEWLAB_NGSPICE_CACHE
  set (the test session sets it, as verify/magic.py's extraction cache), a deck whose every
  input (the deck, the files it includes, .spiceinit, ngspice itself) was run before in the
  session gets that run's output instead of a second process: the graders of several tests
  simulate the same reference benches.
"""
from __future__ import annotations

import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

from .. import kit, paths, tech
from .model import SimError

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# the files of a section that the two FETs need
FET_FILES = ("continuous/parameters_", "continuous/models_global.spice", "continuous/models_fet.spice")
_KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)

# tests set these to load the whole section everywhere, or the kit's whole models_fet.spice in
# the FET part (the reference runs of the equality tests)
WHOLE_SECTION = False
WHOLE_FET_FILE = False
FET_FILE = "models_fet.spice"


MODEL_LIB = ("libs.tech", "combined", "sky130.lib.spice")


def model_lib() -> Path:
    """The kit's combined model library; SimError if PDK_ROOT, the kit or the file is missing."""
    try:
        return kit.path(*MODEL_LIB)
    except kit.KitError as e:
        raise SimError(str(e)) from None


@functools.lru_cache(maxsize=None)
def _fet_section(lib: Path, section: str, _mtime: float) -> str | None:
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.I | re.S)
    if not m:
        return None
    out = []
    for ln in m.group(1).splitlines():
        w = ln.split()
        if w[:1] and w[0].lower() == ".param":
            out.append(ln)
        elif w[:1] and w[0].lower() == ".include" and len(w) == 2 and w[1].startswith(FET_FILES):
            out.append(f".include {lib.parent / w[1]}")
    kept = {ln.split()[1].rsplit("/", 1)[-1] for ln in out if ln.startswith(".include")}
    return "\n".join(out) + "\n" if {"models_global.spice", "models_fet.spice"} <= kept else None


def fet_section(lib: Path, section: str) -> str | None:
    """The FET-only part of `.lib section` of the combined lib (absolute includes), or None
    when the section does not have the expected shape."""
    return _fet_section(Path(lib), section, Path(lib).stat().st_mtime)


def subckts(text: bytes, names: tuple[str, ...]) -> bytes | None:
    """The `.subckt NAME` ... `.ends` blocks of `names` in `text`, byte for byte, in the
    file's order; None unless each name has exactly one block and the blocks instance no
    other subckt or file (their devices are M lines on their own .model cards)."""
    want = {n.lower() for n in names}
    out, found, inside = [], [], False
    for ln in text.splitlines(keepends=True):
        w = ln.split()
        head = w[0].lower() if w else b""
        if head == b".subckt" and len(w) > 1:
            inside = w[1].decode().lower() in want
            if inside:
                found.append(w[1].decode().lower())
        if inside:
            if head[:1] == b"x" or head in (b".include", b".lib"):
                return None
            out.append(ln)
        if head == b".ends":
            inside = False
    return b"".join(out) if sorted(found) == sorted(want) else None


@functools.lru_cache(maxsize=None)
def _fet_part(kit_file: Path, _stamp: tuple) -> tuple[str, bytes] | None:
    """(content key, file text) of the two FETs' model file cut from `kit_file`."""
    data = kit_file.read_bytes()
    names = (tech.NFET, tech.PFET)
    part = subckts(data, names)
    if part is None:
        return None
    key = hashlib.sha256(data + "\0".join(names).encode()).hexdigest()[:16]
    head = (f"* {', '.join(names)}: their subckts from {kit_file} (sha256 {key}...),\n"
            "* byte for byte; written by slewlab.verify.models, never committed\n").encode()
    return key, head + part


def fet_models(kit_file: Path, folder: Path | None = None) -> Path | None:
    """The library's two FETs' subckts of the kit's `kit_file` (build/models/fets_KEY.spice,
    KEY from the kit file's contents), or None when they cannot be cut out cleanly or
    written."""
    kit_file = Path(kit_file)
    st = kit_file.stat()
    got = _fet_part(kit_file, (st.st_size, st.st_mtime_ns))
    if got is None:
        return None
    folder = Path(folder) if folder else paths.BUILD / "models"
    out = folder / f"fets_{got[0]}.spice"
    if not out.is_file():
        try:
            folder.mkdir(parents=True, exist_ok=True)
            fd, tmp = tempfile.mkstemp(dir=folder, prefix=".fets_")
            with os.fdopen(fd, "wb") as f:
                f.write(got[1])
            os.chmod(tmp, 0o644)
            os.replace(tmp, out)          # whole or not at all: processes may race here
        except OSError:
            return None
    return out


def only_library_fets(text: str) -> bool:
    """Does `text` name no kit device but the library's two FETs? (Any word sky130_fd_pr__*
    counts, on an instance line or elsewhere: when in doubt, the whole section.)"""
    return {d.lower() for d in _KIT_DEVICE.findall(text)} <= {tech.NFET.lower(), tech.PFET.lower()}


# decks solve with KLU, ngspice-45's sparse solver for circuits like extracted R+C
# netlists: the same values to 6-7 digits, 1.5-4x less CPU than its default Sparse 1.3
# (slewlab_tmrdff_1's capture deck at tt: 65.8 -> 16.0 CPU s). The choice is made per deck,
# on the whole circuit the deck holds (its own lines and the netlists it includes), when it
# runs (`run`): KLU finds no operating point where a node has no DC path (floating_nodes),
# and it was measured only on the elements below -- a voltage-controlled current source
# behind a 0 V ammeter (the strike of issue 26) left it no first time point on
# slewlab_tmrdff_1's R+C netlist though the same bench ran on the latch's. Such a deck keeps
# Sparse, and a KLU run that still fails to converge is run again with Sparse.
SOLVER = ".option klu"
KLU_ELEMENTS = frozenset("rcvix")    # resistors, capacitors, independent sources, subckts
_SOLVER_LINE = re.compile(r"^[ \t]*\.options?[ \t]+klu[ \t]*$", re.I | re.M)
_SOLVER_FAILED = re.compile(r"timestep too small|singular matrix|gmin stepping failed|"
                            r"source stepping failed|no convergence", re.I)
TOP = "(deck)"                       # floating_nodes' name of a deck's top level


def _circuit_lines(text: str):
    """(subckt name or TOP, words) of every element line (its continuation lines joined): no
    comments, dot cards or control block."""
    name, control = TOP, False
    for ln in re.sub(r"\n[ \t]*\+", " ", text).splitlines():     # continuation lines joined
        w = ln.split()
        if not w:
            continue
        head = w[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".subckt":
            yield w[1], w
        elif head == ".ends":
            name = TOP
        elif not head.startswith(("*", ".")):
            yield name, w
        if head == ".subckt":
            name = w[1]


def floating_nodes(text: str, cell: str | None = None) -> list[str]:
    """Nodes of subckt ``cell`` (None: of any subckt and of the deck's top level, as
    ``subckt:node``) touched only by capacitors or current sources (isolated extracted
    shapes). They have no DC solution: Sparse 1.3's op then falls back to a transient op
    whose capacitor currents show up as (wrong) leakage, KLU's fails ("timestep too small")."""
    conducting: dict[str, set[str]] = {}
    capped: dict[str, set[str]] = {}
    for name, w in _circuit_lines(text):
        if cell is not None and name != cell:
            continue
        head = w[0].lower()
        if head == ".subckt":
            conducting[name] = {t for t in w[2:] if "=" not in t}
            capped[name] = set()
            continue
        conducting.setdefault(name, set())
        capped.setdefault(name, set())
        if head[0] in "ci":
            capped[name].update(w[1:3])
        elif head[0] in "xm":
            conducting[name].update([t for t in w[1:] if "=" not in t][:-1])   # last: model
        else:
            conducting[name].update(w[1:3])
    out = [(k, n) for k in capped for n in sorted(capped[k] - conducting[k]) if n != "0"]
    return [n if cell is not None else f"{k}:{n}" for k, n in out]


def foreign_elements(text: str) -> list[str]:
    """Element lines of `text` of a kind KLU was not measured on (KLU_ELEMENTS)."""
    return [w[0] for _, w in _circuit_lines(text)
            if w[0][0].lower() not in KLU_ELEMENTS and w[0].lower() != ".subckt"]


def solver(text: str) -> list[str]:
    """The solver line of a deck whose whole circuit is `text`: KLU unless a node floats or
    an element is not one KLU was measured on."""
    return [] if floating_nodes(text) or foreign_elements(text) else [SOLVER]


def deck_circuit(folder: Path, deck: str) -> str:
    """The deck's text and, recursively, the netlists it includes; model files (the kit's,
    and the FET part written under build/models) are left out: they hold no circuit."""
    skip = [(paths.BUILD / "models").resolve()]
    try:
        skip.append(kit.pdk_root().resolve())
    except kit.KitError:
        pass
    parts, seen, todo = [], set(), [Path(folder) / deck]
    while todo:
        f = todo.pop(0).resolve()
        if f in seen or not f.is_file() or any(f.is_relative_to(s) for s in skip):
            continue
        seen.add(f)
        text = f.read_text(errors="replace")
        parts.append(text)
        todo += _included(f, text, libs=False)
    return "\n".join(parts)


def set_solver(deck: Path, lines: list[str], note: str = "") -> None:
    """Write the solver choice into the deck (after its title line), so that a kept deck
    shows what ran."""
    text = _SOLVER_LINE.sub("", Path(deck).read_text())
    text = re.sub(r"^\* solver: .*\n", "", text, flags=re.M)
    title, _, rest = text.partition("\n")
    head = [f"* solver: {'KLU' if lines else 'Sparse 1.3'}{note} (slewlab.verify.models)", *lines]
    Path(deck).write_text("\n".join([title, *head, rest.lstrip("\n")]))


def card(section: str, netlist_text: str) -> list[str]:
    """The deck lines that load the models of `section` for the netlists in `netlist_text`
    (the solver is chosen when the deck runs: `run`)."""
    lib = model_lib()
    if not WHOLE_SECTION and only_library_fets(netlist_text):
        part = fet_section(lib, section)
        if part is not None:
            fets = lib.parent / "continuous" / FET_FILE
            small = None if WHOLE_FET_FILE else fet_models(fets)
            if small is not None:
                part = part.replace(f".include {fets}\n", f".include {small}\n")
            return [f"* FET part of section {section} of {lib.name} (slewlab.verify.models)",
                    *part.splitlines()]
    return [f".lib {lib} {section}"]


def write_spiceinit(folder: Path) -> None:
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)


# --------------------------------------------------------------------------- running ngspice

CACHE_ENV = "SLEWLAB_NGSPICE_CACHE"
_INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc|lib)[ \t]+(\"?)([^\s\"]+)\1", re.I | re.M)
# control commands that read a file the key would not see: such a deck is never cached
_READS = re.compile(r"^[ \t]*(?:source|load|codemodel|input|setcs)\b", re.I | re.M)
_ENV = ("SPICE_LIB_DIR", "SPICE_SCRIPTS", "SPICE_ASCIIRAWFILE", "NGSPICE_INPUT_DIR", "HOME")


def _included(f: Path, text: str, libs: bool = True) -> list[Path]:
    """The files `text` (of file f) reads by .include (and .lib, unless not `libs`), relative
    paths from f's folder."""
    return [Path(m.group(2)) if Path(m.group(2)).is_absolute() else f.parent / m.group(2)
            for m in _INCLUDE.finditer(text) if libs or not m.group(0).lstrip().lower().startswith(".lib")]


def _stamp(path: Path) -> str:
    st = path.stat()
    return f"{path}:{st.st_size}:{st.st_mtime_ns}"


def _deck_key(folder: Path, deck: str, tool: str) -> str | None:
    """Everything a run's output depends on: the deck and, recursively, the files it
    includes (their bytes; kit files by path, size and time), .spiceinit here and in
    $HOME, the environment ngspice reads and the binary. None: not cacheable."""
    h = hashlib.sha256()
    for part in [_stamp(Path(tool).resolve()), *(f"{k}={os.environ.get(k, '')}" for k in _ENV)]:
        h.update(part.encode() + b"\0")
    for init in (folder / ".spiceinit", Path.home() / ".spiceinit"):
        h.update(init.read_bytes() if init.is_file() else b"-")
        h.update(b"\0")
    try:
        kit_dir = kit.root().resolve()
    except kit.KitError:
        kit_dir = None
    seen: set[Path] = set()
    todo = [folder / deck]
    while todo:
        f = todo.pop(0)
        if f in seen:
            continue
        seen.add(f)
        if not f.is_file():
            return None
        if kit_dir and f.resolve().is_relative_to(kit_dir):
            h.update(_stamp(f.resolve()).encode() + b"\0")
            continue
        data = f.read_bytes()
        name = f.relative_to(folder) if f.is_relative_to(folder) else f    # the folder's name: no input
        h.update(str(name).encode() + b"\0" + data + b"\0")
        text = data.decode(errors="replace")
        if _READS.search(text):
            return None
        todo += _included(f, text)
    return h.hexdigest()[:40]


@contextmanager
def _cached(folder: Path, deck: str, tool: str):
    """The cache file of this run (None without a cache), held under a lock so that a
    second caller waits for the first one's output instead of running ngspice again."""
    where = os.environ.get(CACHE_ENV)
    key = _deck_key(folder, deck, tool) if where else None
    if key is None:
        yield None
        return
    d = Path(where)
    d.mkdir(parents=True, exist_ok=True)
    with open(d / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield d / f"{key}.json"


def _listing(folder: Path) -> dict[str, int]:
    return {p.name: p.stat().st_mtime_ns for p in folder.iterdir()}


def run(folder: Path, deck: str, timeout: float) -> subprocess.CompletedProcess:
    """`ngspice -b deck` in `folder` (SimError if ngspice is missing or times out), with the
    solver chosen on what the deck holds (`solver`, written into the deck); a KLU run that
    does not converge runs again with Sparse 1.3."""
    folder = Path(folder)
    tool = shutil.which("ngspice")
    if tool is None:
        raise SimError("ngspice not found on PATH")
    klu = solver(deck_circuit(folder, deck))
    set_solver(folder / deck, klu)
    r = _run_once(folder, deck, tool, timeout)
    failed = _SOLVER_FAILED.search(r.stdout + r.stderr) if klu else None
    if failed:
        set_solver(folder / deck, [], f" (KLU failed: {failed.group(0)})")
        r = _run_once(folder, deck, tool, timeout)
    return r


def _run_once(folder: Path, deck: str, tool: str, timeout: float) -> subprocess.CompletedProcess:
    """One ngspice process. A run that exits 0, converges and writes no file is kept in the
    session's cache; one that writes a file (wrdata) or fails always runs."""
    with _cached(folder, deck, tool) as cache:
        if cache is not None and cache.is_file():
            got = json.loads(cache.read_text())
            return subprocess.CompletedProcess(["ngspice", "-b", deck], 0, got["stdout"], got["stderr"])
        before = _listing(folder)
        try:
            r = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                               timeout=timeout, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SimError("ngspice not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise SimError(f"ngspice timed out after {timeout:.0f} s on {folder / deck}") from None
        if (cache is not None and r.returncode == 0 and _listing(folder) == before
                and not _SOLVER_FAILED.search(r.stdout + r.stderr)):
            tmp = cache.with_suffix(".tmp")
            tmp.write_text(json.dumps({"stdout": r.stdout, "stderr": r.stderr}))
            os.replace(tmp, cache)
        return r
