"""Labs 3 and 4 without layouts: the sizing arithmetic, the MAJ3 prediction, the inner-stage
finder, the reference voter's sources, and the benches on the hand schematics (each with a
damaged input that must fail)."""
import math
import re
from pathlib import Path

import pytest

from slewlab import paths
from slewlab.labs import config, inner, mirror, report34, sizing, voter
from slewlab.verify import cell as libcell
from slewlab.verify import lvs as lvs_mod
from slewlab.verify import sim
from slewlab.verify.model import SimError

MAJ3 = "slewlab_maj3_1"


# ---------------------------------------------------------------------- sizing


def test_sizing_steps():
    first = sizing.Stage(4.0, 4.0)
    F = sizing.path_effort([first], 6.0, 600.0)
    assert F == pytest.approx(400.0)
    assert sizing.best_stages(F) == pytest.approx(math.log(400, 4))
    f = sizing.stage_effort(F, 4)
    assert f ** 4 == pytest.approx(F)
    caps = sizing.input_caps(sizing.chain(first, 4, 1.0), 600.0, f)
    assert caps[0] == pytest.approx(6.0)                    # back to the path's input
    assert caps[-1] == pytest.approx(600.0 / f)
    assert all(b / a == pytest.approx(f) for a, b in zip(caps[1:], caps[2:]))
    assert sizing.estimate(F, 4, 7.0) == pytest.approx(4 * f + 7)


def test_rounding_rule():
    first = sizing.Stage(4.0, 4.0)
    assert sizing.choose_stages(4 ** 4.4, first, 1.0) == 4
    assert sizing.choose_stages(4 ** 4.6, first, 1.0) == 5
    even = sizing.choose_stages(4 ** 4.9, first, 1.0, parity=0)
    assert even % 2 == 0 and even in (4, 6)
    assert sizing.choose_stages(4 ** 0.2, first, 1.0, parity=1) == 1
    assert sizing.choose_stages(2.0, first, 1.0) == 1


def test_realise_and_bad_inputs():
    assert sizing.realise(38.43, [1, 2, 4, 8, 16, 32]) == [32, 4, 2]
    assert sizing.realise(0.3, [1, 2]) == [1]
    assert sum(sizing.realise(23.7, [1, 2, 4, 8, 16, 32])) == 24
    for bad in (lambda: sizing.path_effort([sizing.Stage(1, 1)], 0, 10),
                lambda: sizing.stage_effort(10, 0), lambda: sizing.realise(-1, [1]),
                lambda: sizing.realise(3, [2, 4]), lambda: sizing.best_stages(-1)):
        with pytest.raises(sizing.SizingError):
            bad()


# ---------------------------------------------------------------------- lab 3 prediction


def test_mirror_prediction_from_schematic():
    pr = mirror.predict(MAJ3)
    assert pr["stage_output"] == "xb"
    assert pr["drive"] == pytest.approx(0.5)
    assert pr["g"] == pytest.approx({"A": 4.0, "B": 4.0, "C": 2.0})
    assert pr["p"] == pytest.approx(4.0)
    assert mirror.predict("slewlab_maj3_2")["g"] == pr["g"]   # same mirror stage


def test_inner_net_by_structure():
    text = libcell.schematic(MAJ3).read_text()
    assert inner.driver_net(text, MAJ3, "X") == "xb"
    # an R+C-like netlist: sub-nodes joined by resistors
    rc = (".subckt c A Y VGND VPWR VNB VPB\n"
          "X0 m.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
          "X1 m.t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
          "X2 Y.t0 m.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
          "X3 Y.t1 m.t3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
          "R0 m.t0 m.n0 10\nR1 m.n0 m.t1 10\nR2 m.n0 m.t2 10\nR3 m.t2 m.t3 10\n"
          "R4 Y Y.t0 5\nR5 Y Y.t1 5\n.ends\n")
    assert inner.driver_net(rc, "c", "Y") == "m.t0"
    # damaged: one resistor missing splits the inner net in two -> no single inner stage
    with pytest.raises(SimError, match="2 nets"):
        inner.driver_net(rc.replace("R3 m.t2 m.t3 10\n", ""), "c", "Y")
    # a NAND2's output is driven by two gate nets: not a buffered cell
    with pytest.raises(SimError):
        inner.driver_net(libcell.schematic("slewlab_nand2_1").read_text(), "slewlab_nand2_1", "Y")


