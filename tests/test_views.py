"""Library views for a flow: views/slewlab.v (Icarus, Yosys), views/slewlab.spice (ngspice),
build/slewlab.gds; the committed ones equal a fresh `slewlab views`. Each check fails on a
damaged copy."""
import re
from pathlib import Path

import gdstk
import pytest

from slewlab import paths
from slewlab.cli import main as cli
from slewlab.verify import model
from slewlab.views import characterize as ch
from slewlab.views import liberty as lb
from slewlab.views import library, sequential
from slewlab.views import viewcheck as vc

from conftest import built_gds

CASES = Path(__file__).parent / "cases" / "views"
COMB = ch.combinational_cells()


def _cells_io(names):
    return {n: ch.vcell.io(n) for n in names}


# --------------------------------------------------------------------------- committed


def test_committed_verilog_and_spice_are_regenerated(tmp_path):
    files = library.write_text_views(tmp_path)
    assert [f.name for f in files] == ["slewlab.v", "slewlab.spice"]
    for f in files:
        committed = library.VIEWS / f.name
        assert committed.exists(), f"{committed} missing: run `slewlab views`"
        assert f.read_text() == committed.read_text(), f"{f.name} differs from a fresh `slewlab views`"


def test_views_hold_every_cell_once():
    mods = library._VMOD.findall(model._strip_comments(library.VERILOG.read_text()))
    subs = library._SUBCKT.findall(library._strip_spice_comments(library.SPICE.read_text()))
    assert sorted(mods) == sorted(subs) == paths.cell_names()
    assert not re.search(r"\bspecify\b", model._strip_comments(library.VERILOG.read_text()))


def test_module_defined_twice_is_an_error(tmp_path, monkeypatch):
    for n in ("slewlab_inv_1", "slewlab_inv_2"):
        d = tmp_path / n
        d.mkdir()
        (d / f"{n}.v").write_text((paths.CELLS / "slewlab_inv_1" / "slewlab_inv_1.v").read_text()
                                  .replace("slewlab_inv_1", n))
    (tmp_path / "slewlab_inv_2" / "slewlab_inv_2.v").write_text(
        (tmp_path / "slewlab_inv_2" / "slewlab_inv_2.v").read_text()
        + (tmp_path / "slewlab_inv_1" / "slewlab_inv_1.v").read_text())
    monkeypatch.setattr(paths, "CELLS", tmp_path)
    with pytest.raises(library.ViewError, match="module slewlab_inv_1 defined twice"):
        library.verilog_text(["slewlab_inv_1", "slewlab_inv_2"])
    (tmp_path / "slewlab_inv_2" / "slewlab_inv_2.v").write_text("module other (Y); output Y; endmodule\n")
    with pytest.raises(library.ViewError, match="does not define module slewlab_inv_2"):
        library.verilog_text(["slewlab_inv_1", "slewlab_inv_2"])


