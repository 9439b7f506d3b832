"""A trainee's layout as the grader takes it: a GDS or a Magic .mag, copied into the
grader's work folder (the trainee's files are only read), its top cell found, its pins
checked and its netlists extracted. Every bad input raises InputError with a kind; each
kind has its own exit code."""
from __future__ import annotations

import contextlib
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import tech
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
}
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


def _mag_to_gds(src: Path, cell: str | None, wd: Path) -> tuple[Path, str]:
    """Convert a .mag (and the .mag files beside it, its possible subcells) with Magic."""
    head = src.read_text(errors="replace").splitlines()[:2]
    if len(head) < 2 or head[0].strip() != "magic" or not head[1].startswith("tech "):
        raise InputError("not-a-layout", f"{src.name}: not a Magic layout (no 'magic'/'tech' header)")
    if head[1].split()[1:2] != ["sky130A"]:
        raise InputError("not-a-layout", f"{src.name}: technology {head[1][5:].strip()}, not sky130A")
    top = src.stem
    if cell and cell != top:
        raise InputError("top-cell", f"{src.name} holds cell {top}, not {cell}")
    mag = clean_dir(wd / "mag")
    for f in src.parent.glob("*.mag"):
        if f.is_file():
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
    gds: Path          # our copy (or conversion) in the work folder
    top: str


def resolve(src: Path, cell: str | None, wd: Path) -> Layout:
    """Copy/convert the trainee's file into wd and find its top cell."""
    src = Path(src)
    if not src.exists():
        raise InputError("missing-file", f"{src}: no such file")
    if not src.is_file():
        raise InputError("missing-file", f"{src}: not a regular file")
    wd.mkdir(parents=True, exist_ok=True)
    with open(src, "rb") as f:
        first = f.read(8)
    if first.startswith(GDS_MAGIC):
        gds = wd / "input.gds"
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
    c = cells[top]
    bb = c.bounding_box()
    if bb is None or bb[1][0] - bb[0][0] <= 0 or bb[1][1] - bb[0][1] <= 0:
        raise InputError("top-cell", f"cell {top} of {src.name} is empty")
    if not any((p.layer, p.datatype) == tech.PR_BOUNDARY for p in c.polygons):
        raise InputError("no-boundary", f"cell {top} has no placement boundary (layer "
                         f"{tech.PR_BOUNDARY[0]}/{tech.PR_BOUNDARY[1]}; in Magic: property FIXED_BBOX)")
    return Layout(src, gds, top)


def check_pins(lay: Layout, pins: list[str]) -> None:
    have = magic.gds_pin_labels(lay.gds, lay.top)
    missing = [p for p in pins if p not in have]
    if missing:
        raise InputError("missing-pins", f"cell {lay.top} lacks pin labels: {' '.join(missing)} "
                         f"(the lab needs {' '.join(pins)})")


def extract(lay: Layout, pins: list[str], wd: Path, mode: str) -> Path:
    try:
        return magic.extract(lay.gds, lay.top, wd, mode, ports=set(pins))
    except ToolError as e:
        if "lacks ports" in str(e):
            raise InputError("missing-pins", f"{e} (a label without metal under it is no pin)") from None
        raise InputError("extract", f"Magic cannot extract {lay.top}: {e}") from None
