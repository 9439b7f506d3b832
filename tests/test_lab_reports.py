"""The committed lab reports (labs/<lab>/report.md) against what the layouts give today (issue 28).

Labs 1-4: `slewlab lab-report` made again in full (report.measure, the command's own code; about
210 CPU s for the four) and compared line by line: the same words, and every figure the same
string, or one unit off in its last printed digit where that is within 1 % of it (a rounding
flipped by Magic's run-to-run jitter in the sixth digit of some capacitances; report_check.py).
Labs 5 and 6 (a full report takes 2000+ CPU s each): every critical charge measured again by a
bracket 2 % either side, the voted flip-flop's named sweep strikes and one strike per storage
node, the captures, and the rest written again from the figures read back (seq_recheck.py).
Each check is shown failing on a copy of the report with one figure of each kind changed.
"""
import re

import pytest

from slewlab.labs import config, report, report_check as RC, seq_recheck as Q, seq_report as R

from conftest import built_gds, once_per_session

FULL = ["lab1_inverter", "lab2_nand_nor", "lab3_maj3", "lab4_voter"]


def committed(name: str) -> str:
    return (config.load(name).folder / "report.md").read_text()


@pytest.fixture(scope="session")
def made_again(tmp_path_factory):
    """lab -> its report text made again from the layouts, once per session (xdist workers share it)."""
    def get(name: str) -> str:
        for t in config.load(name).targets.values():
            built_gds(t.reference)
        return once_per_session(tmp_path_factory, f"lab_report_{name}",
                                lambda folder: report.measure(name, folder)[1])
    return get


def edit(text: str, heading: str, row: str, col: int, fn) -> str:
    """The text with cell `col` of the first table row starting with `row` (or matching the
    compiled pattern `row`) under the line `heading` replaced by fn(cell)."""
    lines = text.splitlines(keepends=True)
    k = lines.index(heading + "\n")
    while not (row.match(lines[k]) if isinstance(row, re.Pattern) else lines[k].startswith(row)):
        k += 1
    cells = lines[k].rstrip("\n").split("|")
    cells[col + 1] = f" {fn(cells[col + 1].strip())} "
    lines[k] = "|".join(cells) + "\n"
    return "".join(lines)


def times(f: float):
    """A figure times f, printed with its own number of decimals."""
    def fn(s: str) -> str:
        d = len(s.split(".")[1]) if "." in s else 0
        out = f"{float(s) * f:.{d}f}"
        assert out != s, s
        return out
    return fn


# ---------------------------------------------------------------------- comparison


def test_figures_and_skeleton():
    assert RC.split("| tt (25 C, 1.80 V) | 23.3 | -0.97 .. 2.85 | slewlab_inv_1 | h = 1..4 |") == (
        "| tt (# C, # V) | # | # .. # | slewlab_inv_1 | h = 1..4 |", ["25", "1.80", "23.3", "-0.97", "2.85"])
    assert RC.same_figure("23.3", "23.4", RC.FLIP)                # one digit, 0.4 %: a rounding flip
    assert not RC.same_figure("0.72", "0.73", RC.FLIP)            # one digit but 1.4 %
    assert not RC.same_figure("23.3", "23.5", RC.FLIP)            # two digits
    assert not RC.same_figure("23.3", "23.4")                     # exact where no flip is allowed
    assert RC.differences("a 1.0\nb 2\n", "a 1.0\nb 2\n") == []
    assert RC.differences("a 1.0\n", "a 1.0\nmore\n") == ["1 lines, made again 2"]
    assert RC.differences("x slewlab_inv_1\n", "x slewlab_inv_2\n")[0].startswith("line 1: text")


# ---------------------------------------------------------------------- labs 1-4: made again


@pytest.mark.parametrize("name", FULL)
def test_committed_report_is_made_again(made_again, name):
    diff = RC.differences(committed(name), made_again(name), RC.FLIP)
    assert diff == [], f"labs/{name}/report.md differs from `slewlab lab-report {name}`:\n" + "\n".join(diff)


