"""One port order for every view of a cell (slewlab/ports.py, issue 29): inputs, VGND VNB
VPB VPWR, outputs, as the kit's; the hand schematic, views/slewlab.spice, the Verilog
model's header, views/slewlab.v, the LEF's PINs, the generated layout's pin labels and its
extraction all take it, and LVS fails a .subckt line that does not (shared/cases/c-3 on
every logic cell). Each check fails on a damaged copy."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from slewlab import paths, ports
from slewlab.labs import config
from slewlab.verify import cell as check, magic, model
from slewlab.verify.tools import pdk_path
from slewlab.views import lef, library

from conftest import built_gds

CELLS = paths.cell_names()
CASE = paths.ROOT.parent / "shared" / "cases" / "c-3" / "check.py"
# our cells and the kit's cell of the same interface (the tie cells: the kit's conb_1 has both)
KIT = {"slewlab_inv_1": "inv_1", "slewlab_buf_1": "buf_1", "slewlab_nand2_1": "nand2_1",
       "slewlab_nor2_1": "nor2_1", "slewlab_maj3_1": "maj3_1", "slewlab_dlat_1": "dlxtp_1",
       "slewlab_dff_1": "dfxtp_1", "slewlab_fill_1": "fill_1", "slewlab_tiehi": "conb_1",
       "slewlab_tielo": "conb_1"}


def test_the_interface_is_the_kits_order():
    kit = pdk_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice").read_text()
    for ours, theirs in KIT.items():
        mine = ports.interface(ours)
        other = ports.subckt_ports(kit, f"sky130_fd_sc_hd__{theirs}")
        assert mine == [p for p in other if p in mine], (ours, mine, other)
    assert ports.interface("slewlab_dicedff_1") == ["CLK", "D", "VGND", "VPWR", "Q"]   # self-tapped
    assert ports.interface("slewlab_dicewn_1") is None                                 # a part


def lef_pins(text: str) -> dict[str, list[str]]:
    return {m.group(1): re.findall(r"(?m)^  PIN (\S+)$", m.group(0)) for m in lef._MACRO_RE.finditer(text)}


def label_order(gds) -> list[str]:
    top = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == gds.stem)
    return list(dict.fromkeys(lb.text for lb in top.labels if (lb.layer, lb.texttype) in magic._PIN_TEXT_LAYERS))


def problems(name: str, spice_view: str, verilog_view, lef_view: str, gds) -> list[str]:
    """Each view of `name` whose port order is not the interface's (Verilog: no power ports)."""
    want = ports.interface(name)
    sig = [p for p in want if p not in ports.POWER]
    got = {"schematic": (ports.subckt_ports(check.schematic(name).read_text(), name), want),
           "views/slewlab.spice": (ports.subckt_ports(spice_view, name), want),
           "Verilog model": (model.module_ports(check.verilog(name), name), sig),
           "views/slewlab.v": (model.module_ports(verilog_view, name), sig),
           "LEF": (lef_pins(lef_view).get(name), want),
           "layout labels": (label_order(gds), want)}
    return [f"{name} {view}: {have} not {w}" for view, (have, w) in got.items() if have != w]


def test_every_view_lists_the_ports_in_the_interface_order():
    spice, lef_text = library.SPICE.read_text(), lef.LEF_PATH.read_text()
    bad = [p for n in CELLS for p in problems(n, spice, library.VERILOG, lef_text, built_gds(n))]
    assert bad == []


def test_view_check_fails_on_swapped_ports(tmp_path):
    name = "slewlab_nand2_1"
    spice, lef_text = library.SPICE.read_text(), lef.LEF_PATH.read_text()
    bad_spice = spice.replace(f".subckt {name} A B ", f".subckt {name} B A ")
    bad_v = tmp_path / "slewlab.v"
    bad_v.write_text(library.VERILOG.read_text().replace(f"module {name} (A, B, Y)", f"module {name} (Y, A, B)"))
    macro = next(m.group(0) for m in lef._MACRO_RE.finditer(lef_text) if m.group(1) == name)
    pin = {p: re.search(rf"(?ms)^  PIN {p}\n.*?^  END {p}\n", macro).group(0) for p in ("A", "B")}
    bad_lef = lef_text.replace(macro, macro.replace(pin["A"], "@").replace(pin["B"], pin["A"]).replace("@", pin["B"]))
    lib = gdstk.read_gds(str(built_gds(name)))
    ports.order_labels(next(c for c in lib.cells if c.name == name), ["Y"])
    bad_gds = tmp_path / f"{name}.gds"
    lib.write_gds(str(bad_gds))
    found = problems(name, bad_spice, bad_v, bad_lef, bad_gds)
    assert [f.split(":")[0] for f in found] == [f"{name} {v}" for v in
                                                ("views/slewlab.spice", "views/slewlab.v", "LEF", "layout labels")]


def test_extraction_is_in_the_interface_order(tmp_path):
    """Magic numbers a GDS's ports in the order of its labels: the generator's order."""
    for name in ("slewlab_nand2_1", "slewlab_tiehi", "slewlab_dicedff_1", "slewlab_tmrdff_1"):
        spice = magic.extract(built_gds(name), name, tmp_path / name, "lvs")
        assert magic.subckt_ports(spice, name) == ports.interface(name)


def test_lab_target_out_of_order_is_refused(tmp_path, monkeypatch):
    """A lab whose target lists its reference's inputs in another order: one-line LabError."""
    lab = tmp_path / "labx"
    lab.mkdir()
    text = (config.LABS / "lab2_nand_nor" / "lab.toml").read_text()
    assert 'inputs = ["A", "B"]' in text
    (lab / "lab.toml").write_text(text.replace('inputs = ["A", "B"]', 'inputs = ["B", "A"]', 1))
    monkeypatch.setattr(config, "LABS", tmp_path)
    with pytest.raises(config.LabError, match="not those of slewlab_nand2_1 in its port order"):
        config.load("labx")


# ---- shared/cases/c-3 (issue 29) on every logic cell -----------------------------------------

def logic_cells() -> list[str]:
    """Every cell whose Verilog model has an output (not tap, not fill; the tie cells too)."""
    return [n for n in CELLS if check.io(n)[1]]


def _c3(name: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(CASE), name], cwd=paths.ROOT, capture_output=True,
                          text=True, timeout=300)


def test_case_c3_on_every_logic_cell():
    """c-3's six verdicts (undamaged match; W and L x1.014 fail; W x1.006 match; the first two
    ports, and the first and the last, swapped in the .subckt line fail) on each logic cell,
    two cells at a time. c-3 takes the FETs of the cell's own schematic: a hierarchical one
    (slewlab_tmrdff_1: library cells as instances) it refuses; test_damage.py swaps the
    ports of that one."""
    names = logic_cells()
    assert CASE.is_file(), f"{CASE} missing: shared/ must lie beside the project"
    for n in names:
        built_gds(n)
    with ThreadPoolExecutor(2) as ex:
        runs = dict(zip(names, ex.map(_c3, names)))
    hier = [n for n in names if check._library_instances(check.schematic(n).read_text())]
    assert hier == ["slewlab_tmrdff_1"]
    for n, r in runs.items():
        if n in hier:
            assert r.returncode == 1 and "no FET with w= l=" in r.stderr, (n, r.stdout, r.stderr)
            continue
        assert r.returncode == 0, (n, r.stdout[-2000:], r.stderr[-2000:])
        assert r.stdout.count(" -> ok") == 6 and "6 of 6 verdicts as wanted" in r.stdout, r.stdout
    assert len(runs) - len(hier) >= 24
