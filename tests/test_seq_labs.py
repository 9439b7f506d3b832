"""Labs 5 and 6: configuration, the grader's dispatch to the sequential checks, the strikes
each grade runs, and the committed reports."""
import re

from slewlab.labs import config, grader, seq_checks
from slewlab.seq import spec as S
from slewlab.seq.strike import Strike


def test_labs_load_and_dispatch():
    for name, ref in (("lab5_dice_latch", "slewlab_dicelat_1"), ("lab6_voted_ff", "slewlab_tmrdff_1")):
        lab = config.load(name)
        assert [t.reference for t in lab.targets.values()] == [ref]
        assert grader.sim_checks(lab) is grader.seq_sim
        assert lab.handout.exists() and (lab.folder / "report.md").exists()
    assert grader.sim_checks(config.load("lab1_inverter")) is not grader.seq_sim


def test_grade_strikes_every_storage_node():
    lab5, lab6 = config.load("lab5_dice_latch"), config.load("lab6_voted_ff")
    c5 = seq_checks.upset_cases(lab5, S.load("slewlab_dicelat_1"), Strike())
    assert len(c5) == 4 * 2 * 2 and {c.hit[0] for c in c5} == {"X0", "X1", "X2", "X3"}
    assert all(c.charges_fc == [400.0] for c in c5)
    c6 = seq_checks.upset_cases(lab6, S.load("slewlab_tmrdff_1"), Strike())
    assert len(c6) == 24 * 2 * 2 and all(c.span and c.output_only for c in c6)
    # 400 fC is at least 10 x the ordinary latch's smallest critical charge in the report
    text = (lab5.folder / "report.md").read_text()
    base = [float(x) for x in re.findall(r"baseline's smallest critical charge \(([0-9.]+) fC\)", text)]
    assert base and all(float(lab5.grade["upset_fc"]) >= 10 * q for q in base)


def test_report_sweep_cases_are_distinct():
    from slewlab.seq import states
    spec = S.load("slewlab_tmrdff_1")
    cases = states.sweep_cases(spec, list(spec.storage), 300.0, Strike())
    assert len(cases) == 24 * 2 * len(states.SWEEP_PHASES) == len({c.key for c in cases})
    assert {c.info["phase"] for c in cases} == set(states.SWEEP_PHASES)
