"""Issues 21 and 27: the grader held to its own limits. Each case (tests/cases/grader/limits.py)
is made at test time from a built cell so that one figure lies just past or just inside the
handouts' 10 % limit, graded, and asserted: every other check passes (or fails, where the
case says so), every figure the case was made for measures in its band, the grader's own
flag on each figure and its verdict are the ones the handouts' 10 % gives. A grader whose
limit is the reference x (1 + 2 x tolerance), whose comparison is turned round, that
compares another figure, judges the best item of a limit over several (an edge of Q, an
input), the first input only, one side of lab 3's g, or passes a cell that a strike upsets
fails here."""
import re
import sys
from pathlib import Path

import pytest

from slewlab.labs import config
from slewlab.verify import magic

sys.path.insert(0, str(Path(__file__).parent / "cases" / "grader"))
import limits  # noqa: E402

CASES = {c.name: c for c in limits.CASES}
NEGATIVE_FF = -0.5      # below this much negative capacitance an R+C netlist is not simulated
# a printed limit: "reference 218.2 ps, limit 240.0 ps", lab 3's "reference 3.849, limit 3.464-4.234",
# labs 1-2's "(reference g = 3.849, ...; ...); limit g <= 4.234"
PRINTED = re.compile(r"reference ([0-9.]+)(?: ps)?, limit ([0-9.]+)(?: ps)?(?:-([0-9.]+))?"
                     r"|reference g = ([0-9.]+).*limit g <= ([0-9.]+)")


def negative_ff(spice: Path) -> float:
    vals = [float(w[3][:-1]) for w in (ln.split() for ln in spice.read_text().splitlines())
            if len(w) > 3 and w[0][:1] in "Cc" and w[3].endswith("f")]
    return sum(v for v in vals if v < 0)


@pytest.mark.parametrize("name", list(CASES))
def test_limit_case(name, tmp_path):
    case = CASES[name]
    gds = case.make(tmp_path / "in")
    # Magic 8.3's extresist gives some nets negative capacitors (issue 19's double count
    # spread by tile area, areas of some tiles negative): a netlist that holds much of it is
    # not a test of the limits (ngspice may run for an hour on it)
    neg = negative_ff(magic.extract(gds, case.cell, tmp_path / "pre", "rc"))
    assert neg >= NEGATIVE_FF, f"{name}: the R+C extraction holds {neg:.3f} fF of negative capacitors"
    checks = limits.grade(case, gds, tmp_path / "wd")
    key = limits.decisive(case)
    for k, c in checks.items():
        if k != key:
            assert c.passed is (k not in case.fails), (name, k, c.summary, c.details)
    if case.upsets:
        assert_upset(case, checks[key])
        return
    got = limits.measured(case.lab, checks[key])
    report = {r.what: f"{got[r.what][0]:.4f}" for r in case.ratios}
    print(f"{name}: {report}; negative C {neg:.3f} fF; {checks[key].summary}")
    for r in case.ratios:
        v, flag = got[r.what]
        assert r.lo <= v <= r.hi, (name, r.what, v, (r.lo, r.hi), report, case.notes)
        assert flag is r.past, (name, r.what, v, flag, checks[key].details)     # the grader's own flag
    assert checks[key].passed is case.passes, (name, report, checks[key].summary, checks[key].details)
    # the limit the verdict prints is the reference's figure + 10 % (lab 3's g: -10 % .. +10 %),
    # one for each figure that has a limit (lab 1 has no g limit)
    printed = 0
    for line in checks[key].details:
        for m in PRINTED.finditer(line):
            ref, lo, hi = float(m.group(1) or m.group(4)), float(m.group(2) or m.group(5)), m.group(3)
            if hi is None:
                assert lo == pytest.approx(ref * (1 + limits.LIMIT), abs=0.11 if m.group(1) else 0.0011), line
            else:
                assert (lo, float(hi)) == (pytest.approx(ref * (1 - limits.LIMIT), abs=0.0011),
                                           pytest.approx(ref * (1 + limits.LIMIT), abs=0.0011)), line
            printed += 1
    with_limit = [k for k in got if not (case.lab == limits.LAB1 and k.endswith(".g"))]
    assert printed == len(with_limit), (name, checks[key].details)


