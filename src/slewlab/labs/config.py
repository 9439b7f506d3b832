"""Lab definitions: one folder per lab under labs/, its grader config in lab.toml."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths, ports

LABS = paths.ROOT / "labs"


class LabError(ValueError):
    """A lab that does not exist or whose lab.toml is unusable (one line)."""


@dataclass
class Target:
    """One kind of cell a trainee may hand in, and the reference it is compared with."""
    name: str                 # e.g. "nand2"
    reference: str            # library cell, e.g. slewlab_nand2_1
    inputs: list[str]
    output: str
    noncontrolling: int       # level of the other inputs while one input is measured

    @property
    def pins(self) -> list[str]:
        """The signal pins and the reference's power ports, in the port order of the
        library's interfaces (ports.py): a self-tapped reference (lab 6's voted flip-flop)
        ties its wells inside and has no VPB/VNB, nor has a trainee's cell of its width (it
        must carry taps of its own)."""
        return ports.order(self.inputs, [self.output], paths.power_ports(self.reference))


@dataclass
class Lab:
    name: str
    folder: Path
    title: str
    targets: dict[str, Target]
    bench: dict = field(default_factory=dict)
    grade: dict = field(default_factory=dict)
    report: dict = field(default_factory=dict)

    @property
    def handout(self) -> Path:
        return self.folder / "handout.md"

    def target_for(self, cell: str, wanted: str | None = None) -> Target:
        """The target named `wanted`, else the only one, else the one named in `cell`."""
        if wanted:
            if wanted not in self.targets:
                raise LabError(f"{self.name} has no target {wanted} (targets: {', '.join(self.targets)})")
            return self.targets[wanted]
        if len(self.targets) == 1:
            return next(iter(self.targets.values()))
        hits = [t for n, t in self.targets.items() if n in cell.lower()]
        if len(hits) != 1:
            raise LabError(f"cannot tell from the cell name {cell} which of "
                           f"{', '.join(self.targets)} it is: give --target")
        return hits[0]


def _need(d: dict, key: str, where: str, kind=None):
    if key not in d:
        raise LabError(f"{where}: missing {key}")
    v = d[key]
    if kind is not None and not isinstance(v, kind):
        raise LabError(f"{where}: {key} must be {kind.__name__}")
    return v


def load(name: str) -> Lab:
    folder = LABS / name
    cfg = folder / "lab.toml"
    if not cfg.is_file():
        raise LabError(f"no lab {name} (known: {', '.join(names()) or 'none'})")
    try:
        data = tomllib.loads(cfg.read_text())
    except tomllib.TOMLDecodeError as e:
        raise LabError(f"{cfg}: {e}") from None
    where = f"labs/{name}/lab.toml"
    targets = {}
    for t in _need(data, "target", where, list):
        tw = f"{where} target"
        tgt = Target(name=_need(t, "name", tw, str), reference=_need(t, "reference", tw, str),
                     inputs=list(_need(t, "inputs", tw, list)), output=_need(t, "output", tw, str),
                     noncontrolling=int(t.get("noncontrolling", 1)))
        fixed = ports.interface(tgt.reference)
        if fixed is not None and tgt.pins != fixed:
            raise LabError(f"{tw} {tgt.name}: pins {' '.join(tgt.pins)} are not those of "
                           f"{tgt.reference} in its port order ({' '.join(fixed)})")
        targets[tgt.name] = tgt
    if not targets:
        raise LabError(f"{where}: no target")
    return Lab(name=name, folder=folder, title=_need(data, "title", where, str), targets=targets,
               bench=_need(data, "bench", where, dict), grade=_need(data, "grade", where, dict),
               report=data.get("report", {}))


def names() -> list[str]:
    if not LABS.is_dir():
        return []
    return sorted(p.name for p in LABS.iterdir() if (p / "lab.toml").is_file())


def fanouts(lab: Lab) -> list[int]:
    """The fanouts of every fit (tau, p_inv, g, p): one list for `grade` and `lab-report`,
    so both define tau and p the same way."""
    if "grade_fanouts" in lab.bench or "fanouts" in lab.report:
        raise LabError(f"labs/{lab.name}/lab.toml: one fanout list for grade and report: [bench] fanouts only")
    hs = lab.bench.get("fanouts")
    if not isinstance(hs, list) or len(hs) < 2 or not all(isinstance(h, int) and h >= 1 for h in hs):
        raise LabError(f"labs/{lab.name}/lab.toml: [bench] fanouts must be a list of two or more fanouts >= 1")
    return hs


def fanout_text(hs: list[int]) -> str:
    run = hs == list(range(hs[0], hs[-1] + 1))
    return f"h = {hs[0]}..{hs[-1]}" if run and len(hs) > 2 else "h = " + ", ".join(map(str, hs))


def fit_text(hs: list[int], tau: float) -> str:
    return f"tau = {tau * 1e12:.1f} ps, fit over {fanout_text(hs)}"
