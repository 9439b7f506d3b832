"""Fold devices into fingers that fit the template and pair n and p fingers into gate
columns: one column is one poly line; a finger whose gate has no partner on the other side
stands alone in its column."""
from dataclasses import dataclass
from math import ceil

from .. import template as T
from .. import tech
from .netlist import Device, NetlistError, Subckt

GRID = 5  # nm manufacturing grid
MIN_FINGER = tech.CONT + 2 * tech.LICON_DIFF_ENC1   # a finger that still takes a licon (licon.5c)


@dataclass(frozen=True)
class Finger:
    gate: str
    a: str            # diffusion terminal on one side (source or drain)
    b: str            # the other side
    w: int            # nm
    device: str


@dataclass(frozen=True)
class Column:
    n: Finger | None
    p: Finger | None

    @property
    def split(self) -> bool:
        return self.n is not None and self.p is not None and self.n.gate != self.p.gate

    def nets(self) -> set[str]:
        return {x for f in (self.n, self.p) if f for x in (f.gate, f.a, f.b)}


def check(dev: Device) -> None:
    if dev.l != tech.POLY_W:
        raise NetlistError(f"{dev.name}: only L=0.15 gates fit the template, got {dev.l} nm")
    bulk = "VNB" if dev.kind == "n" else "VPB"
    if dev.b != bulk:
        raise NetlistError(f"{dev.name}: body must be {bulk}, got {dev.b}")
    if dev.w < tech.DIFF_W:
        raise NetlistError(f"{dev.name}: width {dev.w} nm is below the 150 nm minimum")


def _divides(w: int, nf: int) -> bool:
    return w % (nf * GRID) == 0


def finger_count(w: int, w_max: int, even: bool) -> int:
    """Fewest fingers of one width on the 5 nm grid that fit w_max; with `even`, an even
    count when the device is folded at all, so both outer diffusions are sources and the
    drain sits inside, shared by two fingers."""
    nf = ceil(w / w_max)
    if even and nf % 2:
        nf += 1
    while not _divides(w, nf):
        nf += 2 if even and nf > 1 else 1
    return nf


def _pair_count(dn: Device, dp: Device, even: bool) -> int:
    """One finger count for an n and a p device on the same poly lines."""
    nf = max(finger_count(dn.w, T.WN_MAX, even), finger_count(dp.w, T.WP_MAX, even))
    return next(k for k in range(nf, 128) if _divides(dn.w, k) and _divides(dp.w, k)
                and (not even or k % 2 == 0 or k == 1))


def _fingers(dev: Device, nf: int) -> list[Finger]:
    w = dev.w // nf
    # alternate orientation so that neighbouring fingers share a diffusion node
    return [Finger(dev.g, *((dev.s, dev.d) if i % 2 == 0 else (dev.d, dev.s)), w, dev.name)
            for i in range(nf)]


def _fold_even(dev: Device, unit: int) -> bool:
    """Fold into an even count when the device is 2x or more: drains shared inside."""
    return dev.w >= 2 * unit


def columns(sub: Subckt, prefer_even: bool = True) -> list[Column]:
    """Pair the i-th n device of a gate net with its i-th p device; both get the same
    finger count so the pair stays one poly line. Unpaired devices pair up split."""
    for dev in sub.devices:
        check(dev)
    ns = [d for d in sub.devices if d.kind == "n"]
    ps = [d for d in sub.devices if d.kind == "p"]
    cols: list[Column] = []
    lone_n: list[Finger] = []
    lone_p: list[Finger] = []
    for dn in ns:
        dp = next((d for d in ps if d.g == dn.g), None)
        if dp is None:
            lone_n += _fingers(dn, finger_count(dn.w, T.WN_MAX,
                                                prefer_even and _fold_even(dn, T.WN_UNIT)))
            continue
        ps.remove(dp)
        even = prefer_even and (_fold_even(dn, T.WN_UNIT) or _fold_even(dp, T.WP_UNIT))
        nf = _pair_count(dn, dp, even)
        if min(dn.w, dp.w) // nf < MIN_FINGER:      # folding for shared drains went too far
            nf = _pair_count(dn, dp, False)
        cols += [Column(fn, fp) for fn, fp in zip(_fingers(dn, nf), _fingers(dp, nf))]
    for dp in ps:
        lone_p += _fingers(dp, finger_count(dp.w, T.WP_MAX,
                                            prefer_even and _fold_even(dp, T.WP_UNIT)))
    # an n and a p finger of different gates never share a poly line: the gate line
    # holds one contact per column, so each stands alone
    cols += [Column(f, None) for f in lone_n] + [Column(None, f) for f in lone_p]
    if not cols:
        raise NetlistError(f"{sub.name}: no transistors to place")
    return cols
