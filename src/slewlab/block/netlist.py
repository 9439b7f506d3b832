"""Ports of the block's top module in a structural Verilog netlist."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..verify.tools import ToolError


@dataclass(frozen=True)
class Port:
    direction: str      # input, output, inout
    name: str
    msb: int | None     # None for a scalar
    lsb: int | None

    @property
    def width(self) -> int:
        return 1 if self.msb is None else abs(self.msb - self.lsb) + 1

    def bits(self) -> list[str]:
        """Names of the port's bits as they appear in a layout (a[0], ...)."""
        if self.msb is None:
            return [self.name]
        lo, hi = sorted((self.msb, self.lsb))
        return [f"{self.name}[{i}]" for i in range(lo, hi + 1)]


def top_ports(netlist: Path, top: str) -> list[Port]:
    text = Path(netlist).read_text()
    m = re.search(rf"\bmodule\s+{top}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise ToolError(f"no module {top} in {netlist}")
    out = [Port(d, n, int(a) if a else None, int(b) if b else None)
           for d, a, b, n in re.findall(
               r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?\\?(\w+)\s*;",
               m.group(1), re.M)]
    if not out:
        raise ToolError(f"module {top} in {netlist} has no ports")
    return out
