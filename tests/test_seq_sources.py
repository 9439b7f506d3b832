"""Sources of the sequential cells (labs 5, 6): seq.toml, schematics, Verilog models,
placement constraints. No simulation of transistors here."""
import itertools
import tomllib

import pytest

from slewlab import paths
from slewlab.generator import netlist as gnet
from slewlab.labs import seq_report
from slewlab.seq import extracted, models, spec as S

SEQ = S.seq_cells()
FLAT_DEVICES = {"slewlab_dlat_1": 14, "slewlab_dicelat_1": 32, "slewlab_dff_1": 30,
                "slewlab_dicedff_1": 58}


def test_the_five_cells_are_there_and_pending():
    assert SEQ == ["slewlab_dff_1", "slewlab_dicedff_1", "slewlab_dicelat_1", "slewlab_dlat_1",
                   "slewlab_tmrdff_1"]
    for n in SEQ:
        assert paths.kind(n) == "seq"
        assert n in paths.source_cells() and (n in paths.LAYOUT_PENDING) == (n not in paths.cell_names())


@pytest.mark.parametrize("name", SEQ)
def test_storage_nodes_are_nets_of_the_schematic(name):
    spec = S.load(name)
    text, _ = S.schematic_text(spec)
    assert S.ports(text, name) == ([spec.clock, spec.data] if spec.clock < spec.data else
                                   [spec.data, spec.clock]) + list(paths.power_ports(name)) + [spec.output]
    assert all(extracted.has_node(text, name, n) for n in spec.storage)
    assert not extracted.has_node(text, name, "X9")
    if spec.kind == "ff":
        assert set(spec.master) < set(spec.storage)


def test_device_counts():
    counts = {n: seq_report.device_count(n) for n in SEQ}
    maj3 = S.subcell_source("slewlab_maj3_1", S.load("slewlab_tmrdff_1"))
    assert counts == FLAT_DEVICES | {"slewlab_tmrdff_1": 3 * FLAT_DEVICES["slewlab_dicedff_1"] + len(gnet.parse(maj3, "slewlab_maj3_1").devices)}
    for n in FLAT_DEVICES:   # library sizing, devices, one per line (the generator's parser)
        for d in gnet.parse(paths.CELLS / n / f"{n}.spice", n).devices:
            assert d.l == 150 and d.w in ((540, 1080) if d.kind == "n" else (1080,)), (n, d)


@pytest.mark.parametrize("name", SEQ)
def test_verilog_model_matches_seq_toml(name):
    spec = S.load(name)
    assert models.mismatches(spec) == []
    assert models.yosys_cells(name) == ({"$dlatch": 1} if spec.kind == "latch" else {"$dff": 1})


def test_model_check_fails_on_wrong_edge_and_level(tmp_path):
    ff = S.load("slewlab_dff_1")
    bad = tmp_path / "neg.v"
    bad.write_text((paths.CELLS / "slewlab_dff_1" / "slewlab_dff_1.v").read_text().replace("posedge", "negedge"))
    assert len(models.mismatches(ff, verilog=bad)) >= 3
    lat = S.load("slewlab_dlat_1")
    bad = tmp_path / "low.v"
    bad.write_text((paths.CELLS / "slewlab_dlat_1" / "slewlab_dlat_1.v").read_text().replace("if (GATE)", "if (!GATE)"))
    assert len(models.mismatches(lat, verilog=bad)) >= 3


def test_bad_seq_toml_is_one_line(tmp_path):
    d = tmp_path / "slewlab_x_1"
    d.mkdir()
    for body, msg in (('kind = "fifo"', "kind must be"),
                      ('kind = "latch"\nclock = "G"\nactive = 1\ndata = "D"\noutput = "Q"\n[storage]\nM = "D?"', "storage"),
                      ('kind = "ff"\nclock = "C"\nactive = 1\ndata = "D"\noutput = "Q"\n[storage]\nM = "D"', "master"),
                      ('kind = "latch"\nclock = "G"\nactive = 1\ndata = "D"\noutput = "Q"\nsettle_ns = 0\n[storage]\nM = "D"', "settle_ns"),
                      ("kind = [", "slewlab_x_1.seq.toml")):
        (d / "slewlab_x_1.seq.toml").write_text(body)
        with pytest.raises(S.SpecError, match=msg) as e:
            S.load("slewlab_x_1", tmp_path)
        assert "\n" not in str(e.value)
    with pytest.raises(S.SpecError, match="no such file"):
        S.load("slewlab_inv_1")


def test_held_levels():
    ff = S.load("slewlab_dicedff_1")
    h = ff.held(0, 1, 0)       # clock low: master open on D = 1, slave holds Q = 0
    assert (h["MX0"], h["MX1"], h["SX0"], h["SX1"]) == (1, 0, 0, 1)
    h = ff.held(1, 1, 0)       # clock high: master closed on Q
    assert (h["MX0"], h["SX0"]) == (0, 0)
    lat = S.load("slewlab_dlat_1")
    assert lat.held(1, 1, 1) == {"M": 0, "S": 1} and lat.held(0, 1, 0) == {"M": 1, "S": 0}


@pytest.mark.parametrize("name,latches", [("slewlab_dicelat_1", [""]), ("slewlab_dicedff_1", ["M", "S"])])
def test_place_toml_keeps_every_dice_pair_apart(name, latches):
    apart = tomllib.loads((paths.CELLS / name / f"{name}.place.toml").read_text())["apart"]
    spec = S.load(name)
    assert all(len(p) == 2 and set(p) <= set(spec.storage) for p in apart)
    want = {frozenset(p) for pre in latches for p in itertools.combinations([f"{pre}X{i}" for i in range(4)], 2)}
    assert {frozenset(p) for p in apart} == want
