"""Fast checks of slewlab.verify.sim / model on hand-written SPICE subckts.

All ngspice runs (each ~4-5 s, dominated by loading the model library) are started at
once from one module fixture and run in parallel; the tests then only look at results.
"""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from slewlab.verify.model import SimError, truth_table
from slewlab.verify.sim import (CORNERS, arc_sequence, check_logic, gray_sequence, subckt_ports,
                                tie_level)


N = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
P = "sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15"

INV = f"""* hand inverter
.subckt inv A Y VPWR VGND VPB VNB
X0 Y A VGND VNB {N}
X1 Y A VPWR VPB {P}
.ends
"""

NAND2 = f"""* hand nand2, Magic-style port order
.subckt nand2 Y A B VPWR VGND VPB VNB
X0 Y A n1 VNB {N}
X1 n1 B VGND VNB {N}
X2 Y A VPWR VPB {P}
X3 Y B VPWR VPB {P}
.ends
"""

# Series stack with its internal node cut in two (open between the nfets).
NAND2_CUT = NAND2.replace("X1 n1 B VGND", "X1 n1_cut B VGND")

# Shaped like a Magic R+C extraction: terminal sub-nodes, parasitic R and C, odd node
# names, continuation lines, a trailing .end.
INV_RC = f"""* NGSPICE file created from inv.ext - technology: sky130A

.subckt inv_rc VPWR VGND VPB VNB A Y
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82
+ w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.n0 35.2
R1 A.n0 A.t0 120.5
R2 A.n0 A.t1 98.1
R3 Y Y.t0 20.1
R4 Y Y.t1 22.2
R5 VGND VGND.t0 5.1
R6 VPWR VPWR.t0 5.3
R7 VNB VNB.t0 80
R8 VPB VPB.t0 80
C0 A VGND 0.52f
C1 Y VGND 0.61f
C2 A Y 0.18f
C3 a_27_47# VGND 0.05f
C4 VPWR a_27_47# 0.05f
C5 Y VPWR 0.4f
.ends
.end
"""

TIEHI = f"""* tie-high: pfet gate at ground
.subckt tiehi HI VPWR VGND VPB VNB
X0 HI VGND VPWR VPB {P}
.ends
"""

BAD_MODEL = INV.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_bogus")

