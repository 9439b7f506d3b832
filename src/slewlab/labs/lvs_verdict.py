"""The LVS check of the grader, with the verdict a trainee can act on: each device whose
size differs (schematic value against layout value), and "A and B are swapped" when
exchanging two pins of the layout makes the netlists match."""
from __future__ import annotations

import itertools
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..verify import lvs as lvs_mod
from ..verify.tools import ToolError

PIN_REASONS = ("pin mismatch", "failed pin matching", "do not match uniquely")


def property_lines(report: Path) -> list[str]:
    """One line per device whose properties differ, from netgen's JSON (layout is circuit 1)."""
    try:
        data = json.loads(report.with_suffix(".json").read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ToolError(f"unreadable netgen JSON next to {report}: {e}") from None
    last = data[-1] if isinstance(data, list) and data else {}
    out = []
    for pair in last.get("properties") or []:
        (lay_dev, lay_props), (ref_dev, ref_props) = pair
        lay, ref = dict(lay_props), dict(ref_props)
        model, _, ref_name = ref_dev.partition(":")
        diffs = ", ".join(f"{k.upper()} schematic {ref.get(k, '?')} um, layout {lay.get(k, '?')} um"
                          if k.lower() in ("w", "l") else f"{k} schematic {ref.get(k, '?')}, layout {lay.get(k, '?')}"
                          for k in sorted(set(lay) | set(ref)))
        out.append(f"device {ref_name} ({model.replace('sky130_fd_pr__', '')}; layout device "
                   f"{lay_dev.partition(':')[2]}): {diffs}")
    return out


def device_counts(report: Path) -> str | None:
    """'layout: 1 pfet_01v8_hvt, 1 special_nfet_01v8; schematic: ...' when the counts differ."""
    data = json.loads(report.with_suffix(".json").read_text())
    pair = (data[-1] if isinstance(data, list) and data else {}).get("devices")
    if not (isinstance(pair, list) and len(pair) == 2 and pair[0] != pair[1]):
        return None

    def side(lst):
        return ", ".join(f"{n} {m.replace('sky130_fd_pr__', '')}" for m, n in lst if n and not m.startswith("("))
    return f"devices differ: layout {side(pair[0])}; schematic {side(pair[1])}"


def _swap_text(text: str, a: str, b: str) -> str:
    """Exchange two net names (whole words) in a SPICE netlist."""
    return re.sub(rf"(?<![\w#\[\]]){re.escape(a)}(?![\w#\[\]])|(?<![\w#\[\]]){re.escape(b)}(?![\w#\[\]])",
                  lambda m: b if m.group(0) == a else a, text)


def _swap_nets(text: str, top: str, a: str, b: str) -> str:
    """Exchange two nets of the layout's netlist but not in its top .subckt line (and its +
    lines): the pin named a is then on b's net, and the ports keep the layout's order."""
    out, head = [], False
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = (len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == top.lower()) \
            or (head and line.startswith("+"))
        out.append(line if head else _swap_text(line, a, b))
    return "".join(out)


def swapped_pair(spice: Path, top: str, ref: Path, ref_cell: str, pins: list[str],
                 wd: Path) -> tuple[str, str] | None:
    """The pair of pins whose exchange in the layout's netlist makes LVS match (sizes aside)."""
    text = Path(spice).read_text()

    def trial(pair):
        a, b = pair
        f = wd / f"swap_{a}_{b}" / Path(spice).name
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(_swap_nets(text, top, a, b))
        r = lvs_mod.lvs(f, top, ref, ref_cell, f.parent)
        return pair if all("propert" in x for x in r.reasons) else None

    pairs = list(itertools.combinations(pins, 2))
    with ThreadPoolExecutor(max(1, len(pairs))) as ex:
        hits = [p for p in ex.map(trial, pairs) if p]
    return hits[0] if len(hits) == 1 else None


def verdict(spice: Path, top: str, ref: Path, ref_cell: str, signal_pins: list[str],
            wd: Path) -> tuple[bool, str, list[str], dict]:
    """(passed, summary, details, data) of the layout against the reference schematic."""
    r = lvs_mod.lvs(spice, top, ref, ref_cell, wd)
    what = f"netgen: extraction vs the {ref_cell} schematic"
    if r.passed:
        return True, f"{what}: circuits match uniquely, no property errors", [], {}
    details = property_lines(r.report)
    reasons = list(r.reasons)
    data = {"reasons": reasons, "devices": details}
    if any(k in x for x in reasons for k in PIN_REASONS):
        pair = swapped_pair(spice, top, ref, ref_cell, signal_pins, wd / "swaps")
        if pair:
            data["swapped"] = list(pair)
            reasons.insert(0, f"{pair[0]} and {pair[1]} are swapped (the layout matches the "
                              f"schematic with {pair[0]} and {pair[1]} exchanged)")
    counts = device_counts(r.report)
    if counts:
        reasons = [x for x in reasons if not x.startswith("device counts differ")] + [counts]
    if details:
        reasons = [x for x in reasons if "propert" not in x]
        reasons.append(f"{len(details)} device(s) of another size")
    return False, f"{what}: {'; '.join(reasons)}", details, data
