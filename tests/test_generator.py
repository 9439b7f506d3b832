"""Generator: determinism, clear errors on bad input, the fixed template."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from slewlab import paths
from slewlab import template as T
from slewlab.generator import build, fingers, layout, netlist, place

CASES = Path(__file__).parent / "cases"


def _shapes(gds: Path, name: str) -> list:
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == name)
    return sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in cell.polygons)


def test_generation_is_deterministic(tmp_path):
    a = build.generate("slewlab_nand2_1", tmp_path / "a")
    b = build.generate("slewlab_nand2_1", tmp_path / "b")
    assert a.sites == b.sites and a.pins == b.pins
    assert _shapes(a.gds, a.name) == _shapes(b.gds, b.name)
    # and equal to the library build (same source, same layout)
    built = paths.BUILD / "cells" / a.name / f"{a.name}.gds"
    assert _shapes(built, a.name) == _shapes(a.gds, a.name)


def test_committed_report_matches_regenerated(tmp_path):
    res = build.generate("slewlab_inv_1", tmp_path)
    assert (paths.CELLS / "slewlab_inv_1" / "report.md").read_text() == build.report_md(res)


def test_template_numbers():
    assert T.HEIGHT == 5440 and T.HEIGHT % 680 == 0      # 16 met1 tracks, 8 met3 pitches
    assert 15 <= T.N_TRACKS <= 18
    assert T.SITE_W == 460 and T.MET2_PITCH == T.SITE_W
    assert T.HALF_PITCH == 210                       # 0.42 contacted gate pitch
    assert T.WP_MAX >= 2 * T.WP_UNIT and T.WN_MAX >= 2 * T.WN_UNIT
    # an 8x inverter folds into 3 fingers of n 1.44 / p 2.88
    assert T.WN_MAX >= 3 * T.WN_UNIT * 8 // 9 and T.WP_MAX >= 8 * T.WP_UNIT // 3


def test_placement_shares_diffusion_in_nand2():
    sub = netlist.parse(paths.CELLS / "slewlab_nand2_1" / "slewlab_nand2_1.spice")
    pl = place.solve(fingers.columns(sub, prefer_even=False))
    assert pl.breaks == 0 and layout.sites_for(pl.span) == 3 and pl.optimal


@pytest.mark.parametrize("case,message", [
    ("bad_model.spice", "is not sky130_fd_pr__nfet_01v8"),
    ("no_ends.spice", "has no .ends"),
    ("missing.spice", "cannot read"),
])
def test_bad_schematic_gives_one_line_error(case, message):
    with pytest.raises(netlist.NetlistError) as e:
        netlist.parse(CASES / case)
    assert message in str(e.value) and "\n" not in str(e.value)


def test_too_narrow_finger_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="too narrow for a contact"):
        build.generate("too_narrow", tmp_path, src=CASES / "too_narrow.spice")


def test_cli_unknown_cell_exits_with_one_line():
    r = subprocess.run([sys.executable, "-m", "slewlab.cli", "build", "no_such_cell"],
                       capture_output=True, text=True)
    assert r.returncode == 2
    assert r.stderr.strip().count("\n") == 0 and "no cell source" in r.stderr
    assert "Traceback" not in r.stderr
