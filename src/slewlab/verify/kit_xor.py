"""No slewlab cell may be a kit cell copied or renamed: XOR diffusion, poly and met1 of
each of our cells against every cell of the kit's sky130_fd_sc_hd GDS (aligned at the
lower-left of the placement boundary). A pair whose three XORs are all empty is equal."""
import json
from pathlib import Path

from .tools import ToolError, pdk_path, run

LAYERS = [(65, 20), (66, 20), (68, 20)]   # diff, poly, met1
KIT_GDS = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")

SCRIPT = r'''
import json, pya
ours = pya.Layout(); ours.read(OURS)
kit = pya.Layout(); kit.read(KIT)
layers = [tuple(l) for l in LAYERS]

def shapes(layout, cell):
    out = []
    bbox = cell.bbox()
    for l, d in layers:
        li = layout.find_layer(l, d)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        out.append(r)
    box = pya.Region()
    for r in out:
        box += r
    origin = box.bbox().p1 if not box.is_empty() else pya.Point(0, 0)
    return [r.moved(-origin.x, -origin.y).merged() for r in out]

kit_cells = [(c.name, shapes(kit, c)) for c in kit.each_cell() if not c.name.endswith("_pcell")]
equal = []
for name in NAMES:
    c = ours.cell(name)
    if c is None:
        raise SystemExit("slewlab: no cell %s in %s" % (name, OURS))
    mine = shapes(ours, c)
    if all(r.is_empty() for r in mine):
        continue
    for kname, kr in kit_cells:
        if all((a ^ b).is_empty() for a, b in zip(mine, kr)):
            equal.append([name, kname])
open(OUT, "w").write(json.dumps({"compared": len(kit_cells), "equal": equal}))
'''


def xor_against_kit(gds: Path, names: list[str], workdir: Path, kit_gds: Path | None = None) -> dict:
    """{'compared': kit cells compared, 'equal': [[ours, kit], ...]}."""
    workdir.mkdir(parents=True, exist_ok=True)
    kit = kit_gds or pdk_path(*KIT_GDS)
    out = workdir / "kit_xor.json"
    out.unlink(missing_ok=True)
    script = workdir / "kit_xor.py"
    script.write_text(f"OURS = {str(gds)!r}\nKIT = {str(kit)!r}\nLAYERS = {LAYERS!r}\n"
                      f"NAMES = {names!r}\nOUT = {str(out)!r}\n" + SCRIPT)
    run(["klayout", "-b", "-r", str(script)], cwd=workdir, timeout=900)
    if not out.exists():
        raise ToolError("kit XOR: KLayout wrote no result")
    return json.loads(out.read_text())
