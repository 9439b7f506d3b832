"""Self-tapped cells (paths.SELF_TAPPED): their own taps placed by the assembler
(generator/selftap.py) keep every stretch within the template's tap reach, no tap outside;
bodies tied inside (ports VGND, VPWR and the signals only); the met3 bridges of the voted
flip-flop (generator/bridge.py). Measured on the built cells; damaged copies fail."""
import pytest

from slewlab import paths, tech
from slewlab import template as T
from slewlab.generator import arrange, assemble, bridge, selftap
from slewlab.generator.netlist import NetlistError
from slewlab.seq import spec as S
from slewlab.verify import cell as check, magic

from conftest import built_gds, layer_shapes

SELF = list(paths.SELF_TAPPED)


def test_self_tapped_cells_are_built_library_cells():
    assert SELF == ["slewlab_dicedff_1", "slewlab_tmrdff_1"]
    assert set(SELF) <= set(paths.cell_names()) and not paths.LAYOUT_PENDING
    assert all(paths.power_ports(n) == ("VGND", "VPWR") for n in SELF)
    assert paths.power_ports("slewlab_dff_1") == ("VGND", "VNB", "VPB", "VPWR")


@pytest.mark.parametrize("name", SELF)
def test_own_taps_cover_the_cell(name):
    cell = assemble.read_cell(built_gds(name), name)
    w = assemble.width(cell)
    taps = selftap.spans(cell)
    assert w > T.MAX_TAP_PITCH and len(taps) >= 2
    assert selftap.uncovered(w, taps) is None
    left, right = selftap.margins(w, taps)
    assert 0 < left <= T.TAP_REACH and 0 < right <= T.TAP_REACH
    gaps = [b[0] - a[1] for a, b in zip(taps, taps[1:])]
    assert max(gaps) <= T.MAX_TAP_PITCH
    # no VPB/VNB label: the taps join the wells to the rails, two power ports
    assert magic.gds_pin_labels(built_gds(name), name) == {"CLK", "D", "Q", "VGND", "VPWR"}


def test_tap_plan_dicedff_widths():
    """Two taps for a 40 um row of parts, the end margins as small as the boundaries allow."""
    widths = [1380] * 29                     # 40.02 um of 3-site parts
    at = selftap.plan("row", widths, [[]] * len(widths))
    assert len(at) == 2
    w, taps = selftap._row(widths, [[]] * len(widths), (False,) * len(widths), at)
    assert selftap.uncovered(w, taps) is None
    assert max(selftap.margins(w, taps)) <= (w - 2 * selftap.TAP_W - T.MAX_TAP_PITCH) // 2 + 1380


def test_tap_plan_counts_sub_cells_own_taps_both_ways():
    # a sub-cell with a tap near its left end only: turned, the tap is near its right end
    inner = [[(1000, 1460)], [], [(1000, 1460)]]
    widths = [20000, 5000, 20000]
    at = selftap.plan("row", widths, inner)
    for flips in [(a, False, b) for a in (False, True) for b in (False, True)]:
        w, taps = selftap._row(widths, inner, flips, at)
        assert selftap.uncovered(w, taps) is None, (flips, at)


def test_tap_plan_refuses_a_sub_cell_too_wide():
    with pytest.raises(NetlistError, match="no taps on its sub-cell boundaries cover"):
        selftap.plan("row", [2 * T.TAP_REACH + 2 * T.SITE_W], [[]])


def test_uncovered_names_the_stretch():
    assert selftap.uncovered(40000, []) == (0, 40000)
    assert selftap.uncovered(40000, [(20000, 20460)]) == (0, 20000 - T.TAP_REACH)
    assert selftap.uncovered(29000, [(14270, 14730)]) is None
    assert selftap.uncovered(40000, [(5000, 5460), (34000, 34460)]) is None
    assert selftap.uncovered(40000, [(5000, 5460), (35000, 35460)]) == (5460 + T.TAP_REACH, 35000 - T.TAP_REACH)


def test_cell_without_its_taps_fails_latchup_in_its_array(damaged):
    """The check that passes the self-tapped array (test_cells) flags LU.2/LU.3 once the
    cell's tap diffusion is gone (no tap outside it)."""
    name = "slewlab_dicedff_1"
    build, edit = damaged
    edit(name, lambda c: c.remove(*layer_shapes(c, tech.TAP)))
    gds, top = arrange.abutment_array(name, build)
    c = check.drc_layout(gds, top, build / "drc" / top)
    lu = {k: v for k, v in c.magic.items() if "LU." in k}
    assert lu and sum(lu.values()) >= 2, c.magic


def test_voted_flip_flop_bridges():
    a = assemble.assemble("slewlab_tmrdff_1")
    assert sorted(b.net for b in a.bridges) == ["CLK", "D", "qa"]
    ys = sorted(b.y for b in a.bridges)
    assert all(y1 - y0 >= T.MET3_PITCH for y0, y1 in zip(ys, ys[1:]))
    assert all(y in bridge.met3_tracks() for y in ys)
    assert {len(b.ends) for b in a.bridges if b.net in ("D", "CLK")} == {3}
    assert all(e.x in T.met2_tracks(a.sites * T.SITE_W) for b in a.bridges for e in b.ends)
    assert a.taps == selftap.spans(a.cell) and len(a.taps) == 6


def test_voted_flip_flop_without_bridges_fails_lvs(damaged):
    name = "slewlab_tmrdff_1"
    build, edit = damaged
    edit(name, lambda c: c.remove(*layer_shapes(c, tech.MET3)))
    r = check.lvs(name, build)
    assert not r.passed


def test_bridge_net_must_join_pins(tmp_path, monkeypatch):
    src = paths.CELLS / "slewlab_tmrdff_1" / "assembly.toml"
    bad = tmp_path / "assembly.toml"
    bad.write_text(src.read_text().replace('over = ["D", "CLK", "qa"]', 'over = ["D", "CLK", "qz"]'))
    monkeypatch.setattr(assemble, "description", lambda name: bad)
    with pytest.raises(NetlistError, match="over names qz"):
        assemble.load("slewlab_tmrdff_1")


def test_self_tapped_schematics_have_no_bias_ports():
    for n in SELF:
        text, _ = S.schematic_text(S.load(n))
        assert S.ports(text, n)[-3:-1] == ["VGND", "VPWR"] and "VPB" not in S.ports(text, n)


def test_bridge_without_a_track_names_the_net(monkeypatch):
    monkeypatch.setattr(bridge, "met3_tracks", lambda: [])
    with pytest.raises(NetlistError, match="net D: no met3 track"):
        assemble.assemble("slewlab_tmrdff_1")


def test_bridge_stack_refused_on_a_foreign_shape():
    """A stack whose met1 pad would touch another net's met1 is not clear."""
    from slewlab.generator.assemble import Obstacles
    from slewlab.generator.geometry import Rect
    e = bridge.End(T.met2_tracks(T.SITE_W * 4)[1], 5, True)
    pad = bridge.pin_pad(e, True)
    y = bridge.met3_tracks()[0]
    assert bridge.clear(e, y, Obstacles([]), True)
    assert not bridge.clear(e, y, Obstacles([Rect("m1", pad.x1 + 50, pad.y0, pad.x1 + 400, pad.y1)]), True)
    m2 = bridge.met2(e, y)
    assert not bridge.clear(e, y, Obstacles([], met2=[Rect("m2", m2.x1 + 50, m2.y0, m2.x1 + 300, m2.y1)]), True)
