"""Fast checks that the verification wrappers pass good layout and catch faults.

Uses the kit's inv_1, copied out of the PDK GDS into tmp at test time.
"""

import re
from pathlib import Path

import gdstk
import pytest

from slewlab import ports
from slewlab.verify import klayout_drc, lvs, magic
from slewlab.verify.tools import ToolError, pdk_path

CELL = "sky130_fd_sc_hd__inv_1"


def _write(cell: gdstk.Cell, path: Path) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("verify")
    kit = gdstk.read_gds(str(pdk_path("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")))
    inv = next(c for c in kit.cells if c.name == CELL)
    assert not inv.references  # flat cell: copying it alone is complete
    spice = pdk_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice").read_text()
    sub = re.search(rf"^\.subckt {CELL} .*?^\.ends\n", spice, re.M | re.S).group(0)
    as_drawn = _write(inv.copy(CELL), tmp / "inv_1_as_drawn.gds")
    # the kit's GDS labels Y A VPB VNB VGND VPWR, its spice has A VGND VNB VPB VPWR Y: Magic
    # numbers ports in label order, so the copy takes its labels in the spice's order
    in_order = inv.copy(CELL)
    ports.order_labels(in_order, ports.subckt_ports(sub, CELL))
    good = _write(in_order, tmp / "inv_1.gds")
    # met1 block 0.10 um below the VPWR rail (y 2.48): met1.2 needs 0.14 um.
    bad_cell = inv.copy(CELL)
    bad_cell.add(gdstk.rectangle((0.5, 2.0), (1.0, 2.38), layer=68, datatype=20))
    bad = _write(bad_cell, tmp / "inv_1_m1space.gds")

    ref = tmp / "ref_inv_1.spice"
    ref.write_text(sub)
    # A and Y swapped in the devices (not just in the port order, which netgen
    # matches by name and would accept).
    swapped = tmp / "ref_inv_1_swapped.spice"
    swapped.write_text(sub.replace("VGND A Y", "VGND Y A").replace("VPWR A Y", "VPWR Y A"))
    assert swapped.read_text() != sub
    return dict(tmp=tmp, good=good, as_drawn=as_drawn, bad=bad, ref=ref, swapped=swapped)


def test_magic_drc_lone_cell_errors(work):
    errs = magic.drc(work["good"], CELL, work["tmp"] / "m_good")
    rules = " ".join(errs)
    # drc(full) on a lone cell: no tap, so nwell.4 and latch-up rules fire.
    assert "nwell.4" in rules and "LU.2" in rules and "LU.3" in rules
    assert "met1.2" not in rules
    assert all(len(boxes) > 0 for boxes in errs.values())


def test_magic_drc_finds_spacing_fault(work):
    errs = magic.drc(work["bad"], CELL, work["tmp"] / "m_bad")
    boxes = [b for rule, bs in errs.items() if "met1.2" in rule for b in bs]
    assert boxes
    # Boxes are in microns, around the injected gap (y 2.38 .. 2.48).
    assert any(2.3 <= b[1] <= 2.5 for b in boxes)


def test_magic_drc_missing_top_cell(work):
    with pytest.raises(ToolError, match="not in"):
        magic.drc(work["good"], "no_such_cell", work["tmp"] / "m_missing")


def test_klayout_deck_clean_and_fault(work):
    assert klayout_drc.drc(work["good"], CELL, work["tmp"] / "k_good") == {}
    bad = klayout_drc.drc(work["bad"], CELL, work["tmp"] / "k_bad")
    assert bad.get("m1.2", 0) > 0


def test_klayout_deck_on_several_layouts_in_one_process(work):
    """drc_many and drc run the deck in a KLayout process kept for every check of this
    process: each layout's result is the one of a KLayout run of its own (a faulty layout
    between two clean ones: no count spills over, nor into the next call); a layout that
    cannot be checked is an error, and the next check still runs."""
    t = work["tmp"]
    alone = {k: klayout_drc.standalone(work[k], CELL, t / f"alone_{k}") for k in ("good", "bad")}
    assert alone["good"] == {} and alone["bad"].get("m1.2", 0) > 0
    res = klayout_drc.drc_many([(work["good"], CELL, t / "b1"), (work["bad"], CELL, t / "b2"),
                                (work["good"], CELL, t / "b3")], t / "batch")
    assert res == [alone["good"], alone["bad"], alone["good"]]
    assert klayout_drc.drc(work["good"], CELL, t / "next") == alone["good"]
    assert klayout_drc.drc(work["bad"], CELL, t / "next_bad", threads=2) == alone["bad"]
    with pytest.raises(ToolError, match="no_such_cell"):
        klayout_drc.drc_many([(work["good"], CELL, t / "c1"), (work["good"], "no_such_cell", t / "c2")],
                             t / "batch2")
    assert klayout_drc.drc(work["bad"], CELL, t / "after") == alone["bad"]


