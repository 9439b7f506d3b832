"""PNG of the routability bench: the placed cells by kind, and the detailed router's
violation markers (from its -output_drc report). Written on request only."""
from __future__ import annotations

import re
from pathlib import Path

from .placed_design import Design

COLOURS = {"logic": "#9ecae1", "tap": "#fdae6b", "fill": "#eeeeee"}
_BBOX = re.compile(r"bbox = \(([\d.]+), ([\d.]+)\) - \(([\d.]+), ([\d.]+)\)")


def markers(drc_report: str) -> list[tuple[float, float, float, float]]:
    return [tuple(float(v) for v in m.groups()) for m in _BBOX.finditer(drc_report)]


def draw(design: Design, drc_report: str, out: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    x0, y0, x1, y1 = design.core
    fig, ax = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 1))
    for i in design.insts:
        ax.add_patch(Rectangle((i.x, i.y), i.macro.width, i.macro.height, lw=0.3,
                               ec="#555555", fc=COLOURS[i.macro.kind]))
    for bx0, by0, bx1, by1 in markers(drc_report):
        cx, cy = (bx0 + bx1) / 2, (by0 + by1) / 2
        ax.plot(cx, cy, "x", color="red", ms=8, mew=2)
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_title(title)
    ax.set_xlabel("um")
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)
