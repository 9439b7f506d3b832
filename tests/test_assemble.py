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


# ---------------------------------------------------------------- the assignment (CP-SAT)

CHAIN = 12      # inverters: 11 nets between them (the permutation search tried 11! orders)


def _inverters(tmp_path, monkeypatch, pairs: list[tuple[str, str]], ports: str):
    """slewlab_inv_1 copies (input, output) described as an assembly in tmp_path."""
    src = tmp_path / "chain.spice"
    src.write_text(f".subckt chain {ports}\n" + "".join(
        f"XN{i} {y} {a} VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15\n"
        f"XP{i} {y} {a} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15\n"
        for i, (a, y) in enumerate(pairs)) + ".ends\n")
    desc = tmp_path / "assembly.toml"
    desc.write_text("".join(f'[[cell]]\nname = "slewlab_inv_1"\npins = {{ A = "{a}", Y = "{y}" }}\n\n'
                            for a, y in pairs))
    monkeypatch.setattr(assemble, "description", lambda name: desc)
    return src


def _chain(tmp_path, monkeypatch, n: int = CHAIN):
    """A chain of n slewlab_inv_1 (A -> n1 -> ... -> Y)."""
    nets = ["A"] + [f"n{i}" for i in range(1, n)] + ["Y"]
    return _inverters(tmp_path, monkeypatch, list(zip(nets, nets[1:])), "A VGND VNB VPB VPWR Y")


def test_many_nets_assemble_clean_and_deterministic(tmp_path, monkeypatch):
    """12 sub-cells and 11 nets: one CP-SAT assignment, the same twice, DRC clean between
    taps and in an array (Magic full and KLayout), LVS against the flat schematic."""
    built_gds("slewlab_inv_1")
    src = _chain(tmp_path, monkeypatch)
    a = assemble.assemble("chain", paths.BUILD, src)
    b = assemble.assemble("chain", paths.BUILD, src)
    assert [(w.net, w.row, w.vias, w.drops) for w in a.wires] == \
        [(w.net, w.row, w.vias, w.drops) for w in b.wires] and a.mirrored == b.mirrored
    assert sorted(w.net for w in a.wires) == sorted(f"n{i}" for i in range(1, CHAIN))
    assert a.gap == 0.0 and min(a.access.values()) >= 2, a.access
    build = tmp_path / "build"
    for n in ("slewlab_tap",):
        (build / "cells" / n).mkdir(parents=True)
        (build / "cells" / n / f"{n}.gds").write_bytes(built_gds(n).read_bytes())
    (build / "cells" / "chain").mkdir(parents=True)
    gds = build / "cells" / "chain" / "chain.gds"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(a.cell)
    lib.write_gds(str(gds))
    for c in check.drc("chain", build):
        assert c.magic == {} and c.klayout == {}, (c.layout, c.magic, c.klayout)
    from slewlab.verify import lvs as lvs_mod, magic
    net = magic.extract(gds, "chain", tmp_path / "lvs", "lvs")
    assert lvs_mod.lvs(net, "chain", src, "chain", tmp_path / "lvs").passed


def test_unplaceable_net_is_named_in_one_line(tmp_path, monkeypatch):
    """With one met1 row left, two nets whose spans must overlap (n1 from the first
    inverter to the third, n2 from the second to the fourth) cannot both be wired: the
    error names the net that could not join the others (the most constrained first)."""
    built_gds("slewlab_inv_1")
    src = _inverters(tmp_path, monkeypatch, [("A", "n1"), ("n1", "n2"), ("n1", "Y2"), ("n2", "Y")],
                     "A VGND VNB VPB VPWR Y Y2")
    assert assemble.assemble("chain", paths.BUILD, src).wires      # on all rows it fits
    monkeypatch.setattr(assemble.T, "rows", lambda: range(5, 6))
    with pytest.raises(NetlistError, match=r"^chain: net n[12]: no met1 track free of the sub-cells' "
                                           r"shapes and of the wires of n[12] reaches every pin") as e:
        assemble.assemble("chain", paths.BUILD, src)
    assert "\n" not in str(e.value)
    monkeypatch.setattr(assemble.T, "rows", lambda: range(1, 2))     # no pin reachable there
    with pytest.raises(NetlistError, match=r"^chain: net n1: no met1 track free of the sub-cells' "
                                           r"shapes reaches every pin \(in any orientation\)$"):
        assemble.assemble("chain", paths.BUILD, src)