def test_kept_klayout_process_is_reused_and_counted(work):
    """One KLayout start-up for many checks, its CPU seconds counted while it runs
    (tests/stage_times.py reads tools.live_cpu)."""
    from slewlab.verify import tools
    t = work["tmp"]
    klayout_drc.drc(work["good"], CELL, t / "r0")
    live = [p for p in tools._LIVE if p.name == "klayout"]
    pids = {p.proc.pid for p in live}
    assert live and tools.live_cpu() >= sum(p.cpu() for p in live) > 1.0   # KLayout's start-up at least
    for k in range(3):
        klayout_drc.drc(work["good"], CELL, t / f"r{k + 1}")
    assert {p.proc.pid for p in tools._LIVE if p.name == "klayout"} == pids


def test_extract_and_lvs(work):
    net = magic.extract(work["good"], CELL, work["tmp"] / "x", "lvs")
    text = net.read_text()
    assert set(magic.subckt_ports(net, CELL)) == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}
    assert "sky130_fd_pr__nfet_01v8 " in text and "sky130_fd_pr__pfet_01v8_hvt " in text
    assert re.search(r"w=0\.65 l=0\.15", text)  # microns, as the models expect

    ok = lvs.lvs(net, CELL, work["ref"], CELL, work["tmp"] / "lvs_ok")
    assert ok.passed, ok.reasons
    assert ok.report.is_file()

    bad = lvs.lvs(net, CELL, work["swapped"], CELL, work["tmp"] / "lvs_bad")
    assert not bad.passed and bad.reasons


def test_lvs_fails_the_kits_layout_on_its_port_order(work):
    """The kit's inv_1 GDS as drawn: netgen matches it to the kit's spice by pin name, but
    its extraction's .subckt line (Y A VPB VNB VGND VPWR) is not the spice's order."""
    net = magic.extract(work["as_drawn"], CELL, work["tmp"] / "x_drawn", "lvs")
    assert magic.subckt_ports(net, CELL) == ["Y", "A", "VPB", "VNB", "VGND", "VPWR"]
    r = lvs.lvs(net, CELL, work["ref"], CELL, work["tmp"] / "lvs_drawn")
    assert r.reasons == ["port order differs: layout Y A VPB VNB VGND VPWR vs schematic A VGND VNB VPB VPWR Y"]


def test_extract_rc_keeps_ports(work):
    net = magic.extract(work["good"], CELL, work["tmp"] / "xrc", "rc")
    assert set(magic.subckt_ports(net, CELL)) == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}
    assert re.search(r"^R\d+ ", net.read_text(), re.M)  # parasitic resistors present


def test_extraction_cache_keys_on_the_layout(work, tmp_path, monkeypatch):
    """The session's shared extraction (magic.CACHE_ENV): the same layout and mode run
    Magic once and give the same netlist; another layout or mode runs Magic again; the
    port check still runs on a netlist taken from the cache."""
    runs = []
    real = magic._run_magic

    def counted(body, workdir, name, timeout):
        runs.append(name)
        return real(body, workdir, name, timeout)
    monkeypatch.setattr(magic, "_run_magic", counted)
    monkeypatch.setenv(magic.CACHE_ENV, str(tmp_path / "cache"))
    a = magic.extract(work["good"], CELL, tmp_path / "a", "lvs")
    b = magic.extract(work["good"], CELL, tmp_path / "b", "lvs")
    assert runs == ["extract_lvs"] and a != b and a.read_text() == b.read_text()
    magic.extract(work["bad"], CELL, tmp_path / "c", "lvs")      # one met1 block more
    magic.extract(work["good"], CELL, tmp_path / "d", "rc")
    assert runs == ["extract_lvs", "extract_lvs", "extract_c", "extract_rc"]   # rc needs c
    with pytest.raises(ToolError, match="lacks ports: NOPE"):
        magic.extract(work["good"], CELL, tmp_path / "e", "lvs", ports={"A", "NOPE"})
    with pytest.raises(ToolError, match="not in"):          # a failed run is not kept
        magic.extract(work["good"], "no_such_cell", tmp_path / "f", "lvs")
    with pytest.raises(ToolError, match="not in"):
        magic.extract(work["good"], "no_such_cell", tmp_path / "g", "lvs")
    assert runs[-2:] == ["extract_lvs", "extract_lvs"] and len(runs) == 6