# one figure of each kind the reports hold, changed in a copy: (lab, heading, row, column, change)
DAMAGE_1_4 = {
    "lab1 tau x2": ("lab1_inverter", "## Figures", "| tt (", 1, times(2)),
    "lab1 tau +2 %": ("lab1_inverter", "## Figures", "| ss (", 1, times(1.02)),
    "lab1 p_inv x2": ("lab1_inverter", "## Figures", "| tt (", 2, times(2)),
    "lab1 FO4 x2": ("lab1_inverter", "## Figures", "| tt (", 3, times(2)),
    "lab1 fanout point": ("lab1_inverter", "## Delay against fanout", "| 3 |", 3, times(0.5)),
    "lab1 ring period x2": ("lab1_inverter", "## Ring oscillator", "| tt |", 1, times(2)),
    "lab2 g of nand2.B x2": ("lab2_nand_nor", "## tt", "| nand2.B |", 1, times(2)),
    "lab2 p of nor2.A x2": ("lab2_nand_nor", "## ss", "| nor2.A |", 5, times(2)),
    "lab2 unit nfet current": ("lab2_nand_nor", "## tt", "| on-current", 1, times(2)),
    "lab3 g of A x2": ("lab3_maj3", "## tt", "| A |", 1, times(2)),
    "lab3 p of C x2": ("lab3_maj3", "## ss", "| C |", 5, times(2)),
    "lab3 cell delay -2 %": ("lab3_maj3", "## tt", "| B |", 9, times(0.98)),
    "lab4 chosen chain delay x2": ("lab4_voter", "## tt", "| 4 (chosen) |", 3, times(2)),
    "lab4 N-1 chain rise x2": ("lab4_voter", "## ss", "| 3 |", 1, times(2)),
    "lab4 voter cell delay x2": ("lab4_voter", "## tt", "| slewlab_voter_38 (one cell) |", 3, times(2)),
    "lab4 fault sample": ("lab4_voter", "## tt", "| B | 1 | 1 |", 3, lambda s: "0.900"),
}


@pytest.mark.parametrize("kind", DAMAGE_1_4)
def test_damaged_report_fails(made_again, kind):
    name, heading, row, col, fn = DAMAGE_1_4[kind]
    bad = edit(committed(name), heading, row, col, fn)
    diff = RC.differences(bad, made_again(name), RC.FLIP)
    assert len(diff) == 1 and "figure" in diff[0], diff


def test_damaged_prose_figure_fails(made_again):
    """A figure in a sentence (lab 4: the measured mirror stage's g_A) counts as much as one in a table."""
    text = committed("lab4_voter")
    bad = re.sub(r"mirror stage g_A = ([0-9.]+)", lambda m: f"mirror stage g_A = {float(m.group(1)) * 2:.2f}",
                 text, count=1)
    assert bad != text
    assert len(RC.differences(bad, made_again("lab4_voter"), RC.FLIP)) == 1


# ---------------------------------------------------------------------- labs 5, 6: measured again


@pytest.fixture(scope="module")
def lab5(tmp_path_factory):
    """(lab, its seq_report.setup, the committed report's figures read back); extracted in a
    folder of this worker's own (another worker may extract the same cell at the same time)."""
    return _read_back("lab5_dice_latch", tmp_path_factory)


@pytest.fixture(scope="module")
def lab6(tmp_path_factory):
    return _read_back("lab6_voted_ff", tmp_path_factory)


def _read_back(name: str, tmp_path_factory):
    lab = config.load(name)
    setup = R.setup(lab, tmp_path_factory.mktemp(f"{name[:4]}_extract"))
    return lab, setup, Q.claimed(lab, committed(name), setup)


def test_lab5_report_holds(lab5, tmp_path):
    lab, (_, duts), r = lab5
    assert Q.consistency(lab, committed(lab.name), r) == []
    assert Q.charge_problems(lab, r, duts, tmp_path) == []


def test_lab6_report_holds(lab6, tmp_path):
    lab, setup, r = lab6
    assert Q.consistency(lab, committed(lab.name), r) == []
    duts = R.strike_duts(lab, setup)
    assert Q.charge_problems(lab, r, duts, tmp_path / "charges") == []
    assert Q.sweep_problems(lab, r, duts[lab.bench["voted"]], tmp_path / "sweep") == []
    assert Q.capture_problems(lab, r, setup[2], tmp_path / "capture") == []


