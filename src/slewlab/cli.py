"""slewlab command line: build the library (generate, verify, summarise)."""
import argparse
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, as_completed, wait
from pathlib import Path

from . import paths
from .generator import build as gen
from .generator.netlist import NetlistError
from .verify import cell as check
from .verify.model import SimError
from .verify.tools import ToolError

EXPECTED = (NetlistError, ToolError, SimError, FileNotFoundError, ValueError, OSError)


def _cells(names: list[str]) -> list[str]:
    known = paths.cell_names()
    for n in names:
        if n not in known:
            raise ValueError(f"no cell source cells/{n}/{n}.spice")
    return names or known


def build_deps(names: list[str]) -> dict[str, set[str]]:
    """Each cell of the run -> the cells of the run it is assembled from (built first);
    the parts (paths.PARTS) an assembly needs join the run."""
    asm = gen.assemble
    todo = list(names)
    for n in todo:
        if asm.is_assembled(n):
            todo += [s for s in asm.sub_cells(n) if s in paths.PARTS and s not in todo]
    return {n: {s for s in asm.sub_cells(n) if s in todo} if asm.is_assembled(n) else set()
            for n in todo}


def build_cost(name: str) -> tuple:
    """Expected generation time, for the order of the run (bigger first), from the cell's
    committed report: a routing that needed met1 ("li+m1") failed the li-only phase first,
    one that stopped at its budget left a gap (the bigger, the longer it searched); then the
    width. Only the order follows from it, never the layout."""
    rep = paths.CELLS / name / "report.md"
    text = rep.read_text() if rep.exists() else ""
    m = re.search(r"routing \(([^)]*)\): (?:gap ([0-9.]+)%|optimal)", text)
    sites = re.search(r"size: (\d+) sites", text)
    return (m.group(1).count("+") + 1 if m else 0, float(m.group(2) or 0) if m else 0.0,
            int(sites.group(1)) if sites else 0)


def waiting_above(deps: dict[str, set[str]]) -> dict[str, int]:
    """Per cell, the longest chain of cells of the run that wait for it (the DICE parts:
    the latch, its flip-flop and the voted flip-flop)."""
    memo: dict[str, int] = {}

    def height(n: str) -> int:
        if n not in memo:
            memo[n] = max((1 + height(m) for m, d in deps.items() if n in d), default=0)
        return memo[n]
    return {n: height(n) for n in deps}


def generate_all(names: list[str], jobs: int) -> dict[str, gen.CellBuild]:
    """Generate every cell in parallel, printing one line per cell as it finishes. A cell
    starts as soon as the cells it is assembled from are built; of the cells ready, those
    the longest chain of assemblies waits for first (else that chain runs alone at the
    end: 2 cores idled one for 90 s), then the costliest (build_cost), so that no long
    cell starts last."""
    deps = build_deps(names)
    above = waiting_above(deps)
    out: dict[str, gen.CellBuild] = {}
    running: dict = {}
    # spawned, not forked: a child forked from a parent that loaded OR-Tools can wait
    # forever on a lock the parent held (seen: workers asleep on a futex)
    with ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("spawn")) as ex:
        while len(out) < len(deps):
            ready = sorted((n for n in deps if n not in out and n not in running.values()
                            and deps[n] <= out.keys()), key=lambda n: (-above[n], tuple(-x for x in build_cost(n)), n))
            for n in ready[:max(0, jobs - len(running))]:
                running[ex.submit(gen.generate, n)] = n
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for f in sorted(done, key=lambda f: running[f]):
                del running[f]
                res = f.result()
                out[res.name] = res
                pins = " ".join(f"{p}:{s}" for p, s in sorted(res.pins.items())) or "-"
                print(f"[{len(out)}/{len(deps)}] generated {res.name}: {res.sites} sites, "
                      f"pin tracks {pins} ({res.seconds:.1f} s)", flush=True)
                (paths.CELLS / res.name / "report.md").write_text(gen.report_md(res))
    return out


def verify_one(name: str) -> dict[str, str]:
    """All checks of one cell, each as a short verdict for the summary table."""
    row = {}
    counts = check.drc(name)
    row["drc"] = "0" if sum(sum(c.magic.values()) for c in counts) == 0 else \
        str(sum(sum(c.magic.values()) for c in counts))
    row["klayout"] = str(sum(sum(c.klayout.values()) for c in counts))
    kind = paths.kind(name)
    if kind == "seq":   # latches and flip-flops: LVS, clock-edge capture on the extraction
        from .seq import verify as seq_verify
        return row | seq_verify.verdicts(name)
    if kind == "logic":
        row["lvs"] = "match" if check.lvs(name).passed else "FAIL"
        if name.startswith(f"slewlab_tie"):
            lv = check.tie(name)
            ok = check.tie_ok(lv, high="tiehi" in name)
            row["sim"] = ("ok " if ok else "FAIL ") + " ".join(f"{c}:{v:.3f}V" for c, (v, _) in lv.items())
        else:
            res = check.logic(name)
            ok = all(r.passed for r in res.values())
            row["sim"] = ("ok " if ok else "FAIL ") + " ".join(
                f"{c}:{r.max_delay_ps:.0f}ps" for c, r in res.items())
    else:
        ports, devices = check.extracted_ports(name)
        row["lvs"] = f"{devices} devices"
        row["sim"] = "taps VPWR=VPB VGND=VNB" if kind == "tap" and set(ports) == {"VPB", "VNB"} \
            else ("no device" if kind == "fill" and devices == 0 else "FAIL")
    return row


