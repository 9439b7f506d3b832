"""One cell from its source folder to GDS and a short report: parse, fold, place, route,
draw. Every step is deterministic; where a solver stopped at its budget, the gap is kept."""
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths, ports
from .. import template as T
from . import (apart, assemble, cluster, connected, draw, fill_contacts, fingers, layout, netlist,
               place, route, selftap)
from .layout import ACCESS_SLACK
from .netlist import POWER, NetlistError

ORDER_TRIES = 2         # orders tried per folding and break count
PLACEMENTS = 3          # placements, narrowest first, that routing tries
OFFSETS = 2             # x offsets (met2 alignment) tried per placement
TRIES = (4, 12)         # of those, tried on li1 alone, then with met1
STARTS = 8              # with met1: tries whose negotiated starts are compared first
EXTRA_BREAKS = 2        # then placements with up to this many more diffusion breaks


@dataclass
class CellBuild:
    name: str
    gds: Path
    sites: int
    pins: dict[str, int] = field(default_factory=dict)   # pin -> access points
    breaks: int = 0
    seconds: float = 0.0
    place_gap: float = 0.0
    route_gap: float = 0.0
    met1_fraction: float = 0.0
    layers: str = "li"
    assembly: str = ""      # an assembled cell: its sub-cells and wires (assemble.py)
    taps: list = field(default_factory=list)   # a self-tapped cell's tap cells (x0, x1 nm)
    parts: dict = field(default_factory=dict)   # a clustered cell: cluster.summary

    @property
    def width_um(self) -> float:
        return self.sites * T.SITE_W / 1000

    @property
    def area_um2(self) -> float:
        return round(self.width_um * T.HEIGHT / 1000, 4)


def fill_sites(name: str) -> int:
    return int(name.rsplit("_", 1)[1])


def _placements(sub: netlist.Subckt):
    """Candidate placements, narrowest first: both foldings (even finger counts share
    drains; the plain count may be narrower), then the next-best orders."""
    found = []
    keep = apart.sensitive(sub.name)
    folded = []
    for even in (True, False):
        cols = fingers.columns(sub, prefer_even=even)
        if cols in folded:      # no device folds differently: the same columns, the same
            continue            # placements (the solver is deterministic); routing them twice
        folded.append(cols)     # would only repeat a failure
        least = None
        for extra in range(EXTRA_BREAKS + 1):
            seen: list[tuple[int, ...]] = []
            for _ in range(ORDER_TRIES):
                try:
                    pl = place.solve(cols, exclude=seen,
                                     min_breaks=0 if least is None else least + extra, apart=keep)
                except NetlistError:
                    break
                least = pl.breaks if least is None else least
                seen.append(pl.order)
                found.append((layout.sites_for(pl.span), not even, len(found), pl))
    if not found:
        raise NetlistError(f"{sub.name}: no placement of its gate columns exists")
    return [pl for *_, pl in sorted(found, key=lambda f: f[:3])]


