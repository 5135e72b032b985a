"""`python -m blocks.signoff`: one sign-off table for the blocks, read from what the block flows wrote;
with --run (`make signoff`), every step of every block run first.

    .venv/bin/python -m blocks.signoff [--build build] [--unmet UNMET.yaml]      # the table only
    .venv/bin/python -m blocks.signoff --run [--jobs N]                         # every step, then the table

--run runs STEPS in order, each as its own process with its output shown as it comes and kept in
build/signoff/<block>.<step>.log: the primitives, then each block's schematic, layout, benches, post-layout and
datasheet. A step's verdict never stops the run: exit 0 means it ran and agrees with UNMET.yaml, exit 3
(unmet.EXIT_DISAGREES) that it ran and its result disagrees with the list (a new failure, or a listed row that
now passes). Any other status means the step could not run (a crash, a missing tool or record): that
block's later steps are skipped, named, and the other blocks go on. The run ends with the steps' table, the
blocks' table below and UNMET.yaml's table, and writes build/signoff/steps.json; it exits 1 when a block is
not signed off, a step could not run or a result disagrees with UNMET.yaml, and says which.

The table reads (never reruns):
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
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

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


WIDTH = 120  # the printed tables' width (UNMET.yaml's own table uses the same)


def _cut(text: str, width: int) -> str:
    text = str(text)
    return text if len(text) <= width else text[:max(0, width - 1)] + "…"


def _wrap(text: str, indent: int = 6) -> str:
    """A line longer than WIDTH wrapped onto indented lines (nothing cut: a message names files and points)."""
    return "\n".join(textwrap.wrap(text, WIDTH, subsequent_indent=" " * indent, break_long_words=True,
                                   break_on_hyphens=False)) or text


def table(rows: list[tuple]) -> str:
    """The spec rows within WIDTH columns: the `required` text is cut first, then the others (full text: the
    spec record and spec.yaml)."""
    head = ("row", "required", "limit", "schematic", "post-layout", "unit")
    widths = [max(len(str(x)) for x in col) for col in zip(head, *rows)] if rows else [len(h) for h in head]
    for i in (1, 3, 4, 2, 0, 5):   # which column gives way first
        over = sum(widths) + 2 * (len(widths) - 1) - WIDTH
        if over > 0:
            widths[i] = max(len(head[i]), widths[i] - over)
    fmt = lambda cells: "  ".join(_cut(c, w).ljust(w) for c, w in zip(cells, widths)).rstrip()  # noqa: E731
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
        v.lines += [_wrap(f"    - {p}") for p in v.problems]
    return v


def report(build: Path, unmet_file: Path = unmet.UNMET) -> tuple[str, bool]:
    entries = unmet.load(unmet_file)
    verdicts = [judge(b, Path(build), entries) for b in BLOCKS]
    return "\n".join(ln for v in verdicts for ln in v.lines), all(v.ok for v in verdicts)


# ---- --run: every step of every block -------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    """One step of `make signoff`: `python -m module args` (plus --jobs N where `jobs`)."""

    block: str      # "primitives" or a Block's name
    what: str
    module: str
    args: tuple[str, ...] = ()
    jobs: bool = False

    def argv(self, jobs: int | None) -> list[str]:
        return ["-m", self.module, *self.args, *(["--jobs", str(jobs)] if self.jobs and jobs else [])]

    def text(self, jobs: int | None) -> str:
        return " ".join(["python", *self.argv(jobs)])


STEPS = (
    Step("primitives", "every gallery cell: draw, DRC, LVS", "joltkit.signoff", jobs=True),
    Step("ldo", "schematic and LVS netlist", "blocks.ldo.circuit"),
    Step("ldo", "layout: DRC, LVS, units, rings, R+C extraction", "blocks.ldo.layout"),
    Step("ldo", "benches, short form", "blocks.ldo.benches", jobs=True),
    Step("ldo", "spec check of the benches", "blocks.ldo.check"),
    Step("ldo", "post-layout short form", "blocks.ldo.postlayout", jobs=True),
    Step("ldo", "datasheet -> build/ldo/datasheet.md", "blocks.ldo.datasheet"),
    Step("cp2x", "schematic, layout, full benches, post-layout", "blocks.cp2x", ("--full",), jobs=True),
    Step("cp2x", "datasheet -> build/cp2x/datasheet.md", "blocks.cp2x.datasheet"),
)

AGREES, DISAGREES, COULD_NOT_RUN, SKIPPED = "agrees", "disagrees with UNMET.yaml", "could not run", "skipped"


@dataclass
class Outcome:
    step: Step
    status: str
    code: int | None = None
    seconds: float = 0.0
    why: str = ""

    @property
    def ok(self) -> bool:
        return self.status == AGREES


def _classify(code: int) -> str:
    if code == 0:
        return AGREES
    return DISAGREES if code == unmet.EXIT_DISAGREES else COULD_NOT_RUN


def _run_one(cmd: list[str], log: Path) -> int:
    """Run `cmd`, its output shown as it comes and kept in `log`; its exit status (127: not startable)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w", encoding="utf-8") as f:
        try:
            p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as err:
            f.write(f"could not start {cmd[0]}: {err}\n")
            print(f"could not start {cmd[0]}: {err}", flush=True)
            return 127
        assert p.stdout is not None
        for line in p.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            f.write(line)
        return p.wait()


