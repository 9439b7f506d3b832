"""Lab 1's bench in the kit comparison (views/compare_lab1.py): gate width from an
extracted netlist, and ours against the kit's inverter on one bench, as measured."""
import pytest

from slewlab.verify import cell as libcell
from slewlab.verify import magic
from slewlab.views import characterize as ch
from slewlab.views import compare
from slewlab.views import compare_lab1 as lab1

NETLIST = """.subckt inv A Y VGND VPWR VPB VNB
X0 VPWR.t0 A.t1 Y.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.68 as=0.28 ps=2.68 w=1.08 l=0.15
X1 VGND.t0 A.t0 Y.t1 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.6 as=0.14 ps=1.6 w=0.54 l=0.15
R0 A A.t0 10
.ends
"""


def test_gate_width_sums_the_devices_on_the_pin(tmp_path):
    p = tmp_path / "inv.spice"
    p.write_text(NETLIST)
    assert lab1.gate_width(p, "A") == pytest.approx(1.62)
    with pytest.raises(ValueError, match="no device gate on B"):
        lab1.gate_width(p, "B")
    p.write_text(NETLIST.replace(" w=0.54", ""))       # damaged: a device without w=
    with pytest.raises(ValueError, match="has no w="):
        lab1.gate_width(p, "A")


@pytest.fixture(scope="module")
def inv1_pair(tmp_path_factory):
    """Our inv_1 and the kit's, R+C extracted, at tt: (Measure, tau, p_inv, width) each."""
    wd = tmp_path_factory.mktemp("lab1cmp")
    corner = next(c for c in ch.CORNERS if c.startswith("tt"))
    ours, kit = "slewlab_inv_1", compare.kit_match("slewlab_inv_1")
    a = ch.cell_info(ours)
    a.netlist = magic.extract(libcell.gds(ours), ours, wd / "ext", "rc")
    b = ch.CellInfo(kit, a.inputs, a.outputs, a.table, a.arcs,
                    magic.extract(compare.kit_gds(), kit, wd / "ext", "rc"), schematic_of=ours)
    out = {}
    for info in (a, b):
        m = compare.measure(info, corner, 1.0, wd / "sim")
        tau, p = lab1.tau_p(info.netlist, info.name, corner, wd / "lab1")
        out[info.name] = (m, tau, p, lab1.gate_width(info.netlist, "A"))
    return out[ours], out[kit]


def test_inv1_competes_with_the_kits(inv1_pair):
    """Issue 7's goals for inv_1 at tt (same bench, one run): FO4 delay and energy no
    worse than the kit's, lab 1's tau and p_inv no worse, Cin per um of gate width within
    5 %. Measured: FO4 93.6 / 96.2 ps, energy 19.6 / 20.6 fJ, tau 25.09 / 25.11 ps, p_inv
    0.740 / 0.812, Cin/um 1.555 / 1.581 fF (tau at ss is 0.5 % over: docs/compare_kit.md)."""
    (mo, tau_o, p_o, w_o), (mk, tau_k, p_k, w_k) = inv1_pair
    assert mo.delay <= mk.delay
    assert mo.energy <= mk.energy
    assert p_o <= p_k
    assert abs((mo.cin / w_o) / (mk.cin / w_k) - 1) <= 0.05
    assert 20 < tau_k < 30 and tau_o <= tau_k
