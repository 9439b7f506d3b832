"""Rectangles in nm and the spacing rules between the layers the generator draws.

Layers are named for what they are to the rules: ndiff/pdiff (diffusion), poly, dcon
(licon on diffusion), pcon (licon on poly), li, mcon, m1. Spacing is checked as Magic
does, in the square (max-norm) sense: two shapes are too close when they are closer than
the rule in both x and y at once."""
from dataclasses import dataclass

from .. import tech


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def grow(self, d: int) -> "Rect":
        return Rect(self.layer, self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def contains(self, x0: int, y0: int, x1: int, y1: int) -> bool:
        return self.x0 <= x0 and self.y0 <= y0 and self.x1 >= x1 and self.y1 >= y1

    @property
    def area(self) -> int:
        return (self.x1 - self.x0) * (self.y1 - self.y0)


def box(layer: str, xc: int, yc: int, half_x: int, half_y: int | None = None) -> Rect:
    hy = half_x if half_y is None else half_y
    return Rect(layer, xc - half_x, yc - hy, xc + half_x, yc + hy)


def span(layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
    """A rectangle from two corners in any order."""
    return Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def gap(a: Rect, b: Rect) -> tuple[int, int]:
    """(dx, dy) between two rectangles; negative when they overlap in that axis."""
    return max(a.x0 - b.x1, b.x0 - a.x1), max(a.y0 - b.y1, b.y0 - a.y1)


def touch(a: Rect, b: Rect) -> bool:
    dx, dy = gap(a, b)
    return dx <= 0 and dy <= 0 and not (dx == 0 and dy == 0)


def too_close(a: Rect, b: Rect, rule: int) -> bool:
    dx, dy = gap(a, b)
    return dx < rule and dy < rule


# Spacing between layers (nm): applies between different nets, and between shapes of
# one net that do not touch (a notch). Unlisted pairs do not interact.
SPACING: dict[frozenset, int] = {
    frozenset(["li"]): tech.LI_S,
    frozenset(["poly"]): tech.POLY_S,
    frozenset(["m1"]): tech.MET1_S,
    frozenset(["mcon"]): tech.MCON_S,
    frozenset(["dcon"]): tech.CONT,
    frozenset(["pcon"]): tech.CONT,
    frozenset(["dcon", "pcon"]): tech.CONT,
    frozenset(["pcon", "ndiff"]): tech.PLICON_NDIFF_S,
    frozenset(["pcon", "pdiff"]): tech.PLICON_PDIFF_S,
    frozenset(["poly", "ndiff"]): tech.POLY_DIFF_S,
    frozenset(["poly", "pdiff"]): tech.POLY_DIFF_S,
    frozenset(["poly", "dcon"]): tech.LICON_GATE_S_SC,
}
# Conductors: shapes of two nets on these layers must never touch (a short).
CONDUCTORS = {"poly", "li", "m1"}
# Shapes that may overlap a conductor of another net's layer only as drawn devices.
DIFFUSION = {"ndiff", "pdiff"}


def rule(la: str, lb: str) -> int | None:
    return SPACING.get(frozenset([la, lb]))


def conflict(a: Rect, b: Rect, same_net: bool) -> bool:
    """Would drawing both break a spacing rule (or short two nets)?"""
    r = rule(a.layer, b.layer)
    if r is None:
        return False
    if same_net and a.layer == b.layer:
        dx, dy = gap(a, b)
        if dx <= 0 and dy <= 0 and (dx, dy) != (0, 0):
            return False            # one piece of metal (a corner-only touch is a notch)
    elif same_net:
        return False                # e.g. a net's own contact on its own poly
    return too_close(a, b, r)
