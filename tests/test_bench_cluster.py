"""Generator benchmarks of issue 7 built by the generator itself (build.generate), which takes
the clustered path (generator/cluster.py) for cells of cluster.CLUSTER_MIN devices and more:
the 28-transistor mirror full adder, the 16-transistor DICE latch with its clocked input and
the 40-transistor DICE master-slave flip-flop (tests/cases/bench/*.spice). Each: Magic
drc(full) and the kit's KLayout deck between taps and in an abutment array, netgen LVS of
the extraction against the benchmark netlist, every pin >= 2 via access points; the
generator's own CPU seconds are printed. The full adder is built twice: the same GDS bytes.
A cell that cannot fit fails with one line naming the constraint."""
import shutil
import time
from pathlib import Path

import pytest

from slewlab.generator import build as gen, cluster, netlist
from slewlab.generator.netlist import NetlistError
from slewlab.verify import cell as check, lvs as lvs_mod, magic

from conftest import built_gds

BENCH = Path(__file__).parent / "cases" / "bench"
DEVICES = {"fa28": 28, "dicelat16": 16, "dff40": 40}


def _build(name: str, build: Path):
    src = BENCH / f"{name}.spice"
    c0 = time.process_time()
    res = gen.generate(name, build / "cells" / name, src)
    cpu = time.process_time() - c0
    print(f"{name}: {len(netlist.parse(src).devices)} devices, {res.sites} sites, "
          f"{cpu:.1f} s CPU ({res.seconds:.1f} s wall), place gap {res.place_gap}, "
          f"route gap {res.route_gap}, access {res.pins}")
    return res


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_bench_clustered_clean(name, tmp_path):
    src = BENCH / f"{name}.spice"
    assert len(netlist.parse(src).devices) == DEVICES[name]
    build = tmp_path / "build"
    res = _build(name, build)
    assert res.parts and len(res.parts["row"]) >= 2          # the clustered path was taken
    assert res.sites <= cluster.MAX_SITES                     # fits between two taps
    assert min(res.pins.values()) >= 2, res.pins
    (build / "cells" / "slewlab_tap").mkdir(parents=True)
    shutil.copy(built_gds("slewlab_tap"), build / "cells" / "slewlab_tap" / "slewlab_tap.gds")
    for c in check.drc(name, build):
        assert c.magic == {}, f"Magic drc(full) on {c.layout}: {c.magic}"
        assert c.klayout == {}, f"KLayout deck on {c.layout}: {c.klayout}"
    net = magic.extract(res.gds, name, tmp_path / "lvs", "lvs")
    r = lvs_mod.lvs(net, name, src, name, tmp_path / "lvs")
    assert r.passed, r.reasons
    if name == "fa28":    # the cheapest (41 CPU s with its checks, dicelat16 83): built again, byte for byte
        again = _build(name, tmp_path / "again")
        assert again.gds.read_bytes() == res.gds.read_bytes()


def _inverters(tmp_path: Path, n: int) -> Path:
    src = tmp_path / "wide.spice"
    ins, outs = [f"A{i}" for i in range(n)], [f"Y{i}" for i in range(n)]
    lines = [f".subckt wide {' '.join(ins + outs)} VGND VNB VPB VPWR"]
    for i in range(n):
        lines += [f"XN{i} Y{i} A{i} VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15",
                  f"XP{i} Y{i} A{i} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15"]
    src.write_text("\n".join(lines + [".ends", ""]))
    return src