def test_views_command_writes_nothing_on_bad_source(tmp_path, monkeypatch, capsys):
    """A cell source that breaks the view: one-line error, exit 2, committed views untouched."""
    src = tmp_path / "cells"
    for n in paths.cell_names():
        (src / n).mkdir(parents=True)
        for ext in ("v", "spice"):
            (src / n / f"{n}.{ext}").write_text((paths.CELLS / n / f"{n}.{ext}").read_text())
    (src / "slewlab_inv_1" / "slewlab_inv_1.spice").write_text("* empty\n")
    monkeypatch.setattr(paths, "CELLS", src)
    out = tmp_path / "views"
    out.mkdir()
    (out / "slewlab.v").write_text("old\n")
    monkeypatch.setattr(library, "VIEWS", out)
    assert cli(["views", "--only", "verilog"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and "does not define subckt slewlab_inv_1" in err
    assert (out / "slewlab.v").read_text() == "old\n"
    assert cli(["views", "--only", "nosuch"]) == 2


# --------------------------------------------------------------------------- Verilog


def test_icarus_compiles_the_library(tmp_path):
    assert vc.icarus_problems(library.VERILOG, tmp_path) == []
    bad = tmp_path / "bad.v"
    bad.write_text(library.VERILOG.read_text().replace("assign Y = ~A;", "assign Y = ~Q;", 1))
    assert vc.icarus_problems(bad, tmp_path / "bad")


@pytest.mark.parametrize("name", COMB)
def test_icarus_library_model_equals_cell_model(name):
    ins, outs = ch.vcell.io(name)
    own = ch.cell_info(name).table
    assert model.truth_table(library.VERILOG, name, ins, outs) == own


def test_yosys_reads_every_model_with_its_truth_table(tmp_path):
    got = vc.yosys_tables(library.VERILOG, _cells_io(COMB), tmp_path)
    assert sorted(got) == sorted(COMB)
    for n in COMB:
        assert got[n] == ch.cell_info(n).table, n
    bad = tmp_path / "bad.v"
    bad.write_text(library.VERILOG.read_text().replace("assign Y = ~(A | B);", "assign Y = ~(A & B);", 1))
    wrong = vc.yosys_tables(bad, _cells_io(["slewlab_nor2_1"]), tmp_path / "bad")
    assert wrong["slewlab_nor2_1"] != ch.cell_info("slewlab_nor2_1").table


def test_yosys_synthesis_onto_our_cells_is_equivalent(tmp_path):
    lib = lb.lib_path(next(iter(ch.CORNERS)))
    ok, used = vc.yosys_equivalence(CASES / "rtl.v", "views_rtl", lib, library.VERILOG, tmp_path / "ok")
    assert used and ok, used
    # a wrong model of a cell the netlist uses (its first assign inverted): the proof fails
    victim = used[0]
    text = library.VERILOG.read_text()
    start = text.index(f"module {victim} ")
    end = text.index("endmodule", start)
    body = re.sub(r"assign\s+(\w+)\s*=\s*([^;]+);", r"assign \1 = ~(\2);", text[start:end], count=1)
    assert body != text[start:end]
    bad = tmp_path / "bad.v"
    bad.write_text(text[:start] + body + text[end:])
    ok, _ = vc.yosys_equivalence(CASES / "rtl.v", "views_rtl", lib, bad, tmp_path / "bad")
    assert not ok, f"{victim} inverted in the library and the proof still passes"


# --------------------------------------------------------------------------- SPICE


def test_spice_library_loads_and_cells_work(tmp_path):
    problems, volts = vc.spice_op(library.SPICE, tmp_path)
    assert problems == []
    vdd = 1.8
    for n in COMB:
        info = ch.cell_info(n)
        want = info.table[tuple(0 for _ in info.inputs)][0]
        v = volts[(n, info.outputs[0])]
        assert (v > 0.9 * vdd) if want else (v < 0.1 * vdd), (n, v)
    bad = tmp_path / "bad.spice"
    bad.write_text(library.SPICE.read_text().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_bogus ", 1))
    assert vc.spice_op(bad, tmp_path / "bad")[0]


# --------------------------------------------------------------------------- GDS


def test_library_gds_holds_every_cell(tmp_path):
    for n in paths.cell_names():
        built_gds(n)
    out = library.library_gds(out=tmp_path / "slewlab.gds")
    lib = gdstk.read_gds(str(out))
    cells = {c.name: c for c in lib.cells}
    assert set(paths.cell_names()) <= set(cells)
    for n in paths.cell_names():
        own = next(c for c in gdstk.read_gds(str(built_gds(n))).cells if c.name == n)
        assert library._shape_key(cells[n]) == library._shape_key(own), n
    assert library.gds_path().parent == paths.BUILD


def test_library_gds_refuses_a_clash(tmp_path):
    """Two built cells that bring different geometry under one cell name."""
    for n in ("slewlab_inv_1", "slewlab_inv_2"):
        d = tmp_path / "cells" / n
        d.mkdir(parents=True)
        lib = gdstk.read_gds(str(built_gds(n)))
        extra = gdstk.Cell("shared_sub")
        extra.add(gdstk.rectangle((0, 0), (1, 1 if n.endswith("1") else 2), layer=68))
        lib.add(extra)
        lib.write_gds(str(d / f"{n}.gds"))
    with pytest.raises(library.ViewError, match="shared_sub differs"):
        library.library_gds(["slewlab_inv_1", "slewlab_inv_2"], build=tmp_path)
    with pytest.raises(library.ViewError, match="missing"):
        library.library_gds(["slewlab_inv_4"], build=tmp_path)


# --------------------------------------------------------------------------- sequential cells


def _fake_cells(tmp_path) -> Path:
    models = {
        "slewlab_inv_1": "module slewlab_inv_1 (Y, A); output Y; input A; assign Y = ~A; endmodule",
        "slewlab_dlat_1": "module slewlab_dlat_1 (Q, D, GATE); output reg Q; input D, GATE;\n"
                          "  always @* if (GATE) Q = D; endmodule",
        "slewlab_alat_1": "module slewlab_alat_1 (Q, D, G); output Q; input D, G;\n"
                          "  assign Q = G ? D : Q; endmodule",
        "slewlab_tmr_1": "// voted: three latches\nmodule slewlab_tmr_1 (Q, D, G); output Q; input D, G;\n"
                         "  wire a; slewlab_dlat_1 u0 (.Q(a), .D(D), .GATE(G)); assign Q = a; endmodule",
    }
    for n, text in models.items():
        (tmp_path / n).mkdir()
        (tmp_path / n / f"{n}.v").write_text(text + "\n")
        (tmp_path / n / f"{n}.spice").write_text(f".subckt {n} VGND VNB VPB VPWR\n.ends\n")
    return tmp_path


def test_sequential_models_are_found(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "CELLS", _fake_cells(tmp_path))
    comb, seq = sequential.split(paths.source_cells())
    assert comb == ["slewlab_inv_1"]
    assert seq == ["slewlab_alat_1", "slewlab_dlat_1", "slewlab_tmr_1"]
