"""`python -m blocks.signoff`: one sign-off table for the blocks, read from what the block flows wrote.

    .venv/bin/python -m blocks.signoff [--build build] [--unmet UNMET.yaml]

Reads (never reruns):
  build/ldo/layout/signoff.json    DRC (KLayout, Magic), LVS, units, rings, area   (python -m blocks.ldo.layout)
  build/ldo/spec_post.json         spec rows, schematic and post-layout            (python -m blocks.ldo.postlayout)
  build/cp2x/layout.json, build/cp2x/spec.json                                     (python -m blocks.cp2x)
  build/<block>/<cell>.spice       the block's current LVS netlist, for the digest (if present)

A block is signed off only when all of this holds, and the table says which does not:
  - the layout record is clean in every check of joltkit.verify.signoff.LAYOUT_CHECKS (both DRC engines,
    LVS, the device-unit check, a recorded guard-ring check); a check the record lacks counts as not run;
  - every row of the block's spec.yaml is present in the spec record, measured and passing in the
    schematic column and in the post-layout column;
  - every record carries the same netlist digest (joltkit.records), that of the current netlist where it is
    built: a stale record is refused, naming its file;
  - UNMET.yaml holds no row of the block.
A missing file is a failing line naming the command that writes it. Exit 1 when a block is not signed off.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from joltkit import records
from joltkit.spec import table as spec_table
from joltkit.spec import unmet
from joltkit.verify.signoff import layout_findings

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Block:
    """Where a block's flows leave their records, and the commands that write them."""

    name: str               # spec.yaml's block
    cell: str
    spec: Path
    layout: str             # paths relative to the build folder
    spec_doc: str
    netlist: str
    layout_cmd: str
    spec_cmd: str
    post_key: str           # the spec record's key of the post-layout column


BLOCKS = (
    Block("ldo", "joltkit_ldo", HERE / "ldo" / "spec.yaml", "ldo/layout/signoff.json", "ldo/spec_post.json",
          "ldo/joltkit_ldo.spice", "python -m blocks.ldo.layout", "python -m blocks.ldo.postlayout", "post"),
    Block("cp2x", "joltkit_cp2x", HERE / "cp2x" / "spec.yaml", "cp2x/layout.json", "cp2x/spec.json",
          "cp2x/joltkit_cp2x.spice", "python -m blocks.cp2x", "python -m blocks.cp2x", "post_layout"),
)


def _load(path: Path) -> dict | None:
    return json.loads(path.read_text()) if path.is_file() else None


def _num(x) -> str:
    if isinstance(x, dict):  # {"min", "max"} limits
        lo, hi = x.get("min"), x.get("max")
        return f"{_num(lo)} … {_num(hi)}" if lo is not None and hi is not None else \
            (f"≥ {_num(lo)}" if lo is not None else f"≤ {_num(hi)}")
    if isinstance(x, float):
        return f"{x:.4g}"
    if isinstance(x, list):
        return " … ".join(_num(v) for v in x)
    return "—" if x is None else str(x)


def _measured(col: dict | None) -> bool:
    return bool(col) and col.get("measured", col.get("worst") is not None) and col.get("worst") is not None


@dataclass
class Verdict:
    block: str
    lines: list[str] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


def layout_line(b: Block, rec: dict | None) -> tuple[str, dict[str, str]]:
    """The layout line and its findings (check -> what is wrong or 'not run')."""
    if rec is None:
        return f"{b.cell:<12} layout: MISSING (run {b.layout_cmd})", {"layout": f"missing (run {b.layout_cmd})"}
    f = layout_findings(rec)
    line = (f"{b.cell:<12} KLayout DRC {rec.get('klayout_drc')}  Magic DRC {rec.get('magic_drc')}  "
            f"LVS {rec.get('lvs')}  units {'ok' if 'device_units' not in f else 'FAIL'}  "
            f"rings {'ok' if 'guard_rings' not in f else 'FAIL'}  area {rec.get('area_mm2')} mm²"
            + ("" if not f else "   <-- FAIL"))
    return line, f


