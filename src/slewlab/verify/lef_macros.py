"""The few facts of a LEF library the routability bench needs: per MACRO its class,
size and signal pins (name, direction). Geometry is left to OpenROAD."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

POWER_USES = {"POWER", "GROUND"}


@dataclass
class Macro:
    name: str
    cls: str = ""                       # "CORE", "CORE WELLTAP", "CORE SPACER", ...
    width: float = 0.0                  # um
    height: float = 0.0
    site: str = ""
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)

    @property
    def kind(self) -> str:
        """'tap', 'fill' or 'logic' (tie cells are logic cells with outputs only)."""
        if "WELLTAP" in self.cls:
            return "tap"
        if "SPACER" in self.cls:
            return "fill"
        return "logic"


class LefError(ValueError):
    pass


def _pin_end(m: Macro, pin: str, direction: str, use: str) -> None:
    if use in POWER_USES:
        return
    if direction == "INPUT":
        m.inputs.append(pin)
    elif direction == "OUTPUT":
        m.outputs.append(pin)
    else:
        raise LefError(f"{m.name}/{pin}: signal pin of direction {direction or 'none'} "
                       "is not handled by the routability bench")


def read_macros(path: Path) -> dict[str, Macro]:
    """MACRO name -> Macro for every macro in `path` (a LefError on a broken file)."""
    out: dict[str, Macro] = {}
    m: Macro | None = None
    pin = direction = use = None
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            m = out.setdefault(w[1], Macro(w[1]))
        elif m is None:
            continue
        elif pin is None and w[0] == "CLASS":
            m.cls = " ".join(w[1:])
        elif pin is None and w[0] == "SIZE" and len(w) >= 4:
            m.width, m.height = float(w[1]), float(w[3])
        elif pin is None and w[0] == "SITE":
            m.site = w[1]
        elif w[0] == "PIN":
            pin, direction, use = w[1], "", "SIGNAL"
        elif pin and w[0] == "DIRECTION":
            direction = w[1]
        elif pin and w[0] == "USE":
            use = w[1]
        elif pin and w[0] == "END" and len(w) > 1 and w[1] == pin:
            _pin_end(m, pin, direction, use)
            pin = None
        elif w[0] == "END" and len(w) > 1 and w[1] == m.name:
            if m.width <= 0 or m.height <= 0:
                raise LefError(f"{path}:{n}: MACRO {m.name} has no SIZE")
            m = None
    if m is not None:
        raise LefError(f"{path}: MACRO {m.name} has no END")
    return out
