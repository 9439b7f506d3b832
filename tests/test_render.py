"""`slewlab render`: a built cell drawn beside the kit's cell of the same function (PNG)."""
import gdstk
import pytest

from slewlab import cli
from slewlab.views import render

from conftest import built_gds


def _png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")


def test_pair_holds_both_cells_side_by_side(tmp_path):
    built_gds("slewlab_nand2_1")
    box, labels = render.pair_gds("slewlab_nand2_1", "sky130_fd_sc_hd__nand2_1", tmp_path / "p.gds")
    top = next(c for c in gdstk.read_gds(str(tmp_path / "p.gds")).top_level())
    refs = {r.cell.name: r.origin for r in top.references}
    assert set(refs) == {"slewlab_nand2_1", "sky130_fd_sc_hd__nand2_1"}
    # ours at the origin (1.38 wide, 3 sites), the kit's one gap to its right
    assert refs["slewlab_nand2_1"] == (0, 0)
    assert refs["sky130_fd_sc_hd__nand2_1"][0] == pytest.approx(1.38 + render.GAP_UM)
    assert [l["text"] for l in labels] == ["slewlab_nand2_1 1.38 x 5.44", "nand2_1 (kit) 1.38 x 2.72"]
    assert box[2] == pytest.approx(1.38 + render.GAP_UM + 1.38 + render.MARGIN_UM)


def test_render_writes_png(tmp_path):
    built_gds("slewlab_inv_1")
    out = tmp_path / "inv.png"
    assert cli.main(["render", "slewlab_inv_1", str(out)]) == 0
    w, h = _png_size(out)
    assert w >= 900 and h > 0


def test_unknown_cell_and_kit_cell_are_one_line_errors(tmp_path, capsys):
    assert cli.main(["render", "slewlab_nand2_9", str(tmp_path / "x.png")]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and "not built" in err
    assert cli.main(["render", "slewlab_inv_1", str(tmp_path / "y.png"), "--kit", "sky130_fd_sc_hd__nope_1"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and "no such cell" in err
    assert not (tmp_path / "x.png").exists() and not (tmp_path / "y.png").exists()
