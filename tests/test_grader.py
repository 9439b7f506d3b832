"""`slewlab grade`: damaged copies fail for the right reason (the reference cells and the
issue-8 cases: test_grader_cases.py);
bad input gets a one-line error and its own exit code; the trainee's file is only read."""
import subprocess
import sys
from pathlib import Path

import gdstk

from slewlab import template as T
from slewlab import tech
from slewlab.labs import abutment, grader
from slewlab.labs.layout import resolve
from slewlab.labs.layout import EXIT

from conftest import built_gds, cut_inv_output

LAB1, LAB2 = "lab1_inverter", "lab2_nand_nor"


def copy_gds(name: str, dst: Path, fn=None) -> Path:
    """A copy of a built cell's GDS, edited by fn(cell) if given."""
    out = dst / f"{name}.gds"
    lib = gdstk.read_gds(str(built_gds(name)))
    if fn is not None:
        fn(next(c for c in lib.cells if c.name == name))
    lib.write_gds(str(out))
    return out


def by_name(g: grader.Grade) -> dict[str, grader.Check]:
    return {c.name: c for c in g.checks}


def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "slewlab.cli", *args], capture_output=True, text=True,
                          timeout=900)


# ------------------------------------------------------------------ the reference cells pass
# (the reference cells themselves, through the command line: tests/test_grader_cases.py)


def _saved_mag(folder: Path, hints: bool) -> Path:
    """slewlab_inv_1 saved by Magic from the reference GDS, with or without mask hints."""
    from slewlab.verify import magic
    folder.mkdir()
    gds = built_gds("slewlab_inv_1").resolve()
    pre = "gds maskhints yes\n" if hints else ""
    magic._run_magic(f"{pre}gds read {{{gds}}}\nload slewlab_inv_1\nsave slewlab_inv_1\n", folder, "save", 120)
    (folder / "save.tcl").unlink()
    (folder / "save.log").unlink()
    return folder / "slewlab_inv_1.mag"


def test_magic_mag_input(tmp_path):
    """A .mag saved by Magic from the reference with mask hints (the implant bands kept as
    MASKHINTS_* properties) is converted in the work folder and passes every check."""
    mag = _saved_mag(tmp_path / "mag", hints=True)
    before = mag.read_bytes()
    g = grader.grade(LAB1, mag, workdir=tmp_path / "w")
    assert g.passed, g.text()
    assert "hint" not in g.text()
    assert mag.read_bytes() == before
    assert sorted(p.name for p in mag.parent.iterdir()) == ["slewlab_inv_1.mag"]


def test_magic_mag_without_implant_hints_fails_with_a_hint(tmp_path):
    """Without mask hints Magic writes hvtp/nsdm/psdm around the devices only: the kit's deck
    flags the implants (hvtp.2 against the tap's band, already between taps), and the verdict
    says why."""
    mag = _saved_mag(tmp_path / "mag", hints=False)
    g = grader.grade(LAB1, mag, workdir=tmp_path / "w")
    c = by_name(g)
    assert all(c[k].passed for k in ("template", "drc", "lvs", "delay")), g.text()
    kl = c["klayout"].data
    assert not c["klayout"].passed and "taps" in kl["failed"], g.text()
    rules = {r.split(".")[0] for k in kl["failed"] for r in kl["arrangements"][k]["errors"]}
    assert rules <= {"hvtp", "nsdm", "psdm"} and "hvtp" in rules, g.text()
    assert any(d.startswith("hint: the .mag has no MASKHINTS_HVTP/NSDM/PSDM") for d in c["klayout"].details), g.text()


# ------------------------------------------------------------------ damaged copies fail


