"""The layout versions of the planted faults (seq/faults.py) on a small drawn case: the
right contacts go, the labels swap; bad requests are one-line errors."""
import math

import gdstk
import pytest

from slewlab import tech
from slewlab.seq import faults


def toy(path):
    """Two nets on li1: X0 over an n+ and a p+ diffusion contact, Y over an n+ contact."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("toy")
    rect = lambda x0, y0, x1, y1, lay: c.add(gdstk.rectangle((x0, y0), (x1, y1), *lay))   # noqa: E731
    rect(0, 0, 1, 1, tech.DIFF); rect(-0.1, -0.1, 1.1, 1.1, tech.NSDM)      # n+ diffusion
    rect(0, 3, 1, 4, tech.DIFF); rect(-0.1, 2.9, 1.1, 4.1, tech.PSDM)      # p+ diffusion
    rect(3, 0, 4, 1, tech.DIFF); rect(2.9, -0.1, 4.1, 1.1, tech.NSDM)      # another n+
    rect(0.3, 0.3, 0.47, 0.47, tech.LICON); rect(0.3, 3.3, 0.47, 3.47, tech.LICON)
    rect(3.3, 0.3, 3.47, 0.47, tech.LICON)
    rect(0.2, 0.2, 0.6, 3.6, tech.LI)                                      # X0 strap
    rect(3.2, 0.2, 3.6, 0.6, tech.LI)                                      # Y
    c.add(gdstk.Label("X0", (0.4, 2.0), layer=tech.LI_LABEL[0], texttype=tech.LI_LABEL[1]))
    c.add(gdstk.Label("Y", (3.4, 0.4), layer=tech.LI_LABEL[0], texttype=tech.LI_LABEL[1]))
    lib.write_gds(str(path))
    return path


def _licons(path):
    c = next(c for c in gdstk.read_gds(str(path)).cells if c.name == "toy")
    return sorted(tuple(round(v, 2) for v in p.bounding_box()[0]) for p in c.polygons
                  if (p.layer, p.datatype) == tech.LICON)


def test_cut_removes_only_the_nodes_n_contacts(tmp_path):
    src = toy(tmp_path / "toy.gds")
    assert faults.cut_node_gds(src, "toy", "X0", tmp_path / "cut.gds") == 1
    assert _licons(tmp_path / "cut.gds") == [(0.3, 3.3), (3.3, 0.3)]
    with pytest.raises(ValueError, match="no label X9"):
        faults.cut_node_gds(src, "toy", "X9", tmp_path / "bad.gds")


def test_swap_labels(tmp_path):
    src = toy(tmp_path / "toy.gds")
    assert faults.swap_labels_gds(src, "toy", "X0", "Y", tmp_path / "sw.gds") == 2
    c = next(c for c in gdstk.read_gds(str(tmp_path / "sw.gds")).cells if c.name == "toy")
    assert {lb.text: tuple(lb.origin) for lb in c.labels} == {"Y": (0.4, 2.0), "X0": (3.4, 0.4)}
    with pytest.raises(ValueError, match="not both present"):
        faults.swap_labels_gds(src, "toy", "X0", "GATE", tmp_path / "bad.gds")


def test_pair_distances(tmp_path):
    from slewlab.seq import pairs_layout
    src = toy(tmp_path / "toy.gds")
    d, best = pairs_layout.distances(src, "toy", [("X0", "Y")])
    # X0's contacts at x 0.30..0.47 (y 0.3 and 3.3), Y's at x 3.30..3.47, y 0.3: 2.83 um apart
    assert d == {("X0", "Y"): 2.83} and best == pytest.approx(math.hypot(2.83, 2.83), abs=1e-3)
    with pytest.raises(ValueError, match="no label GATE"):
        pairs_layout.distances(src, "toy", [("X0", "GATE")])


def joined_toy(path):
    """toy() with a third n+ contact (x 6.3) on an li1 island of its own, joined to Y's li1
    through mcon, met1 and back: one label for the net, as an assembled cell draws it; and
    a met2 bar across the met1 with no via (another net's wire: not joined)."""
    toy(path)
    lib = gdstk.read_gds(str(path))
    c = next(c for c in lib.cells if c.name == "toy")
    rect = lambda x0, y0, x1, y1, lay: c.add(gdstk.rectangle((x0, y0), (x1, y1), *lay))   # noqa: E731
    rect(6, 0, 7, 1, tech.DIFF); rect(5.9, -0.1, 7.1, 1.1, tech.NSDM)
    rect(6.3, 0.3, 6.47, 0.47, tech.LICON); rect(6.2, 0.2, 6.6, 1.6, tech.LI)
    rect(3.2, 0.6, 3.6, 1.6, tech.LI)
    rect(3.3, 1.3, 3.47, 1.47, tech.MCON); rect(6.3, 1.3, 6.47, 1.47, tech.MCON)
    rect(3.2, 1.2, 6.6, 1.6, tech.MET1)
    rect(4.5, -1, 4.8, 3, tech.MET2)
    lib.write_gds(str(path))
    return path


def test_a_net_is_traced_through_met1_from_its_one_label(tmp_path):
    from slewlab.seq import pairs_layout
    src = joined_toy(tmp_path / "j.gds")
    c = next(c for c in gdstk.read_gds(str(src)).cells if c.name == "toy")
    assert len(pairs_layout.net_contacts(c, "Y")) == 2 and len(pairs_layout.net_contacts(c, "X0")) == 2
    assert faults.cut_node_gds(src, "toy", "Y", tmp_path / "cut.gds") == 2
    assert _licons(tmp_path / "cut.gds") == [(0.3, 0.3), (0.3, 3.3)]


def test_sensitive_distances_take_the_rows_asked(tmp_path):
    from slewlab.seq import pairs_layout
    src = toy(tmp_path / "toy.gds")
    # X0's n contact (x 0.30..0.47, y 0.3) to Y's (x 3.30..3.47, y 0.3): 2.83 um in x only
    d, _ = pairs_layout.sensitive_distances(src, "toy", [(("X0", "n"), ("Y", "n"))])
    assert d == {("X0", "Y"): 2.83}
    # X0's p contact (y 3.3) to Y's n contact: farther, diagonal
    d, _ = pairs_layout.sensitive_distances(src, "toy", [(("X0", "p"), ("Y", "n"))])
    assert d == {("X0", "Y"): pytest.approx(math.hypot(2.83, 2.83), abs=1e-3)}
    with pytest.raises(ValueError, match="no p drain contact"):
        pairs_layout.sensitive_distances(src, "toy", [(("X0", "n"), ("Y", "p"))])


def wired_toy(path):
    """An assembled cell's case: X0 labelled on a piece of li1 with no diffusion contact,
    joined to its n+ drain elsewhere through mcon, met1, via1, met2 and back down; Y's drain
    beside it, its met2 crossing X0's met1 with no via between them (not joined)."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("toy")
    rect = lambda x0, y0, x1, y1, lay: c.add(gdstk.rectangle((x0, y0), (x1, y1), *lay))   # noqa: E731
    rect(4, 0, 5, 1, tech.DIFF); rect(3.9, -0.1, 5.1, 1.1, tech.NSDM)      # X0's n+ drain
    rect(7, 0, 8, 1, tech.DIFF); rect(6.9, -0.1, 8.1, 1.1, tech.NSDM)      # Y's n+ drain
    rect(4.3, 0.3, 4.47, 0.47, tech.LICON); rect(7.3, 0.3, 7.47, 0.47, tech.LICON)
    rect(0.2, 3.0, 0.6, 3.4, tech.LI)                                      # X0's label piece
    rect(4.2, 0.2, 4.6, 0.6, tech.LI); rect(7.2, 0.2, 7.6, 0.6, tech.LI)   # drains' li1
    rect(0.3, 3.1, 0.47, 3.27, tech.MCON); rect(0.2, 3.0, 8.0, 3.4, tech.MET1)   # up, along
    rect(2.3, 3.1, 2.45, 3.25, tech.VIA1); rect(2.2, 0.2, 2.6, 3.4, tech.MET2)   # down on met2
    rect(2.3, 0.3, 2.45, 0.45, tech.VIA1); rect(2.2, 0.2, 4.6, 0.6, tech.MET1)   # across
    rect(4.3, 0.3, 4.47, 0.47, tech.MCON)                                  # onto the drain's li1
    rect(7.2, 0.0, 7.6, 4.0, tech.MET2)                                    # Y's met2: no via
    c.add(gdstk.Label("X0", (0.4, 3.2), layer=tech.LI_LABEL[0], texttype=tech.LI_LABEL[1]))
    c.add(gdstk.Label("Y", (7.4, 0.4), layer=tech.LI_LABEL[0], texttype=tech.LI_LABEL[1]))
    lib.write_gds(str(path))
    return path


def test_cut_and_distances_follow_the_net_through_its_wires(tmp_path):
    from slewlab.seq import pairs_layout
    src = wired_toy(tmp_path / "toy.gds")
    # the label's own li1 lands on no diffusion: the drain two metals away is the net's
    assert faults.cut_node_gds(src, "toy", "X0", tmp_path / "cut.gds") == 1
    assert _licons(tmp_path / "cut.gds") == [(7.3, 0.3)]
    d, _ = pairs_layout.distances(src, "toy", [("X0", "Y")])
    assert d == {("X0", "Y"): 2.83}          # x 4.47 .. 7.30: X0's far drain, not its label
