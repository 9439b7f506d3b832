"""KLayout run of the kit's sky130A_mr.drc deck (a second opinion next to Magic).

The deck has no tap/latch-up rules and misses some Magic rules: it does not
replace magic.drc().
"""

from __future__ import annotations

import tempfile
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import tech
from . import tools
from .tools import ToolError, clean_dir, pdk_path, run


# A KLayout process that runs the deck once per job line it reads ("input<TAB>top<TAB>
# report<TAB>threads"), each in a fresh DRC engine as KLayout runs a .drc file, and answers
# each with one sentinel line. KLayout's start-up (its Ruby and the DRC engine) is 2.5 CPU s
# of a small cell's 5: a process keeps one (verify.tools.CoProcesses) and sends it every
# layout it checks (a test session: one start-up a worker instead of one a test). A job
# that raises is reported and the next one runs.
SERVER_RB = """text = File.read($deck)
STDOUT.sync = true
k = 0
while (line = STDIN.gets)
  $input, $top_cell, $report, $thr = line.chomp.split("\\t")
  eng = DRC::DRCEngine::new
  eng._start("DRC: " + $deck)
  begin
    eng.instance_eval(text, $deck)
    STDOUT.puts "SLEWLAB_KL_DONE\\t#{k}"
  rescue => ex
    STDOUT.puts "SLEWLAB_KL_FAIL\\t#{k}\\t#{ex.to_s.gsub(/\\s+/, ' ')}"
  ensure
    eng._finish
  end
  STDOUT.puts "SLEWLAB_KL_END\\t#{k}"
  k += 1
end
"""
JOBS_PER_SERVER = 200      # then a fresh process (no state can pile up without bound)
DECK = ("libs.tech", "klayout", "drc", f"{tech.KIT}_mr.drc")
# feol/beol default to false: the deck would check no rule at all.
RULE_SETS = ["-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]


def server_command(folder: Path) -> list:
    """KLayout running folder/server.rb, which runs the kit's deck on each job line."""
    return ["klayout", "-b", "-r", folder / "server.rb", "-rd", f"deck={pdk_path(*DECK)}", *RULE_SETS]


def _start_server() -> tools.CoProcess:
    wd = Path(tempfile.mkdtemp(prefix="slewlab_klayout_"))
    (wd / "server.rb").write_text(SERVER_RB)
    return tools.CoProcess(server_command(wd), wd)


_SERVERS = tools.CoProcesses(_start_server, JOBS_PER_SERVER)


def _job(server: tools.CoProcess, gds: Path, top: str, report: Path, threads: int,
         timeout: float) -> tuple[str, str | None]:
    """One layout on a server: (its log, None) or (its log, why it failed)."""
    if any(c in f"{gds}{top}{report}" for c in "\t\n"):
        raise ToolError(f"unsupported character in a path or cell name: {gds} {top}")
    k = server.jobs
    log = server.ask(f"{gds}\t{top}\t{report}\t{int(threads)}\n", f"SLEWLAB_KL_END\t{k}", timeout)
    fail = [ln.split("\t", 2)[-1] for ln in log.splitlines() if ln.startswith(f"SLEWLAB_KL_FAIL\t{k}\t")]
    if fail:
        return log, fail[0]
    if f"SLEWLAB_KL_DONE\t{k}" not in log.splitlines():
        return log, "no verdict"
    return log, None


def drc(gds: Path, top: str, workdir: Path, threads: int = 4,
        timeout: float = 900) -> dict[str, int]:
    """Run the kit deck on `top` of `gds`; return rule name -> number of violations."""
    return drc_many([(gds, top, workdir)], Path(workdir) / f"klayout_drc_{top}", threads, timeout)[0]


def drc_many(layouts: list[tuple[Path, str, Path]], workdir: Path, threads: int = 1,
             timeout: float = 900) -> list[dict[str, int]]:
    """The deck on several (gds, top, workdir) layouts, one after the other in one KLayout
    process; for each, rule name -> number of violations (its report in
    workdir/klayout_drc_TOP/TOP.lyrdb, its log in workdir/klayout.log)."""
    jobs = []
    for gds, top, wdir in layouts:
        gds = Path(gds).resolve()
        if not gds.is_file():
            raise ToolError(f"GDS not found: {gds}")
        # Absolute and in a fresh folder: a relative report path lands beside the GDS, and
        # a stale report would be read as this run's result.
        jobs.append((gds, top, clean_dir(Path(wdir) / f"klayout_drc_{top}") / f"{top}.lyrdb"))
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    results, logs = [], []
    with _SERVERS.one() as server:
        for gds, top, report in jobs:
            log, why = _job(server, gds, top, report, threads, timeout)
            logs.append(log)
            (wd / "klayout.log").write_text("".join(logs))
            # KLayout reports a deck that aborts only in its log: the report must exist.
            if why or not report.is_file():
                raise ToolError(f"KLayout DRC of {top} failed: {why or 'no report'}")
            results.append(parse_lyrdb(report, top))
    return results


def standalone(gds: Path, top: str, workdir: Path, threads: int = 1, timeout: float = 900) -> dict[str, int]:
    """The deck run as KLayout runs a .drc file, in a process of its own (the reference that
    the tests hold the server's results to)."""
    gds = Path(gds).resolve()
    wd = clean_dir(Path(workdir) / f"klayout_drc_{top}")
    report = wd / f"{top}.lyrdb"
    out = run(standalone_command(gds, top, report, threads), cwd=wd, timeout=timeout)
    (wd / "klayout.log").write_text(out)
    if not report.is_file():
        raise ToolError(f"KLayout DRC wrote no report for {top}")
    return parse_lyrdb(report, top)


def standalone_command(gds: Path, top: str, report: Path, threads: int) -> list:
    """KLayout running the kit's deck on one layout."""
    return ["klayout", "-b", "-r", pdk_path(*DECK), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
            "-rd", f"report={report}", *RULE_SETS, "-rd", f"thr={threads}"]


def parse_lyrdb(report: Path, top: str | None = None) -> dict[str, int]:
    """Count <item> elements of a KLayout report database per category."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise ToolError(f"unreadable lyrdb {report}: {exc}") from None
    if top is not None:
        # The deck names the checked cell in <top-cell>; a wrong one means the
        # deck checked something else.
        tc = root.findtext("top-cell")
        if tc is not None and tc.strip() != top:
            raise ToolError(f"lyrdb top cell is {tc.strip()!r}, expected {top!r}")
    counts: dict[str, int] = {}
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts
