"""Transistor-level benches of the sequential cells on their schematics: clock-edge
capture at tt and ss, strike injection (critical charge, DICE hardness, the voted
flip-flop's output), and the planted faults (cut storage node, swapped D and GATE)."""
import dataclasses

import pytest

from slewlab.seq import capture, faults, hardness as H, spec as S, states, upset
from slewlab.seq.strike import Strike
from slewlab.verify import lvs

STRIKE = Strike()
HARD_FC = 300.0          # >= 10 x the ordinary latch's smallest critical charge (26 fC, tt)
JOBS = 2


def dut_with(name: str, text: str | None = None) -> upset.Dut:
    d = H.schematic_dut(S.load(name))
    return dataclasses.replace(d, text=text) if text else d


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", S.seq_cells())
def test_capture(name, corner, tmp_path):
    assert capture.check(dut_with(name), S.load(name), corner, tmp_path) == []


def _cases(name, hits, charges, bisect=0, **kw):
    return states.hold_cases(S.load(name), hits, charges, bisect, STRIKE, **kw)


def test_ordinary_latch_critical_charge(tmp_path):
    cases = _cases("slewlab_dlat_1", [("M",)], H.Search().charges, 7, values=(1,), phases=(0, 1))
    res = upset.run(dut_with("slewlab_dlat_1"), "tt", cases, tmp_path, STRIKE, JOBS)
    closed, open_ = res["h_m_v_1_c_0"], res["h_m_v_1_c_1"]
    assert 30 < closed.critical_fc < 60 and closed.upset_fc - closed.survived_fc < 0.5
    assert closed.integrated_fc == pytest.approx(closed.upset_fc, rel=0.02)
    assert open_.upset_fc is None and open_.survived_fc == 1000   # driven through the open gate


def test_largest_step_holds_the_critical_charge(tmp_path, monkeypatch):
    """upset.TMAX_PS only bounds the quiet stretches: the latch's extracted critical charges
    (stored 0 and 1, gate closed) within 2 % of those at a 5x smaller largest step (measured:
    20 against 1 ps 0.36-0.74 %, 5 against 1 ps 0-0.55 %; the search's other spread, the
    solver's, is of the same size, README). At 100 ps the strike's charge is no longer
    integrated (SimError: 21.4 of 29.1 fC)."""
    from slewlab.seq import extracted
    dut = extracted.extracted_dut("slewlab_dlat_1", workdir=tmp_path / "ext")
    cases = _cases("slewlab_dlat_1", [("M",)], H.Search().charges, 7, phases=(0,))
    got = upset.run(dut, "tt", cases, tmp_path / "a", STRIKE, JOBS)
    monkeypatch.setattr(upset, "TMAX_PS", upset.TMAX_PS / 5)
    fine = upset.run(dut, "tt", cases, tmp_path / "b", STRIKE, JOBS)
    for k in got:
        assert got[k].critical_fc == pytest.approx(fine[k].critical_fc, rel=0.02), k


def test_dice_latch_survives_every_single_node_strike(tmp_path):
    cases = _cases("slewlab_dicelat_1", states.singles(S.load("slewlab_dicelat_1")), [HARD_FC])
    res = upset.run(dut_with("slewlab_dicelat_1"), "tt", cases, tmp_path, STRIKE, JOBS)
    assert len(res) == 16 and all(o.upset_fc is None for o in res.values())
    assert all(o.integrated_fc == pytest.approx(HARD_FC, rel=0.02) for o in res.values())


def test_dice_adjacent_pair_flips_it(tmp_path):
    cases = _cases("slewlab_dicelat_1", [("X0", "X1")], [10, 15, 20, 25, 30], values=(0,), phases=(0,))
    o = upset.run(dut_with("slewlab_dicelat_1"), "tt", cases, tmp_path, STRIKE, JOBS)["h_x0_x1_v_0_c_0"]
    assert o.upset_fc is not None and o.upset_fc <= 25


def test_cut_storage_node_fails_upset_and_lvs(tmp_path):
    spec = S.load("slewlab_dicelat_1")
    text, _ = S.schematic_text(spec)
    cut = faults.cut_node(text, spec.name, "X0")
    cases = _cases(spec.name, states.singles(spec), [HARD_FC])
    res = upset.run(dut_with(spec.name, cut), "tt", cases, tmp_path / "upset", STRIKE, JOBS)
    assert sum(o.upset_fc is not None for o in res.values()) >= 4
    (tmp_path / "cut.spice").write_text(cut)
    r = lvs.lvs(tmp_path / "cut.spice", spec.name, spec.schematic, spec.name, tmp_path / "lvs")
    assert not r.passed and any("net counts differ" in x for x in r.reasons)


def test_swapped_d_and_gate_fail_capture_and_lvs(tmp_path):
    spec = S.load("slewlab_dicelat_1")
    text, _ = S.schematic_text(spec)
    sw = faults.swap_pins(text, spec.name, "D", "GATE")
    assert capture.check(dut_with(spec.name, sw), spec, "tt", tmp_path / "cap")
    (tmp_path / "sw.spice").write_text(sw)
    r = lvs.lvs(tmp_path / "sw.spice", spec.name, spec.schematic, spec.name, tmp_path / "lvs")
    assert not r.passed and any("pin" in x for x in r.reasons)
    (tmp_path / "same.spice").write_text(text)
    assert lvs.lvs(tmp_path / "same.spice", spec.name, spec.schematic, spec.name, tmp_path / "ok").passed


def test_voted_flop_output_does_not_move(tmp_path):
    """Strikes on the Q-driving slave node and a master node of one copy, at the edge and
    mid-phase: the voted Q never moves; the same strike on a lone DICE flip-flop's Q-driving
    node glitches its Q (the check can fail)."""
    res = H.voted_sweep("slewlab_tmrdff_1", "tt", HARD_FC, ["XFA.SX1", "XFB.MX2"], phases=(0.0, 0.5),
                        values=(1,), workdir=tmp_path / "tmr", jobs=JOBS)
    assert len(res) == 4 and all(o.upset_fc is None for o in res.values())
    lone = H.voted_sweep("slewlab_dicedff_1", "tt", HARD_FC, ["SX1"], phases=(0.5,), values=(1,),
                         workdir=tmp_path / "lone", jobs=1)
    assert all(o.upset_fc is not None for o in lone.values())


def test_charge_check_catches_a_wrong_source(tmp_path):
    class Off(Strike):   # states 10 % less area than the source delivers
        @property
        def area_s(self):
            return 0.9 * super().area_s
    cases = _cases("slewlab_dlat_1", [("S",)], [5.0], values=(1,), phases=(0,))
    with pytest.raises(upset.SimError, match="integrated charge"):
        upset.run(dut_with("slewlab_dlat_1"), "tt", cases, tmp_path, Off(), 1)
