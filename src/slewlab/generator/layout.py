"""From a placement to the fixed geometry of a cell: width, diffusion, gate lines and the
diffusion contacts (licons and the li1 over them). What the router adds (gate contacts,
risers, trunks) comes later; every shape here is owned by a net (or by the diffusion)."""
from dataclasses import dataclass, field
from math import ceil

from .. import template as T
from .. import tech
from .geometry import Rect, box, span
from .netlist import NetlistError, POWER
from .place import Placement

DIFF_NET = "__diff__"            # diffusion: every component keeps its rules to it
MARGIN = T.HALF_PITCH + T.EDGE_CONTACT   # first gate to the cell edge (0.47)
END_CAP = tech.CONT // 2 + tech.LICON_DIFF_ENC       # diffusion past an end contact
CONTACT_ENC_Y = tech.CONT // 2 + tech.LICON_DIFF_ENC1  # licon.5c in y (ends need it)
LI_PAST = tech.CONT // 2 + tech.LI_LICON_ENC1        # li past an end licon (li.5)
ACCESS_SLACK = tech.LI_LICON_ENC1                   # how far a pin's li1 is widened to a track


@dataclass(frozen=True)
class DiffTerm:
    net: str
    x: int
    side: str                 # 'n' or 'p'
    ys: tuple[int, ...]       # licon centres
    strip: Rect               # li over the licons (to the rail for power)
    outer: int | None = None  # a power contact's second licon column in the end slack
    outer_ys: tuple[int, ...] = ()   # its licon centres (the side's whole height)
    w: int = 0                # the finger's width

    @property
    def lo(self) -> int:
        return self.strip.y0

    @property
    def hi(self) -> int:
        return self.strip.y1


@dataclass(frozen=True)
class GateTerm:
    net: str
    x: int
    side: str                 # 'np' (a paired column), 'n' or 'p' (a lone finger)
    lo: int                   # the poly line's extent
    hi: int


@dataclass
class Static:
    width: int                                  # nm
    sites: int
    gate_x: list[int]
    shapes: list[tuple[str, Rect]] = field(default_factory=list)   # (net, shape)
    diff_terms: list[DiffTerm] = field(default_factory=list)
    gate_terms: list[GateTerm] = field(default_factory=list)
    anchor: str = "gate"


def sites_for(span_nm: int) -> int:
    return ceil((span_nm + 2 * MARGIN) / T.SITE_W)


def x_range(pl: Placement) -> tuple[int, int]:
    """Allowed x of the first gate: the slack of the last site may go either side."""
    slack = sites_for(pl.span) * T.SITE_W - (pl.span + 2 * MARGIN)
    return MARGIN, MARGIN + slack


ANCHORS = ("gate", "rail")


def _diff_y(side: str, w: int, anchor: str = "gate") -> tuple[int, int]:
    """A finger's y range. p fingers stand on PD0. n fingers hang from ND1 (short gates)
    or, with anchor 'rail', stand on ND0_MIN: their VGND strips are then short and the
    rows above them free for li1 and for gate contacts."""
    if side == "p":
        return T.PD0, T.PD0 + w
    return (T.ND1 - w, T.ND1) if anchor == "gate" else (T.ND0_MIN, T.ND0_MIN + w)


