"""`slewlab pin-access` and `slewlab routability` (hooked into cli.py by add_parsers)."""
from pathlib import Path

from .. import paths


def _workdir(args, what: str) -> Path:
    return Path(args.workdir) if args.workdir else paths.BUILD / what / args.lib


def cmd_pin_access(args) -> int:
    from . import pin_access as pa
    from . import routability as ra
    lib, lefs = ra.library(args.lib, Path(args.lef) if args.lef else ra.OUR_LEF)
    print(f"pin access of {len(lib.logic)} {args.lib} cells in 4 orientations "
          "(cells: via-on-grid/via/all access points)", flush=True)
    res = pa.probe_all(lefs, lib.logic, lib.site, lib.site_w, lib.row_h,
                       _workdir(args, "pin_access"), args.jobs)
    print(pa.table(res))
    low = [k for k, r in pa.worst(res).items() if r.via_on_grid < args.min]
    print(f"{len(low)} of {len(pa.worst(res))} signal pins have fewer than {args.min} "
          "via access points on a met1 x met2 track crossing in some orientation")
    return 1 if low else 0


def _common(p, default_lib: str = "ours") -> None:
    p.add_argument("--lib", choices=("ours", "kit"), default=default_lib)
    p.add_argument("--lef", help="our cell LEF (default: views/slewlab.lef)")
    p.add_argument("--workdir", help="scratch folder (default: build/<cmd>/<lib>)")
    p.add_argument("-j", "--jobs", type=int, default=2)


def add_parsers(sub) -> None:
    p = sub.add_parser("pin-access", help="OpenROAD access points per signal pin, all orientations")
    _common(p)
    p.add_argument("--min", type=int, default=2,
                   help="via access points on track crossings each pin needs (default 2)")
    p.set_defaults(func=cmd_pin_access)
