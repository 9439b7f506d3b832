"""Where sources live and where builds go."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
BUILD = Path(os.environ.get("SLEWLAB_BUILD", ROOT / "build"))


def cell_names() -> list[str]:
    return sorted(p.name for p in CELLS.iterdir() if (p / f"{p.name}.spice").exists())


def kind(name: str) -> str:
    """'tap', 'fill' or 'logic' (tie cells are logic with no inputs)."""
    if name.startswith("slewlab_tap"):
        return "tap"
    if name.startswith("slewlab_fill"):
        return "fill"
    return "logic"
