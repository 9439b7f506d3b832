"""Every deck writer loads only the FET part of the kit's model section when its netlists use
only the library's two FETs (verify/models.py): the same numbers as the whole section, for
each writer, and every corner's section at least once; any other device gets the whole
section. The fast run and the reference run differ only in models.WHOLE_SECTION."""
import pytest

from slewlab import corners as C, tech
from slewlab.seq import capture, hardness, spec as S, states, upset
from slewlab.seq.strike import Strike
from slewlab.verify import cell as libcell
from slewlab.verify import magic, models, sim
from slewlab.views import characterize as ch, characterize_seq as cs

from conftest import built_gds

# Simulator round-off: the whole section gives the same devices and parameters, but ngspice's
# Newton iterations end within its tolerances (reltol 1e-3, abstol 1 pA), so the last printed
# digits of small quantities may move: measured over every cell of the tt Liberty, at most
# 3e-5 relative (a transition, an energy); delays 3e-6. Anything model-related would be far larger.
REL = 1e-4
INV = "slewlab_inv_1"
LATCH = "slewlab_dlat_1"
CORNERS = [c.key for c in C.CORNERS]
LIB_CORNER = {v: k for k, v in ch.CORNERS.items()}


def both(fn, monkeypatch):
    """(fast, whole-section) results of fn(tag, whole)."""
    fast = fn("fast", False)
    monkeypatch.setattr(models, "WHOLE_SECTION", True)
    whole = fn("whole", True)
    monkeypatch.setattr(models, "WHOLE_SECTION", False)
    return fast, whole


@pytest.fixture(scope="module")
def inv_rc(tmp_path_factory):
    built_gds(INV)
    return magic.extract(libcell.gds(INV), INV, tmp_path_factory.mktemp("ext"), "rc")


def _same(a: dict, b: dict):
    assert a.keys() == b.keys() and a
    for k in a:
        assert a[k] == pytest.approx(b[k], rel=REL, abs=1e-18), k


def test_card_chooses_the_fet_part_only_for_the_two_fets():
    fets = f"X0 Y A VGND VNB {tech.NFET} w=1 l=0.15\nX1 Y A VPWR VPB {tech.PFET} w=1\n"
    other = "X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=1 l=0.15\n"
    lib = models.model_lib()
    small = models.fet_models(lib.parent / "continuous" / models.FET_FILE)   # the two FETs' subckts
    for c in C.CORNERS:
        part = models.card(c.section, fets)
        assert part[0].startswith("* FET part") and f".include {small}" in part
        assert not any(models.FET_FILE in ln for ln in part)
        assert not any("models_bjt" in ln or ln.startswith(".lib") for ln in part)
        assert any(f"parameters_fet_{c.section}.spice" in ln for ln in part)
        assert models.card(c.section, other) == [f".lib {lib} {c.section}"]
    assert models.card("no_such_corner", fets) == [f".lib {lib} no_such_corner"]
    assert not any(models.SOLVER in ln for ln in models.card("tt", fets))   # chosen at run time


