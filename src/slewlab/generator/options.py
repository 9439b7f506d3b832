"""Routing options of every net, as components: small pieces of geometry that the solver
switches on or off. A net is routed as a trunk on a row (li1, or met1 when li1 cannot
do it): each diffusion contact strip reaches the trunk with an li1 riser in its own
column, each gate is contacted on the gate line (in place or jogged one half-pitch) with
li1 up or down to the trunk, or is strapped in poly to a neighbouring gate of its net.
A net may use a second row (a trunk on each side of the channel), joined by a bridge:
li1 straight across the channel at any station. Trunk segments join consecutive stations (the x of every possible attachment, and for a
pin the met2 tracks nearby, so that the pin can reach them)."""
from dataclasses import dataclass, field

from .. import template as T
from .. import tech
from .geometry import Rect, box, span
from .layout import DiffTerm, GateTerm, Static, li_x
from .netlist import POWER

LAYERS = ("li", "m1")
JOGS = (0, -T.HALF_PITCH, T.HALF_PITCH)
# Where a gate may be contacted: on the gate line, or on a routing row below it where the
# n fingers leave room (poly licon rules decide, via the conflict check).
PAD_ROWS = (3, 4, 5)
# A gate-line contact's li1 always covers both channel rows: it blocks them anyway.
GC_LI_Y0 = T.row_y(T.CH_ROW_N) - tech.LI_W // 2
GC_LI_Y1 = T.row_y(T.CH_ROW_P) + tech.LI_W // 2
BRIDGE_FROM = range(T.CH_ROW_N - 2, T.CH_ROW_N + 1)   # n-side rows a bridge starts on
BRIDGE_TO = range(T.CH_ROW_P, T.CH_ROW_P + 4)         # p-side rows it ends on
PAD_X = tech.CONT // 2 + tech.LICON_POLY_ENC        # poly pad half-width (licon.8)
PAD_Y = tech.CONT // 2 + tech.LICON_POLY_ENC1       # poly pad half-height (licon.8a)
M1_PAD_X = tech.CONT // 2 + tech.MET1_MCON_ENC1     # met1 over an mcon (m1.5 along x)
M1_PAD_Y = tech.CONT // 2 + tech.MET1_MCON_ENC      # (m1.4 across)
PIN_TRACK_REACH = T.MET2_PITCH                      # tracks this far beyond a pin's attachments
COST = {"li": 1, "m1": 4, "poly": 3, "mcon": 60, "jog": 15, "gc": 30}


@dataclass
class Comp:
    net: str
    kind: str                 # 'riser', 'gc', 'strap', 'seg'
    key: tuple
    shapes: tuple[Rect, ...]
    cost: int
    group: tuple | None = None    # alternatives of one choice never coexist


