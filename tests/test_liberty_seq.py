"""Sequential Liberty views (views/slewlab_seq__<corner>.lib): content, one clock-to-Q arc per
cell re-simulated off the grid within 10 %, OpenSTA reads and times every cell without a
warning and agrees with the tables; damaged copies fail."""
import re

import pytest

from slewlab.seq import spec as S
from slewlab.views import characterize as ch, characterize_seq as cs, liberty as lb
from slewlab.views import liberty_seq as LS, libcheck_seq as LC

from conftest import once_per_session

CORNERS = LS.corners()


def test_every_corner_but_the_stated_ones():
    """The sequential files cover every corner of the library except those LS.NOT_YET names
    with a reason (today ff: see README); no file exists for those."""
    assert set(CORNERS) | set(LS.NOT_YET) == set(ch.CORNERS) and CORNERS
    assert all(LS.NOT_YET.values())
    assert not any(LS.lib_path(c).exists() for c in LS.NOT_YET)
SEQ = S.seq_cells()
RESIM_TOL = 0.10
STA_SLEW, STA_LOAD = 0.05, 0.005


def lib(corner):
    path = LS.lib_path(corner)
    assert path.exists(), f"{path} missing: run `slewlab liberty-seq`"
    return path, lb.parse(path.read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_content(corner):
    _, L = lib(corner)
    _, temp, vdd = ch.SIM_CORNERS[ch.CORNERS[corner]]
    assert float(L.attrs["nom_voltage"]) == vdd and float(L.attrs["nom_temperature"]) == temp
    cells = {c.name: c for c in L.find("cell")}
    assert sorted(cells) == SEQ
    for name, c in cells.items():
        spec = S.load(name)
        assert len(c.find("ff" if spec.kind == "ff" else "latch")) == 1
        assert len(c.find("leakage_power")) == len(cs.leak_states(spec))
        clk = c.one("pin", spec.clock)
        assert clk.attrs["clock"] == "true"
        mpw = clk.one("timing")
        assert len(mpw.find("rise_constraint")) == 1 and len(mpw.find("fall_constraint")) == (spec.kind == "ff")
        d = c.one("pin", spec.data)
        kinds = sorted(t.attrs["timing_type"] for t in d.find("timing"))
        edge = "rising" if spec.kind == "ff" else "falling"
        assert kinds == [f"hold_{edge}", f"setup_{edge}"]
        setup, hold = (next(t for t in d.find("timing") if t.attrs["timing_type"].startswith(k)) for k in ("setup", "hold"))
        for e in ("rise", "fall"):   # the sampling window setup + hold is positive everywhere
            s, h = lb.table(setup.one(f"{e}_constraint")), lb.table(hold.one(f"{e}_constraint"))
            assert all(a + b > 0 for rs, rh in zip(s.values, h.values) for a, b in zip(rs, rh)), (name, e)
        arcs = c.one("pin", spec.output).find("timing")
        assert len(arcs) == (2 if spec.kind == "latch" else 1)
        for t in arcs:
            for k in LC.KINDS:
                tab = lb.table(t.one(k))
                assert all(v > 0 for row in tab.values for v in row)
                assert all(row[j + 1] > row[j] for row in tab.values for j in range(6)), (name, k)


@pytest.fixture(scope="session")
def measured(tmp_path_factory):
    """Off-grid runs once per session, shared by the xdist workers (conftest's lock)."""
    return once_per_session(tmp_path_factory, "seq_offgrid",
                            lambda d: {c: LC.offgrid(c, SEQ, d / c, jobs=2) for c in CORNERS})


@pytest.mark.parametrize("corner", CORNERS)
def test_offgrid_clock_arc_within_tolerance(measured, corner):
    _, L = lib(corner)
    errs = LC.offgrid_errors(L, measured[corner])
    print({n: {k: f"{100 * v:+.2f}%" for k, v in e.items()} for n, e in errs.items()})
    bad = {n: e for n, e in errs.items() if any(abs(v) > RESIM_TOL for v in e.values())}
    assert not bad


def halve(text: str, cell: str, kind: str) -> str:
    """`kind` table of the cell's first output arc halved."""
    lines = text.splitlines(keepends=True)
    i = lines.index(f'    cell ("{cell}") {{\n')
    while f'{kind} ("del_1_7_7")' not in lines[i]:
        i += 1
    while "values(" not in lines[i]:
        i += 1
    while True:
        lines[i] = re.sub(r"-?[0-9.]+(?:e-?\d+)?", lambda m: lb.fmt(float(m.group(0)) / 2), lines[i])
        if lines[i].rstrip().endswith(");"):
            return "".join(lines)
        i += 1


def test_offgrid_check_fails_on_halved_table(measured):
    corner = CORNERS[0]
    path, _ = lib(corner)
    for n in SEQ:
        bad = lb.parse(halve(path.read_text(), n, "cell_rise"))
        e = LC.offgrid_errors(bad, {n: measured[corner][n]})[n]
        assert e["cell_rise"] < -RESIM_TOL and abs(e["cell_fall"]) <= RESIM_TOL


def _expected(L, name, via, edge):
    spec = S.load(name)
    for t in L.one("cell", name).one("pin", spec.output).find("timing"):
        if t.attrs["related_pin"] == via:
            return lb.lookup(lb.table(t.one(f"cell_{edge}")), STA_SLEW, STA_LOAD)
    raise AssertionError(f"{name}: no arc from {via}")


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_and_times_every_cell(tmp_path, corner):
    path, L = lib(corner)
    log, arr = LC.sta_flops(path, tmp_path, SEQ, STA_SLEW, STA_LOAD)
    assert not LC.problems(log), LC.problems(log)
    assert "library setup time" in log and "library hold time" in log
    for n, (via, edge, delay) in arr.items():
        spec = S.load(n)
        assert via == (spec.clock if spec.kind == "ff" else spec.data)
        assert delay == pytest.approx(_expected(L, n, via, edge), rel=1e-3, abs=2e-6), n


def test_opensta_check_sees_a_broken_file(tmp_path):
    path, _ = lib(CORNERS[0])
    broken = tmp_path / "template.lib"
    broken.write_text(path.read_text().replace('("vio_3_3_1")', '("vio_9_9_9")', 1))
    log, _ = LC.sta_flops(broken, tmp_path / "t", SEQ, STA_SLEW, STA_LOAD)
    assert LC.problems(log)


def test_library_text_of_a_built_cell():
    """A built cell's group carries the layout's area; every template it names is defined."""
    c = synthetic_char("slewlab_dff_1")
    got = lb.parse(LS.library_text(CORNERS[0], {c.name: c}, {c.name: 12.5}))
    cell = got.one("cell", c.name)
    assert float(cell.attrs["area"]) == 12.5 and cell.find("ff")
    assert {g.name for g in got.find("lu_table_template")} >= {"vio_3_3_1", "constraint_3_0_1", "del_1_7_7"}
    assert got.name == f"slewlab_seq__{CORNERS[0]}"


def synthetic_char(name: str) -> cs.SeqChar:
    spec = S.load(name)
    sl, ld = ch.slew_axis(name), ch.load_axis(name)
    grid = [[0.1 + 0.01 * i + j for j in range(len(ld))] for i in range(len(sl))]
    arcs = {k: grid for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                              "rise_power", "fall_power")}
    con = [[cs.Constraint(0.05)] * 3] * 3
    return cs.SeqChar(name, CORNERS[0], spec.kind, spec.clock, spec.data, spec.output, spec.active, sl, ld,
                      arcs, {}, [sl[i] for i in cs.CONS_IDX], {"rise": con, "fall": con},
                      {"rise": con, "fall": con}, {1: [cs.Constraint(0.1)] * 3, 0: [cs.Constraint(0.1)] * 3},
                      {"rise": [0.01] * 7, "fall": [0.01] * 7}, {"rise": [0.0] * 7, "fall": [0.0] * 7},
                      {spec.clock: (0.002, 0.002), spec.data: (0.002, 0.002)},
                      {st: 0.05 for st in cs.leak_states(spec)})


def test_one_cell_characterised_again_keeps_the_others():
    """`slewlab liberty-seq CELL` rewrites that cell's group only: the committed file's
    other cells stay as they were, and the new group replaces the old one."""
    text = LS.lib_path("tt_025C_1v80").read_text()
    assert LS.merged(text, text) == text
    old = LS.cell_groups(text)
    new_dl = old["slewlab_dlat_1"].replace("area :", "area : 99.5; /* was */ area_was :", 1)
    head = text[:text.index("    cell (")]
    one = head + new_dl + "\n}\n"
    out = LS.cell_groups(LS.merged(text, one))
    assert sorted(out) == sorted(old)
    assert out["slewlab_dlat_1"] == new_dl != old["slewlab_dlat_1"]
    assert all(out[n] == old[n] for n in old if n != "slewlab_dlat_1")