def test_solver_is_klu_unless_a_node_floats_or_an_element_is_foreign():
    """KLU finds no operating point for a node that only capacitors (or current sources)
    touch, in a subckt or at the deck's top level (Sparse 1.3 does), and it was measured only
    on R, C, independent sources and subckt instances: such decks keep ngspice's default
    solver, every other deck gets KLU. The control block is no circuit."""
    good = ".subckt a A Y VGND\nR0 A Y 10\nC0 Y VGND 1f\n.ends\n"
    island = ".subckt b A Y VGND\nR0 A Y 10\nC0 isl VGND 1f\nC1 isl Y 1f\n.ends\n"
    assert models.solver(good) == [models.SOLVER] and models.floating_nodes(good) == []
    assert models.floating_nodes(good + island) == ["b:isl"] and models.solver(good + island) == []
    # a name that conducts in one subckt and floats in another is found in the second
    assert models.floating_nodes(island.replace("isl", "Y2") + good.replace("Y", "Y2")) == ["b:Y2"]
    assert not models.only_library_fets("* comment naming sky130_fd_pr__res_generic_po\n")
    top = good + "Vd d 0 1\nX1 d y 0 a\nIin y 0 EXP(0 1 1n 20p 1n 200p)\n"
    ctl = ".control\ntran 1p 1n\nlet g = 1\nalter @ihit0[exp] = [ 0 1 ]\n.endc\n"
    assert models.solver(top + ctl) == [models.SOLVER]
    assert models.floating_nodes(top + "Cx nx 0 1f\nIx nx 0 1\n") == [f"{models.TOP}:nx"]
    assert models.floating_nodes(top + "Cx nx 0 1f\nRx ny\n+ nx 1k\n") == []      # a continued line
    for foreign in ("Ghit0 hit0 0 shape 0 1", "E1 a 0 b 0 2", "Bx a 0 V=1", "D1 a 0 dmod",
                    "Fx a 0 Vd 1", "Hx a 0 Vd 1", "a1 [x] [y] seegen"):
        deck = top + foreign + "\n" + ctl
        assert models.foreign_elements(deck) == [foreign.split()[0]], foreign
        assert models.solver(deck) == [], foreign


def test_solver_is_written_into_the_deck_and_reads_its_includes(tmp_path):
    """run() decides on the deck and the netlists it includes (not the model files) and
    writes its choice after the title line, so that a kept deck shows what ran."""
    (tmp_path / "dut.spice").write_text(".subckt d A Y\nR0 A Y 1k\nC0 Y 0 1f\n.ends\n")
    deck = tmp_path / "deck.sp"
    body = ("* title\n.include dut.spice\nV1 a 0 PWL(0 0 1n 1.8)\nX1 a y d\n"
            ".control\ntran 10p 1n\nmeas tran vy find v(y) at=1n\nquit\n.endc\n.end\n")
    deck.write_text(body)
    models.write_spiceinit(tmp_path)
    r = models.run(tmp_path, "deck.sp", 60)
    text = deck.read_text()
    assert text.splitlines()[1:3] == ["* solver: KLU (slewlab.verify.models)", models.SOLVER], text
    assert "vy" in r.stdout
    (tmp_path / "dut.spice").write_text(".subckt d A Y\nR0 A Y 1k\nC0 Y 0 1f\nC1 Y fl 1f\n.ends\n")
    models.run(tmp_path, "deck.sp", 60)
    text = deck.read_text()
    assert models.SOLVER not in text and "* solver: Sparse 1.3" in text and text.count("* solver") == 1


def test_klu_failure_runs_again_on_sparse(tmp_path, monkeypatch):
    """A deck that KLU stops with "timestep too small" (here a node only capacitors touch,
    which the choice would give Sparse: forced to KLU) runs again on Sparse 1.3 and gives
    its values; the deck then says why, and no other file is left behind."""
    body = ("V1 a 0 PWL(0 1 1n 1)\nR1 a b 1k\nC1 b 0 1p\nC2 a isl 1f\nC3 isl 0 1f\n"
            ".tran 10p 2n\n.meas tran vb FIND v(b) AT=1.5n\n.end\n")
    (tmp_path / "plain.sp").write_text(f"* island on Sparse\n{body}")
    want = models.run(tmp_path, "plain.sp", 60)
    assert "* solver: Sparse 1.3 (slewlab" in (tmp_path / "plain.sp").read_text()
    (tmp_path / "klu.sp").write_text(f"* island on KLU\n{body}")
    before = sorted(p.name for p in tmp_path.iterdir())
    monkeypatch.setattr(models, "solver", lambda text: [models.SOLVER])
    r = models.run(tmp_path, "klu.sp", 60)
    assert "* solver: Sparse 1.3 (KLU failed: " in (tmp_path / "klu.sp").read_text()
    vb = [ln for ln in r.stdout.splitlines() if ln.startswith("vb")]
    assert vb and vb == [ln for ln in want.stdout.splitlines() if ln.startswith("vb")]
    assert sorted(p.name for p in tmp_path.iterdir()) == before


