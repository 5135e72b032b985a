"""KLayout DRC with the kit deck sky130A_mr.drc, every check switched on."""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from pathlib import Path

from joltkit import tools
from joltkit.pdk import sky130
from joltkit.verify.result import DrcResult

# The deck checks nothing unless these are switched on.
SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "floating_met": "1"}


def parse_lyrdb(path: Path) -> tuple[dict[str, int], dict[str, list]]:
    """Count the items of a KLayout report database per category (rule); a few boxes of each as examples."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as err:
        raise tools.ToolError("klayout", f"cannot read DRC report {path}: {err}", path) from None
    counts: dict[str, int] = {}
    examples: dict[str, list] = {}
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
        values = item.find("values")
        if values is not None and len(examples.setdefault(cat, [])) < 3:
            text = (values.findtext("value") or "").strip()
            examples[cat].append(text)
    return counts, examples


def run_klayout_drc(gds: Path, top: str, outdir: Path, threads: int | None = None) -> DrcResult:
    """Run the full deck on `top` in `gds`; report and log go to `outdir`."""
    gds, outdir = Path(gds).resolve(), Path(outdir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"GDS not found: {gds}")
    outdir.mkdir(parents=True, exist_ok=True)
    report = outdir / f"{top}.klayout.lyrdb"
    report.unlink(missing_ok=True)
    threads = threads or int(os.environ.get("JOLTKIT_DRC_THREADS", "1"))
    args = ["-b", "-r", str(sky130.paths()["klayout_drc"]), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
            "-rd", f"report={report}", "-rd", f"thr={threads}"]
    for k, v in SWITCHES.items():
        args += ["-rd", f"{k}={v}"]
    res = tools.run("klayout", args, log=outdir / f"{top}.klayout_drc.log", timeout=1800)
    if not report.is_file():
        raise tools.ToolError("klayout", "DRC wrote no report", res.log)
    counts, examples = parse_lyrdb(report)
    return DrcResult("klayout", top, sum(counts.values()), counts, report, res.seconds, examples)
