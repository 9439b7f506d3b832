"""The kit the library is built on: where its files lie, and which kit a text names.

tech.KIT is the one kit under $PDK_ROOT the project uses, tech.FLOW_PLATFORM that kit's
OpenROAD-flow-scripts platform. Every path the code opens in either is made here (`path`,
`platform_path`), which fail with a one-line KitError when the variable is unset or the kit,
the platform or the file is not there; no other module reads $PDK_ROOT or $FLOW_HOME
(tests/test_kit.py reads src/ for that).

`problems(text)` is the positive check of what a deck, script, layout, config or page names:
every kit, platform, process, model library and tech file it refers to in one of the forms
of `references` must be the kit (found under $PDK_ROOT), its platform (found under
$FLOW_HOME/platforms) or the project's own, and a concrete path under either root must
exist. A name in running prose, outside these forms, it does not see.
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import paths, tech, template

OWN = template.LIB      # the project's own tech files and ORFS platform (block/platform)


class KitError(Exception):
    """The kit, its platform or one of their files is not where the project reads it."""

    def __init__(self, message: str):
        super().__init__(" ".join(str(message).split()))


# ----------------------------------------------------------------------------- where it lies

def _env_dir(var: str) -> Path:
    value = os.environ.get(var)
    if not value:
        # an empty PDK_ROOT gives an empty -rcfile, and Magic then loads no tech and
        # reports "No errors found" (TOOLCHAIN.md)
        raise KitError(f"{var} is not set")
    return Path(value)


def pdk_root() -> Path:
    return _env_dir("PDK_ROOT")


def flow_home() -> Path:
    return _env_dir("FLOW_HOME")


def root() -> Path:
    """$PDK_ROOT/<KIT>."""
    r = pdk_root() / tech.KIT
    if not r.is_dir():
        raise KitError(f"kit {tech.KIT} not found under PDK_ROOT ({pdk_root()})")
    return r


def _existing(p: Path, what: str) -> Path:
    if not p.exists():
        raise KitError(f"{what} not found: {p}")
    return p


def path(*parts: str) -> Path:
    """A file or folder of the kit."""
    return _existing(root().joinpath(*parts), "PDK file")


def _platform_config(d: Path) -> str:
    cfg = d / "config.mk"
    return cfg.read_text(errors="replace") if cfg.is_file() else ""


def platform_dir() -> Path:
    """$FLOW_HOME/platforms/<FLOW_PLATFORM>, a platform of the kit: its tech LEF is named
    after a cell library of the kit (libs.ref/<library>)."""
    d = flow_home() / "platforms" / tech.FLOW_PLATFORM
    cfg = _platform_config(d)
    if not cfg:
        raise KitError(f"ORFS platform {tech.FLOW_PLATFORM} not found under FLOW_HOME ({flow_home()})")
    m = re.search(r"^\s*(?:export\s+)?TECH_LEF\s*[:?]?=\s*\S*?([\w-]+?)(?:__\w+)?\.t?lef\s*$", cfg, re.M)
    if not m or not (root() / "libs.ref" / m.group(1)).is_dir():
        raise KitError(f"ORFS platform {tech.FLOW_PLATFORM} ({d}) is not a platform of kit {tech.KIT}: "
                       "its tech LEF names no cell library of the kit")
    return d


def platform_path(*parts: str) -> Path:
    """A file of the kit's ORFS platform."""
    return _existing(platform_dir().joinpath(*parts), "ORFS platform file")


def platform_process() -> str:
    """The platform's PROCESS (the node its config.mk gives)."""
    m = re.search(r"^\s*(?:export\s+)?PROCESS\s*[:?]?=\s*(\w+)", _platform_config(platform_dir()), re.M)
    if not m:
        raise KitError(f"ORFS platform {tech.FLOW_PLATFORM} sets no PROCESS")
    return m.group(1)


# ----------------------------------------------------------------------- what a text names

@dataclass(frozen=True)
class Ref:
    kind: str           # a key of _WHY
    name: str           # the kit, platform, process or file it names
    parts: tuple        # path components after the root (kit and platform paths)
    rooted: bool        # the path starts at $PDK_ROOT or $FLOW_HOME (it can be checked)
    text: str           # the words it was read from
    line: int


def _var(name: str, literal: str | None) -> str:
    forms = [rf"\$\{{?{name}\}}?", rf"\$\({name}\)", rf"\$::env\({name}\)"]
    if literal:
        forms.append(rf"(?<![\w/.-]){re.escape(literal.rstrip('/'))}")
    return "(?:" + "|".join(forms) + ")"


_SEG = r"[^\s/'\"`{}()\[\]<>,;:|*$]+"           # one path component (a placeholder ends it)
_WORD = r"[\w.-]+"


