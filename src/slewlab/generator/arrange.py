"""Place cells as a library user would: between tap cells, and in abutment arrays of
rows that alternate flipped (MX) with cells mirrored (MY) next to themselves.
Returns hierarchical GDS files for DRC; nothing here changes a cell."""
from pathlib import Path

import gdstk

from .. import paths
from .. import template as T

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


def _row(top, cells_in_row: list[tuple[gdstk.Cell, bool]], row: int, tap: gdstk.Cell,
         lead: list[gdstk.Cell] = ()) -> None:
    """lead: cells placed before the row's first tap (to offset taps between rows)."""
    x = 0
    for c in lead:
        x = _place(top, c, x, row, False)
    since_tap = 0
    x = _place(top, tap, x, row, False)
    for cell, my in cells_in_row:
        w = width(cell)
        if since_tap + w > T.MAX_TAP_PITCH:
            x = _place(top, tap, x, row, False)
            since_tap = 0
        x = _place(top, cell, x, row, my)
        since_tap += w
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
    """rows x (tap | cell | cell mirrored | cell | tap), odd rows flipped."""
    cell, tap = _load(name, build), _load(TAP, build)
    top = gdstk.Cell(f"{name}_array")
    for r in range(rows):
        _row(top, [(cell, False), (cell, True), (cell, False)], r, tap)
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


def between_taps_gds(gds: Path, name: str, out: Path, build: Path = paths.BUILD) -> tuple[Path, str, float]:
    """tap | cell | tap for a cell of any GDS (a trainee's layout, with its subcells).
    The library's tap is copied under a name of its own, so a trainee's cell may share
    a name with a library cell. Returns the GDS, its top cell and the cell's x offset (um)."""
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise ValueError(f"{Path(gds).name} has no cell {name}")
    cell = cells[name]
    used = {name, *(c.name for c in cell.dependencies(True))}
    tap = _load(TAP, build).copy(f"{TAP}__grader")
    top = gdstk.Cell(f"{name}__grader_taps")
    if {tap.name, top.name} & used:
        raise ValueError(f"{name} uses a reserved cell name ({tap.name} or {top.name})")
    _row(top, [(cell, False)], 0, tap)
    lib_out = gdstk.Library(unit=1e-6, precision=1e-9)
    lib_out.add(top, cell, *cell.dependencies(True), tap)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib_out.write_gds(str(out))
    return out, top.name, width(tap) * NM
