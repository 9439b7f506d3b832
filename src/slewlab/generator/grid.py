"""The routing grid of one placed cell: a column at every contact and gate position, a
row at every met1 track, li1 and met1 on it. Spacing on this grid reduces to a few local
rules (grid.py says which node pairs exclude each other); everything fixed (contact
strips, rails) is a set of nodes owned by its net."""
from dataclasses import dataclass, field

from .. import template as T
from .. import tech
from .layout import DiffTerm, Static

ROWS = list(T.rows())
LI_REACH = tech.LI_W + tech.LI_S          # li1 nodes closer than this (centre to centre) clash
M1_W = tech.CONT + 2 * tech.MET1_MCON_ENC # met1 drawn 0.23 wide (a via pad's width)
M1_REACH = M1_W + tech.MET1_S             # met1 nodes of one row closer than this clash
VIA_REACH = tech.CONT + tech.MCON_S       # mcon centres closer than this clash (max-norm)

Node = tuple[int, int]                    # (column index, row)


@dataclass
class Grid:
    xs: list[int]                                     # column x, nm
    fixed: dict[Node, str] = field(default_factory=dict)       # li1 node -> owning net
    fixed_v: set[tuple[str, Node]] = field(default_factory=set)  # (net, lower node) fixed li1 v-edges

    def col(self, x: int) -> int:
        return self.xs.index(x)

    def li_neighbours(self) -> list[tuple[Node, Node]]:
        """Pairs of li1 nodes in one row too close to hold two nets (or one net unjoined)."""
        out = []
        for i in range(len(self.xs) - 1):
            if self.xs[i + 1] - self.xs[i] < LI_REACH:
                out += [((i, r), (i + 1, r)) for r in ROWS]
        return out

    def m1_neighbours(self) -> list[tuple[Node, Node]]:
        """met1 node pairs that clash: same or adjacent row, columns closer than M1_REACH."""
        out = []
        for i, xi in enumerate(self.xs):
            for j in range(i, len(self.xs)):
                if self.xs[j] - xi >= M1_REACH:
                    break
                for r in ROWS:
                    for dr in (0, 1):
                        if (i, r) != (j, r + dr) and r + dr in ROWS:
                            out.append(((i, r), (j, r + dr)))
                            if i != j and dr:
                                out.append(((j, r), (i, r + dr)))
        return out

    def via_neighbours(self) -> list[tuple[Node, Node]]:
        out = []
        for i, xi in enumerate(self.xs):
            for j in range(i, len(self.xs)):
                if self.xs[j] - xi >= VIA_REACH:
                    break
                for r in ROWS:
                    for dr in (0, 1):
                        if (i, r) != (j, r + dr) and r + dr in ROWS and \
                                (dr == 0 or T.TRACK_PITCH < VIA_REACH):
                            out.append(((i, r), (j, r + dr)))
                            if i != j and dr:
                                out.append(((j, r), (i, r + dr)))
        return out


def strip_rows(t: DiffTerm) -> list[int]:
    """Rows a contact strip takes: every row whose li1 box its li1 comes within li.3 of.
    Drawn as whole row boxes, so the strip is made of grid nodes."""
    h = tech.LI_W // 2
    y0, y1 = t.strip.y0, t.strip.y1
    return [r for r in ROWS if T.row_y(r) + h + tech.LI_S > y0 and T.row_y(r) - h - tech.LI_S < y1]


def build(st: Static, contact_xs: list[int]) -> Grid:
    """Columns at every gate and contact position; strips fixed to their nets."""
    g = Grid(sorted(set(st.gate_x) | set(contact_xs)))
    for t in st.diff_terms:
        rows = strip_rows(t)
        i = g.col(t.x)
        for r in rows:
            g.fixed[i, r] = t.net
        g.fixed_v |= {(t.net, (i, r)) for r in rows[:-1]}
    return g