def assert_upset(case, check):
    """The upset check fails the cell, and names a strike on the damaged node."""
    nodes = list(case.strikes) or [e.net for e in case.edits if e.kind == "cut"]
    print(f"{case.name}: {check.summary}; {check.details}")
    assert check.passed is False and check.data["upsets"] >= 1, (case.name, check.summary)
    assert check.data["strikes"] > check.data["upsets"], check.summary    # the others are shrugged off
    assert len(check.details) == check.data["upsets"], check.details
    assert any(n in line for n in nodes for line in check.details), check.details


def single_item(case, r) -> bool:
    """r is past, every other past figure of the case is on r's item, and every other item of
    r's limit is in the case, inside: a grader that judges one item of the limit only (the
    best, the first) or one side only gives the case another verdict or another flag."""
    items = limits.ITEMS[case.lab]
    others = [x for x in case.ratios if x.item != r.item]
    listed = {x.item for x in others if x.figure == r.figure}
    return r.past and not any(x.past for x in others) and listed == set(items) - {r.item}


def test_bands_clear_the_limit():
    """Each band lies on one side of the 10 % limit (lab 3's g: of both), MARGIN clear of it;
    every limit has a band inside it and one past it but short of twice the tolerance (a
    grader that doubles its tolerance lets that one pass); and every limit over several items
    has, for each item and side, a case with that item alone past it (issue 27), unless
    limits.UNREACHED says why no edit reaches it."""
    seen, single = set(), set()
    for c in limits.CASES:
        for r in c.ratios:
            assert r.lo < r.hi
            edges = [1 + limits.LIMIT] + ([1 - limits.LIMIT] if r.two_sided else [])
            for e in edges:
                assert r.hi <= e - limits.MARGIN or r.lo >= e + limits.MARGIN, (c.name, r)
            if r.side == "high":
                side = "past" if r.hi < 1 + 2 * limits.LIMIT else "far"
            elif r.side == "low":
                side = "past low" if r.lo > 1 - 2 * limits.LIMIT else "far"
            else:
                side = "inside"
            seen.add((c.lab, r.figure, side))
            if r.past and c.lab in limits.ITEMS and single_item(c, r):
                single.add((c.lab, r.figure, r.item, r.side))
    for lab, figure in [(limits.LAB1, "delay"), (limits.LAB1, "driver"), (limits.LAB2, "delay"),
                        (limits.LAB2, "driver"), (limits.LAB2, "g"), (limits.LAB3, "delay"),
                        (limits.LAB3, "driver"), (limits.LAB3, "g"), (limits.LAB4, "delay"),
                        (limits.LAB4, "driver"), (limits.LAB5, "clk2q"), (limits.LAB6, "clk2q")]:
        assert {(lab, figure, "past"), (lab, figure, "inside")} <= seen, (lab, figure)
    wanted = {(lab, f, item, side) for lab, items in limits.ITEMS.items() for f in limits.FIGURES[lab]
              for item in items for side in ("high", "low") if side == "high" or (lab, f) in limits.TWO_SIDED}
    assert wanted - single == set(limits.UNREACHED), sorted(wanted - single)
    assert not set(limits.UNREACHED) & single, "a case reaches what UNREACHED says no edit reaches"
    # what no edit reaches is said in the README
    readme = (Path(__file__).parents[1] / "README.md").read_text()
    for why in set(limits.UNREACHED.values()):
        assert why.split(":")[0] in readme


def test_every_upset_check_has_a_case():
    """A cell that a strike upsets fails the grade (issue 27): each sequential lab has one."""
    labs = {c.lab for c in limits.CASES if c.upsets}
    assert labs == {limits.LAB5, limits.LAB6}, labs


def test_labs_state_the_handouts_limit():
    """The cases hold the grader to the handouts' 10 %: lab.toml says the same."""
    keys = {limits.LAB1: ("delay_tolerance", "input_load_tolerance"),
            limits.LAB2: ("delay_tolerance", "input_load_tolerance", "g_tolerance"),
            limits.LAB3: ("delay_tolerance", "input_load_tolerance", "g_tolerance"),
            limits.LAB4: ("delay_tolerance", "input_load_tolerance"),
            limits.LAB5: ("delay_tolerance",), limits.LAB6: ("delay_tolerance",)}
    for lab, ks in keys.items():
        cfg = config.load(lab)
        assert "10 %" in cfg.handout.read_text(), lab
        for k in ks:
            assert float(cfg.grade[k]) == limits.LIMIT, (lab, k)
