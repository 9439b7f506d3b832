"""Shared fixtures: the built library (from `make cells`) and damaged copies of it."""
import shutil
from pathlib import Path

import gdstk
import pytest

from slewlab import paths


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
