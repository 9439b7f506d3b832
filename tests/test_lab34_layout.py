"""Labs 3 and 4 on the generated layouts: the reference cells pass their graders; a MAJ3
with two inputs of different stack positions swapped, a voter with one input tied to another
and a voter chain with a stage removed each fail, for the right reason. Needs the built
cells slewlab_maj3_1 and slewlab_voter_38 (`make cells`)."""
from pathlib import Path

import gdstk
import pytest

from slewlab import tech
from slewlab.labs import config, grader, grade_voter, inner, voter
from slewlab.verify import cell as check
from slewlab.verify import lvs as lvs_mod
from slewlab.verify import magic
from slewlab.verify.tools import ToolError

from conftest import built_gds

MAJ3, LAB3, LAB4 = "slewlab_maj3_1", "lab3_maj3", "lab4_voter"
VOTER = voter.setup(config.load(LAB4)).reference


def by_name(g: grader.Grade) -> dict:
    return {c.name: c for c in g.checks}


def copy_gds(name: str, dst: Path, fn=None) -> Path:
    out = dst / f"{name}.gds"
    lib = gdstk.read_gds(str(built_gds(name)))
    if fn is not None:
        fn(next(c for c in lib.cells if c.name == name))
    lib.write_gds(str(out))
    return out


def swap_labels(a: str, b: str):
    def fn(cell):
        n = 0
        for lab in cell.labels:
            if lab.text in (a, b):
                lab.text = b if lab.text == a else a
                n += 1
        assert n >= 2, "the damage found no labels"
    return fn


def _stack_at(cell, x: float, y: float, layer) -> None:
    """Contacts from the pin's layer up to met3 at (x, y) (the way a router reaches a pin)."""
    cut = {tech.LI: [(tech.MCON, 0.17), (tech.MET1, 0.34), (tech.VIA1, 0.15), (tech.MET2, 0.32),
                     (tech.VIA2, 0.2), (tech.MET3, 0.4)]}
    cut[tech.MET1] = cut[tech.LI][2:]
    for (lay, dt), w in cut[layer]:
        cell.add(gdstk.rectangle((x - w / 2, y - w / 2), (x + w / 2, y + w / 2), layer=lay, datatype=dt))


def tie(a: str, b: str):
    """Join pin b to pin a with a met3 strap (nothing of the cell uses met3)."""
    labels = {tech.LI_LABEL: tech.LI, tech.MET1_LABEL: tech.MET1, tech.LI_PIN: tech.LI, tech.MET1_PIN: tech.MET1}

    def fn(cell):
        at = {}
        for lab in cell.labels:
            if lab.text in (a, b) and (lab.layer, lab.texttype) in labels:
                at.setdefault(lab.text, (*lab.origin, labels[(lab.layer, lab.texttype)]))
        assert set(at) == {a, b}, f"pin labels of {a}, {b} not found on li1/met1"
        for x, y, layer in at.values():
            _stack_at(cell, x, y, layer)
        (xa, ya, _), (xb, yb, _) = at[a], at[b]
        cell.add(gdstk.FlexPath([(xa, ya), (xb, ya), (xb, yb)], 0.4, layer=tech.MET3[0], datatype=tech.MET3[1]))
    return fn


def drop_last_but_one_stage(spice: Path, cell: str, out: Path) -> Path:
    """A chain with a stage removed, made from the extraction by structure: the devices
    driving the last stage's input net go, and that net joins the net that drove them."""
    text = spice.read_text()
    last_in = inner.driver_net(text, cell, "X")
    prev_in = inner.driver_net(text, cell, last_in)
    _, body = inner._body(text, cell)
    nets = inner._Nets()
    for t in body:
        if t[0][0].lower() == "r":
            nets.join(t[1], t[2])
    victim = nets.find(last_in)
    keep = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0].lower() in "xm" and len(t) > 5 and victim in (nets.find(t[1]), nets.find(t[3])):
            continue   # a device of the removed stage (drain or source on its output)
        if t and t[0][0].lower() in "rc" and len(t) > 2 and nets.find(t[1]) == victim and nets.find(t[2]) == victim:
            continue   # the removed net's own parasitics
        keep.append(" ".join(prev_in if len(t) > 1 and k > 0 and nets.find(w) == victim and "=" not in w else w
                             for k, w in enumerate(t)) if t else ln)
    out.write_text("\n".join(keep) + "\n")
    return out


