"""`slewlab liberty`, `slewlab compare` and `slewlab views` (hooked into cli.py by add_parsers)."""
import os
import time
from pathlib import Path


def cmd_liberty(args) -> int:
    from . import liberty
    run = liberty.generate(args.jobs, Path(args.outdir) if args.outdir else liberty.VIEWS)
    for f in run.files:
        print(f"wrote {f}")
    print(f"characterized in {run.seconds:.1f} s on {args.jobs} jobs, "
          f"{run.processes} ngspice processes")
    return 0


def cmd_compare(args) -> int:
    from . import compare
    compare.main(args.jobs, Path(args.out) if args.out else compare.DOC)
    return 0


VIEW_STEPS = ("verilog", "spice", "gds", "lef", "liberty")


def cmd_views(args) -> int:
    """Every library view in one command, each step timed."""
    from . import lef, liberty, library
    steps = args.only.split(",") if args.only else list(VIEW_STEPS)
    unknown = [s for s in steps if s not in VIEW_STEPS]
    if unknown:
        raise ValueError(f"unknown view {unknown[0]} (known: {', '.join(VIEW_STEPS)})")
    for step in steps:
        t0 = time.perf_counter()
        if step == "verilog":
            out = library.write_text_views()[0]
        elif step == "spice":
            out = library.write_text_views()[1]
        elif step == "gds":
            out = library.library_gds()
        elif step == "lef":
            out = lef.write_lef(lef.LEF_PATH)["path"]
        else:
            out = ", ".join(str(f) for f in liberty.generate(args.jobs).files)
        print(f"views: {step} -> {out} ({time.perf_counter() - t0:.1f} s)", flush=True)
    return 0


def add_parsers(sub) -> None:
    p = sub.add_parser("liberty", help="characterize the logic cells, write views/slewlab__<corner>.lib")
    p.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    p.add_argument("--outdir", help="output folder (default: views/)")
    p.set_defaults(func=cmd_liberty)
    c = sub.add_parser("compare", help="our logic cells against sky130_fd_sc_hd: docs/compare_kit.md")
    c.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    c.add_argument("--out", help="output file (default: docs/compare_kit.md)")
    c.set_defaults(func=cmd_compare)
    v = sub.add_parser("views", help="every library view: views/slewlab.{v,spice,lef,lib} and build/slewlab.gds")
    v.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    v.add_argument("--only", help=f"comma-separated subset of {','.join(VIEW_STEPS)}")
    v.set_defaults(func=cmd_views)
    add_seq_parser(sub)


def cmd_liberty_seq(args) -> int:
    from . import liberty_seq
    run = liberty_seq.generate(args.jobs, Path(args.outdir) if args.outdir else liberty_seq.lb.VIEWS,
                               names=args.cells or None, corners=args.corners or None)
    for f in run.files:
        print(f"wrote {f}")
    print(f"characterized in {run.seconds:.1f} s on {args.jobs} jobs")
    return 0


def add_seq_parser(sub) -> None:
    p = sub.add_parser("liberty-seq", help="characterize the latches and flip-flops, "
                       "write views/slewlab_seq__<corner>.lib (schematic while layouts are pending)")
    p.add_argument("cells", nargs="*", help="cell names (default: every cell with a seq.toml)")
    p.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    p.add_argument("--corner", dest="corners", action="append", help="Liberty corner (repeatable)")
    p.add_argument("--outdir", help="output folder (default: views/)")
    p.set_defaults(func=cmd_liberty_seq)