def _swap(text: str, a: str, b: str) -> str:
    return re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, text)


@pytest.mark.parametrize("a,b", [("A", "B"), ("A", "C"), ("B", "C")])
def test_lvs_sees_stack_positions(tmp_path, a, b):
    """Two inputs of different stack positions swapped: the schematics no longer match."""
    src = libcell.schematic(MAJ3)
    same = tmp_path / "same.spice"
    same.write_text(src.read_text())
    assert lvs_mod.lvs(same, MAJ3, src, MAJ3, tmp_path / "ok").passed
    bad = tmp_path / "swapped.spice"
    lines = src.read_text().splitlines()
    bad.write_text("\n".join(_swap(ln, a, b) if ln.startswith("XM") else ln for ln in lines) + "\n")
    r = lvs_mod.lvs(bad, MAJ3, src, MAJ3, tmp_path / "bad")
    assert not r.passed and r.reasons


# ---------------------------------------------------------------------- lab 4 sources


def test_reference_voter_sources_are_the_sizing():
    lab = config.load("lab4_voter")
    for f, text in voter.cell_sources(lab).items():
        assert f.read_text() == text, f"{f} differs from the sizing: python -m slewlab.labs.voter"


def test_voter_plan_as_the_handout_says():
    lab = config.load("lab4_voter")
    p = voter.textbook_plan(voter.setup(lab))
    hand = " ".join(lab.handout.read_text().split())
    assert f"F = {p.F:.0f}, N* = {p.n_star:.2f}, N = {p.n}, f = {p.f:.2f}" in hand
    assert "stages of 2x (the mirror), " + ", ".join(f"{u}x" for u in voter.stage_units(p)[:-1]) in hand
    assert f"and {voter.stage_units(p)[-1]}x" in hand
    assert p.n % 2 == 0 and voter.cell_name(p) == voter.setup(lab).reference
    assert [sum(c) for c in p.cells[1:]] == voter.stage_units(p)
    # the chain needs the high drives: every inverter it uses is a library cell
    for d in {d for c in p.cells for d in c}:
        assert libcell.schematic(voter.setup(lab).inverters[d]).is_file()


def test_high_drive_inverters_fit_the_row():
    from slewlab import template as T
    from slewlab.generator import fingers, netlist
    for k in (16, 32):
        sub = netlist.parse(libcell.schematic(f"slewlab_inv_{k}"), f"slewlab_inv_{k}")
        n = [d.w for d in sub.devices if d.kind == "n"]
        p = [d.w for d in sub.devices if d.kind == "p"]
        assert sum(n) == k * T.WN_UNIT and sum(p) == k * T.WP_UNIT
        # the generator folds each device into fingers the row holds
        cols = fingers.columns(sub)
        fn = [c.n.w for c in cols if c.n]
        fp = [c.p.w for c in cols if c.p]
        assert sum(fn) == sum(n) and sum(fp) == sum(p)
        assert max(fn) <= T.WN_MAX and max(fp) <= T.WP_MAX


# ---------------------------------------------------------------------- benches on schematics


def _lab(name, fanouts=None, **report):
    """The lab with a lighter report (fewer corners or fanouts: the one list is [bench])."""
    lab = config.load(name)
    lab.report.update(report)
    if fanouts:
        lab.bench["fanouts"] = fanouts
    return lab


