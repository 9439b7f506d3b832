"""Shared fixtures: the built library (from `make cells`) and damaged copies of it."""
import shutil
from pathlib import Path

import gdstk
import pytest

from slewlab import paths
from slewlab import template as T
from slewlab import tech

pytest_plugins = ["stage_times"]   # time per test file at the end of a run (CI stage times)


def built_gds(name: str) -> Path:
    p = paths.BUILD / "cells" / name / f"{name}.gds"
    if not p.exists():
        pytest.fail(f"{p} missing: run `make cells` (slewlab build --no-verify) first")
    return p


@pytest.fixture
def damaged(tmp_path):
    """Copy cells into a private build dir and let the test edit one cell's GDS.
    Returns (build_dir, edit) where edit(name, fn) applies fn(gdstk.Cell) in place."""
    def edit(name, fn):
        for n in {name, "slewlab_tap"}:
            dst = tmp_path / "cells" / n
            if not dst.exists():
                dst.mkdir(parents=True)
                shutil.copy(built_gds(n), dst / f"{n}.gds")
        path = tmp_path / "cells" / name / f"{name}.gds"
        lib = gdstk.read_gds(str(path))
        cell = next(c for c in lib.cells if c.name == name)
        fn(cell)
        lib.write_gds(str(path))
        return path
    return tmp_path, edit


def _cx(p) -> float:
    return round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)


def cut_inv_output(cell) -> None:
    """inv_1's n drain (Y) has a single licon on row 1 (the other row-1 licon is on
    VGND's strip, which runs down to the rail): remove it, cutting Y from the nfet."""
    y_row1 = T.row_y(1) / 1000
    licons = [p for p in cell.polygons if (p.layer, p.datatype) == tech.LICON
              and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y_row1) < 1e-3]
    vgnd = {_cx(p) for p in cell.polygons if (p.layer, p.datatype) == tech.LI
            and p.bounding_box()[0][1] < 0.1 and p.bounding_box()[1][1] > 0.3}
    victim = [p for p in licons if _cx(p) not in vgnd]
    assert len(victim) == 1
    cell.remove(*victim)
