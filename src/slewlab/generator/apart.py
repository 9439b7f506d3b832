"""Diffusions that one particle must not reach together (issue 12), for the placement.

cells/<cell>/<cell>.place.toml lists storage-net pairs (`apart`) whose joint strike upsets
the cell. A strike pulls a node at 1 down through an n drain and a node at 0 up through a
p drain (seq/strike.py), so for a pair only the diffusions that can be sensitive at the same
time matter: for two nodes that hold the same value (seq.toml storage polarity) their n
drains and their p drains; for two that hold opposite values each one's n drain with the
other's p drain. The pairs of rows that can never be sensitive together (a DICE node's n
drain beside its same-level partner's p drain, one keeper column) stay free.
"""
from __future__ import annotations

import tomllib

from .. import paths

Side = tuple[str, str]          # (net, 'n' or 'p')


def pairs(name: str, cells=paths.CELLS) -> list[tuple[str, str]]:
    p = cells / name / f"{name}.place.toml"
    if not p.exists():
        return []
    return [tuple(x) for x in tomllib.loads(p.read_text()).get("apart", [])]


def sensitive(name: str, cells=paths.CELLS) -> list[tuple[Side, Side]]:
    """The row pairs the placement keeps apart, from place.toml and the storage polarity."""
    todo = pairs(name, cells)
    if not todo:
        return []
    from ..seq import spec
    pol = spec.load(name, cells).storage
    out = []
    for a, b in todo:
        if a not in pol or b not in pol:
            raise ValueError(f"{name}.place.toml: {a if a not in pol else b} is no storage node")
        rows = (("n", "n"), ("p", "p")) if pol[a] == pol[b] else (("n", "p"), ("p", "n"))
        out += [((a, ra), (b, rb)) for ra, rb in rows]
    return out
