"""Every cell of the library, checked as its users place it (measured values)."""
import json

import pytest

from slewlab import paths
from slewlab.generator import arrange, route
from slewlab.verify import cell as check

from conftest import built_gds

CELLS = paths.cell_names()
LOGIC = [c for c in CELLS if paths.kind(c) == "logic"]
GATES = [c for c in LOGIC if not c.startswith("slewlab_tie")]


@pytest.mark.parametrize("name", CELLS)
def test_drc_between_taps_and_in_array(name):
    built_gds(name)
    counts = check.drc(name)
    assert [c.layout for c in counts] == [f"{name}_taps", f"{name}_array"]
    for c in counts:
        assert c.magic == {}, f"Magic drc(full) on {c.layout}: {c.magic}"
        assert c.klayout == {}, f"KLayout deck on {c.layout}: {c.klayout}"


def test_library_array_drc():
    """All cells side by side in two rows (second flipped, mirrored, reversed)."""
    for n in CELLS:
        built_gds(n)
    gds, top = arrange.library_array([n for n in CELLS if paths.kind(n) != "tap"])
    c = check.drc_layout(gds, top, paths.BUILD / "drc" / top)
    assert c.magic == {} and c.klayout == {}, (c.magic, c.klayout)


def test_staggered_array_drc():
    """Taps and fillers offset from row to row, so that every kind of cell meets every
    other at a corner (wells, implants and hvtp must continue through all of them)."""
    for n in CELLS:
        built_gds(n)
    gds, top = arrange.staggered_array(LOGIC)
    c = check.drc_layout(gds, top, paths.BUILD / "drc" / top)
    assert c.magic == {} and c.klayout == {}, (c.magic, c.klayout)


@pytest.mark.parametrize("name", LOGIC)
def test_lvs_against_hand_schematic(name):
    built_gds(name)
    r = check.lvs(name)
    assert r.passed, r.reasons


@pytest.mark.parametrize("name", GATES)
def test_extracted_logic_matches_verilog(name):
    built_gds(name)
    res = check.logic(name)
    assert set(res) == set(check.CORNERS) and len(res) >= 3
    for corner, r in res.items():
        assert r.passed, (corner, r.failures[:3])
        assert len(r.vectors) >= 2 and 0 < r.max_delay_ps < 1000, (corner, r.max_delay_ps)


@pytest.mark.parametrize("name,high", [("slewlab_tiehi", True), ("slewlab_tielo", False)])
def test_tie_level_under_load(name, high):
    built_gds(name)
    levels = check.tie(name)
    assert check.tie_ok(levels, high), levels


def test_tap_joins_wells_to_rails():
    built_gds("slewlab_tap")
    ports, devices = check.extracted_ports("slewlab_tap")
    assert devices == 0
    assert sorted(ports) == ["VNB", "VPB"]  # VPWR merged into VPB, VGND into VNB


@pytest.mark.parametrize("name", [c for c in CELLS if paths.kind(c) == "fill"])
def test_fill_has_no_device(name):
    built_gds(name)
    ports, devices = check.extracted_ports(name)
    assert devices == 0
    assert sorted(ports) == ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("name", [c for c in CELLS if paths.kind(c) in ("logic", "seq")])
def test_pin_access_and_report(name):
    built = json.loads((paths.BUILD / "cells" / name / "build.json").read_text())
    assert built["pins"], "a logic cell has pins"
    assert min(built["pins"].values()) >= route.MIN_ACCESS, built["pins"]
    report = (paths.CELLS / name / "report.md").read_text()
    for pin, tracks in built["pins"].items():
        assert f"{pin} {tracks}" in report
