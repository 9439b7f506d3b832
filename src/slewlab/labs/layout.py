"""A trainee's layout as the grader takes it: a GDS or a Magic .mag, copied into the
grader's work folder (the trainee's files are only read), its top cell found, its pins
checked and its netlists extracted. Every bad input raises InputError with a kind; each
kind has its own exit code."""
from __future__ import annotations

import contextlib
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import ports, tech
from .. import template as T
from ..verify import magic
from ..verify.tools import ToolError, clean_dir

# exit codes of `slewlab grade`: 0 pass, 1 a check failed, 2 usage (bad lab, option)
EXIT = {
    "missing-file": 3,     # no such file, or not a regular file
    "not-a-layout": 4,     # neither GDS nor a sky130A Magic .mag, or unreadable
    "top-cell": 5,         # --cell not in the file, several top cells, no cell, empty cell
    "missing-pins": 6,     # a pin of the lab has no label / no port after extraction
    "no-boundary": 7,      # no placement boundary (prBoundary 235/4): cannot be placed
    "extract": 8,          # Magic cannot extract the cell
    "setup": 9,            # tools, PDK or the library's reference cells missing
    "internal": 10,        # a bug of the grader (reported on one line as well)
    "bad-name": 11,        # a file or cell name Magic/netgen cannot take (a space, a brace)
}
# A cell name Magic, ext2spice and netgen all take as one word.
NAME_OK = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_$.-]*")
GDS_MAGIC = b"\x00\x06\x00\x02"   # first record of every GDSII stream: HEADER


class InputError(Exception):
    def __init__(self, kind: str, message: str):
        if kind not in EXIT:
            raise KeyError(kind)
        super().__init__(" ".join(str(message).split()))
        self.kind = kind
        self.code = EXIT[kind]


@contextlib.contextmanager
def _quiet_stderr():
    """gdstk prints its own '[GDSTK] ...' line on a bad file: keep the error one line."""
    fd = os.dup(2)
    try:
        with open(os.devnull, "w") as null:
            os.dup2(null.fileno(), 2)
            yield
    finally:
        os.dup2(fd, 2)
        os.close(fd)


def read_gds(path: Path, shown: str) -> gdstk.Library:
    try:
        with _quiet_stderr():
            return gdstk.read_gds(str(path))
    except Exception as e:   # gdstk raises OSError/RuntimeError on a broken stream
        raise InputError("not-a-layout", f"{shown}: unreadable GDS ({e})") from None


def check_name(name: str, what: str) -> None:
    """Refuse, before any tool runs, a name the tools would split or choke on."""
    if not NAME_OK.fullmatch(name):
        bad = "a space" if re.search(r"\s", name) else f"the character(s) {' '.join(sorted(set(re.sub(r'[A-Za-z0-9_$.-]', '', name))))}"
        raise InputError("bad-name", f"{what} {name!r} has {bad}: Magic and netgen take a cell name "
                         "as one word of letters, digits and _ $ . - (rename it, e.g. "
                         f"{re.sub(r'[^A-Za-z0-9_$.-]+', '_', name)!r})")


def _mag_to_gds(src: Path, cell: str | None, wd: Path) -> tuple[Path, str]:
    """Convert a .mag (and the .mag files beside it, its possible subcells) with Magic."""
    # Magic names the cell after the file: a space in it breaks every later step.
    check_name(src.stem, f"{src.name}: Magic cell name")
    head = src.read_text(errors="replace").splitlines()[:2]
    if len(head) < 2 or head[0].strip() != "magic" or not head[1].startswith("tech "):
        raise InputError("not-a-layout", f"{src.name}: not a Magic layout (no 'magic'/'tech' header)")
    if head[1].split()[1:2] != [tech.KIT]:
        raise InputError("not-a-layout", f"{src.name}: technology {head[1][5:].strip()}, not {tech.KIT}")
    top = src.stem
    if cell and cell != top:
        raise InputError("top-cell", f"{src.name} holds cell {top}, not {cell}")
    mag = clean_dir(wd / "mag")
    for f in src.parent.glob("*.mag"):
        if f.is_file() and NAME_OK.fullmatch(f.stem):
            shutil.copy(f, mag / f.name)
    shutil.copy(src, mag / src.name)
    out = wd / "input.gds"
    body = (f"load {magic._tcl(top)}\n"
            "select top cell\n"
            "set bb [box values]\n"
            "if {[lindex $bb 2] - [lindex $bb 0] <= 1 || [lindex $bb 3] - [lindex $bb 1] <= 1} "
            f"{{ error {{cell {top} is empty}} }}\n"
            f"gds write {magic._tcl(out)}\n")
    try:
        magic._run_magic(body, mag, "mag2gds", timeout=300)
    except ToolError as e:
        kind = "top-cell" if "is empty" in str(e) else "not-a-layout"
        raise InputError(kind, f"{src.name}: {e}") from None
    if not out.is_file():
        raise InputError("not-a-layout", f"{src.name}: Magic wrote no GDS")
    return out, top