INV_PORTS = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
NAND_PORTS = ["A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"]
INV_T = {(0,): (1,), (1,): (0,)}
BUF_T = {(0,): (0,), (1,): (1,)}
NAND_T = {(0, 0): (1,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    d = tmp_path_factory.mktemp("sim")
    files = {}
    for name, text in [("inv", INV), ("nand2", NAND2), ("nand2_cut", NAND2_CUT),
                       ("inv_rc", INV_RC), ("tiehi", TIEHI), ("bad", BAD_MODEL)]:
        files[name] = d / f"{name}.spice"
        files[name].write_text(text)
    wd = d / "work"
    jobs = {
        "inv_tt": (check_logic, files["inv"], "inv", INV_PORTS, INV_T, "tt", 10, 50, wd),
        "inv_ss": (check_logic, files["inv"], "inv", INV_PORTS, INV_T, "ss", 10, 50, wd),
        "nand_tt": (check_logic, files["nand2"], "nand2", NAND_PORTS, NAND_T, "tt", 10, 50, wd),
        "nand_ss": (check_logic, files["nand2"], "nand2", NAND_PORTS, NAND_T, "ss", 10, 50, wd),
        "inv_ff": (check_logic, files["inv"], "inv", INV_PORTS, INV_T, "ff", 10, 50, wd),
        "nand_ff": (check_logic, files["nand2"], "nand2", NAND_PORTS, NAND_T, "ff", 10, 50, wd),
        "inv_as_buf": (check_logic, files["inv"], "inv", INV_PORTS, BUF_T, "tt", 10, 50, wd),
        "nand_cut": (check_logic, files["nand2_cut"], "nand2", NAND_PORTS, NAND_T, "tt", 10, 50, wd),
        "inv_rc": (check_logic, files["inv_rc"], "inv_rc", INV_PORTS, INV_T, "tt", 10, 50, wd),
        "tiehi": (tie_level, files["tiehi"], "tiehi", ["HI", "VPWR", "VGND", "VPB", "VNB"],
                  "HI", "tt", 10, wd),
        "bad": (check_logic, files["bad"], "inv", INV_PORTS, INV_T, "tt", 10, 50, wd),
    }

    def call(job):
        fn, *args = job
        kw = {"high": True} if fn is tie_level else {}
        try:
            return fn(*args, **kw)
        except SimError as exc:
            return exc

    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futs = {k: ex.submit(call, v) for k, v in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    res["_files"] = files
    return res


def _ok(r):
    assert not isinstance(r, Exception), r
    return r


def test_gray_sequence_visits_all_and_toggles_each_bit():
    for n in range(1, 5):
        s = gray_sequence(n)
        assert set(s) == set(range(2 ** n)) and s[0] == s[-1] == 0
        for a, b in zip(s, s[1:]):
            assert bin(a ^ b).count("1") == 1


def test_arc_sequence_takes_every_toggle_once():
    for n in range(0, 5):
        s = arc_sequence(n)
        assert s[0] == s[-1] == 0 and set(s) == set(range(2 ** n))
        steps = list(zip(s, s[1:]))
        assert len(steps) == len(set(steps)) == n * 2 ** n
        assert all(bin(a ^ b).count("1") == 1 for a, b in steps)


@pytest.mark.parametrize("key", ["inv_tt", "inv_ss", "inv_ff", "nand_tt", "nand_ss", "nand_ff", "inv_rc"])
def test_correct_cells_pass(runs, key):
    r = _ok(runs[key])
    assert r.passed, r.failures
    assert r.failures == []
    # every vector of the Gray cycle measured, all levels on the right side of 10%/90%
    vdd = CORNERS[r.corner][2]
    for v in r.vectors:
        for e, m in zip(v.expected, v.measured):
            assert (m > 0.9 * vdd) if e else (m < 0.1 * vdd)
    # every timing arc: A rise/fall for an inverter; A, B rise/fall (other input 1) for nand2
    assert len(r.delays_ps) == (2 if key.startswith("inv") else 4)
    assert 10 < r.max_delay_ps < 500


def test_inverter_delays_plausible(runs):
    tt, ss = _ok(runs["inv_tt"]), _ok(runs["inv_ss"])
    # TOOLCHAIN: ~85 ps (tt) / ~100 ps (ss) average tpd for this inverter, 10 fF, 50 ps slew
    avg_tt = sum(tt.delays_ps.values()) / len(tt.delays_ps)
    assert 40 < avg_tt < 150
    assert ss.max_delay_ps > tt.max_delay_ps


def test_corners_order_and_supply(runs):
    """ff (-40 C, 1.95 V) is faster than tt, tt faster than ss; each bench runs at the
    supply of its corner (the output high level is that VDD)."""
    for cell in ("inv", "nand"):
        d = {c: _ok(runs[f"{cell}_{c}"]).max_delay_ps for c in ("ff", "tt", "ss")}
        assert d["ff"] < d["tt"] < d["ss"], (cell, d)
        for c in ("ff", "tt", "ss"):
            highs = [m for v in runs[f"{cell}_{c}"].vectors for e, m in zip(v.expected, v.measured) if e]
            assert max(highs) == pytest.approx(CORNERS[c][2], abs=0.01), (cell, c)


def test_corners_come_from_the_one_table():
    from slewlab import corners
    from slewlab.verify import cell
    from slewlab.views import characterize as ch
    assert CORNERS == {c.key: (c.section, c.temp, c.vdd) for c in corners.CORNERS}
    assert list(cell.CORNERS) == corners.keys()
    assert ch.CORNERS == {c.name: c.key for c in corners.CORNERS}
    assert corners.names()[:3] == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    assert corners.Corner("x", "ss", -40, 1.28).name == "ss_n40C_1v28"
    assert corners.Corner("x", "ff", 100, 1.65).name == "ff_100C_1v65"
    with pytest.raises(SimError, match="unknown corner 'zz'"):
        check_logic(Path("x.spice"), "inv", INV_PORTS, INV_T, "zz", 10, 50, Path("."))
    with pytest.raises(ValueError, match="duplicate name"):
        corners._check((corners.Corner("a", "tt", 25, 1.8), corners.Corner("b", "tt", 25, 1.8)))


def test_no_corner_is_written_outside_the_table():
    """A corner is one line of slewlab/corners.py: no module names one itself."""
    from slewlab import corners, paths
    src = paths.ROOT / "src" / "slewlab"
    hits = [f"{p.relative_to(src)}: {n}" for p in src.rglob("*.py") if p.name != "corners.py"
            for n in corners.names() if n in p.read_text()]
    assert hits == []


def test_inverter_against_buffer_fails(runs):
    r = _ok(runs["inv_as_buf"])
    assert not r.passed
    assert all(not v.passed for v in r.vectors)
    assert r.max_delay_ps is None  # no transition in the expected direction


def test_nand2_cut_internal_node_fails(runs):
    r = _ok(runs["nand_cut"])
    assert not r.passed
    bad = [v for v in r.vectors if not v.passed]
    assert bad and all(v.inputs == (1, 1) for v in bad)
    assert any("AB=11" in f and "expected 0" in f for f in r.failures)


def test_tie_high_level(runs):
    v = _ok(runs["tiehi"])
    assert 0.9 * 1.8 < v <= 1.8 + 1e-6


def test_unknown_model_raises_one_line(runs):
    e = runs["bad"]
    assert isinstance(e, SimError)
    assert "\n" not in str(e) and "error" in str(e).lower()


def test_netlist_errors_without_ngspice(runs, tmp_path):
    files = runs["_files"]
    assert subckt_ports(files["inv_rc"], "inv_rc") == ["VPWR", "VGND", "VPB", "VNB", "A", "Y"]
    with pytest.raises(SimError, match="not found"):
        check_logic(files["inv"], "nosuch", INV_PORTS, INV_T, "tt", 10, 50, tmp_path)
    with pytest.raises(SimError, match="ports"):
        check_logic(files["inv"], "inv", ["A", "Z", "VPWR", "VGND", "VPB", "VNB"], INV_T,
                    "tt", 10, 50, tmp_path)
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt inv A Y VPWR VGND VPB VNB\nX0 Y A VGND VNB " + N + "\n")
    with pytest.raises(SimError, match="without .ends"):
        check_logic(broken, "inv", INV_PORTS, INV_T, "tt", 10, 50, tmp_path)


def test_truth_table_nand2(tmp_path):
    v = tmp_path / "nand2.v"
    v.write_text("module slewlab_nand2_1 (Y, A, B); output Y; input A, B;\n"
                 "assign Y = ~(A & B); endmodule\n"
                 "module slewlab_andn (input VPWR, input VGND, input A, input B, output X);\n"
                 "assign X = A & ~B; endmodule\n"
                 "module slewlab_zed (Y, A); output Y; input A; assign Y = A ? 1'b1 : 1'bz;"
                 " endmodule\n")
    assert truth_table(v, "slewlab_nand2_1", ["A", "B"], ["Y"]) == NAND_T
    assert truth_table(v, "slewlab_andn", ["A", "B"], ["X"]) == {
        (0, 0): (0,), (0, 1): (0,), (1, 0): (1,), (1, 1): (0,)}
    with pytest.raises(SimError, match="Y=z"):
        truth_table(v, "slewlab_zed", ["A"], ["Y"])
    bad = tmp_path / "bad.v"
    bad.write_text("module slewlab_nand2_1 (Y, A, B) output Y; endmodule\n")
    with pytest.raises(SimError) as ei:
        truth_table(bad, "slewlab_nand2_1", ["A", "B"], ["Y"])
    assert "\n" not in str(ei.value)
