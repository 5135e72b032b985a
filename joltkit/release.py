"""`make release`: the hand-over bundle of each block, in the folder layout of the sky130 IP repositories.

    .venv/bin/python -m joltkit.release [--blocks ldo,cp2x] [--out build/release]

build/release/<block>/ holds
    gds/                joltkit_<block>.gds                 the signed-off layout (build/<block>/)
    lef/                joltkit_<block>.lef                 the abstract (make views)
    netlist/schematic/  joltkit_<block>.spice               the schematic's netlist the layout was compared with
    netlist/layout/     joltkit_<block>.ext.spice           Magic's extraction that LVS matched
    netlist/pex/        joltkit_<block>_pex.spice           Magic's R+C extraction
    xschem/             joltkit_<block>.sch                 the schematic (blocks/<block>/)
    verilog/            blocks/<block>/*.va                 the Verilog-A model
    docs/               docs/<block>/datasheet.md           the published datasheet (make publish: written from
                                                            the run's records committed in docs/<block>/records),
                                                            with the files it links in its own folder
    manifest.json       every file's source, size and sha256, and the commit

No release while UNMET.yaml holds a row: that is checked first, and the refusal prints the list and writes
nothing. Then every input is looked for, and all missing ones are named together (with the target that
writes each) before anything is written. The bundle is assembled in a temporary folder beside the output
and moved into place block by block, so an interrupted run leaves no half-written bundle behind. The
Makefile's `release` target runs the UNMET check, then `make signoff` and `make views`, then this.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from joltkit.spec import unmet

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("ldo", "cp2x")
FOLDERS = ("gds", "lef", "netlist/schematic", "netlist/layout", "netlist/pex", "xschem", "verilog", "docs")

# where each block's files lie: (bundle folder, path under the build root or "@repo/..." under the
# repository, the command that writes it). {top} = joltkit_<block>.
_BUILD_INPUTS = {
    "ldo": (("gds", "ldo/{top}.gds", "make ldo-layout"),
            ("lef", "ldo/{top}.lef", "make views"),
            ("netlist/schematic", "ldo/layout/ref/{top}.spice", "make ldo-layout"),
            ("netlist/layout", "ldo/layout/lvs/{top}.ext.spice", "make ldo-layout"),
            ("netlist/pex", "ldo/{top}_pex.spice", "make ldo-layout")),
    "cp2x": (("gds", "cp2x/{top}.gds", "make cp2x"),
             ("lef", "cp2x/{top}.lef", "make views"),
             ("netlist/schematic", "cp2x/{top}.spice", "make cp2x"),
             ("netlist/layout", "cp2x/lvs/{top}.ext.spice", "make cp2x"),
             ("netlist/pex", "cp2x/{top}_pex.spice", "make cp2x")),
}
_LINK = re.compile(r"\]\(([^)\s#]+)(?:#[^)]*)?\)|src=\"([^\"#]+)\"")


class Refused(RuntimeError):
    """No release: UNMET.yaml holds rows (the message is the list)."""


class ReleaseError(ValueError):
    """An input is missing or unusable; the message names each one."""


@dataclass(frozen=True)
class Input:
    folder: str     # bundle folder, one of FOLDERS
    source: Path
    made_by: str    # the target or command that writes it


def top(block: str) -> str:
    return f"joltkit_{block}"


def _linked(md: Path, seen: set[Path]) -> list[Path]:
    """Files in md's own folder that md links (images, pages), and theirs in turn; missing ones included
    (the caller names them)."""
    out = []
    for m in _LINK.finditer(md.read_text(encoding="utf-8") if md.is_file() else ""):
        name = m.group(1) or m.group(2)
        if "/" in name or ":" in name:           # another folder, or a URL: not part of the bundle
            continue
        p = md.parent / name
        if p in seen:
            continue
        seen.add(p)
        out.append(p)
        if p.suffix == ".md":
            out += _linked(p, seen)
    return out


def inputs(block: str, root: Path = ROOT, build: Path | None = None) -> list[Input]:
    """Every file of `block`'s bundle, found or not."""
    if block not in BLOCKS:
        raise ReleaseError(f"unknown block {block!r}; allowed: {', '.join(BLOCKS)}")
    root = Path(root)
    build = Path(build) if build else root / "build"
    t = top(block)
    out = [Input(f, build / p.format(top=t), how) for f, p, how in _BUILD_INPUTS[block]]
    out.append(Input("xschem", root / "blocks" / block / f"{t}.sch", f"python -m blocks.{block}.circuit"))
    vas = sorted((root / "blocks" / block).glob("*.va"))
    out += [Input("verilog", v, "(committed)") for v in vas] or \
        [Input("verilog", root / "blocks" / block / f"{t}.va", "(committed Verilog-A model)")]
    sheet = root / "docs" / block / "datasheet.md"
    out.append(Input("docs", sheet, f"python -m blocks.{block}.datasheet --published (make publish)"))
    out += [Input("docs", p, f"(linked from {sheet.relative_to(root)})") for p in _linked(sheet, {sheet})]
    return out