# (the references pass their grades: tests/test_lab_references.py)


# ---------------------------------------------------------------------- damage


@pytest.mark.parametrize("a,b", [("A", "C"), ("A", "B")])
def test_maj3_swapped_stack_positions_fail_lvs(damaged, a, b):
    build, edit = damaged
    layout = edit(MAJ3, swap_labels(a, b))
    r = check.lvs(MAJ3, build, layout)
    assert not r.passed and r.reasons


def restore_shorted_port(spice: Path, cell: str, port: str) -> Path:
    """Magic names a shorted node once: give the extraction its lost port back, joined to
    nothing inside (the tied node keeps the driver of the port Magic kept)."""
    lines = spice.read_text().splitlines()
    top = next(k for k, ln in enumerate(lines) if ln.split()[:2] == [".subckt", cell])
    lines[top] = f".subckt {cell} {port} " + lines[top].split(None, 2)[2]
    out = spice.with_name(f"restored_{spice.name}")
    out.write_text("\n".join(lines) + "\n")
    return out


def test_voter_with_tied_inputs_fails(damaged, tmp_path):
    build, edit = damaged
    layout = edit(VOTER, tie("A", "B"))
    # Magic: 'Ports "B" and "A" are electrically shorted': the node keeps one name, the
    # extraction lacks the other port and the LVS check refuses it
    with pytest.raises(ToolError, match=r"lacks ports: [AB]$") as e:
        check.lvs(VOTER, build, layout)
    lost = str(e.value)[-1]
    kept = "B" if lost == "A" else "A"
    lab = config.load(LAB4)
    s = voter.setup(lab)
    # settled logic levels need no parasitics, and Magic's extresist segfaults on this short
    # (exit -11): the devices-only extraction
    net = magic.extract(layout, VOTER, tmp_path / "ext", "lvs", ports={kept, "C", "X"})
    text, gate = voter.voter_gate(s, restore_shorted_port(net, VOTER, lost), VOTER, "dut_")
    fault = grade_voter.check_faults(lab, s, text, gate, tmp_path / "fault")
    assert not fault.passed, fault.summary      # the kept input held wrong drags the lost one with it
    assert all(r["input"] == kept for rows in fault.data.values() for r in rows if not r["passed"])


def test_voter_chain_with_a_stage_removed_fails(tmp_path):
    s = voter.setup(config.load(LAB4))
    gds = built_gds(VOTER)
    lvs_net = magic.extract(gds, VOTER, tmp_path / "ext", "lvs")
    rc_net = magic.extract(gds, VOTER, tmp_path / "ext", "rc")
    bad_lvs = drop_last_but_one_stage(lvs_net, VOTER, tmp_path / "bad.lvs.spice")
    bad_rc = drop_last_but_one_stage(rc_net, VOTER, tmp_path / "bad.rc.spice")
    assert lvs_mod.lvs(lvs_net, VOTER, check.schematic(VOTER), VOTER, tmp_path / "lvs_ok").passed
    assert not lvs_mod.lvs(bad_lvs, VOTER, check.schematic(VOTER), VOTER, tmp_path / "lvs_bad").passed
    lab = config.load(LAB4)
    text, gate = voter.voter_gate(s, bad_rc, VOTER, "dut_")
    fault = grade_voter.check_faults(lab, s, text, gate, tmp_path / "fault")
    assert not fault.passed, fault.summary      # one inverter fewer: the output is inverted
