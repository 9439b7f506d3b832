"""Liberty views: reproducible from the layouts, right off the grid, read and used by OpenSTA.

The expensive steps (regenerating both Liberty files, the off-grid re-simulations) run
once per pytest session, shared by the xdist workers through a lock in the session's
common temp folder.
"""
import math
import os
import re
from pathlib import Path

import pytest

from slewlab import paths
from slewlab.views import characterize as ch
from slewlab.views import liberty as lb
from slewlab.views import libcheck as lc
from slewlab.views import liberty_seq as LS
from slewlab.views import limits, sequential

from conftest import built_gds, once_per_session

CORNERS = list(ch.CORNERS)
# one arc per cell and corner: the first input at the first corner, the last (B of
# nand2/nor2) at the next, and so on alternating
RESIM_ARC = {c: (0 if k % 2 == 0 else -1) for k, c in enumerate(CORNERS)}
RESIM_TOL = 0.10
STA_SLEW, STA_LOAD = 0.08, 0.01          # ns at the chain input, pF at its output
STA_TOL = 1e-4                           # relative: OpenSTA and our lookup do the same NLDM sums



# the cores this process may use (`taskset`), not the machine's: os.cpu_count() gave 8
# ngspice processes on a 2-core CI run
JOBS = len(os.sched_getaffinity(0))


@pytest.fixture(scope="session")
def regenerated(tmp_path_factory) -> Path:
    for n in paths.cell_names():
        built_gds(n)

    def make(folder):
        run = lb.generate(JOBS, folder / "views", workdir=folder / "work", log=None)
        return str(folder / "views"), run.seconds, run.processes
    views, seconds, procs = once_per_session(tmp_path_factory, "regenerated", make)
    print(f"regenerated both Liberty files in {seconds:.0f} s, {procs} ngspice processes")
    return Path(views)


@pytest.fixture(scope="session")
def offgrid(tmp_path_factory) -> dict:
    def make(folder):
        names = [n for n in ch.combinational_cells() if ch.cell_info(n).arcs]
        return lc.measure_offgrid_corners(RESIM_ARC, names, JOBS, folder)
    return once_per_session(tmp_path_factory, "offgrid", make)


def halve_table(text: str, cell: str, pin: str, kind: str) -> str:
    """The Liberty text with the `kind` table of arc pin -> output of `cell` halved."""
    lines = text.splitlines(keepends=True)
    i = lines.index(f'    cell ("{cell}") {{\n')
    while f'related_pin : "{pin}";' not in lines[i] or "timing ()" not in lines[i - 1]:
        i += 1
    while f'{kind} ("del_1_7_7")' not in lines[i]:
        i += 1
    while "values(" not in lines[i]:
        i += 1
    while True:
        lines[i] = re.sub(r"-?[0-9.]+(?:e-?\d+)?",
                          lambda m: lb.fmt(float(m.group(0)) / 2), lines[i]) if '"' in lines[i] else lines[i]
        if lines[i].rstrip().endswith(");"):
            break
        i += 1
    return "".join(lines)


# --------------------------------------------------------------------------- reproducible


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_regenerated(regenerated, corner):
    committed = lb.lib_path(corner)
    assert committed.exists(), f"{committed} missing: run `slewlab liberty`"
    new = lb.lib_path(corner, regenerated).read_text()
    assert new == committed.read_text(), f"{committed.name} differs from a fresh `slewlab liberty`"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_content(corner):
    lib = lb.parse(lb.lib_path(corner).read_text())
    _, temp, vdd = ch.SIM_CORNERS[ch.CORNERS[corner]]
    assert float(lib.attrs["nom_voltage"]) == vdd and float(lib.attrs["nom_temperature"]) == temp
    assert lib.attrs["default_operating_conditions"] == corner
    cells = {c.name: c for c in lib.find("cell")}
    assert sorted(cells) == [n for n in paths.cell_names()
                             if paths.kind(n) != "seq" and n not in paths.LIBERTY_PENDING]
    for name, c in cells.items():
        assert float(c.attrs["area"]) > 0
        assert sorted(p.name for p in c.find("pg_pin")) == ["VGND", "VNB", "VPB", "VPWR"]
        kind = paths.kind(name)
        if kind == "logic" and sequential.is_sequential(name):
            continue   # the sequential characteriser's tests check these
        if kind in ("tap", "fill"):
            assert not c.find("pin"), f"{name}: area-only cell with signal pins"
            continue
        ins, outs = ch.vcell.io(name)
        assert sorted(p.name for p in c.find("pin")) == sorted(ins + outs)
        for p in c.find("pin"):
            assert p.attrs["related_power_pin"] == "VPWR" and p.attrs["related_ground_pin"] == "VGND"
        o = c.one("pin", outs[0])
        assert len(o.find("timing")) == len(ins) and len(o.find("internal_power")) == len(ins)
        assert len(c.find("leakage_power")) == (2 ** len(ins) if ins else 0)
        for t in o.find("timing"):
            for k in lc.KINDS:
                tab = lb.table(t.one(k))
                assert len(tab.index_1) == len(tab.index_2) == 7
                assert all(v > 0 for row in tab.values for v in row) or k.startswith("cell_")
                # delay grows with the load on every row
                assert all(row[j + 1] > row[j] for row in tab.values for j in range(6)), (name, k)
    # loads scale with the drive: inv_8's axis is 8x inv_1's
    t1 = lb.arc_table(lib, "slewlab_inv_1", "Y", "A", "cell_rise")
    t8 = lb.arc_table(lib, "slewlab_inv_8", "Y", "A", "cell_rise")
    assert t8.index_2[-1] == pytest.approx(8 * t1.index_2[-1], rel=1e-3)


