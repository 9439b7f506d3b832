"""Read a hand-written SPICE subckt into devices the generator can place."""
from dataclasses import dataclass
from pathlib import Path

from .. import tech

POWER = ("VPWR", "VGND", "VPB", "VNB")


class NetlistError(Exception):
    """A schematic that cannot be used; the message is one line."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: int             # nm
    l: int             # nm


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]

    @property
    def signal_ports(self) -> list[str]:
        return [p for p in self.ports if p not in POWER]


def _nm(value: str, where: str) -> int:
    v = value.lower().rstrip("u")
    try:
        return round(float(v) * 1000)
    except ValueError:
        raise NetlistError(f"{where}: bad size '{value}'") from None


def _lines(text: str) -> list[str]:
    """Join '+' continuation lines and drop comments."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _device(fields: list[str], where: str) -> Device:
    if len(fields) < 6:
        raise NetlistError(f"{where}: device line needs 4 nodes and a model")
    name, d, g, s, b, model = fields[:6]
    params = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
    if model == tech.NFET:
        kind = "n"
    elif model == tech.PFET:
        kind = "p"
    else:
        raise NetlistError(f"{where}: model {model} is not {tech.NFET} or {tech.PFET}")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: device {name} needs w= and l=")
    mult = int(float(params.get("mult", params.get("m", "1"))))
    if mult != 1:
        raise NetlistError(f"{where}: device {name}: give one device per size, not mult")
    return Device(name, kind, d, g, s, b, _nm(params["w"], where), _nm(params["l"], where))


def parse(path: Path, cell: str | None = None) -> Subckt:
    """The subckt named `cell` (or the only one) in a hand schematic."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise NetlistError(f"{path}: cannot read ({e.strerror})") from None
    found: dict[str, Subckt] = {}
    current: Subckt | None = None
    for line in _lines(text):
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = Subckt(fields[1], fields[2:], [])
        elif key == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None and key.startswith(("x", "m")):
            current.devices.append(_device(fields, f"{path}"))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if cell is None:
        if len(found) != 1:
            raise NetlistError(f"{path}: expected one subckt, found {len(found)}")
        return next(iter(found.values()))
    if cell not in found:
        raise NetlistError(f"{path}: no subckt {cell}")
    return found[cell]
