"""Expose the net that drives a cell's output stage as an extra port, found by structure.

A buffered gate (MAJ3: mirror stage + output inverter) hides its first stage. To measure
that stage alone, its output net must be reachable from the bench. Names cannot be relied
on (an extraction names unlabelled nets a_<x>_<y>, and R+C extraction splits every net
into sub-nodes joined by resistors), so the net is found from the devices: the output's
net (sub-nodes joined through the extraction's resistors) is driven by devices whose
gates all lie on one other net; that is the first stage's output. The same code serves
a hand schematic (no resistors, one node per net) and a trainee's extraction.
"""
from __future__ import annotations

from pathlib import Path

from ..verify import sim
from ..verify.model import SimError

POWER = ("VPWR", "VGND", "VPB", "VNB")


class _Nets:
    """Union-find of node names (R elements join the sub-nodes of one net)."""

    def __init__(self):
        self.up: dict[str, str] = {}

    def find(self, a: str) -> str:
        self.up.setdefault(a, a)
        while self.up[a] != a:
            self.up[a] = self.up[self.up[a]]
            a = self.up[a]
        return a

    def join(self, a: str, b: str) -> None:
        self.up[self.find(a)] = self.find(b)


def _body(text: str, cell: str) -> tuple[int, list[list[str]]]:
    """Index of the .subckt line of `cell` and the token lists of its element lines."""
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
                  and ln.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise SimError(f"no subckt {cell}")
    body = []
    for ln in lines[start + 1:]:
        toks = ln.split()
        if toks and toks[0].lower() == ".ends":
            break
        if toks:
            body.append(toks)
    return start, body


def _devices(body: list[list[str]]) -> list[tuple[str, str, str]]:
    """(drain, gate, source) of each MOS device line (X... or M... with an _01v8 model)."""
    out = []
    for t in body:
        if t[0][0].lower() in "xm" and len(t) >= 6 and "fet" in t[5].lower():
            out.append((t[1], t[2], t[3]))
    return out


def driver_net(text: str, cell: str, output: str) -> str:
    """A node of the net whose gates drive `output` (the preceding stage's output).
    Raises SimError when the output is not driven by devices gated by one single net."""
    _, body = _body(text, cell)
    nets = _Nets()
    for t in body:
        if t[0][0].lower() == "r" and len(t) >= 3:
            nets.join(t[1], t[2])
    power = {nets.find(p) for p in POWER}
    out = nets.find(output)
    devs = _devices(body)
    gates = {nets.find(g) for d, g, s in devs if out in (nets.find(d), nets.find(s))}
    gates -= power
    if len(gates) != 1:
        raise SimError(f"{cell}: output {output} is driven by devices gated by {len(gates)} nets, "
                       "not by one inner stage")
    inner = gates.pop()
    if inner == out:
        raise SimError(f"{cell}: output {output} drives its own gates")
    # attach where the inner stage's drains meet the net (first in name order: deterministic)
    drains = sorted(n for d, g, s in devs for n in (d, s)
                    if nets.find(n) == inner and out not in (nets.find(d), nets.find(s)))
    if not drains:
        raise SimError(f"{cell}: the net driving {output} has no driving device")
    return drains[0]


def expose(spice: Path, cell: str, output: str) -> tuple[str, list[str], str]:
    """Sanitised subckt text of `cell` with the inner stage's output added as the last
    port; returns (text, header, port name)."""
    text, header = sim._sanitize(Path(spice), cell)
    node = driver_net(text, cell, output)
    lines = text.splitlines()
    start, _ = _body(text, cell)
    lines[start] = lines[start] + " " + node
    return "\n".join(lines) + "\n", header + [node], node
