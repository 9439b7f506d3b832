"""KLayout run of the kit's sky130A_mr.drc deck (a second opinion next to Magic).

The deck has no tap/latch-up rules and misses some Magic rules: it does not
replace magic.drc().
"""

from __future__ import annotations

import xml.etree.ElementTree as ET
from pathlib import Path

from .tools import ToolError, clean_dir, pdk_path, run


# Runs the deck once per line of $jobs ("input<TAB>top<TAB>report"), each in a fresh DRC
# engine as KLayout runs a .drc file, so that several layouts share one KLayout start-up
# and deck load (about half of a small cell's 4 CPU s). A job that raises is reported
# and the next one runs.
BATCH_RB = """text = File.read($deck)
File.readlines($jobs).each_with_index do |line, k|
  $input, $top_cell, $report = line.chomp.split("\\t")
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
end
"""


def drc(gds: Path, top: str, workdir: Path, threads: int = 4,
        timeout: float = 900) -> dict[str, int]:
    """Run the kit deck on `top` of `gds`; return rule name -> number of violations."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"GDS not found: {gds}")
    deck = pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    wd = clean_dir(Path(workdir) / f"klayout_drc_{top}")
    # Absolute: a relative report path lands beside the GDS, and a stale report
    # there would be read as this run's result.
    report = wd / f"{top}.lyrdb"
    out = run(["klayout", "-b", "-r", deck,
               "-rd", f"input={gds}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}",
               # feol/beol default to false: the deck would check no rule at all.
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
               "-rd", f"thr={threads}"], cwd=wd, timeout=timeout)
    (wd / "klayout.log").write_text(out)
    # KLayout exits 0 even when the deck aborts: the report must exist.
    if not report.is_file():
        last = [ln for ln in out.splitlines() if ln.strip()][-1:] or ["no output"]
        raise ToolError(f"KLayout DRC wrote no report for {top}: {last[0].strip()}")
    return parse_lyrdb(report, top)


def drc_many(layouts: list[tuple[Path, str, Path]], workdir: Path, threads: int = 1,
             timeout: float = 900) -> list[dict[str, int]]:
    """The deck on several (gds, top, workdir) layouts in one KLayout process; for each,
    what drc() returns (its report in workdir/klayout_drc_TOP, as drc() writes it)."""
    deck = pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    jobs, reports = [], []
    for gds, top, wdir in layouts:
        gds = Path(gds).resolve()
        if not gds.is_file():
            raise ToolError(f"GDS not found: {gds}")
        if any(c in f"{gds}{top}{wdir}" for c in "\t\n"):
            raise ToolError(f"unsupported character in a path or cell name: {gds} {top}")
        report = clean_dir(Path(wdir) / f"klayout_drc_{top}") / f"{top}.lyrdb"
        jobs.append(f"{gds}\t{top}\t{report}\n")
        reports.append((top, report))
    wd = clean_dir(Path(workdir))
    (wd / "jobs.txt").write_text("".join(jobs))
    (wd / "batch.rb").write_text(BATCH_RB)
    out = run(["klayout", "-b", "-r", wd / "batch.rb", "-rd", f"deck={deck}",
               "-rd", f"jobs={wd / 'jobs.txt'}",
               # feol/beol default to false: the deck would check no rule at all.
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
               "-rd", f"thr={threads}"], cwd=wd, timeout=timeout)
    (wd / "klayout.log").write_text(out)
    done = {ln.split("\t")[1] for ln in out.splitlines() if ln.startswith("SLEWLAB_KL_DONE\t")}
    results = []
    for k, (top, report) in enumerate(reports):
        fail = [ln.split("\t", 2)[-1] for ln in out.splitlines() if ln.startswith(f"SLEWLAB_KL_FAIL\t{k}\t")]
        if fail or str(k) not in done or not report.is_file():
            raise ToolError(f"KLayout DRC of {top} failed: {fail[0] if fail else 'no report'}")
        results.append(parse_lyrdb(report, top))
    return results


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
