"""met3 bridges of an assembly (assembly.toml `over = [net, ...]`): a net that no met1
track can carry across wide sub-cells runs on one met3 track over the row, with a stack at
each of its pins: met2 up the pin's met2 track from a via1 on the pin (an mcon onto one of
its li1 crossings, or onto the pin's own met1 wire: a built assembled sub-cell's port wire)
to a via2 under the met3 trunk.

Why: slewlab_tmrdff_1 is three slewlab_dicedff_1 and a voter in a row. Whatever the order,
three nets cross some stretch of the middle copy (D and CLK on to the copy beyond it, and
one copy's output to the voter), and over a copy one met1 row only stays free from end to
end (its own wires take the rest; with them in fewer rows it found no routing). Bridges
are placed after the met1 assignment (assemble.assign), each pin's stack the shortest that
keeps every spacing to the sub-cells' shapes, the chosen met1 wires and the stacks before
it; a net with no clear stack at some pin is named in a one-line error. Pure functions on
nm, shapes as assemble.Rect."""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech
from .. import template as T
from .geometry import Rect
from .netlist import NetlistError

VIA2_HALF = tech.VIA2_W // 2
# met2 strip: wide enough for via1's (M2_PAD) and via2's enclosure across it
M2_HALF_X = max(tech.VIA1_W // 2 + tech.MET2_VIA1_ENC, VIA2_HALF + tech.MET2_VIA2_ENC)
M2_VIA2_HALF_Y = VIA2_HALF + tech.MET2_VIA2_ENC1       # the strip's end beyond via2
M3_HALF = VIA2_HALF + tech.MET3_VIA2_ENC               # trunk half width (encloses via2)
assert 2 * M3_HALF >= tech.MET3_W and T.MET3_PITCH - 2 * M3_HALF >= tech.MET3_S
assert T.MET2_PITCH - 2 * M2_HALF_X >= tech.MET2_S     # stacks on neighbouring met2 tracks


def met3_tracks() -> list[int]:
    """y of every met3 track strictly between the rails' centres."""
    return list(range(T.MET3_OFFSET, T.HEIGHT, T.MET3_PITCH))


@dataclass(frozen=True)
class End:
    x: int              # met2 track
    row: int            # met1 row of the via1 (and mcon)
    cut: bool           # an mcon onto li1 (else via1 onto the pin's own met1)


@dataclass
class Bridge:
    net: str
    y: int              # met3 track
    ends: list[End]

    def met3(self) -> Rect:
        xs = [e.x for e in self.ends]
        return Rect("m3", min(xs) - M3_HALF, self.y - M3_HALF, max(xs) + M3_HALF, self.y + M3_HALF)


def pin_pad(e: End, along: bool) -> Rect:
    """met1 around the via1 (and mcon): the assembly's M1M2 pad at a drop's pin end."""
    from .assemble import _via_pad
    return _via_pad(e.x, e.row, not along)


def met2(e: End, y: int) -> Rect:
    from .assemble import M2_PAD
    yv = T.row_y(e.row)
    lo = min(yv - M2_PAD[1], y - M2_VIA2_HALF_Y)
    hi = max(yv + M2_PAD[1], y + M2_VIA2_HALF_Y)
    return Rect("m2", e.x - M2_HALF_X, lo, e.x + M2_HALF_X, hi)


def _square(x: int, y: int, h: int) -> Rect:
    return Rect("", x - h, y - h, x + h, y + h)


def clear(e: End, y: int, ob, along: bool) -> bool:
    """The stack of one end keeps met1, mcon, via1 and met2 spacing to `ob`
    (assemble.Obstacles: everything but the pin's own met1, which it must not notch)."""
    from .assemble import MCON_HALF, VIA1_HALF, _free, _notched
    pad = pin_pad(e, along)
    yv = T.row_y(e.row)
    return (_free(pad, ob.met1) and not _notched([pad], ob.own)
            and (not e.cut or _free(_square(e.x, yv, MCON_HALF), ob.mcons, tech.MCON_S))
            and _free(_square(e.x, yv, VIA1_HALF), ob.via1s, tech.VIA1_S)
            and _free(met2(e, y), ob.met2, tech.MET2_S))


def add(ob, e: End, y: int, along: bool) -> None:
    """A placed stack becomes an obstacle for the stacks after it."""
    from .assemble import MCON_HALF, VIA1_HALF
    yv = T.row_y(e.row)
    ob.met1.append(pin_pad(e, along))
    if e.cut:
        ob.mcons.append(_square(e.x, yv, MCON_HALF))
    ob.via1s.append(_square(e.x, yv, VIA1_HALF))
    ob.met2.append(met2(e, y))


def place(name: str, nets: list[str], placed, wires, along: bool) -> list[Bridge]:
    """One bridge per net (module comment), met3 tracks in order of the nets, each net on
    the free track that needs the least met2."""
    from .assemble import obstacles
    done: list[tuple[Bridge, str]] = []
    used: set[int] = set()
    out = []
    for net in nets:
        ends = [(pl, p) for pl in placed for p, n in pl.part.pins.items() if n == net]
        if len(ends) < 2:
            raise NetlistError(f"{name}: bridge net {net} joins fewer than two sub-cell pins")
        best = None
        for y in met3_tracks():
            if y in used or any(abs(y - u) < T.MET3_PITCH for u in used):
                continue
            got = _stacks(net, ends, y, placed, wires, done, along, obstacles)
            if got is not None:
                length = sum(abs(T.row_y(e.row) - y) for e in got)
                if best is None or length < best[0]:
                    best = (length, Bridge(net, y, got))
        if best is None:
            raise NetlistError(f"{name}: net {net}: no met3 track over the row has a clear stack "
                               "at every pin (met2 up a met2 track from the pin)")
        out.append(best[1])
        used.add(best[1].y)
        done.append((best[1], net))
    return out


def _stacks(net, ends, y, placed, wires, done, along, obstacles) -> list[End] | None:
    """One stack per pin on met3 track y, each the shortest clear one, or None."""
    ob = obstacles(placed, ends)
    for w in wires:
        ob.add(w)
    for b, _ in done:
        for e in b.ends:
            add(ob, e, b.y, along)
    chosen = []
    for pl, p in ends:
        cands = [End(x, r, True) for x, r in pl.crossings(p)]
        cands += [End(x, r, False) for x, r in pl.joins(p) if (x, r) not in set(pl.crossings(p))
                  and x in set(T.met2_tracks(pl.x0 + pl.width))]
        cands.sort(key=lambda e: (abs(T.row_y(e.row) - y), not e.cut, e.x, e.row))
        pick = next((e for e in cands if clear(e, y, ob, along)), None)
        if pick is None:
            return None
        add(ob, pick, y, along)
        chosen.append(pick)
    return chosen
