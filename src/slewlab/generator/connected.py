"""Every piece of a net's li1 and met1 joined to a device contact.

A piece that touches nothing of its net (an li1 island kept only to give a pin a landing)
would be written into the LEF port like the rest, and a block router landing on it would
leave the pin open; LVS of the cell alone does not see it. The router's model forbids it
(route.py, connect); this is the check on what was drawn."""
from __future__ import annotations

from .geometry import Rect

WIRES = ("li", "m1")
ANCHORS = ("dcon", "pcon")      # licon on diffusion or poly: the net reaches a device


def touch(a: Rect, b: Rect) -> bool:
    """Overlap or abutment (shared edge), as the layer's own connectivity."""
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1 and \
        (min(a.x1, b.x1) > max(a.x0, b.x0) or min(a.y1, b.y1) > max(a.y0, b.y0))


def overlap(a: Rect, b: Rect) -> bool:
    return min(a.x1, b.x1) > max(a.x0, b.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)


def _components(rects: list[Rect], joins) -> list[set[int]]:
    parent = list(range(len(rects)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if joins(rects[i], rects[j]):
                parent[find(i)] = find(j)
    out: dict[int, set[int]] = {}
    for i in range(len(rects)):
        out.setdefault(find(i), set()).add(i)
    return list(out.values())


def _joins(a: Rect, b: Rect) -> bool:
    if a.layer == b.layer and a.layer in WIRES:
        return touch(a, b)
    pair = {a.layer, b.layer}
    if pair in ({"mcon", "li"}, {"mcon", "m1"}, {"dcon", "li"}, {"pcon", "li"}):
        return overlap(a, b)
    return False


def floating(shapes: list[tuple[str, Rect]], power: tuple[str, ...] = ()) -> list[tuple[str, Rect]]:
    """The (net, rect) wire pieces joined to no device contact of their net (power nets,
    joined by their rails, are left out)."""
    bad = []
    for net in sorted({n for n, _ in shapes} - set(power)):
        rects = [r for n, r in shapes if n == net and r.layer in WIRES + ANCHORS + ("mcon",)]
        for comp in _components(rects, _joins):
            if not any(rects[i].layer in ANCHORS for i in comp):
                bad += [(net, rects[i]) for i in sorted(comp, key=lambda i: (rects[i].x0, rects[i].y0))
                        if rects[i].layer in WIRES]
    return bad
