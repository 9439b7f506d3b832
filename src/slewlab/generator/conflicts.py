"""Which routing components cannot be drawn together: every pair of shapes closer than
their layers' rule (geometry.SPACING) between two components, or between a component and
the fixed geometry. Swept with numpy over x so that cells of 40 transistors stay fast."""
from collections import defaultdict

import numpy as np

from .geometry import SPACING, Rect
from .options import Comp

FIXED = -1                  # component index of fixed geometry (layout.Static, rails)
BIG = 10 ** 7


def edge_keepouts(width: int) -> list[tuple[str, Rect]]:
    """The cell's left and right edges as shapes of no net: a shape keeps half of its
    layer's spacing to them, so that any two cells abut clean."""
    out = []
    for layer in ("li", "poly", "m1", "mcon"):
        s = SPACING[frozenset([layer])]
        out.append(("__edge__", Rect(layer, -BIG, -BIG, -s // 2, BIG)))
        out.append(("__edge__", Rect(layer, width + s // 2, -BIG, BIG, BIG)))
    return out


class _Table:
    """All shapes of one layer as arrays."""

    def __init__(self):
        self.rows: list[tuple[int, int, int, int, int, int]] = []   # x0 y0 x1 y1 comp net

    def add(self, r: Rect, comp: int, net: int) -> None:
        self.rows.append((r.x0, r.y0, r.x1, r.y1, comp, net))

    def freeze(self) -> None:
        a = np.array(self.rows, dtype=np.int64).reshape(-1, 6)
        order = np.argsort(a[:, 0], kind="stable")
        self.a = a[order]
        self.maxw = int((self.a[:, 2] - self.a[:, 0]).max()) if len(self.a) else 0


def _pairs(ta: _Table, tb: _Table, rule: int, same_layer: bool):
    """Yield (comp_a, comp_b, notch) for shapes closer than rule (square sense); notch
    holds the two rectangles when they are one net's (a gap that a third shape may fill)."""
    b = tb.a
    if not len(ta.a) or not len(b):
        return
    bx0 = b[:, 0]
    for row in ta.a:
        x0, y0, x1, y1, ca, na = (int(v) for v in row)
        lo = np.searchsorted(bx0, x0 - rule - tb.maxw, side="left")
        hi = np.searchsorted(bx0, x1 + rule, side="left")
        if lo >= hi:
            continue
        c = b[lo:hi]
        dx = np.maximum(c[:, 0] - x1, x0 - c[:, 2])
        dy = np.maximum(c[:, 1] - y1, y0 - c[:, 3])
        close = (dx < rule) & (dy < rule) & (c[:, 4] != ca)
        if not close.any():
            continue
        same = c[:, 5] == na
        if same_layer:
            # one net's shapes may merge, but not meet at a corner or leave a notch
            merged = (dx <= 0) & (dy <= 0) & ~((dx == 0) & (dy == 0))
            bad = close & (~same | ~merged)
        else:
            bad = close & ~same
        for cb, x0b, y0b, x1b, y1b, nb in zip(c[bad][:, 4], c[bad][:, 0], c[bad][:, 1],
                                             c[bad][:, 2], c[bad][:, 3], c[bad][:, 5]):
            notch = ((x0, y0, x1, y1), (int(x0b), int(y0b), int(x1b), int(y1b))) if nb == na else None
            yield ca, int(cb), notch


def _gap(a: tuple, b: tuple) -> tuple[int, int, int, int]:
    """The region between two rectangles (x0, y0, x1, y1)."""
    xs = sorted([a[0], a[2], b[0], b[2]])
    ys = sorted([a[1], a[3], b[1], b[3]])
    return xs[1], ys[1], xs[2], ys[2]


def _filled(g: tuple, rects: list[Rect]) -> bool:
    """Is the gap region covered by one of these shapes (so the notch is not there)?"""
    return any(r.x0 <= g[0] and r.y0 <= g[1] and r.x1 >= g[2] and r.y1 >= g[3] for r in rects)


def compute(comps: list[Comp], fixed: list[tuple[str, Rect]]) -> tuple[set[tuple[int, int]], set[int]]:
    """Conflicting component pairs (i < j) and the components that conflict with fixed
    geometry (never drawable)."""
    nets: dict[str, int] = {}
    tables: dict[str, _Table] = defaultdict(_Table)
    for net, r in fixed:
        tables[r.layer].add(r, FIXED, nets.setdefault(net, len(nets)))
    for i, c in enumerate(comps):
        n = nets.setdefault(c.net, len(nets))
        for r in c.shapes:
            tables[r.layer].add(r, i, n)
    for t in tables.values():
        t.freeze()
    pairs: set[tuple[int, int]] = set()
    dead: set[int] = set()
    by_layer: dict[tuple[int, str], list[Rect]] = defaultdict(list)
    for i, c in enumerate(comps):
        for r in c.shapes:
            by_layer[i, r.layer].append(r)
    fixed_by: dict[tuple[str, str], list[Rect]] = defaultdict(list)
    for net, r in fixed:
        fixed_by[net, r.layer].append(r)
    for key, rule in SPACING.items():
        layers = sorted(key)
        la, lb = layers[0], layers[-1]
        if la not in tables or lb not in tables:
            continue
        for ca, cb, notch in _pairs(tables[la], tables[lb], rule, la == lb):
            if ca == FIXED and cb == FIXED:
                continue
            if ca != FIXED and cb != FIXED and comps[ca].group is not None \
                    and comps[ca].group == comps[cb].group:
                continue                     # alternatives: never drawn together
            if notch:
                net = comps[ca].net if ca != FIXED else comps[cb].net
                g = _gap(*notch)
                if any(_filled(g, by_layer[i, la]) for i in (ca, cb) if i != FIXED) \
                        or _filled(g, fixed_by[net, la]):
                    continue
            if ca == FIXED or cb == FIXED:
                dead.add(cb if ca == FIXED else ca)
            elif ca != cb:
                pairs.add((min(ca, cb), max(ca, cb)))
    return pairs, dead