def _key(lab, table: str, nodes: tuple, value: int, clock: int) -> str:
    key, cell, hits, search, _ = next(t for t in R.charge_tables(lab) if t[0] == table)
    return next(c.key for c in Q.H.hold_cases_of(cell, hits, search, R.strike_of(lab))
                if tuple(c.info["nodes"]) == nodes and c.info["value"] == value and c.info["clock"] == clock)


# measured figures changed where no derived sentence moves with them: only the bench sees it
# (table, heading, row, column, change, the case as (nodes, value, clock)); the lab is the key's start
CHARGE_DAMAGE = {
    "lab5 baseline S 0 closed x2": ("base", "## slewlab_dlat_1: critical charge per storage node",
                                    "| S | 0 | closed |", 3, times(2), (("S",), 0, 0)),
    "lab5 baseline S 1 closed -3 %": ("base", "## slewlab_dlat_1: critical charge per storage node",
                                      "| S | 1 | closed |", 4, times(0.97), (("S",), 1, 0)),
    "lab5 pair X0+X2 1 closed x2": ("pairs", "## slewlab_dicelat_1: node pairs struck together",
                                    "| X0+X2 | 1 | closed |", 3, times(2), (("X0", "X2"), 1, 0)),
    "lab5 pair that upsets said none": ("pairs", "## slewlab_dicelat_1: node pairs struck together",
                                        "| X1+X3 | 1 | closed |", 3, lambda s: "> 1000 (none)",
                                        (("X1", "X3"), 1, 0)),
    "lab6 plain S2 1 low x2": ("plain", "### slewlab_dff_1", "| S2 | 1 | low |", 3, times(2), (("S2",), 1, 0)),
    "lab6 DICE flip-flop said upset": ("dice", "### slewlab_dicedff_1", "| SX1 | 0 | high |", 4,
                                       lambda s: "200.0", (("SX1",), 0, 1)),
}


@pytest.mark.parametrize("kind", CHARGE_DAMAGE)
def test_damaged_critical_charge_fails(request, kind, tmp_path):
    table, heading, row, col, fn, case = CHARGE_DAMAGE[kind]
    lab, setup, _ = request.getfixturevalue(kind[:4])
    bad = edit(committed(lab.name), heading, row, col, fn)
    r = Q.claimed(lab, bad, setup)
    assert Q.consistency(lab, bad, r) == []            # nothing derived gives it away
    got = Q.charge_problems(lab, r, R.strike_duts(lab, setup), tmp_path, only={_key(lab, table, *case)})
    assert len(got) == 1 and row.strip("| ").split(" | ")[0] in got[0], got


# figures the report derives or reads (counts, distances, Liberty timing, areas, sentences):
# written again from the figures read back, they differ
TEXT_DAMAGE = {
    "lab5 clock-to-Q": ("lab5_dice_latch", "## Timing (Liberty views `views/slewlab_seq__<corner>.lib`)",
                        "| slewlab_dicelat_1 | tt_025C_1v80 |", 4, lambda s: "366 / 262"),
    "lab5 transistors": ("lab5_dice_latch", "## Transistors", "| slewlab_dicelat_1 |", 1, times(2)),
    "lab5 distance": ("lab5_dice_latch", "## slewlab_dicelat_1: node pairs struck together",
                      re.compile(r"\| X0\+X3 \| \d+\.\d+ \|"), 2, times(2)),
    # a measured figure that a sentence repeats: the sentence gives it away first
    "lab5 DICE single said upset": ("lab5_dice_latch", "## slewlab_dicelat_1: single-node strikes",
                                    "| X2 | 1 | closed |", 3, lambda s: "60.0"),
    "lab5 smallest baseline charge": ("lab5_dice_latch", "## slewlab_dlat_1: critical charge per storage node",
                                      "| M | 0 | closed |", 3, times(2)),
    "lab6 clock-to-Q": ("lab6_voted_ff", "## Timing (Liberty views `views/slewlab_seq__<corner>.lib`)",
                        "| slewlab_tmrdff_1 | ss_100C_1v60 |", 4, lambda s: "1648 / 872"),
    "lab6 area": ("lab6_voted_ff", "## Area", "| slewlab_tmrdff_1 |", 1, times(2)),
    "lab6 strikes": ("lab6_voted_ff", "## slewlab_tmrdff_1: upset sweep", "| tt |", 1, times(2)),
    "lab6 Q moved": ("lab6_voted_ff", "## slewlab_tmrdff_1: upset sweep", "| ss |", 2, lambda s: "3"),
}