def spec_rows(doc: dict | None, post_key: str) -> list[tuple[str, str, str, str, str, str]]:
    """(row, required, limit, schematic worst + verdict, post-layout worst + verdict, unit) per row."""
    out = []
    for r in (doc or {}).get("rows", []):
        post = r.get(post_key)
        sch = f"{_num(r.get('worst'))} {'pass' if r.get('pass') else 'FAIL'}"
        pst = "not run" if post is None else f"{_num(post.get('worst'))} {'pass' if post.get('pass') else 'FAIL'}"
        out.append((r.get("id", r.get("parameter", "?")), str(r.get("required") or "(added row)"), _num(r.get("limit")), sch, pst,
                    r.get("unit", "")))
    return out


def row_problems(b: Block, doc: dict) -> list[str]:
    """Every spec.yaml row present, measured and passing in both columns; one message per gap."""
    want = [r.id for r in spec_table.load(b.spec).rows]
    have = {r.get("id"): r for r in doc.get("rows", [])}
    out = [f"row {i}: missing from the spec record" for i in want if i not in have]
    for i in want:
        r = have.get(i)
        if r is None:
            continue
        post = r.get(b.post_key)
        for col, c in (("schematic", r), ("post-layout", post)):
            if not _measured(c):
                out.append(f"row {i}: not measured in the {col} column")
            elif not c.get("pass"):
                out.append(f"row {i}: fails in the {col} column ({_num(c.get('worst'))}, {c.get('where', '')})")
    return out


def table(rows: list[tuple]) -> str:
    head = ("row", "required", "limit", "schematic", "post-layout", "unit")
    widths = [min(44, max(len(str(x)) for x in col)) for col in zip(head, *rows)] if rows else [len(h) for h in head]
    fmt = lambda cells: "  ".join(str(c)[:w].ljust(w) for c, w in zip(cells, widths))  # noqa: E731
    return "\n".join([fmt(head), fmt("-" * w for w in widths)] + [fmt(r) for r in rows])


def judge(b: Block, build: Path, entries: list[unmet.Entry]) -> Verdict:
    v = Verdict(b.cell)
    lay_path, spec_path, net = build / b.layout, build / b.spec_doc, build / b.netlist
    lay, doc = _load(lay_path), _load(spec_path)
    line, findings = layout_line(b, lay)
    v.lines += ["", line]
    v.problems += [f"layout {k}: {w}" for k, w in findings.items()]
    if doc is None:
        v.lines.append(f"  spec: MISSING (run {b.spec_cmd})")
        v.problems.append(f"spec record {spec_path} missing (run {b.spec_cmd})")
    else:
        v.lines.append(table(spec_rows(doc, b.post_key)))
        v.problems += row_problems(b, doc)
    current = records.netlist_sha256(net) if net.is_file() else None
    v.problems += records.stale_records({str(lay_path): lay, str(spec_path): doc}, current)
    listed = unmet.entries_for(entries, b.name)
    if listed:
        v.problems.append(f"UNMET.yaml holds {len(listed)} row(s) of {b.name}: "
                          + ", ".join(f"{e.view}/{e.row}" for e in listed))
    if v.ok:
        v.lines.append(f"  {b.cell}: SIGNED OFF (every row passes in both columns, layout clean, records of "
                       f"netlist {current or (lay or {}).get(records.KEY)})")
    else:
        v.lines.append(f"  {b.cell}: NOT signed off:")
        v.lines += [f"    - {p}" for p in v.problems]
    return v


def report(build: Path, unmet_file: Path = unmet.UNMET) -> tuple[str, bool]:
    entries = unmet.load(unmet_file)
    verdicts = [judge(b, Path(build), entries) for b in BLOCKS]
    return "\n".join(ln for v in verdicts for ln in v.lines), all(v.ok for v in verdicts)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--unmet", type=Path, default=unmet.UNMET)
    a = ap.parse_args(argv)
    text, ok = report(a.build, a.unmet)
    print("Blocks")
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