def test_spacing_violation_fails_every_arrangement(tmp_path):
    """A met1 square 0.10 um below the VPWR rail (met1.2 is 0.14): the cell's own error, so
    Magic and KLayout find it in every arrangement, between taps included, located in the
    cell's frame near the square."""
    y = (T.HEIGHT - T.RAIL_MET1_HALF - 100 - 300) / 1000
    src = copy_gds("slewlab_inv_1", tmp_path,
                   lambda c: c.add(gdstk.rectangle((0.5, y), (0.8, y + 0.3), layer=68, datatype=20)))
    lay = resolve(src, None, tmp_path / "w")
    assert grader.check_template(lay).passed
    res = abutment.check(lay.gds, lay.top, tmp_path / "w" / "drc")
    for tool, rule in (("drc", "met1.2"), ("klayout", "m1.2")):
        ok, summary, details, data = res[tool]
        assert not ok and data["failed"] == list(data["arrangements"]), summary
        assert "fails between taps" in summary
        errs = data["arrangements"]["taps"]["errors"]
        box = next(b for r, bs in errs.items() if rule in r for b in bs)
        assert 0.3 < box[0] < 1.0 and y - 0.2 < box[1] < T.HEIGHT / 1000, (tool, box)


def test_cut_net_fails_lvs_and_delay(tmp_path):
    src = copy_gds("slewlab_inv_1", tmp_path, cut_inv_output)
    g = grader.grade(LAB1, src, workdir=tmp_path / "w")
    c = by_name(g)
    assert c["drc"].passed
    assert not c["lvs"].passed
    assert not c["delay"].passed
    x = c["delay"].data.get("inputs", {}).get("A")
    # the output cannot fall: no delay measured, or far too slow
    assert x is None or x["too_slow"], c["delay"].details


def test_extraction_orders_a_trainees_ports_by_the_interface(tmp_path):
    """A trainee's NAND2 with its pin labels in reverse order: Magic alone extracts the ports
    in that order and LVS fails it on the port order; the grader's extraction puts them in
    the reference's order (ports.py) and the same layout matches."""
    from slewlab.labs import config, layout
    from slewlab.verify import cell as libcell, lvs as lvs_mod, magic

    def scramble(cell):
        labels = list(cell.labels)
        cell.remove(*labels)
        cell.add(*reversed(labels))
    src = copy_gds("slewlab_nand2_1", tmp_path, scramble)
    lay = resolve(src, None, tmp_path / "w")
    tgt = config.load(LAB2).target_for(lay.top)
    ref = libcell.schematic(tgt.reference)
    raw = magic.extract(lay.gds, lay.top, tmp_path / "raw", "lvs")
    assert magic.subckt_ports(raw, lay.top) == tgt.pins[::-1]
    r = lvs_mod.lvs(raw, lay.top, ref, tgt.reference, tmp_path / "raw")
    assert not r.passed and r.reasons == [f"port order differs: layout {' '.join(tgt.pins[::-1])} "
                                          f"vs schematic {' '.join(tgt.pins)}"], r.reasons
    ordered = layout.extract(lay, tgt.pins, tmp_path / "ext", "lvs")
    assert magic.subckt_ports(ordered, lay.top) == tgt.pins
    assert lvs_mod.lvs(ordered, lay.top, ref, tgt.reference, tmp_path / "ordered").passed


def test_oversized_inverter_loads_its_driver(tmp_path):
    """inv_2 under the name of the lab's cell: fast, but its input is too heavy."""
    def rename(cell):
        cell.name = "my_inv"
    src = copy_gds("slewlab_inv_2", tmp_path, rename)
    g = grader.grade(LAB1, src, workdir=tmp_path / "w")
    d = by_name(g)["delay"]
    x = d.data["inputs"]["A"]
    assert not x["too_slow"]
    assert x["input_too_heavy"] and not d.passed, d.details


# ------------------------------------------------------------------ bad input


def _one_line_error(r, code):
    assert r.returncode == code, (r.returncode, r.stdout, r.stderr)
    err = r.stderr.strip()
    assert err.count("\n") == 0 and err.startswith("slewlab grade: "), err
    assert "Traceback" not in r.stderr + r.stdout
    return err


def test_bad_inputs_exit_codes_are_distinct():
    codes = [v for k, v in EXIT.items()]
    assert len(set(codes)) == len(codes) and not {0, 1, 2} & set(codes)


