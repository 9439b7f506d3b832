"""The process, voltage and temperature corners of the library: one table, used by every
simulation (cell checks, characterisation, Liberty checks, the kit comparison).

A corner is one line of CORNERS. ``key`` is the short name the simulation benches and the
labs use (``tt``); ``name`` is the Liberty name derived from the values the way the kit
names its files (``tt_025C_1v80``, ``ff_n40C_1v95``), so the two never disagree.
"""

from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    key: str        # short name (benches, labs, lab.toml)
    section: str    # section of the combined sky130 model library (tt ss ff sf fs ...)
    temp: float     # C
    vdd: float      # V

    @property
    def name(self) -> str:
        """Liberty corner name, as the kit writes it: ff_n40C_1v95, tt_025C_1v80."""
        t = round(self.temp)
        temp = f"n{-t:02d}" if t < 0 else f"{t:03d}"
        mv = round(self.vdd * 100)
        return f"{self.section}_{temp}C_{mv // 100}v{mv % 100:02d}"


CORNERS: tuple[Corner, ...] = (
    Corner("tt", "tt", 25, 1.80),
    Corner("ss", "ss", 100, 1.60),
    Corner("ff", "ff", -40, 1.95),
)


def keys() -> list[str]:
    return [c.key for c in CORNERS]


def names() -> list[str]:
    return [c.name for c in CORNERS]


def by_key(key: str) -> Corner:
    for c in CORNERS:
        if c.key == key:
            return c
    raise KeyError(f"unknown corner {key!r} (known: {', '.join(keys())})")


def by_name(name: str) -> Corner:
    for c in CORNERS:
        if c.name == name:
            return c
    raise KeyError(f"unknown corner {name!r} (known: {', '.join(names())})")


def _check(table: tuple[Corner, ...]) -> None:
    for attr in ("key", "name"):
        seen = [getattr(c, attr) for c in table]
        if len(set(seen)) != len(seen):
            raise ValueError(f"corners: duplicate {attr} in {seen}")


_check(CORNERS)
