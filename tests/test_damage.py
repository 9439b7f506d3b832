"""Each check fails on a damaged copy: no check can pass silently."""
import itertools
import re

import gdstk
import pytest

from slewlab import ports
from slewlab import template as T
from slewlab import tech
from slewlab.generator import arrange
from slewlab.verify import cell as check, lvs as lvs_mod, magic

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


# ---- LVS: device sizes at netgen's tolerance, ports out of order (issue 29) -----------------
# The kit's netgen setup gives every FET `tolerance {l 0.01} {w 0.01}`.

def _schematic_lvs(name: str, text: str, wd, ext=None):
    """LVS of the built cell's extraction (or `ext`) against a schematic of text `text`."""
    wd.mkdir(parents=True, exist_ok=True)
    sch = wd / f"{name}.spice"
    sch.write_text(text)
    ext = ext or magic.extract(built_gds(name), name, wd / "ext", "lvs")
    return lvs_mod.lvs(ext, name, sch, name, wd / "run")


def _resized(text: str, device: str, key: str, factor: float) -> str:
    """`device`'s w= or l= times factor (4 decimals, as an edited schematic would carry it)."""
    line = next(ln for ln in text.splitlines() if ln.split()[:1] == [device])
    old = re.search(rf"\b{key}=([0-9.]+)", line)
    new = line.replace(old.group(0), f"{key}={float(old.group(1)) * factor:.4f}")
    return text.replace(line, new)


@pytest.mark.parametrize("key", ["w", "l"])
def test_lvs_holds_device_sizes_to_netgen_tolerance(key, tmp_path):
    """nand2_1's XMPB (p, next to the output) 1.4 % off fails; 0.6 % off passes."""
    name = "slewlab_nand2_1"
    text = check.schematic(name).read_text()
    ext = magic.extract(built_gds(name), name, tmp_path / "ext", "lvs")
    past = _schematic_lvs(name, _resized(text, "XMPB", key, 1.014), tmp_path / "past", ext)
    inside = _schematic_lvs(name, _resized(text, "XMPB", key, 1.006), tmp_path / "inside", ext)
    assert not past.passed and "property (device size) errors" in past.reasons, past.reasons
    assert inside.passed, inside.reasons


def _swapped_head(text: str, name: str, i: int, j: int) -> str:
    """The .subckt line of `name` with its ports i and j exchanged (the body unchanged)."""
    head = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    p = head.group(1).split()
    p[i], p[j] = p[j], p[i]
    return text.replace(head.group(0), f".subckt {name} " + " ".join(p))


def test_lvs_fails_every_pair_of_ports_swapped_in_the_schematic(tmp_path):
    """netgen pairs pins by name ("Cell pin lists are equivalent."); the port order check
    fails each of nand2_1's 21 swaps in the hand schematic's .subckt line."""
    name = "slewlab_nand2_1"
    text = check.schematic(name).read_text()
    ext = magic.extract(built_gds(name), name, tmp_path / "ext", "lvs")
    assert _schematic_lvs(name, text, tmp_path / "good", ext).passed
    n = len(ports.interface(name))
    for i, j in itertools.combinations(range(n), 2):
        r = _schematic_lvs(name, _swapped_head(text, name, i, j), tmp_path / f"s{i}{j}", ext)
        assert not r.passed, (i, j)
        assert any(x.startswith("port order differs: schematic") for x in r.reasons), r.reasons


def test_lvs_fails_ports_swapped_in_the_extraction(tmp_path):
    """The layout's .subckt line (the extraction) with two ports swapped: each pair fails."""
    name = "slewlab_nand2_1"
    good = magic.extract(built_gds(name), name, tmp_path / "ext", "lvs")
    text = good.read_text()
    assert magic.subckt_ports(good, name) == ports.interface(name)
    for i, j in [(0, 1), (0, 6), (2, 3), (5, 6)]:
        bad = tmp_path / f"x{i}{j}" / good.name
        bad.parent.mkdir()
        bad.write_text(_swapped_head(text, name, i, j))
        r = lvs_mod.lvs(bad, name, check.schematic(name), name, bad.parent)
        assert not r.passed, (i, j)
        assert any(x.startswith("port order differs: layout") for x in r.reasons), r.reasons


def test_lvs_fails_ports_swapped_in_a_hierarchical_schematic(tmp_path):
    """tmrdff_1 (three flip-flops and a voter, instantiated by position) with CLK and Q
    swapped in its .subckt line."""
    name = "slewlab_tmrdff_1"
    ref = check.reference(name, tmp_path / "ref")
    ext = magic.extract(built_gds(name), name, tmp_path / "ext", "lvs")
    assert lvs_mod.lvs(ext, name, ref, name, tmp_path / "good").passed
    bad = tmp_path / "bad.spice"
    bad.write_text(_swapped_head(ref.read_text(), name, 0, 4))
    r = lvs_mod.lvs(ext, name, bad, name, tmp_path / "bad")
    assert not r.passed and any(x.startswith("port order differs") for x in r.reasons), r.reasons


def test_port_order_rule_by_name_case_insensitive():
    iface = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert lvs_mod.port_order([p.lower() for p in iface], iface, iface) == []
    # a tap's extraction names VPWR/VPB and VGND/VNB once: the order of what is there
    assert lvs_mod.port_order(["VNB", "VPB"], ["VGND", "VNB", "VPB", "VPWR"], ["VGND", "VNB", "VPB", "VPWR"]) == []
    assert lvs_mod.port_order(["VPB", "VNB"], ["VGND", "VNB", "VPB", "VPWR"], None) != []
    # the schematic must be the interface, no port more or less
    assert lvs_mod.port_order(iface, iface[:-1], iface) != []
    assert lvs_mod.port_order(None, None, iface) == []          # netgen's error already
