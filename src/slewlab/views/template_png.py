"""Draw the slewlab_tall row template as a PNG: the tap cell and a fill cell side by
side, rendered by KLayout in batch with the kit's layer colours and dimension rulers.

    python -m slewlab.views.template_png OUT.png

Works in a temporary directory; writes only OUT.png.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

from .. import template as T
from .. import kit, tech
from ..generator import draw

FILL_SITES = 2
NM = 1e-3

# Runs inside KLayout (pya); parameters come in as a JSON file.
_KLAYOUT_SCRIPT = r'''
import json
import pya

p = json.load(open(PARAMS))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.12")
view.set_config("ruler-color", "#000000")
idx = view.load_layout(p["gds"], True)
if p["lyp"]:
    view.load_layer_props(p["lyp"])
view.max_hier()
for ann in p["rulers"]:
    a = pya.Annotation()
    a.p1 = pya.DPoint(*ann["p1"])
    a.p2 = pya.DPoint(*ann["p2"])
    a.fmt = ann["text"]
    a.style = pya.Annotation.StyleCrossStart if ann.get("mark") else pya.Annotation.StyleArrowBoth
    a.outline = pya.Annotation.OutlineDiag
    a.xlabel_xalign = pya.Annotation.AlignCenter
    if ann.get("mark"):
        a.main_xalign = pya.Annotation.AlignRight
        a.main_yalign = pya.Annotation.AlignCenter
    view.insert_annotation(a)
view.zoom_box(pya.DBox(*p["box"]))
view.save_image_with_options(p["png"], p["w"], p["h"], 0, 0, 0, pya.DBox(*p["box"]), False)
'''


def _gds(path: Path) -> None:
    tap = draw.tap_cell(f"{T.LIB}_tap")
    fill = draw.fill_cell(f"{T.LIB}_fill_{FILL_SITES}", FILL_SITES)
    top = gdstk.Cell(f"{T.LIB}_template")
    tap_w = T.TAP_SITES * T.SITE_W
    top.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(fill, (tap_w * NM, 0)))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, tap, fill)
    lib.write_gds(str(path))


def _rulers() -> list[dict]:
    um = lambda v: v * NM  # noqa: E731
    w = (T.TAP_SITES + FILL_SITES) * T.SITE_W
    tap_w = T.TAP_SITES * T.SITE_W
    r = []
    def add(x0, y0, x1, y1, text):
        r.append({"p1": [um(x0), um(y0)], "p2": [um(x1), um(y1)], "text": text})
    for row in range(T.N_TRACKS):  # met1 track / routing row marks left of the cell
        y = um(T.row_y(row))
        r.append({"p1": [-0.25, y], "p2": [-0.25, y], "text": f"row {row}", "mark": True})
    add(w + 450, 0, w + 450, T.HEIGHT, f"height {T.HEIGHT / 1000:g} um = {T.N_TRACKS} tracks")
    add(w + 150, 0, w + 150, T.NWELL_Y, f"nwell edge {T.NWELL_Y / 1000:g}")
    add(tap_w, -600, tap_w + T.SITE_W, -600, f"site {T.SITE_W / 1000:g}")
    add(0, -600, tap_w, -600, f"tap {tap_w / 1000:g}")
    add(tap_w + T.SITE_W, T.HEIGHT, tap_w + T.SITE_W, T.HEIGHT + tech.NWELL_OVERHANG,
        f"ovh {tech.NWELL_OVERHANG / 1000:g}")
    add(tap_w + 2 * T.SITE_W - 120, -T.RAIL_MET1_HALF, tap_w + 2 * T.SITE_W - 120,
        T.RAIL_MET1_HALF, f"rail {2 * T.RAIL_MET1_HALF / 1000:g}")
    return r


LYP = ("libs.tech", "klayout", "tech", f"{tech.KIT}.lyp")


def lyp() -> str:
    """The kit's KLayout layer colours, where they lie ('' when absent: KLayout's defaults)."""
    try:
        return str(kit.path(*LYP))
    except kit.KitError:
        return ""


def render(gds: Path, out: Path, box: list[float], rulers: list[dict], width: int = 900) -> Path:
    """Draw the top cell of gds (all levels) inside box (um) to out.png with KLayout in batch."""
    out = Path(out).resolve()
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("klayout not found on PATH")
    with tempfile.TemporaryDirectory(prefix="slewlab_png_") as tmp:
        tmp = Path(tmp)
        params = {"gds": str(gds), "png": str(out), "lyp": lyp(), "rulers": rulers, "box": box,
                  "w": width, "h": int(width * (box[3] - box[1]) / (box[2] - box[0]))}
        (tmp / "params.json").write_text(json.dumps(params))
        script = tmp / "render.py"
        script.write_text(f"PARAMS = {str(tmp / 'params.json')!r}\n" + _KLAYOUT_SCRIPT)
        res = subprocess.run([klayout, "-zz", "-r", str(script)], capture_output=True, text=True,
                             cwd=tmp)
        if res.returncode != 0 or not out.exists():
            raise SystemExit(f"klayout failed ({res.returncode}):\n{res.stdout}\n{res.stderr}")
    return out


def main(out: Path) -> Path:
    w = (T.TAP_SITES + FILL_SITES) * T.SITE_W * NM
    h = T.HEIGHT * NM
    with tempfile.TemporaryDirectory(prefix="slewlab_tpl_") as tmp:
        gds = Path(tmp) / "template.gds"
        _gds(gds)
        return render(gds, out, [-0.9, -1.0, w + 0.9, h + 0.5], _rulers())


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python -m slewlab.views.template_png OUT.png")
    print(main(Path(sys.argv[1])))