@dataclass
class Layout:
    source: Path       # the trainee's file (never written)
    gds: Path          # our flat copy in the work folder (one cell, boundary on 235/4)
    top: str
    boundary: tuple[float, float, float, float] = (0, 0, 0, 0)   # x0 y0 x1 y1, um
    notes: list[str] = field(default_factory=list)     # what the grader did to its copy
    faults: list[str] = field(default_factory=list)    # boundary faults for the template check


def _layer_name(ld: tuple[int, int]) -> str:
    return {tech.PR_BOUNDARY: "prBoundary", tech.AREAID_SC: "areaid.sc", tech.OUTLINE: "outline"}.get(
        ld, "?") + f" {ld[0]}/{ld[1]}"


def _is_rect(p: gdstk.Polygon) -> bool:
    (x0, y0), (x1, y1) = p.bounding_box()
    return abs(p.area() - (x1 - x0) * (y1 - y0)) < 1e-6


def find_boundary(cell: gdstk.Cell) -> tuple[tuple[float, float, float, float], list[str], list[str]]:
    """The placement boundary of a flat cell from the layers Magic and the kit put it on.
    Returns (x0, y0, x1, y1), notes, faults (a boundary that is not one rectangle, or
    layers that disagree)."""
    found = {}
    for ld in tech.BOUNDARY_LAYERS:
        ps = [p for p in cell.polygons if (p.layer, p.datatype) == ld]
        if ps:
            found[ld] = ps
    if not found:
        raise InputError("no-boundary", f"cell {cell.name} has no placement boundary (on "
                         f"{', '.join(_layer_name(ld) for ld in tech.BOUNDARY_LAYERS)}; "
                         "in Magic: property FIXED_BBOX)")
    notes, faults, boxes = [], [], {}
    for ld, ps in found.items():
        (x0, y0), (x1, y1) = gdstk.Cell("bb").add(*[p.copy() for p in ps]).bounding_box()
        boxes[ld] = tuple(round(v, 4) for v in (x0, y0, x1, y1))
        if len(ps) != 1 or not _is_rect(ps[0]):
            faults.append(f"boundary on {_layer_name(ld)} is {len(ps)} shape(s), not one rectangle; "
                          f"the template wants one rectangle (0, 0)-(width, {T.HEIGHT / 1000:g})")
    ld0 = next(iter(found))
    box = boxes[ld0]
    for ld, b in boxes.items():
        if b != box:
            faults.append(f"boundary on {_layer_name(ld)} {_box(b)} differs from {_layer_name(ld0)} "
                          f"{_box(box)}: the template wants one boundary")
    if ld0 != tech.PR_BOUNDARY:
        notes.append(f"placement boundary read from {_layer_name(ld0)} (none on "
                     f"{_layer_name(tech.PR_BOUNDARY)}); the grader's copy has it on "
                     f"{_layer_name(tech.PR_BOUNDARY)} and {_layer_name(tech.AREAID_SC)}")
    return box, notes, faults


def _box(b) -> str:
    return f"({b[0]:.3f}, {b[1]:.3f})-({b[2]:.3f}, {b[3]:.3f})"


def flatten(lib: gdstk.Library, top: str) -> tuple[gdstk.Cell, list[str]]:
    """A flat copy of `top` (its subcells' shapes and labels merged in), and a note."""
    cell = next(c for c in lib.cells if c.name == top)
    notes = []
    subs = cell.dependencies(True)
    if cell.references:
        n = sum(1 for _ in _walk(cell))
        notes.append(f"hierarchy flattened before the checks: {n} instance(s) of "
                     f"{len(subs)} subcell(s) ({' '.join(sorted(c.name for c in subs)[:6])}) "
                     f"merged into {top}")
    flat = cell.copy(top, deep_copy=True).flatten()
    return flat, notes


