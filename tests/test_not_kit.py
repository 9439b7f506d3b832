"""No cell equals a kit cell in diffusion, poly and met1 (KLayout XOR)."""
import gdstk

from slewlab import paths
from slewlab.verify import kit_xor
from slewlab.verify.tools import pdk_path

from conftest import built_gds


def _library_gds(tmp_path, names):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for n in names:
        src = gdstk.read_gds(str(built_gds(n)))
        lib.add(*[c for c in src.cells if c.name == n])
    out = tmp_path / "ours.gds"
    lib.write_gds(str(out))
    return out


def test_no_cell_equals_a_kit_cell(tmp_path):
    names = paths.cell_names()
    res = kit_xor.xor_against_kit(_library_gds(tmp_path, names), names, tmp_path)
    assert res["compared"] > 400          # the whole sky130_fd_sc_hd library
    assert res["equal"] == []


def test_xor_finds_a_renamed_kit_cell(tmp_path):
    """A kit cell renamed into our library must be reported."""
    kit = gdstk.read_gds(str(pdk_path(*kit_xor.KIT_GDS)))
    inv = next(c for c in kit.cells if c.name == "sky130_fd_sc_hd__inv_1")
    copy = inv.copy("slewlab_inv_1", deep_copy=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(copy)
    gds = tmp_path / "renamed.gds"
    lib.write_gds(str(gds))
    res = kit_xor.xor_against_kit(gds, ["slewlab_inv_1"], tmp_path)
    assert ["slewlab_inv_1", "sky130_fd_sc_hd__inv_1"] in res["equal"]
