"""Each check fails on a damaged copy: no check can pass silently."""
import gdstk
import pytest

from slewlab import template as T
from slewlab import tech
from slewlab.generator import columns, netlist, place
from slewlab.verify import cell as check

from conftest import built_gds, cut_inv_output


def _drop(cell, layer, keep):
    """Remove the polygons of `layer` for which keep(bbox) is False."""
    doomed = [p for p in cell.polygons if (p.layer, p.datatype) == layer and not keep(p.bounding_box())]
    assert doomed, "the damage found nothing to remove"
    cell.remove(*doomed)


def _gate_slot(name, net):
    sub = netlist.parse(check.schematic(name), name)
    pl = place.solve(columns.columns(sub))
    return next(c.gate_slot for c in pl.cols if c.col.n and c.col.n.gate == net)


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
    x = T.slot_x(_gate_slot("slewlab_buf_1", "An")) / 1000
    rows = {T.row_y(T.PC_ROW_N) / 1000, T.row_y(T.PC_ROW_P) / 1000}

    def on_gate(b):
        cx, cy = (b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2
        return abs(cx - x) < 1e-3 and any(abs(cy - r) < 1e-3 for r in rows)
    layout = edit("slewlab_buf_1", lambda c: _drop(c, tech.LICON, lambda b: not on_gate(b)))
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


def test_tie_check_catches_wrong_level():
    """A tie-low judged as a tie-high fails."""
    built_gds("slewlab_tielo")
    assert not check.tie_ok(check.tie("slewlab_tielo"), high=True)
