"""Which run made a figure: its command, its commit and its date, named one way on every page.

Every record a flow writes from now on carries `stamp()`: {"commit", "date"} (and "command" where the flow
knows its own command line). A generated page names each run it reads with `run_name()`:

    commit ede29e4, netlist sha256 3f647721bc17cd26, date 2026-12-17 12:51 UTC

and what the record does not hold is said, never guessed: "commit not recorded", "date not recorded"
(a record written before runs were stamped). Older records name their commit under other keys
(`circuit_rev` of the LDO benches, `revision` of the fault campaign); `commit_of` reads those too.
A page also says the command that wrote it and, where it differs from the runs', the commit it was written at
(`page_line`). Paths on a page are `display_path`s (build/ldo/measured.json), never the machine's folders.
"""
from __future__ import annotations

import datetime as _dt
import shlex
import subprocess
from pathlib import Path
from typing import Iterable, Mapping, Sequence

ROOT = Path(__file__).resolve().parent.parent
CODE = ("blocks", "joltkit")  # the folders whose code makes the figures: a change there marks a commit uncommitted
NOT_RECORDED = "not recorded"
# values older records hold where they had no commit or digest
_UNKNOWN = {"", "?", "unknown", "none", "None"}
COMMIT_KEYS = ("commit", "circuit_rev", "revision")


def git_commit(root: Path = ROOT, paths: Sequence[str] = ()) -> str | None:
    """Short commit of the tree at `root`, with " + uncommitted <paths>" when `paths` (files the run's figures
    depend on, relative to the root; none given: every tracked file) differ from it; None outside git."""
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=root,
                             timeout=30)
        if rev.returncode != 0 or not rev.stdout.strip():
            return None
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *paths],
                               capture_output=True, text=True, cwd=root, timeout=30).stdout.split("\n")
    except (OSError, subprocess.SubprocessError):
        return None
    changed = sorted({ln[3:].strip() for ln in dirty if ln.strip()})
    if not changed:
        return rev.stdout.strip()
    what = ", ".join(changed) if paths and len(changed) <= 3 else "changes"
    return f"{rev.stdout.strip()} + uncommitted {what}"


def now() -> str:
    """The date and time of a run, UTC, to the minute: '2026-12-17 12:51 UTC'."""
    return _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def command(module: str, args: Iterable[object] = ()) -> str:
    """`python -m module args...`, each path argument (a Path, or a string naming an absolute path) shown as
    display_path() gives it."""
    shown = [display_path(a) if isinstance(a, Path) or str(a).startswith("/") else str(a) for a in args]
    return " ".join(["python", "-m", module, *(shlex.quote(a) for a in shown)])


def page_command(module: str, records: Iterable[tuple[str, "Path | str | None", str]]) -> str:
    """The command of a page generator given `records`, each (option, path, default file name): an option is
    written only where its path is given and is not the default (that file name in a build/ folder)."""
    args: list = []
    for opt, p, default in records:
        if p is not None and (Path(p).name != default or "build" not in Path(p).parts):
            args += [opt, Path(p)]
    return command(module, args)


def stamp(cmd: str | None = None, root: Path = ROOT, paths: Sequence[str] = CODE) -> dict:
    """{"commit", "date"} of a run starting now (plus "command" when given), for its record."""
    out = {"commit": git_commit(root, paths) or NOT_RECORDED, "date": now()}
    if cmd:
        out["command"] = cmd
    return out


def display_path(p: Path | str) -> str:
    """A path as a page may print it: from its `build/` folder on (build/ldo/measured.json), else relative to
    the repository, else its name only; never the machine's own folders."""
    p = Path(p)
    parts = p.parts
    if "build" in parts:
        i = len(parts) - 1 - parts[::-1].index("build")
        return "/".join(parts[i:])
    try:
        return p.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return p.as_posix() if not p.is_absolute() else p.name


def _known(v) -> str | None:
    if v is None:
        return None
    s = str(v).strip()
    return None if s in _UNKNOWN or s == NOT_RECORDED else s


def commit_of(rec: Mapping | None) -> str | None:
    """The commit a record names (commit, else circuit_rev, else revision), or None."""
    for k in COMMIT_KEYS:
        c = _known((rec or {}).get(k))
        if c:
            return c
    return None


def date_of(rec: Mapping | None) -> str | None:
    return _known((rec or {}).get("date"))


def netlist_of(rec: Mapping | None) -> str | None:
    return _known((rec or {}).get("netlist_sha256"))


def run_name(rec: Mapping | None, netlist: bool = True) -> str:
    """'commit X, netlist sha256 Y, date Z' of a record, each part 'not recorded' where it holds none."""
    parts = [f"commit {commit_of(rec) or NOT_RECORDED}"]
    if netlist:
        parts.append(f"netlist sha256 {netlist_of(rec) or NOT_RECORDED}")
    parts.append(f"date {date_of(rec) or NOT_RECORDED}")
    return ", ".join(parts)


def run_command(rec: Mapping | None, fallback: str | None = None) -> str:
    """The command a record says made it, else `fallback` (the command its form stands for), else 'not
    recorded'; in backquotes when known."""
    c = _known((rec or {}).get("command")) or fallback
    return f"`{c}`" if c else f"command {NOT_RECORDED}"


def page_line(runs: Sequence[Mapping | None], page_commit: str | None, page_date: str | None) -> str:
    """'Page written on DATE.' plus ' at commit C' when C is not the commit every run names (or a run names
    none): the commit and date of the command that wrote the page, beside those of the runs it read."""
    commits = {commit_of(r) for r in runs}
    at = "" if page_commit and commits == {page_commit} else \
        (f" at commit {page_commit}" if page_commit else " at a commit not recorded")
    return f"Page written{at} on {page_date or 'a date not recorded'}."


def page_stamp(root: Path = ROOT, paths: Sequence[str] = CODE) -> tuple[str | None, str]:
    """(commit, date) of a page being written now."""
    return git_commit(root, paths), now()