def licon_ys(side: str, w: int, anchor: str = "gate") -> tuple[int, ...]:
    """Licon centres in a finger, stepping away from the channel (template), with
    licon.5c in y; a finger too short for the first step gets one in its middle."""
    y0, y1 = _diff_y(side, w, anchor)
    if side == "n":
        ys = range(T.N_LICON_TOP, y0 + CONTACT_ENC_Y - 1, -T.LICON_PITCH)
    else:
        ys = range(T.P_LICON_BOT, y1 - CONTACT_ENC_Y + 1, T.LICON_PITCH)
    ys = tuple(sorted(y for y in ys if y0 + CONTACT_ENC_Y <= y <= y1 - CONTACT_ENC_Y))
    if ys:
        return ys
    if w < 2 * CONTACT_ENC_Y:
        raise NetlistError(f"a {w} nm finger is too narrow for a contact")
    return ((y0 + y1) // 2 // 5 * 5,)


def _needs_contact(net: str, count: dict[str, int], gate_nets: set[str], ports: set[str]) -> bool:
    """A node shared by abutting fingers and nothing else needs no contact."""
    return net in POWER or net in ports or net in gate_nets or count[net] > 1


def _diffusion(pl: Placement, x0: int, anchor: str) -> list[tuple[str, Rect]]:
    """One rectangle per chain of sharing fingers and row."""
    out = []
    for side in ("n", "p"):
        start = None
        for i, c in enumerate(pl.cols):
            f = getattr(c.col, side)
            if f is None:
                continue
            nxt = pl.cols[i + 1] if i + 1 < len(pl.cols) else None
            gx = x0 + c.x
            if start is None:
                start = gx - T.HALF_PITCH - END_CAP
            if nxt is None or not nxt.share_left or getattr(nxt.col, side) is None:
                ya, yb = _diff_y(side, f.w, anchor)
                out.append((DIFF_NET, Rect(side + "diff", start, ya, gx + T.HALF_PITCH + END_CAP, yb)))
                start = None
    return out


def _contact_points(pl: Placement, x0: int) -> dict[tuple[int, str], tuple[str, int]]:
    """(x, side) -> (net, finger width) of every diffusion node between or beside gates."""
    points: dict[tuple[int, str], tuple[str, int]] = {}
    for c in pl.cols:
        gx = x0 + c.x
        for side, f, left, right in (("n", c.col.n, c.n_left, c.n_right),
                                     ("p", c.col.p, c.p_left, c.p_right)):
            if f is None:
                continue
            for x, net in ((gx - T.HALF_PITCH, left), (gx + T.HALF_PITCH, right)):
                points[x, side] = (net, f.w)
    return points


def li_x(x: int, pin: bool) -> tuple[int, int]:
    """x extent of a vertical li1 wire at x; a pin's wire is widened to cover the nearest
    met2 track when that is within ACCESS_SLACK (so a via can land on the crossing).
    Everything else in reach sits a contacted pitch (0.42) away, where 0.08 more still
    keeps li.3."""
    h = tech.LI_W // 2
    x0, x1 = x - h, x + h
    if pin:
        t = T.MET2_OFFSET + round((x - T.MET2_OFFSET) / T.MET2_PITCH) * T.MET2_PITCH
        if abs(t - x) <= ACCESS_SLACK:
            x0, x1 = min(x0, t - h), max(x1, t + h)
    return x0, x1


def _strip(net: str, x: int, side: str, ys: tuple[int, ...], pin: bool, outer: int | None = None) -> Rect:
    y0, y1 = min(ys) - LI_PAST, max(ys) + LI_PAST
    if net == "VGND":
        y0 = 0
    elif net == "VPWR":
        y1 = T.HEIGHT
    x0, x1 = li_x(x, pin)
    if outer is not None:   # one strip over both licon columns
        x0, x1 = min(x0, outer - tech.LI_W // 2), max(x1, outer + tech.LI_W // 2)
    return Rect("li", x0, y0, x1, y1)


def _outer_column(net: str, x: int, xs: list[int], width: int) -> int | None:
    """Second licon column of a power contact that is the cell's outermost contact, when
    the end slack holds its diffusion (edge margin kept); the router has no grid column
    there, so nothing else can come near it."""
    if net not in POWER:
        return None
    room = T.SOURCE_STEP + END_CAP + T.EDGE["diff"]
    if x == max(xs) and x + room <= width:
        return x + T.SOURCE_STEP
    if x == min(xs) and x - room >= 0:
        return x - T.SOURCE_STEP
    return None


def _diff_terms(pl: Placement, x0: int, ports: set[str], anchor: str, width: int) -> list[DiffTerm]:
    points = _contact_points(pl, x0)
    xs = [x for x, _ in points]
    gate_nets = {f.gate for c in pl.cols for f in (c.col.n, c.col.p) if f}
    count: dict[str, int] = {}
    for net, _ in points.values():
        count[net] = count.get(net, 0) + 1
    terms = []
    for (x, side), (net, w) in sorted(points.items()):
        if not _needs_contact(net, count, gate_nets, ports):
            continue
        if (net == "VGND" and side == "p") or (net == "VPWR" and side == "n"):
            raise NetlistError(f"{net} on a {side} diffusion is not supported by the template")
        ys = licon_ys(side, w, anchor)
        outer = _outer_column(net, x, xs, width)
        terms.append(DiffTerm(net, x, side, ys, _strip(net, x, side, ys, net in ports and net not in POWER, outer),
                              outer, _outer_ys(side, ys) if outer is not None else (), w))
    return terms


def _outer_ys(side: str, ys: tuple[int, ...]) -> tuple[int, ...]:
    """Licons of an outer column: the finger's own licon steps and T.OUTER_STEPS more away
    from the channel, within the side's height (the diffusion there is a source only, its
    area costs no switching charge), on the strip's side of the finger's own licons so
    that the strip already covers them."""
    full = licon_ys(side, T.WN_MAX if side == "n" else T.WP_MAX, "gate")
    mine = [y for y in full if (y <= max(ys) if side == "n" else y >= min(ys))]
    mine.sort(key=lambda y: abs(y - T.GATE_Y))
    return tuple(sorted(mine[:len(ys) + T.OUTER_STEPS]))


def _widen_diffusion(shapes: list[tuple[str, Rect]], terms: list[DiffTerm]) -> list[tuple[str, Rect]]:
    """Diffusion out to the second licon column of each outer power contact, and up (p) or
    down (n) over that column's licons."""
    out = []
    for net, r in shapes:
        for t in terms:
            if t.outer is not None and r.layer == t.side + "diff" and r.x0 <= t.x <= r.x1:
                r = Rect(r.layer, min(r.x0, t.outer - END_CAP), r.y0, max(r.x1, t.outer + END_CAP), r.y1)
                lo = min(r.y0, min(t.outer_ys) - CONTACT_ENC_Y)
                hi = max(r.y1, max(t.outer_ys) + CONTACT_ENC_Y)
                out.append((net, Rect(r.layer, t.outer - END_CAP, lo, t.outer + END_CAP, hi)))
        out.append((net, r))
    return out


def _gate_lines(pl: Placement, x0: int, anchor: str) -> tuple[list[tuple[str, Rect]], list[GateTerm]]:
    """Poly over each column: from the n finger to the p finger for a paired column; over
    its own finger (with end caps) for a lone one, whose contact adds the stem it needs."""
    shapes, terms = [], []
    half = tech.POLY_W // 2
    for c in pl.cols:
        gx = x0 + c.x
        n, p = c.col.n, c.col.p
        if n and p and n.gate != p.gate:
            raise NetlistError("split gate columns are not supported (pairing makes lone fingers)")
        net = (n or p).gate
        if net in POWER:
            raise NetlistError(f"a gate tied to {net} is not supported")
        ys = [y for f, side in ((n, "n"), (p, "p")) if f for y in _diff_y(side, f.w, anchor)]
        lo, hi = min(ys) - tech.POLY_EXT, max(ys) + tech.POLY_EXT
        shapes.append((net, Rect("poly", gx - half, lo, gx + half, hi)))
        terms.append(GateTerm(net, gx, "np" if n and p else ("n" if n else "p"), lo, hi))
    return shapes, terms


def realize(pl: Placement, x0: int, ports: list[str], anchor: str = "gate") -> Static:
    """Fixed geometry with the first gate at x0 (nm from the cell's left edge)."""
    sites = sites_for(pl.span)
    st = Static(sites * T.SITE_W, sites, [x0 + c.x for c in pl.cols], anchor=anchor)
    st.diff_terms = _diff_terms(pl, x0, set(ports), anchor, st.width)
    st.shapes += _widen_diffusion(_diffusion(pl, x0, anchor), st.diff_terms)
    for t in st.diff_terms:
        st.shapes.append((t.net, t.strip))
        st.shapes += [(t.net, box("dcon", t.x, y, tech.CONT // 2)) for y in t.ys]
        st.shapes += [(t.net, box("dcon", t.outer, y, tech.CONT // 2)) for y in t.outer_ys]
    lines, st.gate_terms = _gate_lines(pl, x0, anchor)
    st.shapes += lines
    return st


def rails(width: int) -> list[tuple[str, Rect]]:
    """The li1 and met1 rails as routing sees them (VGND at y=0, VPWR at HEIGHT)."""
    out = []
    for net, yc in (("VGND", 0), ("VPWR", T.HEIGHT)):
        out.append((net, span("li", 0, yc - T.RAIL_LI_HALF, width, yc + T.RAIL_LI_HALF)))
        out.append((net, span("m1", 0, yc - T.RAIL_MET1_HALF, width, yc + T.RAIL_MET1_HALF)))
    return out
