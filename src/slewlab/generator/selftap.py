"""Taps inside a self-tapped cell (paths.SELF_TAPPED): where an assembly puts slewlab_tap
sub-cells so that every stretch of the cell lies within template.TAP_REACH of one of its
own taps (LU.2 / LU.3 with no tap outside the cell), and the taps a built cell holds.

A row of sub-cells is covered when its first tap cell starts within TAP_REACH of the left
edge, two neighbouring tap cells are at most 2 x TAP_REACH (the template's MAX_TAP_PITCH)
apart, and the last ends within TAP_REACH of the right edge. Sub-cells that bring taps of
their own (a built self-tapped cell inside another) count in both orientations: the
assembler turns sub-cells after the taps are placed. Taps go on sub-cell boundaries: the
fewest, then the smallest end margin (what is left of the reach serves the neighbours),
then the leftmost. Pure functions on nm."""
from __future__ import annotations

import itertools

import gdstk

from .. import tech
from .. import template as T
from .netlist import NetlistError

NM = 1e-3
TAP = f"{T.LIB}_tap"
TAP_W = T.TAP_SITES * T.SITE_W

Span = tuple[int, int]


def tap_columns(cell: gdstk.Cell) -> list[Span]:
    """x extents of the tap diffusion in a flattened cell, overlapping shapes merged (a tap
    cell's p and n taps share one column)."""
    found = sorted((round(p.bounding_box()[0][0] / NM), round(p.bounding_box()[1][0] / NM))
                   for p in cell.polygons if (p.layer, p.datatype) == tech.TAP)
    out: list[list[int]] = []
    for a, b in found:
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [(a, b) for a, b in out]


def spans(cell: gdstk.Cell) -> list[Span]:
    """x extents of the tap cells inside a flattened cell: one tap cell's width around each
    column of tap diffusion."""
    return [((a + b) // 2 - TAP_W // 2, (a + b) // 2 + TAP_W // 2) for a, b in tap_columns(cell)]


def uncovered(width: int, taps: list[Span]) -> Span | None:
    """The first stretch of [0, width] beyond TAP_REACH of every tap cell, or None."""
    reach = T.TAP_REACH
    x = 0                                 # covered up to x
    for a, b in sorted(taps):
        if a - reach > x:
            return x, a - reach
        x = max(x, b + reach)
    return None if x >= width else (x, width)


def margins(width: int, taps: list[Span]) -> tuple[int, int]:
    """Left and right edge to the nearest tap cell (what a neighbour loses of the reach)."""
    return min(a for a, _ in taps), width - max(b for _, b in taps)


def _row(widths: list[int], inner: list[list[Span]], flips: tuple[bool, ...],
         at: tuple[int, ...]) -> tuple[int, list[Span]]:
    """Width and tap cells of the row with a tap inserted before sub-cell i for i in `at`
    (i = len(widths): at the right end); flips: each sub-cell mirrored?"""
    x, taps = 0, []
    for i in range(len(widths) + 1):
        if i in at:
            taps.append((x, x + TAP_W))
            x += TAP_W
        if i == len(widths):
            break
        w = widths[i]
        taps += [(x + w - b, x + w - a) if flips[i] else (x + a, x + b) for a, b in inner[i]]
        x += w
    return x, taps


def plan(name: str, widths: list[int], inner: list[list[Span]]) -> tuple[int, ...]:
    """Sub-cell indices before which a tap goes (module comment); a row no set of taps on
    its boundaries covers is refused naming the stretch."""
    w, taps = _row(widths, inner, tuple(False for _ in widths), tuple(range(len(widths) + 1)))
    gap = uncovered(w, taps)
    if gap is not None:
        raise NetlistError(f"{name}: no taps on its sub-cell boundaries cover x {gap[0] / 1000:.2f}.."
                           f"{gap[1] / 1000:.2f} um (a sub-cell wider than "
                           f"{2 * T.TAP_REACH / 1000:.2f} um)")
    turn = [i for i in range(len(widths)) if inner[i]]
    orients = []
    for f in itertools.product((False, True), repeat=len(turn)):
        flips = [False] * len(widths)
        for i, v in zip(turn, f):
            flips[i] = v
        orients.append(tuple(flips))
    for k in range(len(widths) + 2):
        best = None
        for at in itertools.combinations(range(len(widths) + 1), k):
            worst = 0
            for flips in orients:
                w, taps = _row(widths, inner, flips, at)
                if uncovered(w, taps) is not None:
                    break
                worst = max(worst, *margins(w, taps))
            else:
                if best is None or worst < best[0]:
                    best = (worst, at)
        if best is not None:
            return best[1]
    raise AssertionError("unreachable: taps on every boundary cover the row")
