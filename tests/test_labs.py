"""The lab folders, their configuration, the benches and the figures they measure."""
import math
import re
import subprocess
import sys

import pytest

from slewlab import paths
from slewlab.labs import bench as B
from slewlab.labs import config, report

from conftest import built_gds

REF = "../shared/references/001_e8f7b8d19292ca1f.txt"
REF_FILE = paths.ROOT.parent / "shared" / "references" / "001_e8f7b8d19292ca1f.txt"


def test_labs_listed():
    assert config.names() == ["lab1_inverter", "lab2_nand_nor", "lab3_maj3", "lab4_voter",
                              "lab5_dice_latch", "lab6_voted_ff"]
    r = subprocess.run([sys.executable, "-m", "slewlab.cli", "labs"], capture_output=True, text=True)
    assert r.returncode == 0
    assert "lab1_inverter" in r.stdout and "lab2_nand_nor" in r.stdout
    assert "slewlab_nand2_1" in r.stdout and "slewlab_nor2_1" in r.stdout


@pytest.mark.parametrize("name", ["lab1_inverter", "lab2_nand_nor", "lab3_maj3", "lab4_voter"])
def test_lab_folder(name):
    lab = config.load(name)
    for f in ("handout.md", "lab.toml", "report.md"):
        assert (lab.folder / f).is_file(), f
    text = lab.handout.read_text()
    assert REF in text
    for t in lab.targets.values():
        assert t.reference in text
        assert (paths.CELLS / t.reference / f"{t.reference}.spice").is_file()
    # the handout states the grader's tolerances as lab.toml has them
    assert f"{lab.grade['delay_tolerance'] * 100:.0f} %" in text
    assert f"{lab.grade['input_load_tolerance'] * 100:.0f} %" in text
    if "g_tolerance" in lab.grade:
        assert f"{lab.grade['g_tolerance'] * 100:.0f} %" in text


def test_handouts_cite_sections_that_exist():
    assert REF_FILE.is_file(), f"{REF_FILE} missing: shared/ must lie beside the repository"
    ref = REF_FILE.read_text()
    for name in config.names():
        for sec in re.findall(r'section "([^"]+)"', config.load(name).handout.read_text()):
            assert sec in ref, (name, sec)


def test_bad_lab_config(tmp_path, monkeypatch):
    monkeypatch.setattr(config, "LABS", tmp_path)
    with pytest.raises(config.LabError, match="no lab"):
        config.load("nope")
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "lab.toml").write_text('title = "x"\n[bench]\n[grade]\n')
    with pytest.raises(config.LabError, match="missing target"):
        config.load("bad")
    (tmp_path / "bad" / "lab.toml").write_text('title = "x\n')
    with pytest.raises(config.LabError):
        config.load("bad")


def test_target_choice():
    lab = config.load("lab2_nand_nor")
    assert lab.target_for("my_nand2").name == "nand2"
    assert lab.target_for("NOR2_x").name == "nor2"
    assert lab.target_for("cell", "nor2").name == "nor2"
    with pytest.raises(config.LabError, match="--target"):
        lab.target_for("mygate")
    with pytest.raises(config.LabError):
        lab.target_for("my_nand2", "xor2")


def test_fit_and_residual():
    line = B.fit([1, 2, 3, 4], [3.0, 5.0, 7.0, 9.0])
    assert line.slope == pytest.approx(2) and line.intercept == pytest.approx(1)
    assert line.rms == pytest.approx(0, abs=1e-12)
    bent = B.fit([1, 2, 3, 4], [3.0, 5.0, 7.5, 9.0])
    assert bent.rms > 0.1 and bent.max_abs > 0.2
    with pytest.raises(B.SimError):
        B.fit([1, 2], [1.0, math.nan])
    with pytest.raises(B.SimError):
        B.fit([2, 2], [1.0, 2.0])


def test_netlist_rename(tmp_path):
    sp = tmp_path / "x.spice"
    sp.write_text(".subckt leaf a b\nR1 a b 1k\n.ends\n"
                  ".subckt top A Y VGND VPWR\nX1 A Y leaf\nX2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends top\n")
    text, ports, name = B.netlist_text(sp, "top", "dut_")
    assert name == "dut_top" and ports == ["A", "Y", "VGND", "VPWR"]
    assert ".subckt dut_leaf" in text and "X1 A Y dut_leaf" in text and ".ends dut_top" in text
    assert "sky130_fd_pr__nfet_01v8 w=1" in text


def test_ring_needs_odd_stages():
    d = B.Deck("tt")
    g = B.Gate("inv", ["A", "Y", "VGND", "VPWR"], ["A"], "Y")
    with pytest.raises(B.SimError):
        d.ring("r", g, "A", 4)


def _quick(name, fanouts=None, **kw):
    lab = config.load(name)
    lab.report.update(kw)
    if fanouts is not None:   # one list for grade and lab-report: [bench] fanouts
        lab.bench["fanouts"] = fanouts
    for t in lab.targets.values():
        built_gds(t.reference)
    return lab


def test_lab1_figures(tmp_path):
    """tt only, three fanouts: the fit, FO4 and the ring relation hold."""
    lab = _quick("lab1_inverter", corners=["tt"], fanouts=[1, 2, 4])
    r = report.lab1(lab, tmp_path)
    x = r["corners"]["tt"]
    assert 10e-12 < x["tau"] < 100e-12
    assert 0.3 < x["p_inv"] < 2.0
    assert x["max_rel"] < 0.03                        # a straight line
    assert x["fo4_tau"] == pytest.approx(4 + x["p_inv"], rel=0.03)
    assert x["ring_f"] == pytest.approx(x["ring_f_pred"], rel=0.03)   # f = 1 / (2 N d(1))
    md = report.lab1_md(r)
    assert "tau (ps)" in md and REF in md


def test_lab2_figures_and_plot(tmp_path):
    lab = _quick("lab2_nand_nor", corners=["tt"], fanouts=[1, 2, 4])
    r = report.lab2(lab, tmp_path)
    x = r["corners"]["tt"]
    g = x["gates"]
    assert g["inv.A"]["g"] == pytest.approx(1.0)
    for k in ("nand2.A", "nand2.B", "nor2.A", "nor2.B"):
        assert 0.6 < g[k]["g"] < 2.5 and g[k]["p"] > 0, k
    assert g["nor2.A"]["g"] > g["nand2.A"]["g"]
    assert x["mobility_on"] > 2 and x["mobility_lin"] > 2       # the hvt pMOS is weak
    assert 0.3 < x["n_stack"] < 1 and 0.3 < x["p_stack"] < 1
    md = report.lab2_md(r) + report.lab2_explain(r)
    assert "4/3" in md and "5/3" in md
    files = report.plot("lab2_nand_nor", r, tmp_path / "png")
    assert files and all(f.stat().st_size > 1000 and f.read_bytes()[:4] == b"\x89PNG" for f in files)
