"""Gate contacts: where each gate may be contacted (its own column or a contact column
beside it; on the gate line or on a row below it where the n fingers leave room), with
the poly and licon each choice draws, which choices the fixed geometry forbids and which
pairs of choices exclude each other. Gates of one net in neighbouring columns are joined
by a poly strap on the gate line, so a group needs one contact."""
from dataclasses import dataclass

from .. import template as T
from .. import tech
from .geometry import Rect, box, conflict, span
from .grid import LI_REACH, Grid, Node
from .layout import GateTerm, Static

PAD_X = tech.CONT // 2 + tech.LICON_POLY_ENC        # poly pad half-width (licon.8)
PAD_Y = tech.CONT // 2 + tech.LICON_POLY_ENC1       # poly pad half-height (licon.8a)
PAD_ROWS = (3, 4, 5)        # rows below the gate line a pad may sit on (rail-anchored n)
JOGS = (-1, 0, 1)           # columns from the gate's own


@dataclass(frozen=True)
class Contact:
    net: str
    group: int                  # index of the strapped gate group
    col: int                    # grid column of the pad
    y: int                      # pad centre
    li: tuple[Node, ...]        # li1 nodes it owns (two channel rows on the gate line)
    poly: tuple[Rect, ...]      # pad, jog bar, stem; and the licon
    cost: int

    @property
    def wide(self) -> bool:
        """A pad off the gate line: its li1 runs 0.08 past the licon left and right (li.5)."""
        return self.y != T.GATE_Y


def groups(st: Static) -> list[list[GateTerm]]:
    """Gates of one net and kind in columns one contacted pitch apart share a strap."""
    out: list[list[GateTerm]] = []
    for g in sorted(st.gate_terms, key=lambda g: g.x):
        last = out[-1][-1] if out else None
        if last and last.net == g.net and g.x - last.x == 2 * T.HALF_PITCH and last.side == g.side:
            out[-1].append(g)
        else:
            out.append([g])
    return out


def _strap_y(grp: list[GateTerm]) -> tuple[int, int]:
    """On the gate line for paired columns; just past the fingers' end caps for lone ones
    (poly.4 from the diffusion), where the lines end."""
    if grp[0].side == "np":
        return T.GATE_Y - PAD_Y, T.GATE_Y + PAD_Y
    if grp[0].side == "n":
        y0 = max(g.hi for g in grp) - tech.POLY_EXT + tech.POLY_DIFF_S
        return y0, y0 + tech.POLY_W
    y1 = min(g.lo for g in grp) + tech.POLY_EXT - tech.POLY_DIFF_S
    return y1 - tech.POLY_W, y1


def straps(gs: list[list[GateTerm]]) -> list[tuple[str, Rect]]:
    out = []
    for grp in gs:
        if len(grp) > 1:
            y0, y1 = _strap_y(grp)
            h = tech.POLY_W // 2
            out.append((grp[0].net, Rect("poly", grp[0].x - h, y0, grp[-1].x + h, y1)))
    return out


def _stem(g: GateTerm, y: int) -> list[Rect]:
    """Poly from a lone finger's gate line to a pad beyond it."""
    h = tech.POLY_W // 2
    if y - PAD_Y < g.lo:
        return [Rect("poly", g.x - h, y, g.x + h, g.lo)]
    if y + PAD_Y > g.hi:
        return [Rect("poly", g.x - h, g.hi, g.x + h, y)]
    return []


def _contact(g: GateTerm, gi: int, grid: Grid, col: int, y: int) -> Contact:
    x = grid.xs[col]
    poly = [box("poly", x, y, PAD_X, PAD_Y), box("pcon", x, y, tech.CONT // 2)] + _stem(g, y)
    if x != g.x:
        poly.append(span("poly", g.x, y - PAD_Y, x, y + PAD_Y))
    if y == T.GATE_Y:
        li = ((col, T.CH_ROW_N), (col, T.CH_ROW_P))
    else:
        li = ((col, (y - T.TRACK_OFFSET) // T.TRACK_PITCH),)
    cost = 30 + 15 * (x != g.x) + 5 * (y != T.GATE_Y)
    return Contact(g.net, gi, col, y, li, tuple(poly), cost)


def contacts(st: Static, grid: Grid, gs: list[list[GateTerm]],
             fixed: list[tuple[str, Rect]]) -> list[Contact]:
    """Every contact choice that the fixed geometry allows."""
    out = []
    ys = [T.GATE_Y] + [T.row_y(k) for k in PAD_ROWS]
    for gi, grp in enumerate(gs):
        for g in grp:
            c0 = grid.col(g.x)
            for j in JOGS:
                if not 0 <= c0 + j < len(grid.xs):
                    continue
                for y in ys:
                    c = _contact(g, gi, grid, c0 + j, y)
                    if _clear(c, fixed, grid, st.width):
                        out.append(c)
    return out


def _li_close(grid: Grid, a: Node, b: Node) -> bool:
    """Two li1 nodes of one row closer than li.3 allows for two nets."""
    return a[1] == b[1] and a != b and abs(grid.xs[a[0]] - grid.xs[b[0]]) < LI_REACH


def _clear(c: Contact, fixed: list[tuple[str, Rect]], grid: Grid, width: int) -> bool:
    """Not against the fixed geometry, the cell edge, or another net's fixed li1."""
    for node in c.li:
        for f, owner in grid.fixed.items():
            if owner != c.net and (f == node or _li_close(grid, f, node)):
                return False
    for r in c.poly:
        if r.x0 < T.EDGE["poly"] or r.x1 > width - T.EDGE["poly"]:
            return False
        for net, f in fixed:
            if conflict(r, f, net == c.net):
                return False
    return True


def clashes(cs: list[Contact], grid: Grid) -> list[tuple[int, int]]:
    """Pairs of contact choices whose poly, licons or li1 break a rule together."""
    out = []
    for i, a in enumerate(cs):
        for j in range(i + 1, len(cs)):
            b = cs[j]
            if a.group == b.group:
                continue
            if abs(a.poly[0].x0 - b.poly[0].x0) > 2000:
                continue
            li = a.net != b.net and any(na == nb or _li_close(grid, na, nb) for na in a.li for nb in b.li)
            if li or any(conflict(ra, rb, a.net == b.net) for ra in a.poly for rb in b.poly):
                out.append((i, j))
    return out
