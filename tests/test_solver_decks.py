"""Issue 26: the solver on the decks the graders really write. The lab 6 grader's upset bench
on the voted flip-flop's R+C extraction found no first time point under KLU (a
voltage-controlled strike source behind its 0 V ammeter), and the solver was chosen on the
cell's netlist alone. Now the choice is made on the whole deck when it runs
(verify/models.run) and a strike is an independent current source (seq/strike.py)."""
import dataclasses
import re

import pytest

from slewlab.labs import config, seq_checks
from slewlab.labs.layout import extract, resolve
from slewlab.seq import spec as S, upset
from slewlab.verify import models

from conftest import built_gds

CELL = "slewlab_tmrdff_1"
LAB = "lab6_voted_ff"


@pytest.fixture(scope="module")
def grader_upset(tmp_path_factory):
    """The lab 6 grader's DUT (the reference layout's R+C extraction, as the grader makes
    it), its cases and strike."""
    wd = tmp_path_factory.mktemp("lab6")
    lab = config.load(LAB)
    lay = resolve(built_gds(CELL), None, wd)
    tgt = lab.target_for(lay.top, None)
    ref = S.load(tgt.reference)
    dut = seq_checks._dut(extract(lay, tgt.pins, wd / "ext", "rc"), lay, ref)
    strike = seq_checks.lab_strike(lab)
    return dut, seq_checks.upset_cases(lab, ref, strike), strike, lab.grade["corner"]


def test_grader_upset_deck_runs_under_klu_as_under_sparse(grader_upset, tmp_path, monkeypatch):
    """One strike of the grader's sweep (300 fC on a master node of copy A, clock high): the
    deck gets KLU, runs, and gives what Sparse 1.3 gives on the same deck."""
    dut, cases, strike, corner = grader_upset
    case = cases[:1]
    klu = upset.run_deck(tmp_path / "klu", dut, corner, case, strike)[0]
    deck = (tmp_path / "klu" / "deck.sp").read_text()
    assert "* solver: KLU" in deck and models.SOLVER in deck
    assert re.search(r"^Ihit0 hit0 0 EXP\(", deck, re.M) and not re.search(r"^G", deck, re.M)
    monkeypatch.setattr(models, "solver", lambda text: [])
    sparse = upset.run_deck(tmp_path / "sparse", dut, corner, case, strike)[0]
    assert "* solver: Sparse 1.3" in (tmp_path / "sparse" / "deck.sp").read_text()
    assert klu.upset_fc is None and sparse.upset_fc is None           # the voted output holds
    assert klu.integrated_fc == pytest.approx(300, rel=0.01)
    assert klu.integrated_fc == pytest.approx(sparse.integrated_fc, rel=1e-3)
    assert klu.node_v == pytest.approx(sparse.node_v, abs=5e-3)        # the struck node's swing


def test_a_controlled_strike_keeps_sparse_and_a_failed_klu_run_runs_again(grader_upset, tmp_path,
                                                                         monkeypatch):
    """The deck of the issue (a VCCS behind each ammeter): chosen on what it holds, it gets
    Sparse; forced to KLU it fails at the first time point and runs again with Sparse."""
    dut, cases, strike, corner = grader_upset
    d = tmp_path / "vccs"
    d.mkdir()
    models.write_spiceinit(d)
    (d / "dut.spice").write_text(dut.text)
    head = upset._head(dut, corner, strike)
    nodes = [dut.node(n) for n in dut.storage]
    head = [ln for ln in head if not ln.startswith(("Ihit", "Vhit"))]
    head += ["Vshape shape 0 EXP(0 1 1n 20p 1n 200p)"]
    for k, n in enumerate(nodes):
        head += [f"Vhit{k} {n} hit{k} 0", f"Ghit{k} hit{k} 0 shape 0 0"]
    ctl = [".control", "tran 1p 0.1n 0 5p", "meas tran vq find v(nq) at=0.1n", "quit", ".endc", ".end"]
    (d / "deck.sp").write_text("\n".join(head + ctl) + "\n")
    assert models.solver(models.deck_circuit(d, "deck.sp")) == []
    r = models.run(d, "deck.sp", 600)
    assert "* solver: Sparse 1.3 (slewlab" in (d / "deck.sp").read_text() and "vq" in r.stdout
    monkeypatch.setattr(models, "solver", lambda text: [models.SOLVER])
    r = models.run(d, "deck.sp", 600)
    text = (d / "deck.sp").read_text()
    assert "* solver: Sparse 1.3 (KLU failed: Timestep too small)" in text, text[:300]
    assert models.SOLVER not in text and "vq" in r.stdout
