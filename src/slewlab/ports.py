"""The port order of a cell's interface, defined once for every view of the library.

A .subckt line is an interface: a deck, a hierarchical schematic (slewlab_tmrdff_1's) or
another flow's netlist instantiates the cell by position, so every view lists a cell's
ports in one order, the kit's (sky130_fd_sc_hd's spice and LEF):

    inputs, then the power ports VGND VNB VPB VPWR (those the cell has), then outputs,

inputs and outputs each in the order of the `input` and `output` declarations of the
cell's Verilog model (the one source). The hand schematic's .subckt line (and so
views/slewlab.spice), the Verilog model's header (it has no power ports), the generated
layout's pin labels (Magic numbers a GDS's ports in the order it reads their labels, so
the extraction's .subckt line and the LEF's PINs follow) all take it; verify/lvs.py fails
a schematic or an extraction whose .subckt line does not.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Sequence

from . import paths

POWER = ("VGND", "VNB", "VPB", "VPWR")


def order(inputs: Sequence[str], outputs: Sequence[str], power: Sequence[str]) -> list[str]:
    """The rule: inputs, the cell's power ports in POWER's order, outputs."""
    odd = sorted(set(power) - set(POWER))
    if odd:
        raise ValueError(f"not a power port: {' '.join(odd)}")
    return [*inputs, *(p for p in POWER if p in power), *outputs]


def _declared(text: str, kind: str) -> list[str]:
    return [p for decl in re.findall(rf"\b{kind}\s+([^;]+);", text)
            for p in re.split(r"\s*,\s*", decl.strip())]


def model_io(verilog: Path) -> tuple[list[str], list[str]]:
    """Inputs and outputs of a Verilog model, in the order of their declarations."""
    from .verify.model import _strip_comments
    text = _strip_comments(Path(verilog).read_text())
    return _declared(text, "input"), _declared(text, "output")


def interface(name: str) -> list[str] | None:
    """The fixed port order of cell `name`, from its Verilog model and its power ports;
    None for a cell without a model (the parts of assembled cells, paths.PARTS)."""
    model = paths.CELLS / name / f"{name}.v"
    if not model.is_file():
        return None
    ins, outs = model_io(model)
    return order(ins, outs, paths.power_ports(name))


def layout_order(name: str, src: Path) -> list[str]:
    """The order of a cell's ports in its layout: its interface; a cell without a Verilog
    model (a part, a benchmark, an assembly of a test) keeps its schematic's .subckt order."""
    return interface(name) or subckt_ports(Path(src).read_text(), name) or []


def subckt_ports(text: str, cell: str) -> list[str] | None:
    """Ports of `.subckt cell` in a SPICE text (names are case-insensitive in SPICE; `+`
    continuation lines joined; parameters dropped); None when the text does not define it."""
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    return None


def order_labels(cell, ports: Sequence[str]) -> None:
    """Put a gdstk cell's labels of `ports` first, in that order (stable: the other labels
    after them as they were): Magic makes the ports of a GDS in the order it reads them."""
    rank = {p: k for k, p in enumerate(ports)}
    labels = list(cell.labels)
    cell.remove(*labels)
    cell.add(*sorted(labels, key=lambda lb: rank.get(lb.text, len(rank))))