def test_drop_geometry_keeps_the_rules():
    """A met2 drop: via1 enclosed by met1 and met2 (via.4a/5a, m2.4/5), met1 and met2 pads
    of minimum area, an mcon landing inside the pin-end pad (m1.4/m1.5)."""
    w = assemble.Wire("n", 10, [_x(1), _x(3)], drops=((_x(3), 5),))
    assert [pt for pt in w.mcons()] == [(_x(1), 10), (_x(3), 5)]
    assert w.via1s() == [(_x(3), 10), (_x(3), 5)]
    (m2,) = w.met2()
    v = assemble.VIA1_HALF
    assert m2.x1 - m2.x0 >= tech.VIA1_W + 2 * tech.MET2_VIA1_ENC
    assert m2.y1 - T.row_y(10) >= v + tech.MET2_VIA1_ENC1 and T.row_y(5) - m2.y0 >= v + tech.MET2_VIA1_ENC1
    for q in (assemble._via_pad(_x(3), 10), assemble._via_pad(_x(3), 5, True)):   # alone: m1.6
        assert (q.x1 - q.x0) * (q.y1 - q.y0) >= tech.MET1_AREA
        assert q in w.rects()
    pin_pad = assemble._via_pad(_x(3), 5, True)
    c = assemble.MCON_HALF
    assert pin_pad.x1 - _x(3) >= c + tech.MET1_MCON_ENC and pin_pad.y1 - T.row_y(5) >= c + tech.MET1_MCON_ENC1


def test_pin_pad_along_the_trunk_keeps_the_rules():
    """pin_pads = "along": the pin-end pad turned along the trunk still encloses its via1
    (via.5a) and its mcon (m1.4/m1.5) and has met1's minimum area (m1.6); it is no taller
    than the trunk-end pad, so a trunk one row away keeps m1.2."""
    w = assemble.Wire("n", 10, [_x(1), _x(3)], drops=((_x(3), 5),), along=True)
    pin_pad = assemble._via_pad(_x(3), 5)
    assert pin_pad in w.rects() and assemble._via_pad(_x(3), 5, True) not in w.rects()
    c, v = assemble.MCON_HALF, assemble.VIA1_HALF
    x, y = _x(3), T.row_y(5)
    assert (pin_pad.x1 - pin_pad.x0) * (pin_pad.y1 - pin_pad.y0) >= tech.MET1_AREA
    assert pin_pad.x1 - x >= c + tech.MET1_MCON_ENC1 and pin_pad.y1 - y >= c + tech.MET1_MCON_ENC
    assert pin_pad.x1 - x >= v + tech.MET1_VIA1_ENC1 and pin_pad.y1 - y >= v + tech.MET1_VIA1_ENC
    trunk_above = assemble.Wire("m", 6, [_x(0), _x(5)]).trunk()
    assert assemble._free(pin_pad, [trunk_above])
    assert not assemble._free(assemble._via_pad(_x(3), 5, True), [trunk_above])   # across: too tall


def test_pin_pads_option_is_checked(tmp_path, monkeypatch):
    desc = tmp_path / "assembly.toml"
    desc.write_text('pin_pads = "sideways"\n[[cell]]\nname = "slewlab_inv_8"\npins = { A = "A", Y = "X" }\n')
    monkeypatch.setattr(assemble, "description", lambda name: desc)
    with pytest.raises(NetlistError, match="pin_pads must be one of across, along"):
        assemble.load(VOTER)


def test_assembled_flip_flop_renames_latch_nodes():
    """slewlab_dff_1: the two dlat_1 copies' storage labels M, S become M1, M2 (master)
    and S1, S2 (slave); nothing keeps the sub-cell's name."""
    cell = assemble.read_cell(built_gds("slewlab_dff_1"), "slewlab_dff_1")
    names = sorted(lb.text for lb in cell.labels if (lb.layer, lb.texttype) == tech.LI_NET_TEXT)
    # the latches' storage nodes renamed, and the assembly's own nets; each named once (a
    # second label on a cut-off piece would join it back by name in LVS)
    assert names == ["M1", "M2", "S1", "S2", "ckb", "mq"]
