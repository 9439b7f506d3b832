"""Split devices into fingers that fit the template and pair n and p fingers into
gate columns: one column is one poly line (or two, split, when the gates differ)."""
from dataclasses import dataclass
from math import ceil

from .. import template as T
from .netlist import Device, NetlistError, Subckt

GRID = 5  # nm manufacturing grid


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


def _check(dev: Device) -> None:
    if dev.l != 150:
        raise NetlistError(f"{dev.name}: only L=0.15 gates fit the template, got {dev.l} nm")
    bulk = "VNB" if dev.kind == "n" else "VPB"
    if dev.b != bulk:
        raise NetlistError(f"{dev.name}: body must be {bulk}, got {dev.b}")


def finger_count(w: int, w_max: int) -> int:
    """Fewest fingers of one width, on the 5 nm grid, that fit w_max."""
    nf = ceil(w / w_max)
    while w % (nf * GRID):
        nf += 1
    return nf


def _fingers(dev: Device, nf: int) -> list[Finger]:
    w = dev.w // nf
    # alternate orientation so that neighbouring fingers share a diffusion node
    return [Finger(dev.g, *((dev.s, dev.d) if i % 2 == 0 else (dev.d, dev.s)), w, dev.name)
            for i in range(nf)]


def columns(sub: Subckt) -> list[Column]:
    """Pair the i-th n device of a gate net with its i-th p device; both get the same
    finger count so the pair stays one poly line. Unpaired devices pair up split."""
    for dev in sub.devices:
        _check(dev)
    ns = [d for d in sub.devices if d.kind == "n"]
    ps = [d for d in sub.devices if d.kind == "p"]
    cols: list[Column] = []
    lone_n: list[Finger] = []
    lone_p: list[Finger] = []
    for dn in ns:
        dp = next((d for d in ps if d.g == dn.g), None)
        if dp is None:
            lone_n += _fingers(dn, finger_count(dn.w, T.WN_MAX))
            continue
        ps.remove(dp)
        nf = max(finger_count(dn.w, T.WN_MAX), finger_count(dp.w, T.WP_MAX))
        nf = next(k for k in range(nf, 64) if dn.w % (k * GRID) == 0 and dp.w % (k * GRID) == 0)
        cols += [Column(fn, fp) for fn, fp in zip(_fingers(dn, nf), _fingers(dp, nf))]
    for dp in ps:
        lone_p += _fingers(dp, finger_count(dp.w, T.WP_MAX))
    for i in range(max(len(lone_n), len(lone_p))):
        cols.append(Column(lone_n[i] if i < len(lone_n) else None,
                           lone_p[i] if i < len(lone_p) else None))
    if not cols:
        raise NetlistError(f"{sub.name}: no transistors to place")
    return cols
