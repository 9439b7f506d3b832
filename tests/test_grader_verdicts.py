"""Issue 27: the grader's reductions over the items of a limit, on figures it is handed.

Each grader check below runs as in a grade, but its simulations are replaced by measured
figures written here: the reference's, and the trainee's with ONE item (an input, an edge
of Q, a side of lab 3's g, a strike) moved just past its limit, or every item just inside.
The check's verdict and its flag on every item must be the handouts' 10 %. A grader that
judges the best item, the first input only, one side of g only, doubles a tolerance or
passes whatever the strikes did fails here, in a second; tests/test_grader_limits.py holds
the same on graded layouts wherever an edit of a built cell reaches the item alone
(limits.UNREACHED: where none does)."""
import math
from types import SimpleNamespace

import pytest

from slewlab.labs import config, grade_mirror, grader, seq_checks

LIMIT = 0.10            # the handouts
PAST, INSIDE = 1 + 1.5 * LIMIT, 1 + 0.5 * LIMIT       # a trainee's figure, x the reference's
TAU_PS, P_INV = 10.0, 1.5


def chain(vals: dict, key: str, g: float, p: float, fanouts: list[int]) -> None:
    """Stage delays d = tau (g h + p) of a fanout chain, both edges alike."""
    for h in fanouts:
        vals[f"{key}_h{h}_r"] = vals[f"{key}_h{h}_f"] = TAU_PS * (g * h + p) * 1e-12


def fixed(vals: dict, key: str, delay_ps: float, driver_ps: float) -> None:
    for e in "rf":
        vals[f"{key}_dut_{e}"], vals[f"{key}_drv_{e}"] = delay_ps * 1e-12, driver_ps * 1e-12


REF = {"delay": 100.0, "driver": 40.0, "g": 2.0}


def bench(lab: config.Lab, inputs: list[str], dut: dict, ref_is_inv: bool) -> dict:
    """Every value the lab's benches measure: the reference's figures per input, the
    trainee's scaled per (input, figure) by `dut` (the reference an inverter: its g is 1)."""
    fan = config.fanouts(lab)
    vals = {}
    chain(vals, "inv", 1.0, P_INV, fan)
    for pin in inputs:
        for key in ("ref", "dut"):
            k = {f: (dut.get((pin, f), 1.0) if key == "dut" else 1.0) for f in REF}
            fx = f"fx_{key}_{pin}".lower()
            fixed(vals, fx, REF["delay"] * k["delay"], REF["driver"] * k["driver"])
            if not (key == "ref" and ref_is_inv):
                chain(vals, f"{key}_{pin}".lower(), (1.0 if ref_is_inv else REF["g"]) * k["g"], 2.0, fan)
    return vals


class FakeDeck:
    def __init__(self, vals):
        self.vals = vals

    def run(self, wd):
        return dict(self.vals)


def run_check_delay(monkeypatch, lab_name: str, dut: dict):
    lab = config.load(lab_name)
    tgt = next(iter(lab.targets.values()))
    ref_is_inv = tgt.reference == lab.bench["inverter"]
    vals = bench(lab, tgt.inputs, dut, ref_is_inv)
    monkeypatch.setattr(grader, "extract", lambda *a, **k: "dut.spice")
    monkeypatch.setattr(grader, "reference_netlists", lambda *a, **k: {})
    monkeypatch.setattr(grader, "bench_decks", lambda *a, **k: [FakeDeck(vals)])
    lay = SimpleNamespace(top="trainee", pins=[])
    return tgt, grader.check_delay(lab, tgt, lay, _Wd())


def run_mirror(monkeypatch, dut: dict):
    lab = config.load("lab3_maj3")
    tgt = next(iter(lab.targets.values()))
    vals = bench(lab, tgt.inputs, dut, False)
    monkeypatch.setattr(grade_mirror, "_parts", lambda *a, **k: {})
    monkeypatch.setattr(grade_mirror, "inv_decks", lambda *a, **k: [FakeDeck(vals)])
    monkeypatch.setattr(grade_mirror, "pin_decks", lambda *a, **k: [])
    lay = SimpleNamespace(top="trainee")
    return tgt, grade_mirror.check(lab, tgt, lay, None, _Wd())[0]


class _Wd:
    def __truediv__(self, other):
        return self


FLAG = {"delay": "too_slow", "driver": "input_too_heavy", "g": "g_off"}


def cases(inputs: list[str], figures: list[str], low: set[str] = frozenset()):
    """(id, the trainee's scale per (input, figure), the past (input, figure)s): every
    item just inside; each item alone just past (above, and below where `low`); a figure
    below the reference on a one-sided limit (inside)."""
    out = [("inside", {(p, f): INSIDE for p in inputs for f in figures}, set())]
    for p in inputs:
        for f in figures:
            rest = {(q, f2): INSIDE for q in inputs for f2 in figures if (q, f2) != (p, f)}
            out.append((f"{p}.{f}.high", {**rest, (p, f): PAST}, {(p, f)}))
            below = 1 - 1.5 * LIMIT
            out.append((f"{p}.{f}.low", {**rest, (p, f): below}, {(p, f)} if f in low else set()))
    return out


