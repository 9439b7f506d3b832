"""Assembled cells (generator/assemble.py): the track choice, the description's errors and
the assembled voter against its hand schematic, whole and with a connection wire removed."""
import gdstk
import pytest

from slewlab import paths
from slewlab import template as T
from slewlab import tech
from slewlab.generator import assemble
from slewlab.generator.geometry import Rect
from slewlab.generator.netlist import NetlistError
from slewlab.verify import cell as check

from conftest import built_gds, layer_shapes

VOTER = "slewlab_voter_38"
NM = 1e-3


def _x(k: int) -> int:
    return T.MET2_OFFSET + k * T.MET2_PITCH


def _every_row(*xs: int) -> list[tuple[int, int]]:
    return [(x, r) for x in xs for r in T.rows()]


def _band(r0: int, r1: int, x0: int, x1: int) -> Rect:
    """met1 over rows r0..r1 between x0 and x1 (a sub-cell's own wiring)."""
    h = T.TRACK_PITCH // 2
    return Rect("m1", x0, T.row_y(r0) - h, x1, T.row_y(r1) + h)


def test_free_track_found_above_a_block():
    pins = [_every_row(_x(0)), _every_row(_x(1), _x(5))]
    block = _band(T.FIRST_ROW, T.FIRST_ROW + 2, _x(0), _x(1) + 100)   # within the span
    w = assemble.choose_track("n", pins, [block])
    # the first row whose wire keeps met1 spacing from the block's top
    y_top = block.y1 + tech.MET1_S
    want = min(r for r in T.rows() if T.row_y(r) - assemble.G_M1_HALF >= y_top)
    assert w.row == want
    assert w.vias == [_x(0), _x(1)]           # the shortest span: the nearer crossing
    t = w.trunk()
    assert (t.x0, t.x1, t.y1 - t.y0) == (_x(0), _x(1), tech.MET1_W)
    assert all(p.x1 - p.x0 >= tech.CONT + 2 * tech.MET1_MCON_ENC1 for p in w.pads())
    lower = assemble.Wire("n", w.row - 1, w.vias)
    assert all(assemble._free(q, [block]) for q in w.rects())
    assert not all(assemble._free(q, [block]) for q in lower.rects())


def test_blocked_span_is_a_clear_error():
    pins = [_every_row(_x(0)), _every_row(_x(4))]
    block = _band(T.FIRST_ROW, T.LAST_ROW, _x(2), _x(2) + 200)   # a wall across the span
    with pytest.raises(NetlistError, match="net n: no met1 track free"):
        assemble.choose_track("n", pins, [block])
    # outside the span the same wall blocks nothing
    assert assemble.choose_track("n", pins, [_band(T.FIRST_ROW, T.LAST_ROW, _x(6), _x(7))]).row == T.FIRST_ROW


def test_pin_without_a_crossing_on_any_row_is_an_error():
    with pytest.raises(NetlistError, match="no met1 track"):
        assemble.choose_track("n", [_every_row(_x(0)), []], [])


def test_bad_description_is_one_line(tmp_path, monkeypatch):
    cell = tmp_path / VOTER
    cell.mkdir()
    (cell / f"{VOTER}.spice").write_text((paths.CELLS / VOTER / f"{VOTER}.spice").read_text())
    monkeypatch.setattr(paths, "CELLS", tmp_path)
    for text, err in (('[[cell]]\nname = "slewlab_inv_8"\n', "unreadable assembly description"),
                      ('[[cell]]\nname = "slewlab_inv_8"\npins = { A = "v2", Y = "X" }\n',
                       "no sub-cell source")):
        (cell / "assembly.toml").write_text(text)
        with pytest.raises(NetlistError, match=err) as e:
            assemble.load(VOTER)
        assert "\n" not in str(e.value)


def test_description_pins_must_be_the_sub_cells_ports(tmp_path, monkeypatch):
    desc = tmp_path / "assembly.toml"
    desc.write_text('[[cell]]\nname = "slewlab_inv_8"\npins = { A = "A" }\n')
    monkeypatch.setattr(assemble, "description", lambda name: desc)
    with pytest.raises(NetlistError, match=r"slewlab_inv_8 pins \['A'\] != its ports"):
        assemble.load(VOTER)


def test_voter_assembled_on_the_site_grid_with_separate_tracks():
    built_gds(VOTER)
    a = assemble.assemble(VOTER)
    assert a.sites * T.SITE_W == sum(assemble.width(assemble.read_cell(built_gds(p.cell), p.cell))
                                     for p in assemble.load(VOTER).parts)
    assert sorted(w.net for w in a.wires) == ["X", "v2", "v3"]
    for i, w in enumerate(a.wires):
        for o in a.wires[i + 1:]:
            assert all(assemble._free(q, o.rects()) for q in w.rects()), (w, o)   # m1.2 between nets


def _remove_wire(net: str):
    wire = next(w for w in assemble.assemble(VOTER).wires if w.net == net).trunk()

    def fn(cell):
        victim = [p for p in layer_shapes(cell, tech.MET1)
                  if [round(v / NM) for v in (*p.bounding_box()[0], *p.bounding_box()[1])]
                  == [wire.x0, wire.y0, wire.x1, wire.y1]]
        assert len(victim) == 1, victim
        cell.remove(*victim)
    return fn


def test_voter_lvs_matches_and_fails_without_a_wire(damaged):
    built_gds(VOTER)
    assert check.lvs(VOTER).passed
    build, edit = damaged
    layout = edit(VOTER, _remove_wire("v3"))
    r = check.lvs(VOTER, build, layout)
    assert not r.passed and r.reasons


def test_floating_pin_piece_is_not_landed_on():
    """A labelled li1 piece that touches no contact (nor a piece that does) is dropped."""
    cell = gdstk.Cell("t")
    cell.add(gdstk.rectangle((0.5, 0.5), (0.67, 0.67), layer=tech.LICON[0], datatype=tech.LICON[1]))
    joined = [Rect("", 415, 415, 755, 755), Rect("", 755, 500, 1200, 670)]   # licon, then touching
    island = Rect("", 1400, 500, 1800, 670)                                   # li.3 away: floating
    assert assemble.contacted(cell, joined + [island]) == joined