def _numbers(c: ch.CellChar) -> list:
    return [c.leakage_nw] + [(a.pin, a.rise_cap, a.fall_cap, [getattr(a, k) for k in lc.KINDS],
                              a.rise_power, a.fall_power) for a in c.arcs]


def test_runs_per_arc_give_the_one_deck_numbers(tmp_path):
    """characterize() runs each arc of a cell in its own ngspice process (the leakage
    states after the last arc): every number is the one a single deck of the whole grid
    gives, to the last bit; a change in the last place is seen."""
    name, corner = "slewlab_nand2_1", CORNERS[0]
    built_gds(name)
    info = ch.cell_info(name)
    info.netlist = ch.magic.extract(ch.vcell.gds(name), name, tmp_path, "rc")
    assert [r.label for r in ch.cell_runs(info, corner)] == ["A", "B"]
    one, leaks = ch.simulate(info, corner, ch.grid_points(info), tmp_path / "one")
    whole = ch.tables(info, corner, one, leaks)
    runs = ch.characterize_cell(info, corner, tmp_path / "runs")
    assert _numbers(runs) == _numbers(whole)
    whole.arcs[-1].cell_fall[6][6] = math.nextafter(whole.arcs[-1].cell_fall[6][6], 1.0)
    assert _numbers(runs) != _numbers(whole)


def test_step_marks_hold_the_fine_step_near_each_edge(tmp_path):
    """Step marks (a PWL corner ngspice lands on, the next step a tenth of the gap) keep the
    fine step through each input ramp and after it, where one largest step for the whole
    window used to: buf_1, slew 0.024 ns, load 0.07 pF. Against the same point at half the
    old fine step everywhere, the marked run is within 1 % on every number; without marks
    the energies are several % off (measured 7 % and 16 %): the marks are what holds them."""
    name, corner = "slewlab_buf_1", CORNERS[0]
    built_gds(name)
    info = ch.cell_info(name)
    info.netlist = ch.magic.extract(ch.vcell.gds(name), name, tmp_path, "rc")
    pt = ch.Point(info.arcs[0].pin, ch.slew_axis(name)[1], ch.load_axis(name)[5], "p")
    half = ch._half_period_ns(info, pt.slew_ns, pt.load_pf)
    assert len(ch._step_marks(pt.slew_ns, half, ch._tmax_ns(name, pt))) > 10

    def numbers(tag):
        r = ch.simulate(info, corner, [pt], tmp_path / tag)[0]["p"]
        return {(q, d): getattr(r, q)[d] for q in ("delay", "trans", "energy") for d in ("rise", "fall")}
    marked = numbers("marked")
    tmax = ch._tmax_ns
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(ch, "_tmax_ns", lambda n, p: min(max(p.slew_ns / 0.6 / 20, 0.001), tmax(n, p)) / 2)
        mp.setattr(ch, "_step_marks", lambda *a: [])
        fine = numbers("fine")
        mp.setattr(ch, "_tmax_ns", tmax)
        unmarked = numbers("unmarked")
    off = {k: abs(marked[k] / fine[k] - 1) for k in fine}
    assert max(off.values()) < 0.01, off
    assert max(abs(unmarked[k] / fine[k] - 1) for k in fine if k[0] == "energy") > 0.05


# --------------------------------------------------------------------------- limits


FAMILIES = {"combinational": (lb.lib_path, list(ch.CORNERS)), "sequential": (LS.lib_path, LS.corners())}


def _all_liberty_files() -> list[Path]:
    """Every Liberty file in views/: one a corner for each family, nothing else."""
    files = sorted(lb.VIEWS.glob("*.lib"))
    assert [f.name for f in files] == sorted(path(c).name for path, cs in FAMILIES.values() for c in cs), files
    return files


