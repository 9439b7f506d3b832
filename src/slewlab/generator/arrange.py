"""Place cells as a library user would: between tap cells, and in abutment arrays of
rows that alternate flipped (MX) with cells mirrored (MY) next to themselves.
Returns hierarchical GDS files for DRC; nothing here changes a cell."""
from pathlib import Path

import gdstk

from .. import paths
from .. import tech
from .. import template as T
from . import selftap

NM = 1e-3
TAP = f"{T.LIB}_tap"


def _load(name: str, build: Path) -> gdstk.Cell:
    gds = build / "cells" / name / f"{name}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing: build the cell first")
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise ValueError(f"{gds} has no top cell {name}")
    return cells[name]


def width(cell: gdstk.Cell) -> int:
    """Placement width in nm from the prBoundary."""
    from .. import tech
    for p in cell.polygons:
        if (p.layer, p.datatype) == tech.PR_BOUNDARY:
            (x0, _), (x1, _) = p.bounding_box()
            return round((x1 - x0) / NM)
    raise ValueError(f"{cell.name} has no placement boundary")


def _place(top: gdstk.Cell, cell: gdstk.Cell, x: int, row: int, mirror_y: bool) -> int:
    """Put cell at x in row (odd rows flipped about x); return the next free x."""
    w = width(cell)
    flip_x = row % 2 == 1
    y = (row + 1) * T.HEIGHT if flip_x else row * T.HEIGHT
    ox = x + w if mirror_y else x
    rot = 3.141592653589793 if mirror_y else 0
    # gdstk reflects about x before rotating: MY = reflect + rotate 180, R180 of MY = MX
    refl = flip_x != mirror_y
    top.add(gdstk.Reference(cell, (ox * NM, y * NM), rotation=rot, x_reflection=refl))
    return x + w


def _own_taps(cell: gdstk.Cell, mirror_y: bool) -> list[tuple[int, int]]:
    """A self-tapped cell's tap cells (x in the cell as placed), else none."""
    w = width(cell)
    return sorted((w - b, w - a) if mirror_y else (a, b) for a, b in selftap.spans(cell))


def _row(top, cells_in_row: list[tuple[gdstk.Cell, bool]], row: int, tap: gdstk.Cell | None,
         lead: list[gdstk.Cell] = ()) -> None:
    """lead: cells placed before the row's first tap (to offset taps between rows). A tap
    goes in wherever the next cell would leave a stretch beyond MAX_TAP_PITCH of the last
    one; a self-tapped cell's own taps count. tap None: no tap at all (an array of
    self-tapped cells alone)."""
    x = 0
    for c in lead:
        x = _place(top, c, x, row, False)
    since_tap = 0
    if tap is not None:
        x = _place(top, tap, x, row, False)
    for cell, my in cells_in_row:
        w, own = width(cell), _own_taps(cell, my)
        if tap is not None and since_tap + (own[0][0] if own else w) > T.MAX_TAP_PITCH:
            x = _place(top, tap, x, row, False)
            since_tap = 0
        x = _place(top, cell, x, row, my)
        since_tap = w - own[-1][1] if own else since_tap + w
    if tap is not None:
        _place(top, tap, x, row, False)


def _write(top: gdstk.Cell, cells: list[gdstk.Cell], out: Path) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *{c.name: c for c in cells}.values())
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def between_taps(name: str, build: Path = paths.BUILD) -> tuple[Path, str]:
    """tap | cell | tap in one row."""
    cell, tap = _load(name, build), _load(TAP, build)
    top = gdstk.Cell(f"{name}_taps")
    _row(top, [(cell, False)], 0, tap)
    return _write(top, [cell, tap], build / "arrays" / f"{top.name}.gds"), top.name


def abutment_array(name: str, build: Path = paths.BUILD, rows: int = 3) -> tuple[Path, str]:
    """rows x (tap | cell | cell mirrored | cell | tap), odd rows flipped; a self-tapped
    cell (paths.SELF_TAPPED) with no tap outside it: rows x (cell | cell mirrored | cell)."""
    cell, tap = _load(name, build), _load(TAP, build)
    top = gdstk.Cell(f"{name}_array")
    for r in range(rows):
        _row(top, [(cell, False), (cell, True), (cell, False)], r,
             None if paths.self_tapped(name) else tap)
    return _write(top, [cell, tap], build / "arrays" / f"{top.name}.gds"), top.name


