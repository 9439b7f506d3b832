"""Each check fails on a damaged copy: no check can pass silently."""
import gdstk
import pytest

from slewlab import template as T
from slewlab import tech
from slewlab.generator import arrange
from slewlab.verify import cell as check

from conftest import _centre, built_gds, cut_inv_output, layer_shapes


def _drop(cell, layer, keep):
    """Remove the polygons of `layer` for which keep(bbox) is False."""
    doomed = [p for p in cell.polygons if (p.layer, p.datatype) == layer and not keep(p.bounding_box())]
    assert doomed, "the damage found nothing to remove"
    cell.remove(*doomed)


def gate_licons(cell) -> list:
    """Licons on poly (gate contacts): on the gate line or away from diffusion."""
    poly = layer_shapes(cell, tech.POLY)
    diff = layer_shapes(cell, tech.DIFF)
    return [c for c in layer_shapes(cell, tech.LICON)
            if any(p.contain(_centre(c)) for p in poly) and not any(d.contain(_centre(c)) for d in diff)]


def not_under_pin(cell, licons) -> list:
    pins = layer_shapes(cell, tech.LI_PIN)
    return [c for c in licons if not any(p.contain(_centre(c)) for p in pins)]


def test_drc_catches_spacing_cut(damaged):
    build, edit = damaged
    # a met1 square 0.10 um below the VPWR rail (met1.2 is 0.14)
    y = (T.HEIGHT - T.RAIL_MET1_HALF - 100 - 300) / 1000
    edit("slewlab_inv_1", lambda c: c.add(gdstk.rectangle((0.5, y), (0.8, y + 0.3), layer=68, datatype=20)))
    counts = check.drc("slewlab_inv_1", build)
    for c in counts:
        assert any("met1.2" in r for r in c.magic), c.magic
        assert c.klayout.get("m1.2", 0) >= 1, c.klayout


def test_lvs_and_sim_catch_removed_only_contact(damaged):
    """inv_1's n drain (Y) has a single licon: without it Y leaves the nfet."""
    build, edit = damaged
    layout = edit("slewlab_inv_1", cut_inv_output)
    assert not check.lvs("slewlab_inv_1", build, layout).passed
    res = check.logic("slewlab_inv_1", build, layout)
    assert not res["tt"].passed


def test_lvs_catches_swapped_inputs_of_asymmetric_cell(damaged):
    """nand2: A drives the device next to Y, B the one next to VGND."""
    build, edit = damaged

    def swap(cell):
        for lab in cell.labels:
            if lab.text in ("A", "B"):
                lab.text = "B" if lab.text == "A" else "A"
    layout = edit("slewlab_nand2_1", swap)
    r = check.lvs("slewlab_nand2_1", build, layout)
    assert not r.passed, r.reasons


def test_lvs_and_sim_catch_cut_inner_node(damaged):
    """buf_1: remove the poly contact of the second stage, cutting An from its gate."""
    build, edit = damaged

    def cut(cell):
        inner = not_under_pin(cell, gate_licons(cell))     # An's: not under pin A's li1
        assert len(inner) == 1, inner
        cell.remove(*inner)
    layout = edit("slewlab_buf_1", cut)
    assert not check.lvs("slewlab_buf_1", build, layout).passed
    assert not check.logic("slewlab_buf_1", build, layout)["tt"].passed


def test_tap_check_catches_missing_ntap_contacts(damaged):
    build, edit = damaged
    mid = T.HEIGHT / 2000
    layout = edit("slewlab_tap", lambda c: _drop(c, tech.LICON, lambda b: b[0][1] < mid))
    ports, _ = check.extracted_ports("slewlab_tap", build, layout)
    assert "VPWR" in ports  # no longer merged into VPB


def test_device_counter_sees_devices():
    built_gds("slewlab_inv_1")
    _, devices = check.extracted_ports("slewlab_inv_1")
    assert devices == 2


def test_tie_check_catches_wrong_level(tmp_path):
    """A tie-low judged as a tie-high fails (in its own folder: the cell tests extract the
    same cell into build/sim at the same time)."""
    gds = built_gds("slewlab_tielo")
    assert not check.tie_ok(check.tie("slewlab_tielo", build=tmp_path, layout=gds), high=True)


def test_staggered_array_catches_tap_without_hvtp(damaged):
    """A tap that stops hvtp (as the first library's did) breaks hvtp.1/.2 where it meets
    a logic cell of the next row at a corner: the staggered array sees it."""
    build, edit = damaged
    edit("slewlab_tap", lambda c: _drop(c, tech.HVTP, lambda b: False))
    names = ["slewlab_inv_1", "slewlab_nand2_1", "slewlab_fill_1", "slewlab_fill_2"]
    for n in names:
        edit(n, lambda c: None)
    gds, top = arrange.staggered_array(names[:2], build)
    c = check.drc_layout(gds, top, build / "drc" / top)
    assert any(r.startswith("hvtp") for r in c.klayout), c.klayout