@pytest.mark.parametrize("kind", TEXT_DAMAGE)
def test_damaged_derived_figure_fails(request, kind):
    name, heading, row, col, fn = TEXT_DAMAGE[kind]
    lab, setup, _ = request.getfixturevalue(kind[:4])
    bad = edit(committed(name), heading, row, col, fn)
    assert len(Q.consistency(lab, bad, Q.claimed(lab, bad, setup))) >= 1


def test_damaged_sweep_and_capture_fail(lab6, tmp_path):
    """The sweep's lowest struck-node voltage doubled, a strike said to move Q that does not,
    an extreme said to come from a strike the sweep does not have, a capture said to go
    wrong: each fails on its own bench (the named strikes only)."""
    lab, (_, strike, cap), _ = lab6
    text = committed(lab.name)
    voted = lab.bench["voted"]
    dut = strike[voted][0]
    heading = f"## {voted}: upset sweep"
    low = edit(text, heading, "| tt |", 3, lambda s: f"{2 * float(s.split(' .. ')[0]):.2f} .. {s.split(' .. ')[1]}")
    r = Q.claimed(lab, low, lab6[1])
    s = r["corners"]["tt"]["sweep_summary"]
    got = Q.sweep_problems(lab, r, dut, tmp_path / "low", only={s["lo_at"]}, corners=["tt"])
    assert any("lowest" in g for g in got), got
    name = R.strike_at({"nodes": ["XFA.SX1"], "value": 1, "phase": 0.5})
    moved = edit(text, heading, "| tt |", 2, lambda s: "1").replace(
        "\n\n## Clock-edge capture", f"\n- tt: {name}: Q moved\n\n## Clock-edge capture", 1)
    r = Q.claimed(lab, moved, lab6[1])
    assert Q.consistency(lab, moved, r) == []
    got = Q.sweep_problems(lab, r, dut, tmp_path / "moved", only={name}, corners=["tt"])
    assert got == [f"tt sweep {name}: Q did not move, the report says it did"]
    lo_at = r["corners"]["ss"]["sweep_summary"]["lo_at"]
    r["corners"]["ss"]["sweep_summary"]["lo_at"] = lo_at.replace("D=", "D=7")
    assert Q.sweep_problems(lab, r, dut, tmp_path / "unknown", only=set(), corners=["ss"]) == [
        f"ss sweep: the report names {lo_at.replace('D=', 'D=7')}, not a strike of the sweep"]
    wrong = edit(text, "## Clock-edge capture (transistor level)", "| slewlab_dff_1 |", 1, lambda s: "2 wrong")
    r = Q.claimed(lab, wrong, lab6[1])
    assert Q.capture_problems(lab, r, cap, tmp_path / "capture", ["slewlab_dff_1"], ["tt"]) == [
        "tt capture slewlab_dff_1: 0 wrong steps, the report says 2"]


def test_unreadable_report_is_one_line_error(lab5):
    lab, setup, _ = lab5
    text = committed(lab.name)
    with pytest.raises(Q.ReportError, match=re.escape("no row 'M | 1 | open'")):
        Q.claimed(lab, text.replace("| M | 1 | open |", "| M | 2 | open |"), setup)
    with pytest.raises(Q.ReportError, match="unreadable tt figure"):
        Q.claimed(lab, edit(text, "## slewlab_dicelat_1: single-node strikes", "| X0 | 0 | closed |", 3,
                            lambda s: "many"), setup)