@pytest.mark.parametrize("lab_name", ["lab1_inverter", "lab2_nand_nor", "lab3_maj3"])
def test_delay_check_judges_every_input_and_figure(monkeypatch, lab_name):
    """Labs 1-2 (grader.check_delay: g one-sided) and lab 3 (grade_mirror: g both sides)."""
    lab = config.load(lab_name)
    tgt = next(iter(lab.targets.values()))
    figures = ["delay", "driver"] + (["g"] if "g_tolerance" in lab.grade else [])
    mirror = lab.grade.get("checks") == "mirror"
    for cid, dut, past in cases(tgt.inputs, figures, low={"g"} if mirror else set()):
        _, ch = run_mirror(monkeypatch, dut) if mirror else run_check_delay(monkeypatch, lab_name, dut)
        for pin in tgt.inputs:
            for f in figures:
                assert ch.data["inputs"][pin][FLAG[f]] is ((pin, f) in past), (lab_name, cid, pin, f, ch.details)
        assert ch.passed is (not past), (lab_name, cid, ch.summary, ch.details)


def test_mirror_check_fails_a_figure_that_did_not_measure(monkeypatch):
    _, ch = run_mirror(monkeypatch, {("B", "delay"): math.nan})
    assert not ch.passed and ch.data["inputs"]["B"]["too_slow"], ch.details


# ---------------------------------------------------------------------- labs 5 and 6


@pytest.mark.parametrize("lab_name", ["lab5_dice_latch", "lab6_voted_ff"])
@pytest.mark.parametrize("rise,fall", [(PAST, INSIDE), (INSIDE, PAST), (0.9, PAST), (PAST, 0.9),
                                       (INSIDE, INSIDE), (PAST, PAST)])
def test_clk2q_judges_each_edge(monkeypatch, lab_name, rise, fall):
    lab = config.load(lab_name)
    tgt = next(iter(lab.targets.values()))
    ref = {"rise": 200.0, "fall": 150.0}
    dut = {"rise": ref["rise"] * rise, "fall": ref["fall"] * fall}
    monkeypatch.setattr(seq_checks, "_dut", lambda *a, **k: "dut")
    monkeypatch.setattr(seq_checks.capture, "check", lambda *a, **k: [])
    monkeypatch.setattr(seq_checks.extracted, "extracted_dut", lambda *a, **k: "ref")
    monkeypatch.setattr(seq_checks, "_clk2q", lambda d, *a, **k: dict(dut if d == "dut" else ref))
    ch = seq_checks.check_clk2q(lab, tgt, SimpleNamespace(top="trainee"), None, _Wd())
    slow = {"rise": rise > 1 + LIMIT, "fall": fall > 1 + LIMIT}
    assert ch.data["too_slow"] == slow, ch.details
    assert ch.passed is not any(slow.values()), (rise, fall, ch.summary)
    for e in ("rise", "fall"):
        line = next(ln for ln in ch.details if ln.startswith(f"Q {e}:"))
        assert ("TOO SLOW" in line) is slow[e], line


@pytest.mark.parametrize("lab_name", ["lab5_dice_latch", "lab6_voted_ff"])
@pytest.mark.parametrize("upset_at", [None, 0, 5])
def test_upset_fails_a_cell_that_one_strike_changes(monkeypatch, lab_name, upset_at):
    lab = config.load(lab_name)
    tgt = next(iter(lab.targets.values()))
    strikes = [SimpleNamespace(i=i) for i in range(8)]
    monkeypatch.setattr(seq_checks, "_dut", lambda *a, **k: "dut")
    monkeypatch.setattr(seq_checks, "upset_cases", lambda *a, **k: strikes)

    def run(dut, corner, cs, wd, strike, jobs):
        return {c.i: SimpleNamespace(upset_fc=float(lab.grade["upset_fc"]) if c.i == upset_at else None,
                                     info={"nodes": [f"X{c.i % 4}"], "value": c.i % 2, "clock": 0, "phase": 0.25})
                for c in cs}
    monkeypatch.setattr(seq_checks.upset, "run", run)
    ch = seq_checks.check_upset(lab, tgt, SimpleNamespace(top="trainee"), None, _Wd())
    assert ch.passed is (upset_at is None), ch.summary
    assert ch.data["upsets"] == (upset_at is not None) and ch.data["strikes"] == len(strikes)
    assert len(ch.details) == ch.data["upsets"]
