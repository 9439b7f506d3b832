"""Where sources live and where builds go."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
BUILD = Path(os.environ.get("SLEWLAB_BUILD", ROOT / "build"))


# Cells with sources (schematic, model, seq.toml, place.toml) whose layouts the generator
# does not yet make within the build's budget: left out of the library build and views.
LAYOUT_PENDING = ("slewlab_dicedff_1", "slewlab_tmrdff_1")
# slewlab_dicedff_1 and slewlab_tmrdff_1 are assembled (assembly.toml; DRC and LVS clean) but
# wait on the circuit, not the layout: the 16-transistor slewlab_dicelat_1 (nfet-only access)
# is not written from a library driver (alone behind a 1x inverter it fails capture at every
# corner, behind 2x at tt and ff, 4x at ff), and the slave latch's D is the master's 1x Q
# inverter, so the flip-flop's own schematic fails the clock-edge capture at every corner.


# Parts: cells with a schematic that exist only inside assembled cells (assembly.toml), built
# by the build of the cells that use them and verified as part of them; not library cells (no
# views, not placed on their own). slewlab_dicenode_1: one DICE storage node of slewlab_dicelat_1.
PARTS = ("slewlab_dicenode_1",)


# Built, verified cells with a LEF view but no Liberty yet, and why (README says so too).
LIBERTY_PENDING = {
    "slewlab_voter_38": "its R+C extraction (763 R, 54 devices) takes 940 s a corner to "
                        "characterise on one core: more than the CI budget allows",
}


def source_cells() -> list[str]:
    """Every cell folder with a schematic."""
    return sorted(p.name for p in CELLS.iterdir() if (p / f"{p.name}.spice").exists())


def cell_names() -> list[str]:
    """The cells the library builds (generated, verified, in the views)."""
    return [n for n in source_cells() if n not in LAYOUT_PENDING and n not in PARTS]


def liberty_cells() -> list[str]:
    """The cells of the combinational Liberty files (and of the block): every built cell
    but the sequential ones (their own files) and those in LIBERTY_PENDING."""
    return [n for n in cell_names() if kind(n) != "seq" and n not in LIBERTY_PENDING]


def kind(name: str) -> str:
    """'tap', 'fill', 'seq' (a latch or flip-flop: cells/<name>/<name>.seq.toml) or 'logic'
    (tie cells are logic with no inputs)."""
    if (CELLS / name / f"{name}.seq.toml").exists():
        return "seq"
    if name.startswith("slewlab_tap"):
        return "tap"
    if name.startswith("slewlab_fill"):
        return "fill"
    return "logic"
