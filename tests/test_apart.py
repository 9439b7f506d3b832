"""The placement keeps apart the diffusions one particle must not reach together (issue 12):
which row pairs (generator/apart.py) and what the constraint does to a placement."""
import shutil
from pathlib import Path

import pytest

from slewlab import paths
from slewlab import template as T
from slewlab.generator import apart, fingers, netlist, place

CASES = Path(__file__).parent / "cases" / "apart"


def _chain4(keep):
    sub = netlist.parse(CASES / "chain4.spice", "chain4")
    return place.solve(fingers.columns(sub), apart=keep)


def _drain_x(pl, net):
    return [c.x + d * T.HALF_PITCH for c in pl.cols for d, n in ((-1, c.n_left), (1, c.n_right)) if n == net]


def test_apart_pushes_the_pair_to_the_ends_without_a_break_more():
    free = _chain4([])
    kept = _chain4([(("X", "n"), ("Y", "n")), (("X", "p"), ("Y", "p"))])
    assert kept.breaks == free.breaks and kept.span == free.span
    # left to itself: X and Y share the middle of one diffusion (4 half-pitches apart)
    gap_free = min(abs(a - b) for a in _drain_x(free, "X") for b in _drain_x(free, "Y"))
    gap_kept = min(abs(a - b) for a in _drain_x(kept, "X") for b in _drain_x(kept, "Y"))
    assert free.apart == 0 and gap_free == 4 * T.HALF_PITCH
    # kept apart: one at each end of the row, the whole span between them
    assert kept.apart == 8 and gap_kept == kept.span + 2 * T.HALF_PITCH
    assert kept.optimal


def test_dice_rows_follow_the_stored_levels():
    rows = apart.sensitive("slewlab_dicelat_1")
    assert (("X0", "n"), ("X2", "n")) in rows and (("X0", "p"), ("X2", "p")) in rows
    assert (("X0", "n"), ("X1", "p")) in rows and (("X0", "p"), ("X1", "n")) in rows
    assert (("X0", "n"), ("X2", "p")) not in rows and (("X0", "n"), ("X1", "n")) not in rows
    assert len(rows) == 2 * len(apart.pairs("slewlab_dicelat_1")) == 12
    assert apart.sensitive("slewlab_inv_1") == []


def test_place_toml_naming_a_non_storage_net_is_one_line(tmp_path):
    name = "slewlab_dicelat_1"
    shutil.copytree(paths.CELLS / name, tmp_path / name)
    (tmp_path / name / f"{name}.place.toml").write_text('apart = [["X0", "db"]]\n')
    with pytest.raises(ValueError, match="db is no storage node"):
        apart.sensitive(name, tmp_path)
