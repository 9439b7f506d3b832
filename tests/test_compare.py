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
    assert len(pairs) == 17   # inv 1-32, buf 1-16, nand2 1-2, nor2 1-2, maj3 1-2
    assert all(kit in names for _, kit in pairs)


def test_committed_report_covers_every_pair():
    text = compare.DOC.read_text()
    for corner in compare.ch.CORNERS:
        assert f"## {corner}" in text
    n = len(compare.ch.CORNERS)
    rows = [ln.split("|")[1:4] for ln in text.splitlines() if ln.startswith("| slewlab_")]
    for ours, kit in compare.pairs():
        # one row a corner, and one more a corner per input for PER_INPUT functions
        mine = [r for r in rows if [c.strip() for c in r[:2]] == [ours, kit]]
        per_input = [r for r in mine if "/" not in r[2]]
        assert len(mine) - len(per_input) == n, ours
        fn = ours.removeprefix("slewlab_").rsplit("_", 1)[0]
        assert (len(per_input) > 0) == (fn in compare.PER_INPUT), ours
    assert text.count("| ratio ours/kit |") == n
    # the bench on the kit cell against the kit's own Liberty, at every corner it has one
    with_lib = [c for c in compare.ch.CORNERS if compare.kitlib.lib_file(c).exists()]
    assert text.count("| ratio bench/lib |") == len(with_lib) == n
    # lab 1's bench (tau, p_inv, Cin/um) on every inverter pair at every corner
    assert "## Lab 1's bench on the inverters" in text
    for ours, kit in compare.pairs():
        if compare.lab1.is_inverter(ours):
            for corner in compare.ch.CORNERS:
                assert f"| {corner} | {ours} | {kit} |" in text, (corner, ours)


def test_kit_liberty_lookup_matches_its_grid():
    """At a grid point the kit reference is the mean of the kit's own rise and fall numbers
    (sky130_fd_sc_hd__ff_n40C_1v95.lib, inv_1, first slew and load: 9.89 and 15.19 ps)."""
    corner = next(c for c in compare.ch.CORNERS if c.startswith("ff_n40C_1v95"))
    v = compare.kitlib.arc_value(corner, "sky130_fd_sc_hd__inv_1", "A", "cell", 0.01, 0.0005)
    assert v == pytest.approx((0.0098887 + 0.0151856) / 2, rel=1e-6)
    with pytest.raises(ValueError, match="no cell"):
        compare.kitlib.cell_group(corner, "sky130_fd_sc_hd__nosuch_1")