def run_steps(steps: Sequence[Step] = STEPS, python: str = sys.executable, jobs: int | None = None,
              logs: Path = Path("build/signoff")) -> list[Outcome]:
    """Every step in order. A step that could not run skips the later steps of its block (named); a verdict
    (exit 0 or EXIT_DISAGREES) never stops anything."""
    out: list[Outcome] = []
    broken: dict[str, Outcome] = {}
    for i, s in enumerate(steps, 1):
        head = f"== signoff step {i}/{len(steps)} [{s.block}] {s.what}: {s.text(jobs)}"
        if s.block in broken:
            b = broken[s.block]
            o = Outcome(s, SKIPPED, why=f"'{b.step.text(jobs)}' could not run (exit {b.code})")
            print(f"{head}\n   skipped: {o.why}", flush=True)
            out.append(o)
            continue
        print(head, flush=True)
        t0 = time.monotonic()
        code = _run_one([python, *s.argv(jobs)], logs / f"{s.block}.{s.module.rsplit('.', 1)[-1]}.log")
        o = Outcome(s, _classify(code), code, time.monotonic() - t0)
        if o.status == COULD_NOT_RUN:
            o.why = f"exit {code}; log {logs / f'{s.block}.{s.module.rsplit(chr(46), 1)[-1]}.log'}"
            broken[s.block] = o
        print(f"== step {i}/{len(steps)} {o.status} (exit {code}, {o.seconds:.0f} s)", flush=True)
        out.append(o)
    return out


def steps_table(outcomes: Sequence[Outcome], jobs: int | None = None) -> str:
    rows = [(o.step.block, o.step.text(jobs), f"{o.status}" + (f" (exit {o.code})" if o.code not in (None, 0) else ""),
             "" if o.status == SKIPPED else f"{o.seconds:.0f} s") for o in outcomes]
    head = ("block", "step", "result", "time")
    widths = [max(len(str(x)) for x in col) for col in zip(head, *rows)]
    over = sum(widths) + 6 - WIDTH
    if over > 0:
        widths[1] = max(len(head[1]), widths[1] - over)
    fmt = lambda cells: "  ".join(_cut(c, w).ljust(w) for c, w in zip(cells, widths)).rstrip()  # noqa: E731
    lines = [fmt(head), fmt("-" * w for w in widths)] + [fmt(r) for r in rows]
    lines += [_wrap(f"  {o.step.text(jobs)}: skipped, {o.why}", 4) for o in outcomes if o.status == SKIPPED]
    return "\n".join(lines)


def verdict(outcomes: Sequence[Outcome], blocks_ok: bool) -> tuple[int, list[str]]:
    """The run's exit status and why: 1 when a step could not run or disagrees with UNMET.yaml, or a block is
    not signed off; 0 only when every step agrees and every block is signed off."""
    why = [f"{o.step.text(None)}: {o.status}" + (f" ({o.why})" if o.why else "")
           for o in outcomes if not o.ok]
    if not blocks_ok:
        why.append("a block is not signed off (the blocks' table above)")
    return (0 if not why else 1), why


def run(jobs: int | None, build: Path, unmet_file: Path, steps: Sequence[Step] = STEPS,
        python: str = sys.executable) -> int:
    t0 = time.monotonic()
    outcomes = run_steps(steps, python, jobs, build / "signoff")
    text, blocks_ok = report(build, unmet_file)
    code, why = verdict(outcomes, blocks_ok)
    print(f"\n== signoff: the steps ({time.monotonic() - t0:.0f} s in all)")
    print(steps_table(outcomes, jobs))
    print("\nBlocks")
    print(text)
    print("\nUNMET.yaml (the one list of what is not met)")
    try:
        print(unmet.format_table(unmet.load(unmet_file)))
    except unmet.UnmetError as err:
        print(f"  could not be read: {err}")
        code, why = 1, why + [f"UNMET.yaml: {err}"]
    (build / "signoff").mkdir(parents=True, exist_ok=True)
    (build / "signoff" / "steps.json").write_text(json.dumps(
        {"steps": [{"block": o.step.block, "command": o.step.text(jobs), "status": o.status, "exit": o.code,
                    "seconds": round(o.seconds, 1), "why": o.why} for o in outcomes],
         "blocks_signed_off": blocks_ok, "exit": code, "why": why}, indent=1))
    print("\nsignoff: " + ("every step agrees with UNMET.yaml and every block is signed off" if code == 0 else
                           "NOT signed off:\n" + "\n".join(_wrap(f"  - {w}", 4) for w in why)))
    return code


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--unmet", type=Path, default=unmet.UNMET)
    ap.add_argument("--run", action="store_true", help="run every step of every block first (make signoff)")
    ap.add_argument("--jobs", type=int, default=None, help="parallel runs within a step (--run)")
    a = ap.parse_args(argv)
    if a.run:
        return run(a.jobs, a.build, a.unmet)
    text, ok = report(a.build, a.unmet)
    print("Blocks")
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
