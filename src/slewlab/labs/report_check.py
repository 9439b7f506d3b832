"""A committed lab report against a text made again from measurements (tests/test_lab_reports.py).

A report is read as words and figures: every number that stands alone (not part of a name
such as slewlab_inv_1 or a Liberty corner's, nor of a range such as 1..4) is a figure, the rest
is its skeleton. Two reports agree when their skeletons are the same, line by line, and each
figure is the same string, or (`flip` > 0) differs by one unit in its last printed digit and
by at most `flip` of its value: a rounding that flipped, because Magic's extraction of one
layout differs from run to run in the sixth digit of some capacitances.
"""
from __future__ import annotations

import re

# a figure: optional sign, digits, optional decimals; not glued to a word, a dot or a ^
FIGURE = re.compile(r"(?<![\w.^])[-+]?\d+(?:\.\d+)?(?![\w.])")
# labs 1-4, regenerated: a flipped last digit passes only where it is within 1 % of the figure
FLIP = 0.01


def split(line: str) -> tuple[str, list[str]]:
    """(skeleton with each figure replaced by '#', the figures in order)."""
    figs = FIGURE.findall(line)
    return FIGURE.sub("#", line), figs


def _last_digit(s: str) -> float:
    return 10.0 ** -len(s.split(".")[1]) if "." in s else 1.0


def same_figure(committed: str, new: str, flip: float = 0.0) -> bool:
    if committed == new:
        return True
    a, b = float(committed), float(new)
    if flip <= 0 or _last_digit(committed) != _last_digit(new):
        return False
    return abs(a - b) <= _last_digit(committed) * (1 + 1e-9) and abs(a - b) <= flip * max(abs(a), abs(b))


def differences(committed: str, new: str, flip: float = 0.0, limit: int = 12) -> list[str]:
    """What differs, one line each (at most `limit`): 'line N: figure 23.3 -> 46.6 in ...' or
    'line N: text ...'. Empty: the reports agree."""
    old_lines, new_lines = committed.splitlines(), new.splitlines()
    out = []
    for k, (a, b) in enumerate(zip(old_lines, new_lines), 1):
        (sa, fa), (sb, fb) = split(a), split(b)
        if sa != sb:
            out.append(f"line {k}: text {a.strip()[:100]!r}, made again {b.strip()[:100]!r}")
            continue
        for x, y in zip(fa, fb):
            if not same_figure(x, y, flip):
                out.append(f"line {k}: figure {x}, made again {y} in {a.strip()[:100]!r}")
    if len(old_lines) != len(new_lines):
        out.append(f"{len(old_lines)} lines, made again {len(new_lines)}")
    return out[:limit] + ([f"... {len(out) - limit} more"] if len(out) > limit else [])