@pytest.mark.parametrize("corner", CORNERS)
def test_characterize_point_and_leakage(inv_rc, tmp_path, corner, monkeypatch):
    """The Liberty characteriser (views/characterize.py) at every corner."""
    info = ch.cell_info(INV)
    info.netlist = inv_rc
    pts = [ch.Point("A", 0.05, 0.005, "p")]

    def go(tag, whole):
        res, leak = ch.simulate(info, LIB_CORNER[corner], pts, tmp_path / tag)
        r = res["p"]
        return {**{f"d{k}": v for k, v in r.delay.items()}, **{f"t{k}": v for k, v in r.trans.items()},
                **{f"e{k}": v for k, v in r.energy.items()}, **{f"c{k}": v for k, v in r.cap.items()},
                **{f"l{k}": v for k, v in enumerate(leak)}}
    fast, whole = both(go, monkeypatch)
    _same(fast, whole)
    deck = (tmp_path / "fast" / "deck.sp").read_text()
    assert "* FET part" in deck and ".lib " not in deck
    assert "* solver: KLU" in deck                   # the Liberty decks keep KLU (issue 26)
    assert ".lib " in (tmp_path / "whole" / "deck.sp").read_text()


def test_logic_check_and_tie_level(inv_rc, tmp_path, monkeypatch):
    """verify/sim.py: the logic check (every vector and arc) and a tie level."""
    ports = sim.subckt_ports(inv_rc, INV)
    table = {(0,): (1,), (1,): (0,)}

    def go(tag, whole):
        r = sim.check_logic(inv_rc, INV, ports, table, "ss", 10, 50, tmp_path / tag,
                            inputs=["A"], outputs=["Y"])
        assert r.passed and ("* FET part" in r.deck.read_text()) != whole
        assert "* solver: KLU" in r.deck.read_text()
        tie = sim.tie_level(inv_rc, INV, ports, "Y", "ss", 10, tmp_path / tag, high=True)
        return {**r.delays_ps, **{f"v{v.step}": v.measured[0] for v in r.vectors}, "tie": tie}
    _same(*both(go, monkeypatch))


def test_sequential_timing_upset_and_capture(tmp_path, monkeypatch):
    """seq/timing.py (a clock arc and a setup search, as characterize_seq runs them),
    seq/upset.py (a critical-charge search) and seq/capture.py, on the latch's schematic."""
    spec = S.load(LATCH)
    dut = hardness.schematic_dut(spec)
    corner = "ff"
    sl, ld = ch.slew_axis(LATCH), ch.load_axis(LATCH)
    p = cs.Plan(arcs=[cs.clock_arc(spec, "c_0_0", sl[2], ld[2])],
                searches=[cs.setup_search(spec, "sr_0_0", "rise", sl[0], sl[0])])
    cases = states.hold_cases(spec, [("M",)], [20, 40, 80], 3, Strike(), values=(1,), phases=(0,))

    def go(tag, whole):
        vals = {}
        for d in cs.decks(dut, LIB_CORNER[corner], p, spec)[:2]:
            assert ("* FET part" in d[1]) != whole
            vals |= ch.run_deck(tmp_path / tag / d[0], d[1], dut.text, d[2])
        o = upset.run(dut, corner, cases, tmp_path / tag / "upset", Strike(), 1)
        o = next(iter(o.values()))
        assert o.upset_fc is not None
        vals |= {"up": o.upset_fc, "surv": o.survived_fc, "qint": o.integrated_fc}
        cap = capture.deck(dut, spec, corner)[0]
        assert ("* FET part" in cap) != whole
        assert capture.check(dut, spec, corner, tmp_path / tag / "capture") == []
        decks = list((tmp_path / tag).rglob("*.sp"))      # each writer's deck keeps KLU
        assert len(decks) >= 4 and all("* solver: KLU" in d.read_text() for d in decks), decks
        return vals
    _same(*both(go, monkeypatch))
