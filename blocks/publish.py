"""`python -m blocks.publish` (`make publish`): a finished run's records, copied from build/<block>/ into
docs/<block>/records/, and the committed datasheets written from those copies.

    .venv/bin/python -m blocks.publish [--blocks ldo,cp2x] [--build build]

For each block, the records its datasheet reads (blocks/<block>/datasheet.py RECORDS) are copied with every
machine path made relative (build/..., the repository's own files, $PDK_ROOT/...) and without the bulky data
the page does not read (DROP: the layout's routed paths); the charge pump's plots are drawn into docs/cp2x/
from the run (they need its waveforms); then `python -m blocks.<block>.datasheet --published` writes
docs/<block>/datasheet.md from the copies. Commit the result: tests/unit/test_published_datasheets.py holds
the committed pages to what the code writes from the committed records, at every commit.

Refused, before anything is written, naming the file: a missing record (but one the block's datasheet lists in
OPTIONAL_RECORDS, which is then left out of the copy), records of two netlists, and a record whose run names no
commit or a commit with uncommitted changes (a published figure names the run that made it).
"""
from __future__ import annotations

import argparse
import importlib
import json
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from joltkit import provenance, records

BLOCKS = ("ldo", "cp2x")
# keys of a record the datasheets never read and that would make the committed copy large
DROP = {"ldo": {"layout/signoff.json": ("paths", "blocks_at", "terminals")},
        "cp2x": {}}
_ABS = re.compile(r"(?<![\w.$])/(?:[\w.+#@=-]+/)*[\w.+#@=-]+")


class PublishError(ValueError):
    """A record cannot be published (missing, of another netlist, of no named commit)."""


def _relative(text: str, pdk_root: str | None) -> str:
    def one(m: re.Match) -> str:
        p = m.group(0)
        if pdk_root and (p == pdk_root or p.startswith(pdk_root.rstrip("/") + "/")):
            return "$PDK_ROOT" + p[len(pdk_root.rstrip("/")):]
        return provenance.display_path(p)
    return _ABS.sub(one, text)


def sanitize(obj, pdk_root: str | None = None):
    """`obj` (loaded JSON) with every absolute path in its strings made relative (provenance.display_path;
    paths under the kit as $PDK_ROOT/...)."""
    if isinstance(obj, dict):
        return {k: sanitize(v, pdk_root) for k, v in obj.items()}
    if isinstance(obj, list):
        return [sanitize(v, pdk_root) for v in obj]
    if isinstance(obj, str):
        return _relative(obj, pdk_root)
    return obj


def datasheet_module(block: str):
    if block not in BLOCKS:
        raise PublishError(f"unknown block {block!r}; allowed: {', '.join(BLOCKS)}")
    return importlib.import_module(f"blocks.{block}.datasheet")


def prepare(block: str, build: Path, pdk_root: str | None = None) -> dict[str, str]:
    """{record name: the text of its committed copy}; raises PublishError naming what is wrong."""
    mod = datasheet_module(block)
    src = Path(build) / block
    out: dict[str, str] = {}
    loaded = {}
    optional = getattr(mod, "OPTIONAL_RECORDS", ())
    for rel in mod.RECORDS:
        p = src / rel
        if not p.is_file() and rel in optional:
            continue   # published without it (the datasheet says the run is missing)
        if not p.is_file():
            raise PublishError(f"{block}: no {p}; run `make signoff` and `make views` first")
        if p.suffix == ".json":
            try:
                doc = json.loads(p.read_text())
            except json.JSONDecodeError as err:
                raise PublishError(f"{block}: {p} is not JSON ({err})") from err
            commit = provenance.commit_of(doc)
            if not commit or "uncommitted" in commit:
                raise PublishError(f"{block}: {p} names {'no commit' if not commit else 'commit ' + repr(commit)}: "
                                   "only a run of committed code is published")
            loaded[rel] = doc
            doc = {k: v for k, v in doc.items() if k not in DROP[block].get(rel, ())}
            out[rel] = json.dumps(sanitize(doc, pdk_root), indent=1, ensure_ascii=False) + "\n"
        else:
            out[rel] = _relative(p.read_text(), pdk_root)
    stale = records.stale_records(loaded, None)
    if stale:
        raise PublishError(f"{block}: " + "; ".join(stale))
    return out


def publish(blocks=BLOCKS, build: Path = Path("build")) -> list[Path]:
    """Copy every block's records (all checked first: nothing is written when one is refused), draw the
    charge pump's plots, write the datasheets from the copies. Returns the files written."""
    pdk = os.environ.get("PDK_ROOT") or "/opt/pdk"
    ready = {b: prepare(b, build, pdk) for b in blocks}
    written: list[Path] = []
    for b, texts in ready.items():
        mod = datasheet_module(b)
        dest = mod.PUBLISHED
        with tempfile.TemporaryDirectory(dir=dest.parent) as tmp:
            for rel, text in texts.items():
                (Path(tmp) / rel).parent.mkdir(parents=True, exist_ok=True)
                (Path(tmp) / rel).write_text(text, encoding="utf-8")
            # only the datasheet's records are replaced (an optional one this run has not is removed); other
            # records in the folder (the LDO's recipe.json, written by its own run) stay
            for rel in mod.RECORDS:
                (dest / rel).unlink(missing_ok=True)
            shutil.copytree(tmp, dest, dirs_exist_ok=True)
        written += [dest / rel for rel in texts]
        if b == "cp2x":
            run = Path(build) / b
            data = json.loads((run / mod.RECORDS[0]).read_text())
            post = run / mod.RECORDS[1]
            plots = mod.draw_plots(data, json.loads(post.read_text()) if post.is_file() else None, mod.DOCS)
            written += [Path(p) for p in plots.values() if p]
        code = mod.main(["--published"])
        if code != 0:
            raise PublishError(f"{b}: `python -m blocks.{b}.datasheet --published` exited {code}")
        written.append(mod.OUT)
    return written


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.publish", description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", default=",".join(BLOCKS))
    ap.add_argument("--build", type=Path, default=Path("build"))
    a = ap.parse_args(argv)
    try:
        files = publish([b.strip() for b in a.blocks.split(",") if b.strip()], a.build)
    except PublishError as err:
        print(f"refused: {err}. Nothing was written.", file=sys.stderr)
        return 1
    for f in files:
        print(f"wrote {provenance.display_path(f)}")
    print("commit docs/<block>/records/ with the pages written from them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
