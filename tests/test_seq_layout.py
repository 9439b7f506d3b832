"""Generated layouts of the sequential cells (those no longer in paths.LAYOUT_PENDING):
LVS against the hand schematic, clock-edge capture on the R+C extraction at every corner,
storage nodes named in the layout but no ports. DRC between taps and in arrays is in
test_cells.py (every built cell). Damaged copies: a storage node's n contacts cut (LVS and
capture fail), D and the clock labels swapped (both fail), the storage labels removed (the
benches refuse the extraction)."""
import pytest

from slewlab import paths, tech
from slewlab.seq import extracted, faults, spec as S, verify as seq_verify
from slewlab.verify import cell as check, magic
from slewlab.verify.model import SimError

from conftest import built_gds

SEQ_BUILT = [n for n in paths.cell_names() if paths.kind(n) == "seq"]


def test_some_sequential_cell_is_built():
    assert "slewlab_dlat_1" in SEQ_BUILT


@pytest.mark.parametrize("name", SEQ_BUILT)
def test_seq_lvs_against_hand_schematic(name):
    built_gds(name)
    r = check.lvs(name)
    assert r.passed, r.reasons


@pytest.mark.parametrize("name", SEQ_BUILT)
def test_seq_capture_on_extraction_every_corner(name):
    built_gds(name)
    bad = seq_verify.capture_failures(name)
    assert sorted(bad) == sorted(check.CORNERS) and len(bad) >= 3
    assert all(v == [] for v in bad.values()), bad


@pytest.mark.parametrize("name", SEQ_BUILT)
def test_storage_nodes_are_named_nets_not_ports(name):
    spec = S.load(name)
    # a folder of its own: the LVS test extracts into build/lvs/<name> at the same time
    net = magic.extract(built_gds(name), name, paths.BUILD / "seq_extract" / f"{name}_names", "lvs",
                        ports=set())
    ports = magic.subckt_ports(net, name)
    assert {spec.clock, spec.data, spec.output} <= set(ports)
    assert not set(spec.storage) & set(ports), ports
    text = net.read_text()
    assert all(extracted.has_node(text, name, n) for n in spec.storage)


# the planted layout faults on the ordinary latch, the DICE latch and the DICE flip-flop
# (assembled: their storage labels are the assembly's own, on one pin of each net)
FAULTED = [n for n in ("slewlab_dlat_1", "slewlab_dicelat_1", "slewlab_dicedff_1") if n in SEQ_BUILT]


def test_dice_latch_is_built():
    assert "slewlab_dicelat_1" in SEQ_BUILT


@pytest.mark.parametrize("name", FAULTED)
def test_cut_storage_node_fails_lvs_and_capture(damaged, name):
    spec = S.load(name)
    node = next(n for n, pol in spec.storage.items() if pol == "!D")
    build, edit = damaged
    src = built_gds(name)
    gds = edit(name, lambda c: None)
    assert faults.cut_node_gds(src, name, node, gds) >= 1
    r = check.lvs(name, build)
    assert not r.passed
    bad = seq_verify.capture_failures(name, build, corners=("tt",))   # one corner shows it
    assert bad["tt"], bad


@pytest.mark.parametrize("name", FAULTED)
def test_swapped_d_and_clock_labels_fail_lvs_and_capture(damaged, name):
    spec = S.load(name)
    build, edit = damaged
    src = built_gds(name)
    gds = edit(name, lambda c: None)
    assert faults.swap_labels_gds(src, name, spec.data, spec.clock, gds) >= 2
    r = check.lvs(name, build)
    assert not r.passed
    bad = seq_verify.capture_failures(name, build, corners=("tt",))   # one corner shows it
    assert bad["tt"], bad


def test_unlabelled_storage_nodes_are_refused(damaged):
    name = "slewlab_dlat_1"
    build, edit = damaged

    def strip(c):
        for lb in [lb for lb in c.labels if (lb.layer, lb.texttype) == tech.LI_NET_TEXT]:
            c.remove(lb)
    edit(name, strip)
    with pytest.raises(SimError, match="label the storage nets"):
        extracted.extracted_dut(name, build)


def test_voted_flip_flop_faults_fail_lvs(damaged):
    """slewlab_tmrdff_1: a storage node of one copy cut, and D swapped with CLK, fail LVS
    (the capture of a faulted copy is the voter's to mask; the DICE flip-flop's faults
    above show capture failing, and the voted one's capture on R+C at every corner runs
    above: kept out here for the suite's time)."""
    name = "slewlab_tmrdff_1"
    build, edit = damaged
    src = built_gds(name)
    gds = edit(name, lambda c: None)
    assert faults.cut_node_gds(src, name, "XFB.SX1", gds) >= 1
    assert not check.lvs(name, build).passed
    assert faults.swap_labels_gds(src, name, "D", "CLK", gds) >= 2
    assert not check.lvs(name, build).passed
