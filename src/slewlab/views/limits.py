"""Liberty design limits that hold: max_capacitance of an output is the largest load at
which its output transition stays within max_transition, for every input slew of the
table and at every corner (the smallest such load over the corners is written in every
file, so one netlist is legal at all corners).

The tables are read the way STA tools read them (bilinear between grid points, linear
along the load axis on a grid row). Bilinear interpolation between two rows is a convex
combination of them, so a load that keeps every row within the limit keeps every input
slew between the rows within it too. The limit is never past the last load of the grid
(no extrapolation).
"""

from __future__ import annotations

import math

from . import liberty as lb

TRANSITIONS = ("rise_transition", "fall_transition")


def row_limit(loads: list[float], row: list[float], max_tran: float) -> float:
    """Largest load on the piecewise-linear row with transition <= max_tran."""
    if row[0] > max_tran:
        raise ValueError(f"output transition {row[0]:.4g} ns at the smallest load "
                         f"{loads[0]:.4g} pF already exceeds max_transition {max_tran:.4g} ns")
    for k in range(len(loads) - 1):
        if row[k + 1] > max_tran:
            x0, x1, y0, y1 = loads[k], loads[k + 1], row[k], row[k + 1]
            return x0 + (max_tran - y0) * (x1 - x0) / (y1 - y0)
    return loads[-1]


def floor_sig(x: float, digits: int = 4) -> float:
    """x rounded down to `digits` significant digits (a rounded-up limit would not hold)."""
    e = math.floor(math.log10(abs(x))) - digits + 1
    v = math.floor(x / 10 ** e) * 10 ** e
    return float(f"{v:.{digits}g}")


def table_limit(loads: list[float], values: list[list[float]], max_tran: float) -> float:
    return min(row_limit(loads, row, max_tran) for row in values)


def max_capacitance(chars: dict, max_tran: float) -> dict[str, float]:
    """{cell: max_capacitance pF} over every arc, both edges and every corner of
    ``chars`` ({corner: {cell: CellChar}}); single-output cells."""
    out: dict[str, float] = {}
    for cc in chars.values():
        for name, c in cc.items():
            for a in c.arcs:
                for kind in TRANSITIONS:
                    # from the numbers as the file holds them (4 digits), as a reader sees them
                    written = [[float(lb.fmt(v)) for v in row] for row in getattr(a, kind)]
                    loads = [float(lb.fmt(x)) for x in a.loads]
                    lim = table_limit(loads, written, max_tran)
                    out[name] = min(out.get(name, lim), lim)
    return {n: floor_sig(v) for n, v in out.items()}


def violations(lib: lb.Group) -> list[str]:
    """Every output whose transition exceeds max_transition at its max_capacitance (or
    that has timing but no max_capacitance, or whose limit lies past the table)."""
    default = float(lib.attrs["default_max_transition"])
    bad = []
    for cell in lib.find("cell"):
        pins = {p.name: p for p in cell.find("pin")}
        for p in pins.values():
            if p.attrs.get("direction") != "output" or not p.find("timing"):
                continue
            where = f"{cell.name}/{p.name}"
            if "max_capacitance" not in p.attrs:
                bad.append(f"{where}: no max_capacitance")
                continue
            cmax = float(p.attrs["max_capacitance"])
            tmax = float(p.attrs.get("max_transition", default))
            for t in p.find("timing"):
                rel = pins[t.attrs["related_pin"]]
                slew_max = float(rel.attrs.get("max_transition", default))
                for kind in TRANSITIONS:
                    tab = lb.table(t.one(kind))
                    if cmax > tab.index_2[-1] * (1 + 1e-9):
                        bad.append(f"{where} {kind} from {rel.name}: max_capacitance {cmax:.4g} pF "
                                   f"past the table ({tab.index_2[-1]:.4g} pF)")
                        continue
                    for s in [s for s in tab.index_1 if s < slew_max] + [slew_max]:
                        v = lb.lookup(tab, s, cmax)
                        if v > tmax * (1 + 1e-9):
                            bad.append(f"{where} {kind} from {rel.name}: {v:.4g} ns at {s:.4g} ns "
                                       f"input, {cmax:.4g} pF > max_transition {tmax:.4g} ns")
    return bad
