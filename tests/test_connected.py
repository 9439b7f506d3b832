"""Every li1/met1 piece of a net is joined to a device contact (generator/connected.py)."""
import gdstk
import pytest

from slewlab import paths
from slewlab.generator import connected
from slewlab.generator.geometry import Rect
from slewlab.generator.netlist import POWER

from conftest import built_gds

STRIP = [("A", Rect("dcon", 100, 100, 270, 270)), ("A", Rect("li", 100, 0, 270, 700))]


def test_joined_net_passes():
    shapes = STRIP + [("A", Rect("li", 270, 500, 600, 670)),                    # abuts the strip
                      ("A", Rect("mcon", 400, 500, 570, 670)), ("A", Rect("m1", 300, 470, 1200, 700)),
                      ("A", Rect("mcon", 1000, 500, 1170, 670)), ("A", Rect("li", 1000, 400, 1170, 900))]
    assert connected.floating(shapes) == []


def test_island_is_found():
    island = Rect("li", 800, 1800, 970, 2300)              # a pin landing joined to nothing
    bad = connected.floating(STRIP + [("A", island)])
    assert bad == [("A", island)]
    # joined by met1 alone it is not floating; a corner touch does not join
    via = [("A", Rect("mcon", 100, 500, 270, 670)), ("A", Rect("mcon", 800, 1900, 970, 2070)),
           ("A", Rect("m1", 70, 470, 1000, 2100))]
    assert connected.floating(STRIP + [("A", island)] + via) == []
    assert connected.floating(STRIP + [("A", Rect("li", 270, 700, 500, 900))]) != []


LAYERS = {(67, 20): "li", (68, 20): "m1", (67, 44): "mcon", (66, 44): "dcon"}
PIN_PURPOSE = ((67, 16), (68, 16))


def _rect(p, layer: str) -> Rect:
    (x0, y0), (x1, y1) = p.bounding_box()
    return Rect(layer, round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def pin_shapes(cell: gdstk.Cell) -> list[tuple[str, Rect]]:
    """Each pin's pieces (its pin-purpose rectangles, named by the label inside) with the
    contacts under them: what a block router sees as the pin."""
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) not in PIN_PURPOSE:
            continue
        r = _rect(p, "li" if p.layer == 67 else "m1")
        net = next((lb.text for lb in cell.labels if lb.layer == p.layer and
                    r.x0 <= lb.origin[0] * 1000 <= r.x1 and r.y0 <= lb.origin[1] * 1000 <= r.y1), None)
        if net and net not in POWER:
            out.append((net, r))
    for p in cell.polygons:
        layer = LAYERS.get((p.layer, p.datatype))
        if layer in ("mcon", "dcon"):
            c = _rect(p, layer)
            for net in {n for n, r in out if connected.overlap(r, c)}:
                out.append((net, c))
    return out


def _pin_cell(name: str) -> gdstk.Cell:
    return next(c for c in gdstk.read_gds(str(built_gds(name))).cells if c.name == name)


@pytest.mark.parametrize("name", [n for n in paths.cell_names() if paths.kind(n) == "logic"])
def test_built_cells_have_no_floating_pin_metal(name):
    """On the GDS: every piece of every pin reaches a licon (of a device or a gate) through
    the pin's own li1, mcon and met1."""
    assert connected.floating(pin_shapes(_pin_cell(name))) == []


def test_gds_check_finds_a_pin_piece_cut_from_its_contacts():
    """inv_1 with the licons under one of A's pieces removed: that piece is floating."""
    cell = _pin_cell("slewlab_inv_1")
    shapes = pin_shapes(cell)
    assert connected.floating(shapes) == []
    a_pieces = [r for n, r in shapes if n == "A" and r.layer == "li"]
    lic = [r for n, r in shapes if n == "A" and r.layer == "dcon"]
    assert lic, "A has a gate licon"
    cut = [(n, r) for n, r in shapes if not (n == "A" and r.layer == "dcon")]
    bad = connected.floating(cut)
    assert bad and {r for _, r in bad} <= set(a_pieces)
