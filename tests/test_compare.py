"""The kit comparison: every logic row cell has a kit counterpart and a row in the report."""
import gdstk
import pytest

from slewlab.views import compare


def test_kit_match_is_same_function_nearest_drive():
    assert compare.kit_match("slewlab_inv_8") == "sky130_fd_sc_hd__inv_8"
    assert compare.kit_match("slewlab_nand2_2") == "sky130_fd_sc_hd__nand2_2"
    assert compare.kit_match("slewlab_nor2_4") == "sky130_fd_sc_hd__nor2_2"   # nearest drive
    with pytest.raises(ValueError):
        compare.kit_match("slewlab_tiehi")


def test_kit_cells_exist_in_kit_gds():
    names = {c.name for c in gdstk.read_gds(str(compare.kit_gds())).cells}
    pairs = compare.pairs()
    assert len(pairs) == 16   # + inv_16, inv_32, maj3_1, maj3_2
    assert all(kit in names for _, kit in pairs)


def test_committed_report_covers_every_pair():
    text = compare.DOC.read_text()
    for corner in compare.ch.CORNERS:
        assert f"## {corner}" in text
    for ours, kit in compare.pairs():
        assert text.count(f"| {ours} | {kit} |") == 2
    assert text.count("| ratio ours/kit |") == 2
