"""`slewlab block`: the block flow with progress and a closing summary."""
from __future__ import annotations

import os

from .. import paths, tech


def cmd_block(args) -> int:
    from . import flow, report
    build = paths.BUILD / "block"
    res = flow.run_block(build, args.jobs, kit=not args.no_kit)
    text = flow.summary(res)
    (build / "summary.txt").write_text(text + "\n")
    (build / "report.md").write_text(report.render(res))
    print(text)
    if args.write_report:
        print(f"wrote {report.write(res)}")
    return 1 if res.failures else 0


def add_parsers(sub) -> None:
    b = sub.add_parser("block", help="place and route slewlab_block, sign it off, compare with the kit")
    b.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                   help="cores for OpenROAD and parallel checks")
    b.add_argument("--no-kit", action="store_true", help=f"skip the {tech.FLOW_PLATFORM} comparison run")
    b.add_argument("--write-report", action="store_true", help="rewrite block/report.md")
    b.set_defaults(func=cmd_block)