def _walk(cell: gdstk.Cell):
    for r in cell.references:
        if isinstance(r.cell, gdstk.Cell):
            reps = r.repetition.size if r.repetition.size else 1
            for _ in range(reps):
                yield r
                yield from _walk(r.cell)


def _write_flat(flat: gdstk.Cell, box, out: Path) -> None:
    """Write the flat cell with its boundary as one prBoundary and one areaid.sc rectangle
    (what the library's cells carry): Magic refuses a cell whose boundary is redefined."""
    flat.remove(*[p for p in flat.polygons if (p.layer, p.datatype) in tech.BOUNDARY_LAYERS])
    for ld in (tech.PR_BOUNDARY, tech.AREAID_SC):
        flat.add(gdstk.rectangle(box[:2], box[2:], layer=ld[0], datatype=ld[1]))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(flat)
    lib.write_gds(str(out))


def resolve(src: Path, cell: str | None, wd: Path) -> Layout:
    """Copy/convert the trainee's file into wd, find its top cell, flatten it and find
    its placement boundary."""
    src = Path(src)
    if not src.exists():
        raise InputError("missing-file", f"{src}: no such file")
    if not src.is_file():
        raise InputError("missing-file", f"{src}: not a regular file")
    wd.mkdir(parents=True, exist_ok=True)
    with open(src, "rb") as f:
        first = f.read(8)
    if first.startswith(GDS_MAGIC):
        gds = wd / "submitted.gds"
        shutil.copy(src, gds)
        top = None
    elif first.startswith(b"magic"):
        gds, top = _mag_to_gds(src, cell, wd)
    else:
        raise InputError("not-a-layout", f"{src.name}: neither a GDS stream nor a Magic .mag file")
    lib = read_gds(gds, src.name)
    cells = {c.name: c for c in lib.cells}
    if not cells:
        raise InputError("top-cell", f"{src.name} holds no cell")
    if top is None:
        if cell:
            if cell not in cells:
                raise InputError("top-cell", f"{src.name} has no cell {cell} "
                                 f"(cells: {' '.join(sorted(cells)[:8])})")
            top = cell
        else:
            tops = sorted(c.name for c in lib.top_level())
            if len(tops) != 1:
                raise InputError("top-cell", f"{src.name} has {len(tops)} top cells "
                                 f"({' '.join(tops[:8])}): name one with --cell")
            top = tops[0]
    check_name(top, f"{src.name}: cell name")
    c = cells[top]
    bb = c.bounding_box()
    if bb is None or bb[1][0] - bb[0][0] <= 0 or bb[1][1] - bb[0][1] <= 0:
        raise InputError("top-cell", f"cell {top} of {src.name} is empty")
    flat, notes = flatten(lib, top)
    box, bnotes, faults = find_boundary(flat)
    out = wd / "input.gds"
    _write_flat(flat, box, out)
    return Layout(src, out, top, box, notes + bnotes, faults)


def check_pins(lay: Layout, pins: list[str]) -> None:
    have = magic.gds_pin_labels(lay.gds, lay.top)
    missing = [p for p in pins if p not in have]
    if missing:
        raise InputError("missing-pins", f"cell {lay.top} lacks pin labels: {' '.join(missing)} "
                         f"(the lab needs {' '.join(pins)})")


def in_port_order(lay: Layout, pins: list[str], wd: Path) -> Path:
    """A copy of the grader's flat GDS with the pin labels first, in the order of `pins` (the
    reference's interface, ports.py): Magic numbers ports in the order it reads their labels,
    a trainee's tool writes them in any order, and LVS holds the extraction's .subckt line to
    the reference's."""
    lib = gdstk.read_gds(str(lay.gds))
    ports.order_labels(next(c for c in lib.cells if c.name == lay.top), pins)
    out = clean_dir(wd) / lay.gds.name
    lib.write_gds(str(out))
    return out


def extract(lay: Layout, pins: list[str], wd: Path, mode: str) -> Path:
    """Magic's netlist of the trainee's cell, its .subckt line in the order of `pins`."""
    try:
        gds = in_port_order(lay, pins, Path(wd) / f"ordered_{mode}")
        return magic.extract(gds, lay.top, wd, mode, ports=set(pins))
    except ToolError as e:
        if "lacks ports" in str(e):
            raise InputError("missing-pins", f"{e} (a label without metal under it is no pin)") from None
        raise InputError("extract", f"Magic cannot extract {lay.top}: {e}") from None
