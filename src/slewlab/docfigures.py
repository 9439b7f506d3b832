"""Figures of README.md and docs/ that a command remakes: netlist sizes of Magic's extractions
(`slewlab.verify.magic.extract`) and transistor counts of the hand schematics (issue 28: the
README said 763 R for the voter's R+C extraction when the recipe gave 742).

Each claim is a pattern over a file's text (whitespace runs read as one space, so a sentence
may wrap anywhere) whose groups are the figures, and the function that computes them today.
`problems` lists every claim whose figures differ, or whose sentence is gone (reworded: the
claim must follow it, or the check would silently stop). tests/test_doc_figures.py runs it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import paths


def netlist_counts(cell: str, mode: str, workdir: Path | None = None) -> dict[str, int]:
    """Resistors, capacitors and devices (X and M lines) of `cell`'s extraction in `mode`."""
    from .verify import cell as vcell, magic
    wd = Path(workdir or paths.BUILD / "docfigures") / f"{cell}_{mode}"
    spice = magic.extract(vcell.gds(cell), cell, wd, mode)
    n = {"R": 0, "C": 0, "devices": 0}
    for ln in spice.read_text().splitlines():
        head = ln[:1].upper()
        if head in ("R", "C"):
            n[head] += 1
        elif head in ("X", "M"):
            n["devices"] += 1
    return n


def transistors(cell: str) -> int:
    """Transistors of the hand schematic, sub-cells expanded (the labs' reports count so)."""
    from .labs import seq_report
    return seq_report.device_count(cell)


@dataclass(frozen=True)
class Claim:
    file: str                                  # relative to the repository's root
    pattern: str                               # regex; its groups are the figures
    compute: Callable[[Path | None], tuple]    # today's figures (workdir for extractions)


def _rc(cell: str, *keys: str):
    return lambda wd: tuple(netlist_counts(cell, "rc", wd)[k] for k in keys)


def _smallest_critical(report: str, cell: str, corner: str):
    """The smallest critical charge at `corner` of `cell`'s per-node table in a committed lab
    report (itself checked against a re-measurement by tests/test_lab_reports.py)."""
    def compute(_wd):
        from .labs import seq_recheck
        header, rows = seq_recheck.table((paths.ROOT / report).read_text(),
                                         f"## {cell}: critical charge per storage node")
        j = header.index(f"{corner} (fC)")
        return (f"{min(float(r[j]) for r in rows if re.fullmatch(r'[0-9.]+', r[j])):.1f}",)
    return compute


def _fets(cell: str):
    return lambda wd: (transistors(cell),)


CLAIMS = [
    Claim("labs/lab5_dice_latch/handout.md", r"smallest critical charge \(([0-9.]+) fC at tt on its R\+C",
          _smallest_critical("labs/lab5_dice_latch/report.md", "slewlab_dlat_1", "tt")),
    Claim("README.md", r"\(its R\+C extraction, (\d+) R and (\d+) devices,", _rc("slewlab_voter_38", "R", "devices")),
    Claim("README.md", r"today's R\+C extraction of it has (\d+) resistors and (\d+) devices",
          _rc("slewlab_tmrdff_1", "R", "devices")),
    Claim("docs/voter_liberty_profile.md", r"today's R\+C extraction: (\d+) R, (\d+) C, (\d+) devices",
          _rc("slewlab_voter_38", "R", "C", "devices")),
    Claim("README.md", r"`slewlab_dlat_1` \(latch, (\d+) transistors\)", _fets("slewlab_dlat_1")),
    Claim("README.md", r"`slewlab_dicelat_1` \(DICE latch, (\d+), assembled\)", _fets("slewlab_dicelat_1")),
    Claim("README.md", r"`slewlab_dff_1` \(flip-flop, (\d+): inv_1 and two dlat_1", _fets("slewlab_dff_1")),
    Claim("README.md", r"`slewlab_dicedff_1` \(DICE master-slave flip-flop, (\d+)\)", _fets("slewlab_dicedff_1")),
    Claim("README.md", r"`slewlab_dicelat_1` \((\d+) transistors, clocked-inverter writers\)",
          _fets("slewlab_dicelat_1")),
    Claim("README.md", r"`slewlab_dicedff_1` \((\d+) transistors\) stops", _fets("slewlab_dicedff_1")),
]


def read(file: str) -> str:
    return (paths.ROOT / file).read_text()


def problems(claims=CLAIMS, text_of: Callable[[str], str] = read, workdir: Path | None = None) -> list[str]:
    """One line per claim whose figures differ from today's, or whose sentence is not found."""
    out = []
    for c in claims:
        m = re.search(c.pattern, " ".join(text_of(c.file).split()))
        if not m:
            out.append(f"{c.file}: no sentence matches {c.pattern!r} (reworded? follow it in docfigures.CLAIMS)")
            continue
        said, now = m.groups(), tuple(str(x) for x in c.compute(workdir))
        if said != now:
            out.append(f"{c.file}: {m.group(0)!r} says {', '.join(map(str, said))}; "
                       f"today {', '.join(map(str, now))}")
    return out