def _len_cost(layer: str, *rects: Rect) -> int:
    return sum(COST[layer] * (max(r.x1 - r.x0, r.y1 - r.y0)) // 10 for r in rects)


def _via(x: int, y: int) -> tuple[Rect, ...]:
    """mcon and its met1 pad (landscape, as the trunk runs)."""
    return (box("mcon", x, y, tech.CONT // 2), box("m1", x, y, M1_PAD_X, M1_PAD_Y))


def riser(t: DiffTerm, layer: str, r: int, pin: bool) -> Comp:
    """li1 from the contact strip to row r in the strip's column (nothing when the strip
    already covers the row), and the via up when the trunk is met1."""
    y = T.row_y(r)
    h = tech.LI_W // 2
    x0, x1 = li_x(t.x, pin)
    rects = []
    if y + h > t.hi:
        rects.append(Rect("li", x0, t.hi - h, x1, y + h))
    elif y - h < t.lo:
        rects.append(Rect("li", x0, y - h, x1, t.lo + h))
    cost = _len_cost("li", *rects)
    if layer == "m1":
        rects += _via(t.x, y)
        cost += COST["mcon"]
    return Comp(t.net, "riser", (t, layer, r), tuple(rects), cost, ("riser", t))


def pad_options(g: GateTerm) -> list[tuple[int, tuple[int, ...]]]:
    """(pad y, rows the contact's li1 may join) for a gate."""
    out = [(T.GATE_Y, (T.CH_ROW_N, T.CH_ROW_P))]
    out += [(T.row_y(k), (k - 1, k, k + 1)) for k in PAD_ROWS]
    return out


def _stem(g: GateTerm, y: int) -> list[Rect]:
    """Poly from a lone finger's gate line to a pad beyond it."""
    h = tech.POLY_W // 2
    if y - PAD_Y < g.lo:
        return [Rect("poly", g.x - h, y, g.x + h, g.lo)]
    if y + PAD_Y > g.hi:
        return [Rect("poly", g.x - h, g.hi, g.x + h, y)]
    return []


def gate_contact(g: GateTerm, jog: int, y_pad: int, layer: str, r: int, pin: bool) -> Comp:
    """Poly pad and licon at (x + jog, y_pad), li1 over it and on to row r."""
    x = g.x + jog
    y = T.row_y(r)
    rects = [box("poly", x, y_pad, PAD_X, PAD_Y), box("pcon", x, y_pad, tech.CONT // 2)]
    rects += _stem(g, y_pad)
    if jog:
        rects.append(span("poly", g.x, y_pad - PAD_Y, x, y_pad + PAD_Y))
    h = tech.LI_W // 2
    x0, x1 = li_x(x, pin)
    lo, hi = (GC_LI_Y0, GC_LI_Y1) if y_pad == T.GATE_Y else (y_pad - PAD_Y, y_pad + PAD_Y)
    rects.append(Rect("li", x0, min(lo, y - h), x1, max(hi, y + h)))
    cost = COST["gc"] + COST["jog"] * (jog != 0) + _len_cost("li", rects[-1]) \
        + sum(_len_cost("poly", r) for r in rects if r.layer == "poly") // 4
    if layer == "m1":
        rects += _via(x, y)
        cost += COST["mcon"]
    return Comp(g.net, "gc", (g, jog, layer, r, y_pad), tuple(rects), cost, ("gc", g))


def strap(a: GateTerm, b: GateTerm) -> Comp:
    """Poly along the gate line from one gate of a net to the next."""
    r = span("poly", a.x, T.GATE_Y - PAD_Y, b.x, T.GATE_Y + PAD_Y)
    return Comp(a.net, "strap", (a, b), (r,), _len_cost("poly", r))


def bridge(net: str, x: int, ra: int, rb: int, pin: bool) -> Comp:
    """li1 straight up across the channel at station x, from a row on the n side to a row
    on the p side: a net with a trunk on each side joins them here."""
    x0, x1 = li_x(x, pin)
    h = tech.LI_W // 2
    rect = Rect("li", x0, T.row_y(ra) - h, x1, T.row_y(rb) + h)
    return Comp(net, "bridge", (net, x, ra, rb), (rect,), _len_cost("li", rect), ("bridge", net))


def segment(net: str, layer: str, r: int, xa: int, xb: int) -> Comp:
    y = T.row_y(r)
    if layer == "li":
        h = tech.LI_W // 2
        rect = Rect("li", xa - h, y - h, xb + h, y + h)
    else:
        rect = Rect("m1", xa - M1_PAD_X, y - M1_PAD_Y, xb + M1_PAD_X, y + M1_PAD_Y)
    return Comp(net, "seg", (net, layer, r, xa, xb), (rect,), _len_cost(layer, rect))


@dataclass
class NetOptions:
    net: str
    pin: bool
    diff: list[DiffTerm]
    gates: list[GateTerm]
    stations: list[int]
    risers: list[Comp] = field(default_factory=list)
    gcs: list[Comp] = field(default_factory=list)
    straps: list[Comp] = field(default_factory=list)
    segs: list[Comp] = field(default_factory=list)
    bridges: list[Comp] = field(default_factory=list)

    def comps(self) -> list[Comp]:
        return self.risers + self.gcs + self.straps + self.segs + self.bridges


def _jogs(g: GateTerm, width: int) -> list[int]:
    """Jogs whose pad stays inside the cell (poly keeps half of poly.2 to the edge)."""
    lo, hi = T.EDGE["poly"] + PAD_X, width - T.EDGE["poly"] - PAD_X
    return [j for j in JOGS if lo <= g.x + j <= hi]


def _stations(diff: list[DiffTerm], gates: list[GateTerm], pin: bool, st: Static) -> list[int]:
    xs = {t.x for t in diff} | {g.x + j for g in gates for j in _jogs(g, st.width)}
    if pin and xs:
        lo, hi = min(xs) - PIN_TRACK_REACH, max(xs) + PIN_TRACK_REACH
        xs |= {t for t in T.met2_tracks(st.width) if lo <= t <= hi}
    edge = T.EDGE["li"] + tech.LI_W // 2
    return sorted(x for x in xs if edge <= x <= st.width - edge)


def net_options(st: Static, ports: list[str], layers: tuple[str, ...] = LAYERS) -> list[NetOptions]:
    nets = sorted({t.net for t in st.diff_terms} | {g.net for g in st.gate_terms}
                  | {p for p in ports if p not in POWER})
    out = []
    for net in nets:
        if net in POWER:
            continue
        diff = [t for t in st.diff_terms if t.net == net]
        gates = sorted((g for g in st.gate_terms if g.net == net), key=lambda g: g.x)
        pin = net in ports
        no = NetOptions(net, pin, diff, gates, _stations(diff, gates, pin, st))
        for layer in layers:
            for r in T.rows():
                no.risers += [riser(t, layer, r, pin) for t in diff]
                no.gcs += [gate_contact(g, j, y, layer, r, pin) for g in gates
                           for j in _jogs(g, st.width) for y, rs in pad_options(g) if r in rs]
                no.segs += [segment(net, layer, r, a, b)
                            for a, b in zip(no.stations, no.stations[1:])]
        no.straps = [strap(a, b) for a, b in zip(gates, gates[1:])]
        if len(diff) + len(gates) > 1:
            no.bridges = [bridge(net, x, ra, rb, pin) for x in no.stations
                          for ra in BRIDGE_FROM for rb in BRIDGE_TO]
        out.append(no)
    return out