def test_too_wide_fails_naming_the_tap_pitch(tmp_path):
    """48 inverters: 48 gate columns take at least 72 sites as parts of 2 columns (3 sites
    each), more than the 63 that two taps allow; 42 columns pass this check."""
    assert cluster.PART_COLUMNS == 2 and cluster.MAX_SITES == 63
    assert cluster.least_sites(42, 2) == 63 and cluster.least_sites(43, 2) == 66
    assert cluster.least_sites(48, 2) == 72
    src = _inverters(tmp_path, 48)
    t0 = time.process_time()
    with pytest.raises(NetlistError) as e:
        gen.generate("wide", tmp_path / "out", src)
    msg = str(e.value)
    assert "\n" not in msg and time.process_time() - t0 < 5
    assert msg.startswith("wide: 48 gate columns need at least 72 sites as parts of 2 columns") and "between two taps" in msg
    assert "latch-up" in msg


def test_track_count_check_names_the_boundary():
    """15 nets from part 0 to part 2 cross both boundaries: more than the 14 met1 tracks."""
    many = [{f"P{i}": f"n{i}" for i in range(15)}, {"P0": "x"}, {f"P{i}": f"n{i}" for i in range(15)}]
    with pytest.raises(NetlistError, match=r"^c: 15 nets cross between parts 0 and 1, more than the "
                                           r"14 met1 tracks of a row$"):
        cluster._check_tracks("c", many, set())
    cluster._check_tracks("c", [u | {} for u in many[:1]] + [{"P0": "x"}] +
                          [{f"P{i}": f"n{i}" for i in range(14)}], set())


def test_partition_keeps_devices_whole_and_parts_small():
    """Every column in one part, at most 3 a part, the fingers of a device (nand2_2's two
    fingers each) together; the full adder's partition is proven optimal."""
    from slewlab import paths
    from slewlab.generator import fingers
    for src in (BENCH / "fa28.spice", paths.CELLS / "slewlab_nand2_2" / "slewlab_nand2_2.spice"):
        cols = fingers.columns(netlist.parse(src))
        runs, gap = cluster.partition(cols, 3)
        assert sorted(i for r in runs for i in r) == list(range(len(cols)))
        assert all(1 <= len(r) <= 3 for r in runs)
        owner = {}
        for k, r in enumerate(runs):
            for i in r:
                for f in (cols[i].n, cols[i].p):
                    if f:
                        assert owner.setdefault(f.device, k) == k
        if src.name == "fa28.spice":
            assert gap == 0.0 and len(runs) == 5
    cols = fingers.columns(netlist.parse(paths.CELLS / "slewlab_inv_8" / "slewlab_inv_8.spice"))
    with pytest.raises(NetlistError, match=r"^device XMN folds into 4 gate columns, more than the 3 "
                                           r"a part holds$"):
        cluster.partition(cols, 3)


def test_split_nets_meet_on_the_middle_part():
    """A net on parts 0, 2 and 4 becomes n (parts 0, 2) and n__b (parts 2, 4), both on part
    2's pin (its second name P1__b); a net on two parts and a port stay whole."""
    uses = [{"P0": "n", "P1": "A"}, {"P0": "m"}, {"P1": "n", "P0": "m"}, {"P0": "A"},
            {"P2": "n", "P0": "A"}]
    out, alias = cluster.split_nets(uses, {"A"})
    assert alias == {(2, "P1__b"): "P1"}
    assert out == [{"P0": "n", "P1": "A"}, {"P0": "m"}, {"P1": "n", "P0": "m", "P1__b": "n__b"},
                   {"P0": "A"}, {"P2": "n__b", "P0": "A"}]


def test_npc_check_refuses_a_low_gate_contact_beside_diffusion_licons():
    """A poly licon on row 3 widens the npc band over an n diffusion licon at 1.45 um
    (licon.4a); on the gate line it does not."""
    from slewlab import template as T
    from slewlab.generator.geometry import box
    dcon = ("x", box("dcon", 900, T.N_LICON_TOP, 85))
    low = ("g", box("pcon", 300, T.row_y(3), 85))
    line = ("g", box("pcon", 300, T.GATE_Y, 85))
    assert cluster.npc_clear([line, dcon])
    assert not cluster.npc_clear([low, dcon])
    assert cluster.npc_clear([low])
