"""Signal contacts that fill their finger once routed.

The template steps a strip's licons away from the channel (layout.licon_ys) so that the
two channel rows stay free for gate contacts and horizontal li1. When the router has put
the strip's own net on the channel row beside it in the strip's column (an output going
straight from its n drain to its p drain, say), that row is no longer free: the strip may
reach it, and the licons may start at the finger's channel end and fill it (a 1.08 um p
finger takes 3 licons instead of 2: less drain resistance, the same diffusion). Only the
licons and the strip's own li1 change; the strip stays in its column, and its li1 keeps
li.3 from every other net's li1 (checked here, since the router placed those around the
strip it knew)."""
from dataclasses import replace

from .. import template as T
from .. import tech
from .geometry import Rect, box, too_close
from .layout import CONTACT_ENC_Y, LI_PAST, DiffTerm, Static, _diff_y, rails
from .netlist import POWER

ROW_HALF = tech.LI_W // 2


def _channel_row(t: DiffTerm, anchor: str) -> int | None:
    """The channel row beside a strip: above an n finger hanging from the gate line, below
    a p finger (p fingers always stand on the gate-line side)."""
    if t.side == "p":
        return T.CH_ROW_P
    return T.CH_ROW_N if anchor == "gate" else None


def _filled(t: DiffTerm, anchor: str) -> tuple[int, ...]:
    """Licon centres from the finger's channel end, one licon pitch apart."""
    y0, y1 = _diff_y(t.side, t.w, anchor)
    if t.side == "p":
        ys = range(y0 + CONTACT_ENC_Y, y1 - CONTACT_ENC_Y + 1, T.LICON_PITCH)
    else:
        ys = range(y1 - CONTACT_ENC_Y, y0 + CONTACT_ENC_Y - 1, -T.LICON_PITCH)
    return tuple(sorted(ys))


def _covers(shapes, net: str, x0: int, x1: int, y: int) -> bool:
    return any(n == net and r.layer == "li" and r.x0 <= x0 and r.x1 >= x1 and
               r.y0 <= y - ROW_HALF and r.y1 >= y + ROW_HALF for n, r in shapes)


def fill(st: Static, routed: list[tuple[str, Rect]]) -> Static:
    """The same geometry with every eligible signal strip refilled (see the module)."""
    terms, shapes = [], list(st.shapes)
    li = [(n, r) for n, r in st.shapes + routed + rails(st.width) if r.layer == "li"]
    for t in st.diff_terms:
        row = _channel_row(t, st.anchor)
        if t.net in POWER or row is None:
            terms.append(t)
            continue
        ys = _filled(t, st.anchor)
        yc = T.row_y(row)
        if len(ys) <= len(t.ys) or not _covers(routed, t.net, t.strip.x0, t.strip.x1, yc):
            terms.append(t)
            continue
        lo, hi = min(ys) - LI_PAST, max(ys) + LI_PAST
        if t.side == "p":   # reach down into the channel row's box, keep the strip's top
            y0, y1 = min(lo, yc + ROW_HALF - 1), max(hi, t.strip.y1)
        else:
            y0, y1 = min(lo, t.strip.y0), max(hi, yc - ROW_HALF + 1)
        strip = Rect("li", t.strip.x0, y0, t.strip.x1, y1)
        if any(n != t.net and too_close(strip, r, tech.LI_S) for n, r in li):
            terms.append(t)
            continue
        old = {(t.net, t.strip)} | {(t.net, box("dcon", t.x, y, tech.CONT // 2)) for y in t.ys}
        shapes = [s for s in shapes if s not in old]
        shapes.append((t.net, strip))
        shapes += [(t.net, box("dcon", t.x, y, tech.CONT // 2)) for y in ys]
        terms.append(replace(t, ys=ys, strip=strip))
    return replace(st, shapes=shapes, diff_terms=terms)
