"""`make views`: the hand-over views of each block.

    .venv/bin/python -m joltkit.views [--blocks ldo,cp2x] [--skip lef|models] [--jobs 2]

* LEF: build/<block>/joltkit_<block>.lef from the block's GDS (build/<block>/joltkit_<block>.gds, written by
  the block's layout step), read back by KLayout and OpenROAD with the pins compared to the layout's;
  the read-back record goes to build/<block>/views/lef_check.json.
* Verilog-A model: blocks/<block>/model_fit.py (transistor-level runs, fit, comparison in the same
  benches) -> build/<block>/views/{transistor,model,compare}.json and the compiled .osdi there.
* build/<block>/views/views.md: both in a short markdown section, for the block's datasheet to include.
* Datasheet: build/<block>/datasheet.md from the block's records in build/<block> (blocks/<block>/datasheet.py),
  written last so it includes views.md; it reads the bench records and never reruns them (a missing record
  names its target). No tracked file is written: `make publish` copies the records into docs/<block>/records
  and writes the committed datasheets from them.
Exit 1 when a GDS is missing, a read-back fails, a model figure is outside its tolerance or a datasheet's
records are missing. A datasheet that reports failing spec rows is written and is not a views failure.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import asdict
from pathlib import Path

from joltkit import tools
from joltkit.views import lef as L

BLOCKS = {
    "ldo": {"top": "joltkit_ldo", "pins": ["VIN:INOUT:POWER", "VOUT:OUTPUT:POWER", "VSS:INOUT:GROUND"],
            "layout": "python -m blocks.ldo.layout", "datasheet": "blocks.ldo.datasheet"},
    "cp2x": {"top": "joltkit_cp2x", "pins": ["VDD:INOUT:POWER", "VOUT:OUTPUT:POWER", "VSS:INOUT:GROUND",
                                             "CLK:INPUT:CLOCK"],
             "layout": "python -m blocks.cp2x.layout", "datasheet": "blocks.cp2x.datasheet"},
}


def lef_view(block: str) -> bool:
    b = BLOCKS[block]
    folder = tools.build_dir() / block
    gds = folder / f"{b['top']}.gds"
    if not gds.is_file():
        print(f"{block}: no {gds}; run the layout first ({b['layout']})")
        return False
    lef, a = L.write_lef(gds, b["top"], b["pins"], folder / f"{b['top']}.lef")
    checks = L.check_lef(lef, a, openroad=True)
    out = folder / "views" / "lef_check.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"lef": str(lef), "gds": str(gds), "size_um": a.size,
                               "obs_layers": list(a.obs),
                               "checks": [{**asdict(c), "log": str(c.log) if c.log else None} for c in checks]},
                              indent=1))
    ok = all(c.ok for c in checks)
    print(f"{block}: {lef} {a.size[0]:g} x {a.size[1]:g} µm, pins {', '.join(a.pins)}; read-back "
          + ", ".join(f"{c.reader} {'ok' if c.ok else 'FAILED: ' + '; '.join(c.problems[:3])}" for c in checks))
    return ok


def model_view(block: str, jobs: int | None) -> bool:
    if block == "ldo":
        from blocks.ldo import model_fit as M
    else:
        from blocks.cp2x import model_fit as M
    args = ["--jobs", str(jobs)] if jobs else []
    return M.main(args) == 0


def datasheet_view(block: str) -> bool:
    """build/<block>/datasheet.md by the block's generator (its own default inputs under build/<block>)."""
    import importlib
    mod = importlib.import_module(BLOCKS[block]["datasheet"])
    if block == "cp2x" and not (tools.build_dir() / "cp2x" / "bench_full.json").is_file():
        print(f"{block}: no build/cp2x/bench_full.json for the datasheet; `python -m blocks.cp2x --full` writes it")
        return False
    try:
        return mod.main([]) == 0
    except (OSError, ValueError, KeyError) as err:
        print(f"{block}: datasheet FAILED: {err!r}")
        return False


def _fmt(v: float, figure: str) -> str:
    from joltkit.sim.ngspice import si
    if figure.startswith("psrr"):
        return f"{v:.2f} dB"
    return si(v, "A" if figure.startswith(("iq", "idd")) else "V", 4)


def summary_md(block: str) -> Path | None:
    """build/<block>/views/views.md: the LEF's size, pins and read-back, and the model-against-transistor
    table, for a datasheet to include (written from lef_check.json and compare.json; None if neither)."""
    folder = tools.build_dir() / block / "views"
    lines = [f"## Views of {BLOCKS[block]['top']}", ""]
    lc, cmp_ = folder / "lef_check.json", folder / "compare.json"
    if not lc.is_file() and not cmp_.is_file():
        return None
    if lc.is_file():
        d = json.loads(lc.read_text())
        checks = ", ".join(f"{c['reader']} {'pins match' if c['ok'] else 'FAILED'}" for c in d["checks"])
        pins = sorted(d["checks"][0]["pins"]) if d["checks"] else []
        lines += [f"LEF `{Path(d['lef']).name}`: {d['size_um'][0]:g} × {d['size_um'][1]:g} µm, pins "
                  f"{', '.join(pins)}, obstructions on {', '.join(d['obs_layers'])}; read back: {checks}.", ""]
    if cmp_.is_file():
        d = json.loads(cmp_.read_text())
        lines += [f"Verilog-A model `blocks/{block}/{BLOCKS[block]['top']}.va` (OSDI via openvaf) against the "
                  "transistor level in the same benches (tt, 27 °C):", "",
                  "| figure | transistor | model | difference | tolerance | within | |",
                  "|---|---|---|---|---|---|---|"]
        for r in d["rows"]:
            f = r["figure"]
            lines.append(f"| {f} | {_fmt(r['transistor'], f)} | {_fmt(r['model'], f)} | {_fmt(r['diff'], f)} | "
                         f"{_fmt(r['tol'], f)} | {'yes' if r['ok'] else 'NO'} | "
                         f"{'fit target' if r.get('fitted') else 'prediction'} |")
        lines.append("")
    out = folder / "views.md"
    out.write_text("\n".join(lines))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m joltkit.views", description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", default=",".join(BLOCKS))
    ap.add_argument("--skip", choices=("lef", "models", "datasheet"), action="append", default=[])
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    blocks = [b.strip() for b in a.blocks.split(",") if b.strip()]
    bad = [b for b in blocks if b not in BLOCKS]
    if bad:
        raise SystemExit(f"unknown block(s) {', '.join(bad)}; allowed: {', '.join(BLOCKS)}")
    ok = True
    t0 = time.monotonic()
    for b in blocks:
        if "lef" not in a.skip:
            ok &= lef_view(b)
        if "models" not in a.skip:
            ok &= model_view(b, a.jobs)
        md = summary_md(b)
        if md:
            print(f"{b}: {md}")
        if "datasheet" not in a.skip:
            ok &= datasheet_view(b)
    print(f"views {'done' if ok else 'FAILED'} in {time.monotonic() - t0:.0f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