@functools.lru_cache(maxsize=8)
def _forms(pdk: str | None, flow: str | None) -> tuple[tuple[str, re.Pattern], ...]:
    """(kind, pattern): group 1 the name, group 2 (paths) the components after it."""
    f = [
        ("kit path", rf"{_var('PDK_ROOT', pdk)}/({_SEG})((?:/{_SEG})*)", 0),
        ("kit folder", rf"/({_SEG})/libs\.(?:ref|tech)\b()", 0),
        ("platform path", rf"(?:{_var('FLOW_HOME', flow)}/)?\bplatforms/({_SEG})((?:/{_SEG})*)", 0),
        ("platform", rf"\bPLATFORM\b[\"']?\s*[:?+]?[=:]\s*[\"']?({_WORD})", 0),
        ("kit setting", rf"\b(?:PDK|PDK_VARIANT|PDK_NAME|TECHNOLOGY)\b[\"']?\s*[:?+]?[=:]\s*[\"']?({_WORD})", 0),
        ("process", r"\bPROCESS\b[\"']?\s*[:?+]?[=:]\s*[\"']?(\w+)", 0),
        ("magic tech", r"^tech[ \t]+(\S+)[ \t]*$", re.M),
        ("magic tech", r"^[ \t]*tech[ \t]+load[ \t]+([^\s;\]]+)", re.M),
        ("magic tech", rf"\btechnology:[ \t]*({_WORD})", 0),
        ("magic tech", r"\bmagic\b[^\n]*?[ \t]-T[ \t]+([^\s;]+)", 0),
        ("tech file", r"(?<![\w.-])([A-Za-z][\w-]*?)(?:\.magicrc|_setup\.tcl|_mr\.drc|\.lyp|\.lyt)(?![\w./(])", 0),
        ("klayout tech", r"<technology>\s*<name>([^<\s]+)</name>", 0),
        ("model library", r"^[ \t]*\.(lib|include|inc)[ \t]+[\"']?([^\s\"']+)", re.M | re.I),
    ]
    return tuple((kind, re.compile(p, flags)) for kind, p, flags in f)


def _line(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def references(text: str) -> list[Ref]:
    """Every kit, platform, process, tech file and model library `text` names, in the forms
    above: paths under $PDK_ROOT or $FLOW_HOME (as a variable of sh, make or Tcl, or as the
    value they have here), a `/<kit>/libs.ref|libs.tech` folder, `platforms/<name>`, the
    settings PLATFORM, PDK and PROCESS, Magic's `tech` line, `tech load`, `-T` and
    ext2spice's `technology:`, tech files named <name>.magicrc/_setup.tcl/_mr.drc/.lyp/.lyt,
    a KLayout technology's name, and ngspice's .lib/.include paths."""
    pdk, flow = os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME")
    out = []
    for kind, pat in _forms(pdk or None, flow or None):
        for m in pat.finditer(text):
            if kind == "model library":
                if "/" not in m.group(2) or "{" in m.group(2):
                    continue          # a section name, a relative include or a template's slot
                name, parts, rooted = m.group(1).lower(), (m.group(2),), True
            else:
                name = m.group(1)
                rest = m.group(2) if pat.groups > 1 and m.group(2) else ""
                parts = tuple(p for p in rest.split("/") if p)
                rooted = kind == "kit path" or (kind == "platform path" and not m.group(0).startswith("platforms/"))
                if parts:
                    parts = parts[:-1] + (parts[-1].rstrip("."),)
                elif kind in ("kit path", "platform path"):
                    name = name.rstrip(".")
            out.append(Ref(kind, name, parts, rooted, m.group(0), _line(text, m.start())))
    return out


def _concrete(base: Path, parts: tuple) -> Path:
    """`base` joined with `parts` up to the first placeholder (..., a glob)."""
    for p in parts:
        if p.startswith("..") or any(c in p for c in "*?"):
            break
        base = base / p
    return base


def _inside(p: Path, folder: Path) -> bool:
    return p.is_relative_to(folder) or p.resolve().is_relative_to(folder.resolve())


def _model_file(ref: Ref, writes: tuple[Path, ...]) -> str | None:
    p = Path(ref.parts[0])
    if not p.is_absolute():
        return "a relative model path (the deck's folder is not known here)"
    if not p.exists():
        return f"{p} not found"
    if _inside(p, root()):
        return None
    if ref.name == "lib":
        return f"a model library outside kit {tech.KIT}"
    if any(_inside(p, w) for w in writes):
        return None
    return f"an include from neither kit {tech.KIT} nor a folder the project writes"


def why(ref: Ref, writes: tuple[Path, ...] = ()) -> str | None:
    """What is wrong with one reference (None: it names the kit, its platform or our own)."""
    own = (tech.KIT, tech.FLOW_PLATFORM, OWN)
    if ref.kind in ("kit path", "kit folder", "kit setting", "magic tech"):
        if ref.name != tech.KIT:
            return f"names kit {ref.name!r}, not {tech.KIT} (the kit under PDK_ROOT)"
        if ref.rooted and not _concrete(pdk_root() / ref.name, ref.parts).exists():
            return f"{_concrete(pdk_root() / ref.name, ref.parts)} not found"
    elif ref.kind == "platform path":
        if ref.name != tech.FLOW_PLATFORM:
            return f"names ORFS platform {ref.name!r}, not {tech.FLOW_PLATFORM} (the kit's)"
        if ref.rooted and not _concrete(platform_dir(), ref.parts).exists():
            return f"{_concrete(platform_dir(), ref.parts)} not found"
    elif ref.kind == "platform":
        if ref.name not in (tech.FLOW_PLATFORM, OWN):
            return f"names ORFS platform {ref.name!r}, not {tech.FLOW_PLATFORM} or {OWN}"
    elif ref.kind == "process":
        if ref.name != platform_process():
            return f"names process {ref.name!r}, not {platform_process()} ({tech.FLOW_PLATFORM}'s)"
    elif ref.kind in ("tech file", "klayout tech"):
        if ref.name not in own:
            return f"names tech {ref.name!r}, not one of {', '.join(own)}"
    elif ref.kind == "model library":
        return _model_file(ref, writes)
    return None


def problems(text: str, writes: tuple[Path, ...] = (paths.BUILD,)) -> list[str]:
    """One line per reference of `text` that does not name the kit, its platform or the
    project's own (KitError first if the kit or its platform is not there at all).
    `writes`: folders whose files an ngspice deck may include besides the kit's."""
    root(), platform_dir()
    return [f"line {r.line}: {r.text.strip()!r} {w}" for r in references(text)
            if (w := why(r, tuple(writes))) is not None]
