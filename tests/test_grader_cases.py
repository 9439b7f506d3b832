"""Issue 8: the grader as a trainee meets it. Each case is made at test time from the built
reference cells by tests/cases/grader/make_cases.py and graded through the command line:
exit code, pass/fail of every check and the words of the verdict are asserted."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from slewlab import tech
from slewlab import template as T
from slewlab.labs import abutment, grader, layout, template_check
from slewlab.labs.layout import EXIT, InputError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "grader"))
import make_cases  # noqa: E402

CASES = {c.name: (c, make) for c, make in make_cases.CASES}


def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "slewlab.cli", *args], capture_output=True, text=True,
                          timeout=900)


def _cli(case, src, tmp_path):
    """A full grade through the command line."""
    listing = sorted(p.name for p in src.parent.iterdir())
    before = src.read_bytes()
    out = tmp_path / "verdict.json"
    r = run_cli("grade", case.lab, str(src), "--json", str(out), *case.args)
    text = r.stdout + r.stderr
    assert r.returncode == case.exit, text
    assert "Traceback" not in text
    for words in case.says:
        assert words in text, (words, text)
    if case.expect:
        verdict = json.loads(out.read_text())
        got = {c["name"]: c["passed"] for c in verdict["checks"]}
        assert list(got) == ["template", "drc", "klayout", "lvs", "delay"]
        for check, passed in case.expect.items():
            assert got[check] is passed, (check, text)
        if case.verdict_check:
            assert case.verdict_check(verdict), text
    else:   # a bad input: one line, no verdict
        assert r.stderr.count("\n") == 1 and not out.exists(), text
    # the trainee's file and folder untouched
    assert src.read_bytes() == before and sorted(p.name for p in src.parent.iterdir()) == listing
    kept = re.search(r"^work folder kept: (.+)$", r.stdout, re.M)
    assert bool(kept) == ("--keep" in case.args), r.stdout
    if kept:   # --keep: the folder is there, with the checks' files
        folder = Path(kept.group(1))
        assert (folder / "input.gds").is_file() and (folder / "drc").is_dir()
        shutil.rmtree(folder)


def _step(case, src, tmp_path):
    """The step that decides the case, without the rest of the grade."""
    lay = layout.resolve(src, None, tmp_path / "w")
    tmpl = grader.check_template(lay)
    assert tmpl.passed is case.expect["template"], tmpl.details
    text = "\n".join([*lay.notes, tmpl.summary, *tmpl.details])
    if case.level == "lvs":
        lab = grader.config.load(case.lab)
        tgt = lab.target_for(lay.top)
        layout.check_pins(lay, tgt.pins)
        c = grader.check_lvs(lay, tgt, tmp_path / "w")
        assert c.passed is case.expect["lvs"], c.summary
        text += "\n" + c.summary + "\n" + "\n".join(c.details)
    if case.level == "abutment":
        res = abutment.check(lay.gds, lay.top, tmp_path / "w" / "drc")
        for tool in ("drc", "klayout"):
            ok, summary, details, _ = res[tool]
            assert ok is case.expect[tool], (tool, summary, details)
            text += "\n" + summary
            assert all(w in summary for w in case.says), (tool, case.says, summary)
    for words in case.says:
        assert words in text, (words, text)


@pytest.mark.parametrize("name", list(CASES))
def test_case(name, tmp_path):
    case, make = CASES[name]
    src = make(tmp_path / "in")
    (_cli if case.level == "cli" else _step)(case, src, tmp_path)


# ---------------------------------------------------------------- template check, no tools


def _ref_cell(name="slewlab_inv_1") -> gdstk.Cell:
    return make_cases._cell(make_cases._ref(name), name)


def test_template_accepts_the_reference():
    c = _ref_cell()
    assert template_check.faults(c, make_cases.boundary(c), []) == []


def test_template_names_each_fault_once():
    c = _ref_cell()
    x0, y0, x1, y1 = make_cases.boundary(c)
    nm = 1e-3
    # origin moved: one fault for the origin, none for rails or overhang (they follow the box)
    moved = c.copy("moved", deep_copy=True)
    for p in moved.polygons:
        p.translate(0.46, 0)
    f = template_check.faults(moved, (x0 + 0.46, y0, x1 + 0.46, y1), [])
    assert len(f) == 1 and "origin" in f[0], f
    # a diff shape past the right edge: "may not leave the boundary"
    stray = c.copy("stray", deep_copy=True)
    stray.add(gdstk.rectangle((x1 - 0.1, 1.0), (x1 + 0.2, 1.3), layer=tech.DIFF[0], datatype=tech.DIFF[1]))
    f = template_check.faults(stray, (x0, y0, x1, y1), [])
    assert len(f) == 1 and "diff 65/20 at" in f[0] and "may not leave it" in f[0], f
    # nwell overhang beyond the allowed one
    wide = c.copy("wide", deep_copy=True)
    ov = T.WELL_OVERHANG * nm
    wide.add(gdstk.rectangle((x0 - ov - 0.1, 3.0), (x0, 3.5), layer=tech.NWELL[0], datatype=tech.NWELL[1]))
    f = template_check.faults(wide, (x0, y0, x1, y1), [])
    assert len(f) == 1 and "wells and implants may overhang" in f[0], f
    # a rail cut short
    cut = c.copy("cut", deep_copy=True)
    cut.remove(*[p for p in cut.polygons if (p.layer, p.datatype) == tech.MET1 and p.bounding_box()[0][1] < 0])
    f = template_check.faults(cut, (x0, y0, x1, y1), [])
    assert any(x.startswith("VGND rail: met1 must cover") for x in f), f


def test_g_rule_is_one_sided():
    assert not grader.g_too_high(0.80, 1.00, 0.10)     # lighter input: passes
    assert not grader.g_too_high(1.10, 1.00, 0.10)
    assert grader.g_too_high(1.11, 1.00, 0.10)
    assert grader.g_too_high(float("nan"), 1.00, 0.10)


# ---------------------------------------------------------------- work folder


def test_work_folder_removed_unless_keep(tmp_path, monkeypatch):
    """The grader removes the folder it made, on a verdict and on bad input alike."""
    bad = make_cases.space_in_cell_name(tmp_path / "in")
    monkeypatch.setattr(grader.paths, "BUILD", tmp_path / "b")
    with pytest.raises(InputError) as e:
        grader.grade(make_cases.LAB1, bad)
    assert e.value.code == EXIT["bad-name"]
    assert list((tmp_path / "b" / "grade").iterdir()) == []
    with pytest.raises(InputError):
        grader.grade(make_cases.LAB1, bad, keep=True)
    kept = list((tmp_path / "b" / "grade").iterdir())
    assert len(kept) == 1 and (kept[0] / "submitted.gds").is_file()


# ---------------------------------------------------------------- LVS verdict words, no netgen


def _fake_netgen(monkeypatch, text: str, last: dict):
    """netgen replaced by a writer of the given report and JSON (the parsing is under test)."""
    from slewlab.verify import lvs as lvs_mod

    def run(cmd, cwd, timeout=600, ok_codes=(0,)):
        report = Path(cmd[6])   # netgen -batch lvs A B setup REPORT -json
        report.write_text(text)
        report.with_suffix(".json").write_text(json.dumps([last]))
        return ""
    monkeypatch.setattr(lvs_mod, "run", run)
    monkeypatch.setattr(lvs_mod, "pdk_path", lambda *a: Path("/dev/null"))
    return lvs_mod


def _empty_netlists(tmp_path):
    for n in ("a", "b"):
        (tmp_path / f"{n}.spice").write_text(".subckt c A Y\n.ends\n")
    return tmp_path / "a.spice", tmp_path / "b.spice"


def test_empty_property_list_is_no_error(tmp_path, monkeypatch):
    lvs_mod = _fake_netgen(monkeypatch, "Circuits match uniquely.\n",
                           {"badnets": [], "badelements": [], "properties": []})
    a, b = _empty_netlists(tmp_path)
    r = lvs_mod.lvs(a, "c", b, "c", tmp_path / "w")
    assert r.passed and r.reasons == []


def test_property_lines_name_each_device(tmp_path, monkeypatch):
    props = [[["sky130_fd_pr__nfet_01v8:1", [["w", "0.42"], ["l", "0.15"]]],
              ["sky130_fd_pr__nfet_01v8:MN", [["w", "0.54"], ["l", "0.18"]]]]]
    lvs_mod = _fake_netgen(monkeypatch, "Circuits match uniquely.\nProperty errors were found.\n",
                           {"badnets": [], "badelements": [], "properties": props})
    from slewlab.labs import lvs_verdict
    a, b = _empty_netlists(tmp_path)
    ok, summary, details, data = lvs_verdict.verdict(a, "c", b, "c", ["A", "Y"], tmp_path / "w")
    assert not ok and "1 device(s) of another size" in summary and "JSON lists" not in summary
    assert details == ["device MN (nfet_01v8; layout device 1): L schematic 0.18 um, layout 0.15 um, "
                       "W schematic 0.54 um, layout 0.42 um"]


def test_one_fanout_list(monkeypatch):
    """tau and p have one definition: grade and lab-report read the same [bench] fanouts."""
    from slewlab.labs import config
    fitted = 0
    for name in config.names():
        lab = config.load(name)
        if "fanouts" not in lab.bench:     # labs 5-6 fit no delay line: no fanouts anywhere
            assert "fanouts" not in lab.report and "grade_fanouts" not in lab.bench, name
            continue
        fitted += 1
        assert config.fanouts(lab) == lab.bench["fanouts"]
        lab.report["fanouts"] = [1, 2, 3, 4, 5, 6]
        with pytest.raises(config.LabError, match="one fanout list"):
            config.fanouts(lab)
    assert fitted == 4
    assert config.fit_text([1, 2, 3, 4], 31.2e-12) == "tau = 31.2 ps, fit over h = 1..4"