def test_lab3_schematic_figures(tmp_path):
    lab = _lab("lab3_maj3", corners=["tt"], fanouts=[1, 3], level="schematic", width_ns=2.0)
    r = mirror.measure(lab, tmp_path, "schematic")
    v = r["corners"]["tt"]["inputs"]
    for pin, g0 in r["predict"]["g"].items():
        assert 0.6 * g0 < v[pin]["g"] < g0, pin          # below the notation, as in lab 2
    assert v["C"]["g"] < v["B"]["g"] < v["A"]["g"]
    assert v["B"]["p"] > v["A"]["p"]                    # B at the rail: inner nodes too
    assert v["C"]["cin_ratio"] == pytest.approx(1.0, rel=0.1)
    assert v["A"]["cin_ratio"] == pytest.approx(2.0, rel=0.1)
    md = report34.lab3_md(r)
    assert "| C |" in md and "stack position" in md and report34.REF in md


def _voter_text(tmp_path: Path, edit) -> Path:
    lab = config.load("lab4_voter")
    s = voter.setup(lab)
    src = libcell.schematic(s.reference).read_text()
    f = tmp_path / f"{s.reference}.spice"
    f.write_text(edit(src))
    return f


def _faults(spice: Path, corner: str) -> list[dict]:
    lab = config.load("lab4_voter")
    s = voter.setup(lab)
    text, gate = voter.voter_gate(s, spice, s.reference, "dut_")
    d, cases = voter.fault_deck(corner, text, gate, s.load_ff, float(lab.report["settle_ns"]))
    return voter.fault_verdicts(d.run(spice.parent / "sim"), cases, sim.CORNERS[corner][2])


def tie_b_to_a(text: str) -> str:
    return "\n".join(re.sub(r"^(XM\S+ \S+) B ", r"\1 A ", ln) for ln in text.splitlines()) + "\n"


def drop_stage(text: str, k: int = 3) -> str:
    """The chain with inverter stage k removed: its input net feeds its output net."""
    out = []
    for ln in text.splitlines():
        if re.match(rf"XM[NP]{k}_", ln):
            continue
        out.append(re.sub(rf"\bv{k}\b", f"v{k - 1}", ln) if ln.startswith("XM") else ln)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_voter_single_faults(tmp_path, corner):
    rows = _faults(_voter_text(tmp_path, lambda t: t), corner)
    assert len(rows) == 18 and all(x["passed"] for x in rows)
    assert sum(x["wrong"] for x in rows) == 9


@pytest.mark.parametrize("damage", [tie_b_to_a, drop_stage])
def test_voter_damage_fails_lvs_and_faults(tmp_path, damage):
    s = voter.setup(config.load("lab4_voter"))
    bad = _voter_text(tmp_path, damage)
    assert bad.read_text() != libcell.schematic(s.reference).read_text()
    assert not lvs_mod.lvs(bad, s.reference, libcell.schematic(s.reference), s.reference, tmp_path / "lvs").passed
    rows = _faults(bad, "tt")
    assert not all(x["passed"] for x in rows)


def test_lab4_schematic_chains(tmp_path):
    lab = _lab("lab4_voter", corners=["tt"], fanouts=[1, 2, 4], level="schematic", width_ns=3.0)
    r = voter.measure(lab, tmp_path, "schematic")
    x = r["corners"]["tt"]
    assert r["plan"]["n"] == 4 and set(x["chains"]) == {3, 4, 5}
    assert x["chosen_over_best"] <= 1.05
    assert x["cell"]["delay"] == pytest.approx(x["chains"][4]["delay"], rel=0.05)
    assert all(f["passed"] for f in x["faults"])
    for m, c in x["chains"].items():   # the estimate with measured parameters is close
        assert c["d_tau"] == pytest.approx(c["estimate_measured"], rel=0.25), m
    md = report34.lab4_md(r)
    assert "N* = log4 F = 4.18" in md and "within 5 %" in md and "slewlab_inv_32" in md
    assert "18 of 18 samples correct" in md