def test_missing_file(tmp_path):
    err = _one_line_error(run_cli("grade", LAB1, str(tmp_path / "none.gds")), EXIT["missing-file"])
    assert "no such file" in err
    _one_line_error(run_cli("grade", LAB1, str(tmp_path)), EXIT["missing-file"])


def test_not_a_layout(tmp_path):
    (tmp_path / "t.gds").write_text("hello\n")
    err = _one_line_error(run_cli("grade", LAB1, str(tmp_path / "t.gds")), EXIT["not-a-layout"])
    assert "neither" in err
    trunc = tmp_path / "trunc.gds"
    trunc.write_bytes(built_gds("slewlab_inv_1").read_bytes()[:300])
    err = _one_line_error(run_cli("grade", LAB1, str(trunc)), EXIT["not-a-layout"])
    assert "trunc.gds" in err
    (tmp_path / "x.mag").write_text("magic\ntech nokit\n<< end >>\n")
    _one_line_error(run_cli("grade", LAB1, str(tmp_path / "x.mag")), EXIT["not-a-layout"])


def test_wrong_or_missing_top_cell(tmp_path):
    src = copy_gds("slewlab_inv_1", tmp_path)
    err = _one_line_error(run_cli("grade", LAB1, str(src), "--cell", "nope"), EXIT["top-cell"])
    assert "no cell nope" in err
    lib = gdstk.read_gds(str(src))
    lib.add(gdstk.Cell("other"))
    lib.cells[-1].add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    two = tmp_path / "two.gds"
    lib.write_gds(str(two))
    err = _one_line_error(run_cli("grade", LAB1, str(two)), EXIT["top-cell"])
    assert "2 top cells" in err
    empty = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(empty))
    _one_line_error(run_cli("grade", LAB1, str(empty)), EXIT["top-cell"])


def test_missing_pins(tmp_path):
    def drop_y(cell):
        for lab in [lb for lb in cell.labels if lb.text == "Y"]:
            cell.remove(lab)
    src = copy_gds("slewlab_inv_1", tmp_path, drop_y)
    err = _one_line_error(run_cli("grade", LAB1, str(src)), EXIT["missing-pins"])
    assert "Y" in err.split("lacks")[1]
    # the inverter handed in for the NAND2 lab lacks B
    inv = built_gds("slewlab_inv_1")
    err = _one_line_error(run_cli("grade", LAB2, str(inv), "--target", "nand2"), EXIT["missing-pins"])
    assert ": B" in err


def test_label_without_metal_is_no_pin(tmp_path):
    """A pin label moved off every shape: the label exists, the extraction has no port."""
    def float_a(cell):
        for lab in cell.labels:
            if lab.text == "A":
                lab.origin = (-5.0, -5.0)
    src = copy_gds("slewlab_inv_1", tmp_path, float_a)
    err = _one_line_error(run_cli("grade", LAB1, str(src)), EXIT["missing-pins"])
    assert "A" in err


def test_no_placement_boundary(tmp_path):
    def drop(cell):
        cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) in tech.BOUNDARY_LAYERS])
    src = copy_gds("slewlab_inv_1", tmp_path, drop)
    err = _one_line_error(run_cli("grade", LAB1, str(src)), EXIT["no-boundary"])
    assert "prBoundary 235/4, areaid.sc 81/4, outline 236/0" in err


def test_layout_magic_cannot_extract(tmp_path):
    """Every shape on a layer the sky130A tech does not know."""
    def unknown(cell):
        for p in cell.polygons:
            if (p.layer, p.datatype) != tech.PR_BOUNDARY:
                p.layer, p.datatype = 1, 0
    src = copy_gds("slewlab_inv_1", tmp_path, unknown)
    err = _one_line_error(run_cli("grade", LAB1, str(src)), EXIT["extract"])
    assert "Magic" in err


def test_unknown_lab_and_target(tmp_path):
    _one_line_error(run_cli("grade", "lab99", str(built_gds("slewlab_inv_1"))), 2)
    err = _one_line_error(run_cli("grade", LAB2, str(built_gds("slewlab_inv_1"))), 2)
    assert "--target" in err
