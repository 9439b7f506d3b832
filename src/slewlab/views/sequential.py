"""Which cells are sequential, and the hook to the sequential characteriser.

The combinational characteriser (characterize.py) sweeps input slew x output load on
timing arcs derived from a truth table; a latch or flip-flop has no truth table. Such a
cell is found from its Verilog model (a procedural block, a reg, an edge, a UDP, an output
that feeds back into its own assign, or an instance of a sequential cell) and handed to
the sequential characteriser, ``slewlab.views.characterize_seq``, when that module exists.
Where it does not, the cell is skipped with one line saying why, and it is absent from the
Liberty files (never written with a wrong combinational model).

The hook: ``characterize_seq.liberty_cells(names, corners, jobs, workdir, build, log)``
returns ``{corner: {cell: [Liberty lines of the cell group]}}`` for the Liberty corner
names given.
"""

from __future__ import annotations

import importlib
import re
from .. import paths
from ..verify import model

SEQ_MODULE = "slewlab.views.characterize_seq"
SEQ_HOOK = "liberty_cells"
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
    """Cells of the library instantiated in the model (hierarchical models)."""
    known = set(paths.cell_names())
    found = re.findall(r"(?:^|;)\s*(\w+)\s+(?:#\s*\([^;]*?\)\s*)?\w+\s*\(", text, re.M)
    return sorted({m for m in found if m in known})


def is_sequential(name: str, _seen: frozenset = frozenset()) -> bool:
    text = _model_text(name)
    if _SEQ_WORDS.search(text) or _feeds_back(text):
        return True
    return any(is_sequential(s, _seen | {name}) for s in _instances(text) if s not in _seen | {name})


def hook():
    """The sequential characteriser's entry point, or None when the module is absent."""
    try:
        mod = importlib.import_module(SEQ_MODULE)
    except ModuleNotFoundError as e:
        if e.name != SEQ_MODULE:
            raise           # the module exists but one of its imports is missing: a real error
        return None
    return getattr(mod, SEQ_HOOK, None)


def skip_message(names: list[str]) -> str:
    return (f"skipping {len(names)} sequential cell(s) {' '.join(names)}: no sequential "
            f"characteriser ({SEQ_MODULE}.{SEQ_HOOK}); they are left out of the Liberty files")


def split(names: list[str]) -> tuple[list[str], list[str]]:
    """(combinational, sequential) logic cells."""
    seq = [n for n in names if is_sequential(n)]
    return [n for n in names if n not in seq], seq
