"""`python -m blocks.signoff`: one sign-off table for the blocks, read from what the block flows wrote.

    .venv/bin/python -m blocks.signoff [--build build]

Reads (never reruns):
  build/ldo/layout/signoff.json    DRC (KLayout, Magic), LVS, rings, area     (python -m blocks.ldo.layout)
  build/ldo/spec_post.json         spec rows, schematic and post-layout       (python -m blocks.ldo.postlayout)
    or build/ldo/spec.json         spec rows, schematic only                  (python -m blocks.ldo.check)
  build/cp2x/layout.json, build/cp2x/spec.json                                (python -m blocks.cp2x)
A missing file is a failing line naming the command that writes it. Exit 1 when anything fails or is missing.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path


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


def layout_line(block: str, rec: dict | None, source: str) -> tuple[str, bool]:
    """One line: DRC both engines, LVS, rings, area; and whether it is clean."""
    if rec is None:
        return f"{block:<12} layout: MISSING (run {source})", False
    ok = rec.get("klayout_drc") == 0 and rec.get("magic_drc") == 0 and rec.get("lvs") == "match" \
        and rec.get("lvs_clean", rec.get("clean", False)) and rec.get("guard_rings", "ok") == "ok"
    return (f"{block:<12} KLayout DRC {rec.get('klayout_drc')}  Magic DRC {rec.get('magic_drc')}  "
            f"LVS {rec.get('lvs')}  rings {rec.get('guard_rings', 'ok')}  area {rec.get('area_mm2')} mm²"
            + ("" if ok else "   <-- FAIL"), ok)


def spec_rows(doc: dict | None) -> list[tuple[str, str, str, str, str, str]]:
    """(row, brief, limit, schematic worst + verdict, post-layout worst + verdict, post where) per row."""
    out = []
    for r in (doc or {}).get("rows", []):
        post = r.get("post") or r.get("post_layout")
        sch = f"{_num(r.get('worst'))} {'pass' if r.get('pass') else 'FAIL'}"
        pst = "not run" if post is None else f"{_num(post.get('worst'))} {'pass' if post.get('pass') else 'FAIL'}"
        out.append((r.get("id", r.get("parameter", "?")), str(r.get("brief", "")), _num(r.get("limit")), sch, pst,
                    r.get("unit", "")))
    return out


def spec_ok(doc: dict | None) -> bool:
    if not doc or not doc.get("rows"):
        return False
    for r in doc["rows"]:
        post = r.get("post") or r.get("post_layout")
        if not r.get("pass") or post is None or not post.get("pass"):
            return False
    return True


def table(rows: list[tuple]) -> str:
    head = ("row", "brief", "limit", "schematic", "post-layout", "unit")
    widths = [min(44, max(len(str(x)) for x in col)) for col in zip(head, *rows)] if rows else [len(h) for h in head]
    fmt = lambda cells: "  ".join(str(c)[:w].ljust(w) for c, w in zip(cells, widths))  # noqa: E731
    return "\n".join([fmt(head), fmt("-" * w for w in widths)] + [fmt(r) for r in rows])


def report(build: Path) -> tuple[str, bool]:
    lines, ok_all = [], True
    ldo_lay = _load(build / "ldo" / "layout" / "signoff.json")
    ldo_spec = _load(build / "ldo" / "spec_post.json") or _load(build / "ldo" / "spec.json")
    cp_lay = _load(build / "cp2x" / "layout.json")
    cp_spec = _load(build / "cp2x" / "spec.json")
    for block, lay, src, spec, spec_src in (
            ("joltkit_ldo", ldo_lay, "python -m blocks.ldo.layout", ldo_spec, "python -m blocks.ldo.postlayout"),
            ("joltkit_cp2x", cp_lay, "python -m blocks.cp2x", cp_spec, "python -m blocks.cp2x")):
        line, ok = layout_line(block, lay, src)
        lines += ["", line]
        if spec is None:
            lines.append(f"  spec: MISSING (run {spec_src})")
            ok = False
        else:
            lines.append(table(spec_rows(spec)))
            good = spec_ok(spec)
            lines.append(f"  {block}: every row passes in both columns" if good
                         else f"  {block}: rows failing or not run post-layout — NOT signed off")
            ok = ok and good
        ok_all = ok_all and ok
    return "\n".join(lines), ok_all


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=Path("build"))
    a = ap.parse_args(argv)
    text, ok = report(a.build)
    print("Blocks")
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