def _family(name: str) -> list[Path]:
    path, cs = FAMILIES[name]
    return [path(c) for c in cs]


def test_every_liberty_file_keeps_transition_within_limit_at_max_capacitance():
    """At each output's max_capacitance and any input slew up to the input's
    max_transition, every transition table stays within max_transition, in every file;
    the limit is the same in every file (the tightest corner's)."""
    _all_liberty_files()
    for family in FAMILIES:
        caps = {}
        for f in _family(family):
            lib = lb.parse(f.read_text())
            assert limits.violations(lib) == [], f.name
            for c in lib.find("cell"):
                for p in c.find("pin"):
                    if "max_capacitance" in p.attrs:
                        caps.setdefault((c.name, p.name), set()).add(float(p.attrs["max_capacitance"]))
        assert caps and all(len(v) == 1 for v in caps.values()), (family, caps)


def test_limit_check_fails_on_damaged_files():
    text = lb.lib_path(CORNERS[0]).read_text()
    lib = lb.parse(text)
    o = lib.one("cell", "slewlab_inv_1").one("pin", "Y")
    cmax = float(o.attrs["max_capacitance"])
    # past the load axis: no extrapolation allowed
    o.attrs["max_capacitance"] = lb.fmt(2 * lb.arc_table(lib, "slewlab_inv_1", "Y", "A", "cell_rise").index_2[-1])
    assert any("past the table" in v for v in limits.violations(lib))
    del o.attrs["max_capacitance"]
    assert limits.violations(lib) == ["slewlab_inv_1/Y: no max_capacitance"]
    # a tighter max_transition than the tables reach at the load: flagged
    o.attrs["max_capacitance"] = lb.fmt(cmax)
    o.attrs["max_transition"] = "0.01"
    assert any("> max_transition 0.01" in v for v in limits.violations(lib))


@pytest.mark.parametrize("family", FAMILIES)
def test_max_capacitance_is_the_tightest_corner_and_binds(family):
    """The written limit equals the one computed from the tables of all files, and 5 %
    more load exceeds max_transition in at least one file."""
    libs = [lb.parse(f.read_text()) for f in _family(family)]
    tmax = float(libs[0].attrs["default_max_transition"])
    for cell in libs[0].find("cell"):
        for p in cell.find("pin"):
            if "max_capacitance" not in p.attrs:
                continue
            want = min(limits.table_limit(t.index_2, t.values, tmax)
                       for lib in libs for tg in lib.one("cell", cell.name).one("pin", p.name).find("timing")
                       for t in (lb.table(tg.one(k)) for k in limits.TRANSITIONS))
            got = float(p.attrs["max_capacitance"])
            assert got == limits.floor_sig(want), (cell.name, got, want)
            if want < lb.table(p.find("timing")[0].one("rise_transition")).index_2[-1]:
                worst = max(lb.lookup(lb.table(tg.one(k)), tmax, 1.05 * got)
                            for lib in libs for tg in lib.one("cell", cell.name).one("pin", p.name).find("timing")
                            for k in limits.TRANSITIONS)
                assert worst > tmax, (cell.name, worst)


def test_row_limit_and_rounding():
    assert limits.row_limit([1, 2, 3], [0.5, 1.0, 2.0], 1.5) == pytest.approx(2.5)
    assert limits.row_limit([1, 2, 3], [0.5, 1.0, 1.2], 1.5) == 3
    with pytest.raises(ValueError, match="smallest load"):
        limits.row_limit([1, 2], [1.6, 2.0], 1.5)
    assert limits.floor_sig(0.123456) == 0.1234 and limits.floor_sig(0.99999) == 0.9999


# --------------------------------------------------------------------------- off the grid


@pytest.mark.parametrize("corner", CORNERS)
def test_offgrid_resimulation_matches_tables(offgrid, corner):
    lib = lb.parse(lb.lib_path(corner).read_text())
    errs = lc.offgrid_errors(lib, offgrid[corner])
    assert sorted(errs) == sorted(n for n in ch.combinational_cells() if ch.cell_info(n).arcs)
    lines = [f"{n} {offgrid[corner][n].pin}: " + " ".join(f"{k} {100 * e:+.2f}%" for k, e in e_.items())
             for n, e_ in errs.items()]
    print("\n".join(lines))
    bad = [ln for ln, e_ in zip(lines, errs.values()) if any(abs(e) > RESIM_TOL for e in e_.values())]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_offgrid_check_fails_on_halved_table(offgrid, corner):
    text = lb.lib_path(corner).read_text()
    for n, m in offgrid[corner].items():
        damaged = lb.parse(halve_table(text, n, m.pin, "cell_rise"))
        errs = lc.offgrid_errors(damaged, {n: m})[n]
        assert errs["cell_rise"] < -RESIM_TOL, f"{n}: halved cell_rise passes ({errs['cell_rise']:+.2%})"
        # the other tables of the cell are untouched
        assert all(abs(errs[k]) <= RESIM_TOL for k in lc.KINDS if k != "cell_rise")


