"""The few facts of a LEF library the routability bench needs: per MACRO its class,
size and signal pins (name, direction). Geometry is left to OpenROAD."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

POWER_USES = {"POWER", "GROUND"}
Rect = tuple[float, float, float, float]


@dataclass
class Macro:
    name: str
    cls: str = ""                       # "CORE", "CORE WELLTAP", "CORE SPACER", ...
    width: float = 0.0                  # um
    height: float = 0.0
    site: str = ""
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    ports: dict[str, list[tuple[str, Rect]]] = field(default_factory=dict)  # signal pins
    obs: list[tuple[str, Rect]] = field(default_factory=list)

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


def _pin_end(m: Macro, pin: str, direction: str, use: str,
             rects: list[tuple[str, Rect]]) -> None:
    if use in POWER_USES:
        return
    m.ports[pin] = rects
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
    pin = direction = use = layer = None
    rects: list[tuple[str, Rect]] = []
    in_obs = False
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
            pin, direction, use, rects = w[1], "", "SIGNAL", []
        elif w[0] == "OBS":
            in_obs = True
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and (pin or in_obs):
            r = tuple(float(v) for v in w[-4:])
            (rects if pin else m.obs).append((layer, r))
        elif pin and w[0] == "DIRECTION":
            direction = w[1]
        elif pin and w[0] == "USE":
            use = w[1]
        elif pin and w[0] == "END" and len(w) > 1 and w[1] == pin:
            _pin_end(m, pin, direction, use, rects)
            pin = None
        elif in_obs and w == ["END"]:
            in_obs = False
        elif w[0] == "END" and len(w) > 1 and w[1] == m.name:
            if m.width <= 0 or m.height <= 0:
                raise LefError(f"{path}:{n}: MACRO {m.name} has no SIZE")
            m = None
    if m is not None:
        raise LefError(f"{path}: MACRO {m.name} has no END")
    return out


def _touch(a: Rect, b: Rect) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def obs_on_pins(macros: dict[str, Macro]) -> list[str]:
    """OBS rectangles that overlap or touch a signal pin's PORT on the same layer, one
    line each ([] = clean). In a DRC-clean cell only the pin's own net can touch its
    metal, so such an OBS is the pin's own metal hidden from the router. (OpenROAD's pin
    access sees a met1 OBS over a met1 pin, but not a li1 OBS over a li1 pin.)"""
    bad = []
    for m in macros.values():
        for pin, rects in m.ports.items():
            for layer, r in rects:
                for ol, o in m.obs:
                    if ol == layer and _touch(r, o):
                        bad.append(f"{m.name}/{pin}: OBS {layer} RECT {' '.join(map(str, o))} "
                                   f"touches the pin's RECT {' '.join(map(str, r))}")
    return bad
