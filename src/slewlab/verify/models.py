"""What every ngspice deck of the project loads from the kit, and how ngspice runs: one place.

* ``card(section, netlist_text)``: the deck's model lines. The combined lib's section loads
  every device of the kit (about 9 s of CPU at each ngspice start); a deck whose netlists use
  only the library's two FETs gets just the section's parameters and its continuous FET
  models (the same files, so the same numbers: tests/test_models.py compares both at every
  corner, for each deck writer). Any other device, or a section of another shape, gets the
  whole section.
* ``SPICEINIT`` / ``write_spiceinit``: the kit's recommended settings plus one OpenMP thread
  (ngspice's default threads spin against each other when several processes run side by
  side, as every bench here does: a 13 s deck took 230 s, 8 at a time; one thread gives the
  same numbers).
"""
from __future__ import annotations

import functools
import os
import re
from pathlib import Path

from .. import tech
from .model import SimError

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# the files of a section that the two FETs need
FET_FILES = ("continuous/parameters_", "continuous/models_global.spice", "continuous/models_fet.spice")
_KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)

# tests set this to load the whole section everywhere (the reference run of the equality tests)
WHOLE_SECTION = False


def model_lib() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SimError(f"model library not found: {lib}")
    return lib


@functools.lru_cache(maxsize=None)
def _fet_section(lib: Path, section: str, _mtime: float) -> str | None:
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.I | re.S)
    if not m:
        return None
    out = []
    for ln in m.group(1).splitlines():
        w = ln.split()
        if w[:1] and w[0].lower() == ".param":
            out.append(ln)
        elif w[:1] and w[0].lower() == ".include" and len(w) == 2 and w[1].startswith(FET_FILES):
            out.append(f".include {lib.parent / w[1]}")
    kept = {ln.split()[1].rsplit("/", 1)[-1] for ln in out if ln.startswith(".include")}
    return "\n".join(out) + "\n" if {"models_global.spice", "models_fet.spice"} <= kept else None


def fet_section(lib: Path, section: str) -> str | None:
    """The FET-only part of `.lib section` of the combined lib (absolute includes), or None
    when the section does not have the expected shape."""
    return _fet_section(Path(lib), section, Path(lib).stat().st_mtime)


def only_library_fets(text: str) -> bool:
    """Does `text` name no kit device but the library's two FETs? (Any word sky130_fd_pr__*
    counts, on an instance line or elsewhere: when in doubt, the whole section.)"""
    return {d.lower() for d in _KIT_DEVICE.findall(text)} <= {tech.NFET.lower(), tech.PFET.lower()}


def card(section: str, netlist_text: str) -> list[str]:
    """The deck lines that load the models of `section` for the netlists in `netlist_text`."""
    lib = model_lib()
    if not WHOLE_SECTION and only_library_fets(netlist_text):
        part = fet_section(lib, section)
        if part is not None:
            return [f"* FET part of section {section} of {lib.name} (slewlab.verify.models)", *part.splitlines()]
    return [f".lib {lib} {section}"]


def write_spiceinit(folder: Path) -> None:
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)
