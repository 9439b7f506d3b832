"""Which cells are sequential.

The combinational characteriser (characterize.py) sweeps input slew x output load on
timing arcs derived from a truth table; a latch or flip-flop has no truth table. Such a
cell is found from its Verilog model (a procedural block, a reg, an edge, a UDP, an output
that feeds back into its own assign, or an instance of a sequential cell) and left to the
sequential characteriser (characterize_seq.py, liberty_seq.py: `slewlab liberty-seq`), so it
is never written with a wrong combinational model.
"""

from __future__ import annotations

import re
from .. import paths
from ..verify import model

_SEQ_WORDS = re.compile(r"\b(always|always_ff|always_latch|initial|reg|posedge|negedge|primitive)\b")


def _model_text(name: str) -> str:
    return model._strip_comments((paths.CELLS / name / f"{name}.v").read_text())


def _feeds_back(text: str) -> bool:
    """An output assigned from an expression that reads it (a latch written with assign)."""
    for lhs, rhs in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", text):
        if re.search(rf"\b{re.escape(lhs)}\b", rhs):
            return True
    return False


def _instances(text: str) -> list[str]:
    """Cells of the library instantiated in the model (hierarchical models; a cell whose
    layout is pending is still a cell of the source)."""
    known = set(paths.source_cells())
    found = re.findall(r"(?:^|;)\s*(\w+)\s+(?:#\s*\([^;]*?\)\s*)?\w+\s*\(", text, re.M)
    return sorted({m for m in found if m in known})


def is_sequential(name: str, _seen: frozenset = frozenset()) -> bool:
    text = _model_text(name)
    if _SEQ_WORDS.search(text) or _feeds_back(text):
        return True
    return any(is_sequential(s, _seen | {name}) for s in _instances(text) if s not in _seen | {name})


def split(names: list[str]) -> tuple[list[str], list[str]]:
    """(combinational, sequential) logic cells."""
    seq = [n for n in names if is_sequential(n)]
    return [n for n in names if n not in seq], seq