def summary(builds: dict[str, gen.CellBuild], rows: dict[str, dict[str, str]]) -> str:
    head = "| cell | size (sites) | area um^2 | pin tracks | Magic DRC | KLayout DRC | LVS | sim |"
    lines = [head, "|" + "---|" * 8]
    for name in sorted(rows):
        b, r = builds[name], rows[name]
        pins = " ".join(f"{p}:{s}" for p, s in sorted(b.pins.items())) or "-"
        lines.append(f"| {name} | {b.sites} | {b.area_um2} | {pins} | {r['drc']} | {r['klayout']} "
                     f"| {r['lvs']} | {r['sim']} |")
    return "\n".join(lines)


def cmd_build(args) -> int:
    names = _cells(args.cells)
    t0 = time.perf_counter()
    print(f"generating {len(names)} cells on {args.jobs} processes", flush=True)
    builds = generate_all(names, args.jobs)
    print(f"generated in {time.perf_counter() - t0:.1f} s", flush=True)
    if args.no_verify:
        return 0
    if f"slewlab_tap" not in builds:
        builds.update(generate_all(["slewlab_tap"], 1))
    rows = {}
    with ThreadPoolExecutor(args.jobs) as ex:
        futs = {ex.submit(verify_one, n): n for n in names}
        for i, f in enumerate(as_completed(futs), 1):
            rows[futs[f]] = f.result()
            print(f"[{i}/{len(names)}] verified {futs[f]}: {rows[futs[f]]}", flush=True)
    table = summary(builds, rows)
    (paths.BUILD / "summary.md").write_text(table + "\n")
    print(table)
    bad = [n for n, r in rows.items() if r["drc"] != "0" or r["klayout"] != "0"
           or "FAIL" in r["lvs"] or "FAIL" in r["sim"]]
    print(f"{len(names) - len(bad)} passed, {len(bad)} failed ({time.perf_counter() - t0:.0f} s)")
    return 1 if bad else 0


def cmd_template_png(args) -> int:
    from .views import template_png
    template_png.main(Path(args.out))
    print(f"wrote {args.out}")
    return 0


def cmd_render(args) -> int:
    from .views import render
    kit = None if args.kit == "none" else (args.kit or "")
    try:
        out = render.main(args.cell, Path(args.out), kit)
    except render.RenderError as e:
        print(f"slewlab render: {e}", file=sys.stderr)
        return 2
    print(f"wrote {out}")
    return 0


def cmd_lef(args) -> int:
    from .views import lef
    res = lef.write_lef(Path(args.out) if args.out else lef.LEF_PATH)
    print(f"wrote {res['path']}: {res['macros']} macros ({res['seconds']:.1f} s)")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="slewlab")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="generate the cells, verify them and print a summary")
    b.add_argument("cells", nargs="*", help="cell names (default: all)")
    b.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    b.add_argument("--no-verify", action="store_true", help="generate only")
    b.set_defaults(func=cmd_build)
    t = sub.add_parser("template-png", help="draw the row template as a PNG")
    t.add_argument("out")
    t.set_defaults(func=cmd_template_png)
    r = sub.add_parser("render", help="draw a built cell beside the kit's cell of the same function (PNG)")
    r.add_argument("cell")
    r.add_argument("out")
    r.add_argument("--kit", help="kit cell to draw beside it (default: same function and nearest "
                                 "drive; 'none' for ours alone)")
    r.set_defaults(func=cmd_render)
    from .labs import commands as lab_commands   # labs, grade, lab-report
    lab_commands.add_parsers(sub)
    lf = sub.add_parser("lef", help="write the LEF view (SITE + MACROs) from the built GDS")
    lf.add_argument("--out", help="output file (default: views/slewlab.lef)")
    lf.set_defaults(func=cmd_lef)
    from .views import timing_commands   # liberty, compare
    timing_commands.add_parsers(sub)
    from .verify import routability_commands   # pin-access, routability
    routability_commands.add_parsers(sub)
    from .block import commands as block_commands   # block
    block_commands.add_parsers(sub)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except EXPECTED as e:
        print(f"slewlab: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())
