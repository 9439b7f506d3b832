"""Planted faults of the sequential cells, made by script from the reference (never drawn):

* cut_node: one storage node split in two, its pfet drains (and every gate it drives)
  on one piece, its nfet drains on the other, as a layout cut through the strap between
  the p and the n diffusion leaves it;
* swap_pins: two pins exchanged (D and GATE of a latch).

Netlist versions (of the schematic) exist now; the layout versions follow the layouts of
the second-version generator.
"""
from __future__ import annotations

import re

NFET = "nfet"


def cut_node(text: str, cell: str, node: str, new: str | None = None) -> str:
    """`text` with `node` of subckt `cell` split: nfet drains/sources on it move to `new`."""
    new = new or f"{node}_cut"
    out, inside, moved = [], False, 0
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1] == cell
        elif w and w[0].lower() == ".ends":
            inside = False
        elif inside and w and w[0].upper().startswith("X") and NFET in w[5].lower():
            if node in (w[1], w[3]):
                w = [new if (k in (1, 3) and t == node) else t for k, t in enumerate(w)]
                ln, moved = " ".join(w), moved + 1
        out.append(ln)
    if not moved:
        raise ValueError(f"{cell}: no nfet drain or source on {node}")
    return "\n".join(out) + "\n"


def swap_pins(text: str, cell: str, a: str, b: str) -> str:
    """`text` with nets a and b of subckt `cell` exchanged inside it (the port list kept):
    the pin labelled a now sits on the net that was b, as swapped labels in a layout."""
    out, inside, seen = [], False, False
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1] == cell
            seen = seen or inside
            if inside and not {a, b} <= set(w[2:]):
                raise ValueError(f"{cell}: pins {a} and {b} not both ports")
        elif w and w[0].lower() == ".ends":
            inside = False
        elif inside and w and w[0].upper().startswith("X"):
            ln = " ".join(b if t == a else a if t == b else t for t in w)
        out.append(ln)
    if not seen:
        raise ValueError(f"no .subckt {cell}")
    return "\n".join(out) + "\n"