def library_array(names: list[str], build: Path = paths.BUILD) -> tuple[Path, str]:
    """Every cell next to its neighbours in two rows (the second flipped and in
    reverse order, mirrored), taps at most MAX_TAP_PITCH apart."""
    cells = [_load(n, build) for n in names]
    tap = _load(TAP, build)
    top = gdstk.Cell(f"{T.LIB}_library_array")
    _row(top, [(c, False) for c in cells], 0, tap)
    _row(top, [(c, True) for c in reversed(cells)], 1, tap)
    return _write(top, cells + [tap], build / "arrays" / f"{top.name}.gds"), top.name


def staggered_array(names: list[str], build: Path = paths.BUILD, rows: int = 3) -> tuple[Path, str]:
    """Rows whose first tap moves one site right from row to row (fillers before it), so
    that taps, fillers and logic cells of neighbouring rows meet at every kind of corner;
    a filler also sits between every two logic cells, and odd rows are flipped and
    mirrored."""
    cells = [_load(n, build) for n in names]
    tap = _load(TAP, build)
    fills = {k: _load(f"{T.LIB}_fill_{k}", build) for k in (1, 2)}
    top = gdstk.Cell(f"{T.LIB}_staggered_array")
    for r in range(rows):
        seq: list[tuple[gdstk.Cell, bool]] = []
        for i, c in enumerate(cells if r % 2 == 0 else reversed(cells)):
            seq += [(c, r % 2 == 1), (fills[1 + (i + r) % 2], False)]
        _row(top, seq, r, tap, lead=[fills[1]] * r)
    return _write(top, cells + [tap, *fills.values()], build / "arrays" / f"{top.name}.gds"), top.name


# The arrangements a library cell must survive (the grader checks each): rows of
# (mirrored?) copies of the cell between taps; odd rows are flipped (MX).
ARRANGEMENTS = {
    "taps": ("between taps (tap | cell | tap)", [[False]]),
    "copy": ("next to a copy of itself (tap | cell | cell | tap)", [[False, False]]),
    "mirror": ("next to its mirror image (tap | cell | cell mirrored | cell | tap)", [[False, True, False]]),
    "rows": ("with a flipped row above and a row above that (3 rows of tap | cell | tap)",
             [[False], [False], [False]]),
}
GAP = 2 * tech.LATCHUP_TAP_DIST   # nm between arrangements: no rule (latch-up included) reaches across


def arrangements_gds(gds: Path, name: str, out: Path, build: Path = paths.BUILD,
                     kinds: tuple[str, ...] = tuple(ARRANGEMENTS)):
    """Every arrangement of `name` (of any GDS, e.g. a trainee's) side by side, GAP apart,
    under one top cell. Writes `out` (hierarchical, for Magic: a flat copy would hold many
    boundaries) and `out`.flat.gds (for KLayout, whose report then is in top coordinates).
    Returns both paths, the top cell, per arrangement (x of its origin, x range of its
    shapes) in um, and the tap's width (um): the first cell's origin is origin + that."""
    lib = gdstk.read_gds(str(gds))
    cell = next((c for c in lib.cells if c.name == name), None)
    if cell is None:
        raise ValueError(f"{Path(gds).name} has no cell {name}")
    tap = _load(TAP, build).copy(f"{TAP}__grader")
    top = gdstk.Cell(f"{name}__grader_arrangements")
    subs = [gdstk.Cell(f"{name}__grader_{k}") for k in kinds]
    if {tap.name, top.name, *(c.name for c in subs)} & {name, *(c.name for c in cell.dependencies(True))}:
        raise ValueError(f"{name} uses a cell name the grader reserves (*__grader*)")
    x, ranges = 0, {}
    for kind, sub in zip(kinds, subs):
        for r, row in enumerate(ARRANGEMENTS[kind][1]):
            _row(sub, [(cell, my) for my in row], r, tap)
        (bx0, _), (bx1, _) = sub.bounding_box()
        origin = x * NM - bx0
        top.add(gdstk.Reference(sub, (origin, 0)))
        ranges[kind] = (origin, x * NM, x * NM + bx1 - bx0)
        x += round((bx1 - bx0) / NM) + GAP
    hier = _write(top, [*subs, cell, *cell.dependencies(True), tap], out)
    flat = _write(top.copy(top.name, deep_copy=True).flatten(), [], out.with_suffix(".flat.gds"))
    return hier, flat, top.name, ranges, width(tap) * NM
