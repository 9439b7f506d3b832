"""Generator: determinism, clear errors on bad input, the fixed template."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from slewlab import paths
from slewlab import tech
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


def _inv1_placement():
    sub = netlist.parse(paths.CELLS / "slewlab_inv_1" / "slewlab_inv_1.spice")
    return place.solve(fingers.columns(sub))


def _licons(st: layout.Static, net: str) -> list:
    return [r for n, r in st.shapes if n == net and r.layer == "dcon"]


def test_outer_power_contact_takes_a_second_licon_column():
    """inv_1 (3 sites, one gate): with its first gate at the left of the slack, VGND and
    VPWR are the outermost contacts and each gets a second licon column with OUTER_STEPS
    more licons than the finger (n 1 + 3, p 2 + 4), inside the diffusion and the edge
    margin and under the strip; at the right of the slack the power contacts sit at the
    cell's edge and get none (1 n, 2 p licons)."""
    pl = _inv1_placement()
    lo, hi = layout.x_range(pl)
    roomy = layout.realize(pl, lo, ["A", "Y", "VGND", "VPWR"])
    assert {t.net: t.outer is not None for t in roomy.diff_terms if t.net in ("VGND", "VPWR")} == \
        {"VGND": True, "VPWR": True}
    assert T.OUTER_STEPS == 2
    assert len(_licons(roomy, "VGND")) == 4 and len(_licons(roomy, "VPWR")) == 6
    diff = [r for n, r in roomy.shapes if r.layer.endswith("diff")]
    strips = {t.net: t.strip for t in roomy.diff_terms}
    for net in ("VGND", "VPWR"):
        for lic in _licons(roomy, net):
            assert any(d.contains(lic.x0 - 40, lic.y0 - 40, lic.x1 + 40, lic.y1 + 40) for d in diff)
            assert strips[net].contains(lic.x0, lic.y0, lic.x1, lic.y1)
    assert all(T.EDGE["diff"] <= d.x0 and d.x1 <= roomy.width - T.EDGE["diff"] for d in diff)
    assert all(T.ND0_MIN <= d.y0 and d.y1 <= T.PD1_MAX for d in diff)
    tight = layout.realize(pl, hi, ["A", "Y", "VGND", "VPWR"])   # damaged: no slack outside
    assert all(t.outer is None for t in tight.diff_terms)
    assert len(_licons(tight, "VGND")) == 1 and len(_licons(tight, "VPWR")) == 2


def test_signal_contacts_get_no_outer_column():
    """Only power contacts: a second drain column would add output capacitance."""
    pl = _inv1_placement()
    lo, _ = layout.x_range(pl)
    st = layout.realize(pl, lo, ["A", "Y", "VGND", "VPWR"])
    assert [t.outer for t in st.diff_terms if t.net == "Y"] == [None, None]
    assert layout._outer_column("Y", 1110, [270, 1110], 1840) is None
    assert layout._outer_column("VGND", 1110, [270, 1110], 1840) == 1110 + T.SOURCE_STEP


def _routed_inv1():
    sub = netlist.parse(paths.CELLS / "slewlab_inv_1" / "slewlab_inv_1.spice")
    pl, st, rt = build._route(sub)
    return st, rt


def test_output_strip_fills_its_finger_when_routed_through_the_channel():
    """inv_1's Y goes straight from its n drain to its p drain: the p strip takes 3 licons
    (2 on the template's steps) from the finger's channel end; n (0.54 um) stays at 1."""
    from slewlab.generator import fill_contacts
    st, rt = _routed_inv1()
    before = {(t.net, t.side): len(t.ys) for t in st.diff_terms}
    after = {(t.net, t.side): t for t in fill_contacts.fill(st, rt.shapes).diff_terms}
    assert before[("Y", "p")] == 2 and len(after[("Y", "p")].ys) == 3
    assert len(after[("Y", "n")].ys) == before[("Y", "n")] == 1
    t = after[("Y", "p")]
    assert min(t.ys) - tech.CONT // 2 - tech.LICON_DIFF_ENC1 == T.PD0   # licon.5c at the finger's end


def test_no_fill_without_the_net_in_the_channel_or_near_another_net():
    """Damaged inputs: the routing without Y's li1 in the channel row, and another net's li1
    placed within li.3 of where the filled strip would reach: the strip is left as it was."""
    from slewlab.generator import fill_contacts
    from slewlab.generator.geometry import Rect
    st, rt = _routed_inv1()
    y6 = T.row_y(T.CH_ROW_P)
    cut = [(n, r) for n, r in rt.shapes if not (n == "Y" and r.layer == "li" and r.y0 <= y6 <= r.y1)]
    p = next(t for t in fill_contacts.fill(st, cut).diff_terms if (t.net, t.side) == ("Y", "p"))
    assert len(p.ys) == 2
    y_strip = next(t.strip for t in st.diff_terms if (t.net, t.side) == ("Y", "p"))
    intruder = ("A", Rect("li", y_strip.x0, y_strip.y0 - 2 * tech.LI_W, y_strip.x1, y_strip.y0 - tech.LI_S - 40))
    p = next(t for t in fill_contacts.fill(st, rt.shapes + [intruder]).diff_terms if (t.net, t.side) == ("Y", "p"))
    assert len(p.ys) == 2