def missing(items: Sequence[Input], root: Path = ROOT) -> list[str]:
    def rel(p: Path) -> str:
        try:
            return str(p.relative_to(root))
        except ValueError:
            return str(p)
    return [f"{rel(i.source)} (written by {i.made_by})" for i in items if not i.source.is_file()]


def _sha256(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


def _commit(root: Path) -> str | None:
    try:
        r = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True,
                           timeout=30)
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return None
    if r.returncode != 0:
        return None
    return r.stdout.strip() + ("+dirty" if dirty.stdout.strip() else "")


def check_unmet(unmet_file: Path = unmet.UNMET) -> None:
    """Refused (the list as a table) while the list holds a row; UnmetError for a list that breaks its rules."""
    entries = unmet.load(unmet_file)
    if entries:
        raise Refused(unmet.format_table(entries) + f"\nrefused: {unmet_file} holds {len(entries)} unmet "
                      "figure(s); no release while the list holds a row")


def release(blocks: Sequence[str] = BLOCKS, root: Path = ROOT, build: Path | None = None,
            out: Path | None = None, unmet_file: Path | None = None) -> dict[str, Path]:
    """Assemble build/release/<block>/ for each block; returns {block: folder}.

    Refused while the UNMET list holds a row, ReleaseError naming every missing input; in both cases
    nothing is written."""
    root = Path(root)
    build = Path(build) if build else root / "build"
    out = Path(out) if out else build / "release"
    check_unmet(Path(unmet_file) if unmet_file else root / "UNMET.yaml")
    plan = {b: inputs(b, root, build) for b in blocks}
    lost = [m for b in blocks for m in missing(plan[b], root)]
    if lost:
        raise ReleaseError(f"{len(lost)} input(s) missing, nothing written:\n  " + "\n  ".join(lost))
    commit = _commit(root)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=".release-", dir=out.parent))
    try:
        for b in blocks:
            dest = tmp / b
            for f in FOLDERS:
                (dest / f).mkdir(parents=True, exist_ok=True)
            files = []
            for i in plan[b]:
                target = dest / i.folder / i.source.name
                if target.exists():
                    raise ReleaseError(f"{b}: two inputs named {i.source.name} for {i.folder}/")
                shutil.copy2(i.source, target)
                files.append({"path": str(target.relative_to(dest)), "source": str(i.source),
                              "bytes": target.stat().st_size, "sha256": _sha256(target)})
            (dest / "manifest.json").write_text(json.dumps(
                {"block": b, "top": top(b), "commit": commit, "unmet_rows": 0, "files": files}, indent=1) + "\n")
        out.mkdir(parents=True, exist_ok=True)
        done = {}
        for b in blocks:
            final = out / b
            if final.exists():
                final.rename(tmp / f".old-{b}")
            (tmp / b).rename(final)
            done[b] = final
        return done
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def tree(folder: Path) -> list[str]:
    """Relative paths of the files under `folder`, sorted."""
    return sorted(str(p.relative_to(folder)) for p in Path(folder).rglob("*") if p.is_file())


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m joltkit.release", description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", default=",".join(BLOCKS))
    ap.add_argument("--root", type=Path, default=ROOT, help="repository root (blocks/, docs/, UNMET.yaml)")
    ap.add_argument("--build", type=Path, default=None, help="build root (default: build/ in the repository)")
    ap.add_argument("--out", type=Path, default=None, help="bundle root (default: <build>/release)")
    ap.add_argument("--unmet", type=Path, default=None, help="the list of unmet figures (default <root>/UNMET.yaml)")
    a = ap.parse_args(argv)
    blocks = [b.strip() for b in a.blocks.split(",") if b.strip()]
    try:
        done = release(blocks, root=a.root, build=a.build, out=a.out, unmet_file=a.unmet)
    except Refused as err:
        print(err)
        return 1
    except (ReleaseError, unmet.UnmetError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for b, folder in done.items():
        files = tree(folder)
        print(f"{b}: {folder} ({len(files)} files)")
        for f in files:
            print(f"  {f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