def test_halve_table_edits_only_that_table():
    text = lb.lib_path(CORNERS[0]).read_text()
    lib, bad = lb.parse(text), lb.parse(halve_table(text, "slewlab_nand2_1", "B", "cell_fall"))
    for pin in ("A", "B"):
        for k in lc.KINDS:
            a = lb.arc_table(lib, "slewlab_nand2_1", "Y", pin, k).values
            b = lb.arc_table(bad, "slewlab_nand2_1", "Y", pin, k).values
            if (pin, k) == ("B", "cell_fall"):
                assert all(y == pytest.approx(x / 2, rel=2e-3, abs=1e-5) for r, s in zip(a, b) for x, y in zip(r, s))
            else:
                assert a == b


# --------------------------------------------------------------------------- OpenSTA


def _sta_problems(log: str) -> list[str]:
    return [ln for ln in log.splitlines() if re.match(r"^\s*(warning|error)", ln, re.I)]


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_chain_through_every_cell(tmp_path, corner):
    path = lb.lib_path(corner)
    lib = lb.parse(path.read_text())
    log, arrival, stages = lc.sta_chain(path, tmp_path, STA_SLEW, STA_LOAD, lib)
    assert not _sta_problems(log), _sta_problems(log)
    combinational = sorted(n for n in ch.combinational_cells() if ch.cell_info(n).arcs)
    assert sorted(s.cell for s in stages) == combinational
    for s in stages:  # every stage appears on the reported paths
        assert f"{s.inst}/{s.out} ({s.cell})" in log
    for edge in ("rise", "fall"):
        want = lc.chain_arrival(lib, stages, STA_SLEW, STA_LOAD, edge)
        assert arrival[edge] > 0
        assert arrival[edge] == pytest.approx(want, rel=STA_TOL, abs=2e-6), edge


def test_opensta_check_fails_on_damaged_liberty(tmp_path):
    corner = CORNERS[0]
    text = lb.lib_path(corner).read_text()
    lib = lb.parse(text)
    stages = lc.chain(lib)
    # a halved delay table on the path: OpenSTA's arrival no longer matches the tables
    last = stages[-1]
    bad = tmp_path / "halved.lib"
    bad.write_text(halve_table(text, last.cell, last.pin, "cell_rise"))
    _, arrival, _ = lc.sta_chain(bad, tmp_path / "halved", STA_SLEW, STA_LOAD)
    off = [e for e in ("rise", "fall") if arrival[e] != pytest.approx(
        lc.chain_arrival(lib, stages, STA_SLEW, STA_LOAD, e), rel=STA_TOL, abs=2e-6)]
    assert off, "OpenSTA on a halved table still matches the committed tables"
    # a table naming an undefined template: OpenSTA warns, and the check sees it
    broken = tmp_path / "template.lib"
    broken.write_text(text.replace('cell_rise ("del_1_7_7")', 'cell_rise ("del_9_9_9")', 1))
    log, _, _ = lc.sta_chain(broken, tmp_path / "template", STA_SLEW, STA_LOAD, lib)
    assert _sta_problems(log)


# --------------------------------------------------------------------------- extraction


def test_floating_node_is_grounded_and_detected(tmp_path):
    """An extracted shape with only capacitors has no DC solution: it is given a 1e15 ohm
    path to ground; without it ngspice's op warns (singular matrix) and the run fails."""
    src = ch.vcell.gds("slewlab_inv_1")
    info = ch.cell_info("slewlab_inv_1")
    net = ch.magic.extract(src, "slewlab_inv_1", tmp_path, "rc")
    text = net.read_text().replace(".ends", "Cfloat_test island VNB 0.05f\n.ends")
    info.netlist = tmp_path / "float.spice"
    info.netlist.write_text(text)
    assert ch.models.floating_nodes(text, "slewlab_inv_1") == ["island"]
    assert ch.models.floating_nodes(net.read_text(), "slewlab_inv_1") == []
    _, leaks = ch.simulate(info, "tt_025C_1v80", [], tmp_path / "grounded")
    assert all(0 < v < 1e-9 for v in leaks)
    ch.GROUND_FLOATING = False
    try:
        with pytest.raises(ch.SimError, match="singular matrix"):
            ch.simulate(info, "tt_025C_1v80", [], tmp_path / "floating")
    finally:
        ch.GROUND_FLOATING = True
