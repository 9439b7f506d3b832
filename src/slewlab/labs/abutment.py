"""DRC of a trainee's cell as a library cell is used: between taps, next to a copy of
itself, next to its mirror image and under a flipped row, all in one flat layout (the
arrangements GAP apart), checked by one Magic drc(full) run and one run of the kit's
KLayout deck (feol, beol, offgrid) in parallel. Each error is put back in the arrangement
it lies in, so the verdict names the arrangement that failed."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..generator import arrange
from ..verify import klayout_drc, magic
from ..verify.tools import ToolError

SHOW_BOXES = 5   # error locations printed per rule (all of them go to the JSON)
Box = tuple[float, float, float, float]


@dataclass
class Placed:
    gds: Path          # hierarchical, for Magic
    flat: Path         # flat, for KLayout
    top: str
    ranges: dict[str, tuple[float, float, float]]   # kind -> (origin x, x lo, x hi), um
    tap_w: float

    def locate(self, box: Box) -> tuple[str, Box]:
        """The arrangement an error box lies in, and the box in the first cell's frame."""
        xc = (box[0] + box[2]) / 2
        half_gap = arrange.GAP * arrange.NM / 2
        for kind, (origin, lo, hi) in self.ranges.items():
            if lo - half_gap <= xc <= hi + half_gap:
                dx = origin + self.tap_w
                return kind, (round(box[0] - dx, 3), box[1], round(box[2] - dx, 3), box[3])
        raise ToolError(f"DRC error at x = {xc:.3f} um lies in no arrangement")


def place(gds: Path, top: str, wd: Path) -> Placed:
    return Placed(*arrange.arrangements_gds(gds, top, wd / "arrangements.gds"))


_XY = re.compile(r"(-?\d+(?:\.\d+)?(?:[eE]-?\d+)?),(-?\d+(?:\.\d+)?(?:[eE]-?\d+)?)")


def lyrdb_boxes(report: Path) -> dict[str, list[Box]]:
    """rule -> bounding boxes (um) of the KLayout report's items (a flat top cell)."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"unreadable lyrdb {report}: {e}") from None
    out: dict[str, list[Box]] = {}
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "?").strip().strip("'")
        pts = [(float(x), float(y)) for v in item.iterfind("values/value") for x, y in _XY.findall(v.text or "")]
        if not pts:
            raise ToolError(f"KLayout item of {rule} without a location in {report.name}")
        xs, ys = [p[0] for p in pts], [p[1] for p in pts]
        out.setdefault(rule, []).append((min(xs), min(ys), max(xs), max(ys)))
    return out


def run_magic(p: Placed, wd: Path) -> dict[str, list[Box]]:
    return magic.drc(p.gds, p.top, wd / "magic")


def run_klayout(p: Placed, wd: Path, threads: int = 1) -> dict[str, list[Box]]:
    # the deck's run on a few cells is its fixed start-up (~6 s CPU): more threads only add CPU
    counts = klayout_drc.drc(p.flat, p.top, wd / "klayout", threads=threads)
    boxes = lyrdb_boxes(wd / "klayout" / f"klayout_drc_{p.top}" / f"{p.top}.lyrdb")
    if {r: len(b) for r, b in boxes.items()} != counts:
        raise ToolError("KLayout report: item locations do not match the item counts")
    return boxes


def split(p: Placed, errors: dict[str, list[Box]]) -> dict[str, dict[str, list[Box]]]:
    """Errors per arrangement (every arrangement present, clean ones empty)."""
    out: dict[str, dict[str, list[Box]]] = {k: {} for k in p.ranges}
    for rule, boxes in errors.items():
        for b in boxes:
            kind, local = p.locate(b)
            out[kind].setdefault(rule, []).append(local)
    return out


def _where(boxes: list[Box]) -> str:
    shown = "; ".join(f"({b[0]:.3f},{b[1]:.3f})-({b[2]:.3f},{b[3]:.3f})" for b in boxes[:SHOW_BOXES])
    return shown + (f" and {len(boxes) - SHOW_BOXES} more" if len(boxes) > SHOW_BOXES else "")


def verdict(tool: str, per: dict[str, dict[str, list[Box]]]) -> tuple[bool, str, list[str], dict]:
    """(passed, summary, details, data) of one tool over all arrangements."""
    counts = {k: sum(len(b) for b in e.values()) for k, e in per.items()}
    failed = [k for k, n in counts.items() if n]
    short = {k: arrange.ARRANGEMENTS[k][0].split(" (")[0] for k in per}
    details = []
    for kind in failed:
        details.append(f"{arrange.ARRANGEMENTS[kind][0]}: {counts[kind]} error{'s' if counts[kind] != 1 else ''}")
        details += [f"  {len(b)} x {rule}: {_where(b)}" for rule, b in sorted(per[kind].items())]
    clean = [short[k] for k in per if not counts[k]]
    if clean:
        details.append("clean: " + "; ".join(clean))
    total = sum(counts.values())
    summary = f"{tool}, {len(per)} arrangements: {total} error{'s' if total != 1 else ''}"
    if failed:
        names = "; ".join(short[k] for k in failed)
        if "taps" in per and not per["taps"]:
            summary += f"; clean between taps but fails when abutted: {names}"
        else:
            summary += f"; fails {names}"
        summary += " (locations in um, frame of the arrangement's first cell)"
    data = {"count": total, "failed": failed,
            "arrangements": {k: {"count": counts[k], "errors": e} for k, e in per.items()}}
    return not failed, summary, details, data


def check(gds: Path, top: str, wd: Path) -> dict[str, tuple[bool, str, list[str], dict]]:
    """Magic and KLayout verdicts over all arrangements: {"drc": ..., "klayout": ...}."""
    p = place(gds, top, wd)
    with ThreadPoolExecutor(2) as ex:
        fm = ex.submit(run_magic, p, wd)
        fk = ex.submit(run_klayout, p, wd)
        mg, kl = fm.result(), fk.result()
    return {"drc": verdict("Magic drc(full)", split(p, mg)),
            "klayout": verdict(f"KLayout {klayout_drc.DECK[-1]} (feol, beol, offgrid)", split(p, kl))}
