"""A sequential cell's extracted netlist as a bench's device under test.

The benches name storage nodes by their schematic names (seq.toml). A flat extraction
keeps them when the layout labels those nets; a hierarchical one names them through
Magic's instance names. Both are checked here, with a one-line error when a node is
not found, instead of a bench that strikes a node that does not exist.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import paths
from ..verify import cell as vcell, magic, sim
from ..verify.model import SimError
from ..views import characterize as ch
from . import spec as S
from .upset import Dut


def _subckts(text: str) -> dict[str, list[str]]:
    """subckt name -> its lines."""
    out, cur = {}, None
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            cur = w[1].lower()
            out[cur] = [ln]
        elif cur is not None:
            out[cur].append(ln)
            if w and w[0].lower() == ".ends":
                cur = None
    return out


def has_node(text: str, cell: str, path: str) -> bool:
    """Is `path` (node, or inst.inst.node) a net of subckt `cell` in the netlist text? A
    flat extraction of a hierarchical cell (an assembled layout labelled with the
    schematic's instance paths, slewlab_tmrdff_1) has the dotted path as one net name,
    which ngspice names as the hierarchical node (xdut.xfa.mx0) all the same."""
    subs = _subckts(text)
    parts = path.lower().split(".")
    cur = cell.lower()
    if len(parts) > 1 and path.lower() in {t.lower() for ln in subs.get(cur, []) for t in ln.split()}:
        return True
    for inst in parts[:-1]:
        lines = subs.get(cur, [])
        hit = [ln.split() for ln in lines if ln.split() and ln.split()[0].lower() == inst]
        if not hit:
            return False
        cur = [t for t in hit[0][1:] if "=" not in t][-1].lower()
    words = {t.lower() for ln in subs.get(cur, []) for t in re.split(r"\s+", ln) if t}
    return parts[-1] in words


def dut_from_netlist(netlist: Path, spec: S.SeqSpec, ground_floating: bool = True) -> Dut:
    text, header = sim._sanitize(netlist, spec.name)
    if ground_floating:
        text = ch.ground_floating(text, spec.name)
    missing = [n for n in spec.storage if not has_node(text, spec.name, n)]
    if missing:
        raise SimError(f"{spec.name}: storage node {missing[0]} not in {netlist} "
                       f"({len(missing)} missing): label the storage nets in the layout")
    for p in (spec.clock, spec.data, spec.output):
        if p not in header:
            raise SimError(f"{spec.name}: pin {p} not a port of {netlist}")
    return Dut(text, spec.name, header, list(spec.storage), spec.clock, spec.data, spec.output)


def extracted_dut(name: str, build: Path = paths.BUILD, layout: Path | None = None,
                  workdir: Path | None = None, mode: str = "rc") -> Dut:
    """The cell's Magic extraction as a Dut: R+C (mode 'rc'), or devices and C ('c')."""
    wd = Path(workdir or build / "seq_extract" / name) / mode
    net = magic.extract(layout or vcell.gds(name, build), name, wd, mode)
    return dut_from_netlist(net, S.load(name))