def _x0_candidates(pl: place.Placement, ports: list[str], n: int = 3) -> list[int]:
    """First-gate positions in the site slack, best pin alignment with met2 first: every
    pin wants a few of its columns (contacts, and gate-contact positions) within reach
    of a met2 track; the pin worst served counts most. Among equals, the most outer power
    contacts with their second licon column (layout._outer_column: drive), then the least
    widening of pin li1 toward its tracks (li1 is capacitance: a 1x inverter's input pad
    widened toward its output costs 0.7 % of tau), then the middle of the slack."""
    lo, hi = layout.x_range(pl)
    pins = [p for p in ports if p not in netlist.POWER]
    scored = []
    for x0 in range(lo, hi + 1, 5):
        st = layout.realize(pl, x0, ports)
        tracks = T.met2_tracks(st.width)
        near, widen = {}, 0
        for net, xs in _pin_columns(st, pins).items():
            off = [min(abs(x - t) for t in tracks) for x in xs]
            near[net] = sum(d <= ACCESS_SLACK for d in off)
            widen += sum(d for d in off if d <= ACCESS_SLACK)
        worst = min((min(v, 3) for v in near.values()), default=0)
        outer = sum(t.outer is not None for t in st.diff_terms)
        scored.append((-worst, -sum(near.values()), -outer, widen, abs(x0 - (lo + hi) // 2), x0))
    return [x0 for *_, x0 in sorted(scored)[:n]]


def _pin_columns(st: layout.Static, pins: list[str]) -> dict[str, list[int]]:
    out: dict[str, list[int]] = {p: [] for p in pins}
    for t in st.diff_terms:
        if t.net in out:
            out[t.net].append(t.x)
    for g in st.gate_terms:
        if g.net in out:
            out[g.net] += [g.x - T.HALF_PITCH, g.x, g.x + T.HALF_PITCH]
    return out


def _route(sub: netlist.Subckt):
    """The first placement, finger anchor and x offset that routes on li1 alone, else the
    best that routes with met1 too (_met1_route): narrowest placement first, short gates
    (anchor 'gate') first."""
    last = None
    tries = [(pl, anchor, x0) for pl in _placements(sub)[:PLACEMENTS] for anchor in layout.ANCHORS
             for x0 in _x0_candidates(pl, sub.ports)[:OFFSETS]]
    for layers, n in zip(route.PHASES, TRIES):
        if "m1" in layers:
            found = _met1_route(sub, tries[:STARTS])
            if found:
                return found
        for k, (pl, anchor, x0) in enumerate(tries[:n]):
            st = layout.realize(pl, x0, sub.ports, anchor)
            try:
                # a placement whose negotiated start was sought: the solver alone
                rt = route.solve(st, sub.ports, phases=(layers,), negotiated=k >= STARTS)
                _joined(st.shapes + rt.shapes)
                return pl, st, rt
            except NetlistError as e:
                last = e
    raise NetlistError(f"{sub.name}: no placement routes: {last}")


def _met1_route(sub: netlist.Subckt, tries):
    """With met1: the negotiated starts (route.start) of the first tries compared, the
    fewest sites first, then the least cost (met1 is dear: the least met1); the solver
    then improves only the best. None when no try has a start."""
    best, seen = None, set()
    for pl, anchor, x0 in tries:
        st = layout.realize(pl, x0, sub.ports, anchor)
        if best is not None and st.sites > best[1].sites:
            break                           # tries come narrowest first: never wider
        same = repr((st.width, st.shapes, st.diff_terms, st.gate_terms))
        if same in seen:                    # e.g. both anchors of full-height fingers
            continue
        seen.add(same)
        try:
            s = route.start(st, sub.ports)
        except NetlistError:
            continue
        if s is not None and (best is None or (st.sites, s.cost) < (best[1].sites, best[2].cost)):
            best = (pl, st, s)
    if best is None:
        return None
    pl, st, s = best
    rt = route.finish(s)
    try:
        _joined(st.shapes + rt.shapes)
    except NetlistError:
        return None
    return pl, st, rt


def _joined(shapes) -> None:
    """Refuse a routing with a wire piece joined to no device contact of its net."""
    bad = connected.floating(shapes, POWER)
    if bad:
        net, r = bad[0]
        raise NetlistError(f"{len(bad)} floating wire piece(s), e.g. {net} {r.layer} at "
                           f"({r.x0 / 1000:.3f}, {r.y0 / 1000:.3f})")


def _assembled(name: str, gds: Path, src: Path) -> tuple:
    """A cell of library cells in a row (assemble.py); sub-cells not yet built are built first."""
    for s in assemble.sub_cells(name):
        if not (paths.BUILD / "cells" / s / f"{s}.gds").exists():
            generate(s)
    a = assemble.assemble(name, paths.BUILD, src)
    if paths.kind(name) == "seq":      # the storage nodes the seq benches strike are labelled
        from ..seq import spec
        missing = sorted(set(spec.load(name).storage) - set(a.nodes))
        if missing:
            raise NetlistError(f"{name}: storage node {missing[0]} is named by no part's `nodes` "
                               "in its assembly.toml")
    wires = ", ".join(f"{w.net} on met1 row {w.row}" + (f" ({len(w.drops)} met2 drop{'s' * (len(w.drops) > 1)})"
                                                          if w.drops else "") for w in a.wires)
    parts = [p + " (mirrored)" * m for p, m in zip(a.parts, a.mirrored)]
    wires += "".join(f", {b.net} on a met3 bridge at y {b.y / 1000:.2f} ({len(b.ends)} stacks)"
                     for b in a.bridges)
    # each abutment is a diffusion break too
    breaks = len(parts) - 1 + sum(json.loads((paths.BUILD / "cells" / s / "build.json").read_text())
                                  .get("breaks", 0) for s in dict.fromkeys(a.parts))
    return a.cell, CellBuild(name, gds, a.sites, a.access, breaks, layers="cells+m1", route_gap=a.gap,
                             met1_fraction=assemble.met1_fraction(a.cell, a.sites * T.SITE_W),
                             assembly=f"{' + '.join(parts)} abutted; wires {wires}", taps=a.taps)


def _clustered(sub: netlist.Subckt, gds: Path, out_dir: Path, named: tuple[str, ...]) -> tuple:
    """A cell of CLUSTER_MIN devices or more: parts of a few gate columns, generated and
    joined by cluster.py (under out_dir/parts)."""
    c = cluster.generate(sub, out_dir / "parts", named)
    gaps = [p["place_gap"] for p in c.info["parts"]], [p["route_gap"] for p in c.info["parts"]]
    layers = sorted({p["layers"] for p in c.info["parts"]})
    res = CellBuild(sub.name, gds, c.sites, c.access, c.breaks, place_gap=max(gaps[0]),
                    route_gap=max(gaps[1] + [c.assembly_gap]),
                    met1_fraction=assemble.met1_fraction(c.cell, c.sites * T.SITE_W),
                    layers=f"parts {'/'.join(layers)} + m1 wires", assembly=cluster.describe(c),
                    parts=c.info)
    return c.cell, res


def met1_fraction(st: layout.Static, shapes) -> float:
    """Area of in-cell met1 over the cell's interior (between the rails)."""
    interior = st.width * (T.HEIGHT - 2 * T.RAIL_MET1_HALF)
    return sum(r.area for _, r in shapes if r.layer == "m1") / interior


def _named(name: str, kind: str) -> tuple[str, ...]:
    """Internal nets to label: a sequential cell's storage nodes (its seq.toml)."""
    if kind != "seq":
        return ()
    from ..seq import spec
    return tuple(n for n in spec.load(name).storage if "." not in n)


def generate(name: str, out_dir: Path | None = None, src: Path | None = None) -> CellBuild:
    """Build one cell's GDS in out_dir (default build/cells/NAME) from its hand schematic
    (default cells/NAME/NAME.spice; another file for a variant of a cell)."""
    t0 = time.perf_counter()
    src = src or paths.CELLS / name / f"{name}.spice"
    out_dir = out_dir or paths.BUILD / "cells" / name
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{name}.gds"
    kind = paths.kind(name)
    assembled = assemble.is_assembled(name)
    # an assembled cell's schematic may be hierarchical (library cells as instances)
    sub = None if assembled else netlist.parse(src, name)
    if kind == "tap":
        cell, res = draw.tap_cell(name), CellBuild(name, gds, T.TAP_SITES)
    elif kind == "fill":
        cell, res = draw.fill_cell(name, fill_sites(name)), CellBuild(name, gds, fill_sites(name))
    elif assembled:
        cell, res = _assembled(name, gds, src)
    elif cluster.too_big(sub):
        cell, res = _clustered(sub, gds, out_dir, _named(name, kind))
    else:
        pl, st, rt = _route(sub)
        st = fill_contacts.fill(st, rt.shapes)
        _joined(st.shapes + rt.shapes)
        cell = draw.logic_cell(name, st, st.shapes + rt.shapes, rt.access, _named(name, kind))
        res = CellBuild(name, gds, st.sites, {p: len(a) for p, a in rt.access.items()},
                        pl.breaks, place_gap=pl.gap, route_gap=rt.gap,
                        met1_fraction=met1_fraction(st, rt.shapes), layers="+".join(rt.layers))
    if not assembled:       # assemble() writes an assembled cell's labels in port order itself
        ports.order_labels(cell, ports.layout_order(name, src))
    draw.write(cell, gds)
    res.seconds = time.perf_counter() - t0
    (out_dir / "build.json").write_text(json.dumps(
        {"name": name, "sites": res.sites, "pins": res.pins, "breaks": res.breaks,
         "place_gap": round(res.place_gap, 4), "route_gap": round(res.route_gap, 4),
         "met1_fraction": round(res.met1_fraction, 4), "layers": res.layers,
         "seconds": round(res.seconds, 2), "taps": res.taps}
        | ({"clustered": res.parts} if res.parts else {}), indent=1))
    return res


def report_md(res: CellBuild) -> str:
    """The short per-cell report committed beside the sources (no timings: reproducible)."""
    lines = [f"# {res.name}", "",
             f"- size: {res.sites} sites = {res.width_um:.2f} x {T.HEIGHT / 1000:.2f} um "
             f"({res.area_um2} um^2)",
             f"- diffusion breaks: {res.breaks}"]
    if res.parts:
        lines += [f"- clustered (generator/cluster.py): {res.assembly}",
                  f"- met1 inside the cell: {res.met1_fraction:.1%} of the interior"]
    elif res.assembly:
        lines += [f"- assembled: {res.assembly}; track assignment "
                  f"{'optimal' if res.route_gap == 0 else f'gap {res.route_gap:.1%}'}",
                  f"- met1 inside the cell: {res.met1_fraction:.1%} of the interior"]
    elif res.pins:
        lines += [f"- placement: {'optimal' if res.place_gap == 0 else f'gap {res.place_gap:.1%}'}; "
                  f"routing ({res.layers}): {'optimal' if res.route_gap == 0 else f'gap {res.route_gap:.1%}'}",
                  f"- met1 inside the cell: {res.met1_fraction:.1%} of the interior"]
    if res.taps:
        left, right = selftap.margins(res.sites * T.SITE_W, res.taps)
        lines += [f"- self-tapped: {len(res.taps)} tap cells at x "
                  + ", ".join(f"{a / 1000:.2f}" for a, _ in res.taps)
                  + f" um; edge to the nearest tap {left / 1000:.2f} um (left), {right / 1000:.2f} um "
                  f"(right): a neighbour is served {(T.TAP_REACH - max(left, right)) / 1000:.2f} um "
                  "beyond the edge"]
    if res.pins:
        lines += ["- pin access (via points on met1 x met2 track crossings): "
                  + ", ".join(f"{p} {s}" for p, s in sorted(res.pins.items()))]
    return "\n".join(lines) + "\n"
