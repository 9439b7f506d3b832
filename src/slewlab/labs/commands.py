"""Command-line parts of the labs: `slewlab labs`, `slewlab grade`, `slewlab lab-report`."""
from __future__ import annotations

import sys
from pathlib import Path

from . import config
from .layout import EXIT, InputError

USAGE = 2


def cmd_labs(args) -> int:
    names = config.names()
    if not names:
        print("no labs (labs/<lab>/lab.toml)")
        return 0
    for n in names:
        try:
            lab = config.load(n)
        except config.LabError as e:
            print(f"{n}: unusable: {e}")
            continue
        refs = ", ".join(f"{t.name}: {t.reference}" for t in lab.targets.values())
        print(f"{n:16s} {lab.title}  [{refs}]  labs/{n}/handout.md")
    return 0


def cmd_grade(args) -> int:
    from . import grader
    try:
        g = grader.grade(args.lab, Path(args.layout), args.cell, args.target, keep=args.keep)
    except config.LabError as e:
        print(f"slewlab grade: {e}", file=sys.stderr)
        return USAGE
    except InputError as e:
        print(f"slewlab grade: {e.kind}: {e}", file=sys.stderr)
        return e.code
    except KeyboardInterrupt:
        return 130
    except Exception as e:  # never a traceback for a trainee: one line, its own code
        msg = " ".join(str(e).split()) or type(e).__name__
        print(f"slewlab grade: internal: {type(e).__name__}: {msg}", file=sys.stderr)
        return EXIT["internal"]
    print(g.text())
    if args.json:
        grader.write_json(g, Path(args.json))
        print(f"wrote {args.json}")
    return 0 if g.passed else 1


def cmd_lab_report(args) -> int:
    from . import report
    names = args.labs or config.names()
    for n in names:
        lab = config.load(n)   # LabError (unknown lab) before any simulation
        if args.load is not None and (lab.report.get("kind") != "voter" or not args.load > 0):
            print(f"slewlab lab-report: --load takes a positive load in fF and a voter lab, not "
                  f"{n} with {args.load:g}", file=sys.stderr)
            return USAGE
    for n in names:
        text = report.write(n, png=Path(args.png) if args.png else None, load_ff=args.load,
                            measure_again=not args.reuse)
        print(text)
    return 0


def add_parsers(sub) -> None:
    p = sub.add_parser("labs", help="list the labs")
    p.set_defaults(func=cmd_labs)
    g = sub.add_parser("grade", help="grade a trainee's layout (GDS or Magic .mag) for a lab",
                       description="Checks: the row template, Magic DRC and the kit's KLayout deck "
                       "between taps and abutted (copy, mirror, flipped row), netgen LVS, ngspice delay against "
                       "the reference cell. Exit 0: every check passed; 1: a check failed; "
                       "2: usage or unknown lab; " + "; ".join(f"{v}: {k}" for k, v in EXIT.items()) + ".")
    g.add_argument("lab")
    g.add_argument("layout", help="GDS or Magic .mag (only read)")
    g.add_argument("--cell", help="top cell (default: the file's only top cell)")
    g.add_argument("--target", help="which kind of cell, when the lab has several (e.g. nand2, nor2)")
    g.add_argument("--json", metavar="OUT", help="write the verdict as JSON")
    g.add_argument("--keep", action="store_true",
                   help="keep the work folder under build/grade/ (removed after the grade by default)")
    g.set_defaults(func=cmd_grade)
    r = sub.add_parser("lab-report", help="measure the reference cells of the labs, write labs/<lab>/report.md")
    r.add_argument("labs", nargs="*", help="lab names (default: all)")
    r.add_argument("--png", metavar="DIR", help="also draw delay-vs-fanout plots (needs matplotlib)")
    r.add_argument("--load", type=float, metavar="FF", help="lab 4: another load in fF (report written "
                   "to build/lab-report/lab4_voter/, the committed report is left alone)")
    r.add_argument("--reuse", action="store_true", help="labs 5, 6: rewrite the report from the last "
                   "measurement (build/lab-report/<lab>/figures.json), e.g. after `slewlab liberty-seq`")
    r.set_defaults(func=cmd_lab_report)
