"""The benches include only the FET part of the kit's model section when the cells use only
the library's two FETs: the same numbers as the whole section, in a fraction of the time."""
import pytest

from slewlab import tech
from slewlab.labs import bench as B, report
from slewlab.verify import cell as libcell
from slewlab.verify import magic, models, sim

from conftest import built_gds


def _deck(tmp_path):
    name = "slewlab_inv_1"
    built_gds(name)
    text, hdr, sub = B.netlist_text(magic.extract(libcell.gds(name), name, tmp_path / "ext", "rc"), name, "lib_")
    d = B.Deck("tt", width_ns=1.5, tmax_ps=10)
    d.add_cell(text)
    inv = B.Gate(sub, hdr, ["A"], "Y")
    for h in (1, 3):
        d.chain(f"inv_h{h}", inv, "A", h)
    return d


def test_fet_part_gives_the_same_numbers(tmp_path, monkeypatch):
    d = _deck(tmp_path)
    assert "* FET part" in d.text() and "models_bjt" not in d.text() and ".lib " not in d.text()
    fast = d.run(tmp_path / "fast")
    monkeypatch.setattr(models, "WHOLE_SECTION", True)
    assert d.model_lines()[0].startswith(".lib ")
    full = d.run(tmp_path / "full")
    assert fast.keys() == full.keys() and len(fast) == 4
    for k in fast:
        assert fast[k] == pytest.approx(full[k], rel=1e-9), k


def test_lab_device_currents_same_numbers(tmp_path, monkeypatch):
    """labs/report.py's unit device currents (FETs instanced in the deck itself)."""
    fast = report.device_currents("tt", tmp_path / "fast")
    monkeypatch.setattr(models, "WHOLE_SECTION", True)
    full = report.device_currents("tt", tmp_path / "full")
    assert fast.keys() == full.keys() and len(fast) == 6
    for k in fast:
        assert fast[k] == pytest.approx(full[k], rel=1e-9), k


def test_other_devices_get_the_whole_section():
    assert B.only_library_fets(f"X0 Y A VGND VNB {tech.NFET} w=1 l=0.15\nX1 Y A VPWR VPB {tech.PFET} w=1\n")
    assert not B.only_library_fets("X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=1 l=0.15\n")
    assert B.fet_section(sim.model_lib(), "no_such_corner") is None
