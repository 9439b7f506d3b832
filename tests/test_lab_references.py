"""Issue 26: every lab's grade, with every one of its checks, on the lab's own reference at
least once in CI. The reference is the lab's passing answer: a bench that cannot run on the
lab's own netlist (lab 6's upset bench under KLU did not) fails here. The checks each lab
must run are written out below, not read from the grader, so a check the grader stopped
running is missed here too."""
import pytest

from slewlab.labs import config, grader, seq_checks
from slewlab.seq import spec as S

from conftest import built_gds

LOGIC = ["template", "drc", "klayout", "lvs", "delay"]
SEQ = ["template", "drc", "klayout", "lvs", "drc-array", "upset", "clk2q"]
CHECKS = {"lab1_inverter": LOGIC, "lab2_nand_nor": LOGIC, "lab3_maj3": LOGIC,
          "lab4_voter": ["template", "drc", "klayout", "lvs", "fault", "delay"], "lab5_dice_latch": SEQ, "lab6_voted_ff": SEQ}
TARGETS = [(lab, t) for lab in config.names() for t in config.load(lab).targets]


def test_every_lab_is_listed():
    assert sorted(CHECKS) == config.names()


@pytest.mark.parametrize("lab,target", TARGETS)
def test_reference_passes_every_check_of_its_grade(lab, target, tmp_path):
    lb = config.load(lab)
    ref = lb.targets[target].reference
    g = grader.grade(lab, built_gds(ref), target=target, workdir=tmp_path / "wd")
    checks = {c.name: c for c in g.checks}
    assert [c.name for c in g.checks] == CHECKS[lab], g.text()
    assert g.passed and all(c.passed for c in g.checks), g.text()
    print(f"{lab} {target}: {len(checks)} checks passed ({g.seconds:.0f} s)")
    # every deck the grade ran was given KLU on what it holds (verify/models.run): a bench
    # whose circuit KLU is not measured on (issue 26's controlled strike) fails here; a KLU
    # run that did not converge and ran again on Sparse is allowed (Magic's last digits move
    # from run to run) and printed
    solvers = [ln for d in (tmp_path / "wd").rglob("*.sp") for ln in d.read_text().splitlines()
               if ln.startswith("* solver: ")]
    assert solvers and all(ln.startswith("* solver: KLU") or "(KLU failed: " in ln for ln in solvers), \
        sorted(set(solvers))
    print(f"{lab} {target}: {len(solvers)} decks, {sum('KLU failed' in ln for ln in solvers)} ran again on Sparse")
    if "upset" in checks:     # every strike the lab's handout names was simulated
        spec = S.load(ref)
        d = checks["upset"].data
        assert d["strikes"] == len(seq_checks.upset_cases(lb, spec, seq_checks.lab_strike(lb)))
        assert d["strikes"] >= 4 * len(spec.storage) and d["upsets"] == 0
    if "clk2q" in checks:     # the reference against itself
        d = checks["clk2q"].data
        assert d["dut_ps"] == pytest.approx(d["ref_ps"], rel=1e-3) and len(d["dut_ps"]) == 2
    if lab == "lab3_maj3":
        for pin, x in checks["delay"].data["inputs"].items():
            assert x["dut"]["g"] == pytest.approx(x["ref"]["g"], rel=0.01), pin
    if lab == "lab4_voter":
        assert len(checks["fault"].data) == 2          # tt and ss
        assert all(r["passed"] for rows in checks["fault"].data.values() for r in rows)
