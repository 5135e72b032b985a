"""Time per test stage: the table `.ci/run` prints at its end, from what tests/conftest.py's StageTimes
plugin recorded.

The plugin (in tests/conftest.py, so a copy of the conftest carries it) adds up, per test file, the durations pytest reports for each
test's setup, call and teardown (module fixtures count in the file that uses them first) and the CPU seconds
they took (the test's process and the tools it waited for), counts the tests and notes whether the file runs
the EDA tools (a test marked `tools`). When JOLTKIT_TEST_TIMES names a file it writes there, at the end of
the session::

    {"session_seconds": ..., "collection_seconds": ..., "files": {"tests/unit/test_x.py":
     {"seconds": ..., "cpu_seconds": ..., "tests": ..., "tools": false}, ...}}

`python tests/timing.py TIMES.json --setup S --total T` prints the table: setup, collection, the unit tests
(every file without a tools test) together, each tool-test file on its own row in the order they ran, the
rest of the CI run (make, the tool check, the UNMET.yaml lists), and the total, each with its wall time and
the tests' CPU time. The tests' CPU time over 2 cores is the least wall time the tests can take on 2 cores,
however they are spread: the table prints it beside the budget. Standard library only: .ci/run prints it
with the system Python when there is no venv.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

BUDGET_MIN = 60  # the CI run's budget on 2 cores, as README.md states it: printed beside the total, not enforced


def mmss(seconds: float) -> str:
    """120.4 -> '2:00', 3725 -> '1:02:05'."""
    s = round(seconds)
    h, rest = divmod(s, 3600)
    return f"{h}:{rest // 60:02d}:{rest % 60:02d}" if h else f"{rest // 60}:{rest % 60:02d}"


def rows(data: dict | None, setup: float, total: float) -> list[tuple[str, float, float | None, str]]:
    """(stage, seconds, CPU seconds or None, tests) rows of the table; `data` is the plugin's JSON (None: the
    tests wrote none). A file without "cpu_seconds" (a times file of an older plugin) fails, naming it."""
    if setup < 0 or total < 0:
        raise ValueError(f"setup {setup!r} s and total {total!r} s must not be negative")
    out = [("setup (make setup: venv, PyPI packages)", setup, None, "")]
    if data:
        files = data.get("files", {})
        for p, f in files.items():
            if not isinstance(f.get("cpu_seconds"), (int, float)) or f["cpu_seconds"] < 0:
                raise ValueError(f"{p}: no CPU seconds in the times file ({f.get('cpu_seconds')!r})")
        unit = {p: f for p, f in files.items() if not f["tools"]}
        out.append(("test collection", data.get("collection_seconds", 0.0), None, ""))
        out.append((f"unit tests ({len(unit)} files)", sum(f["seconds"] for f in unit.values()),
                    sum(f["cpu_seconds"] for f in unit.values()), str(sum(f["tests"] for f in unit.values()))))
        out += [(p, f["seconds"], f["cpu_seconds"], str(f["tests"])) for p, f in files.items() if f["tools"]]
    else:
        out.append(("tests: no per-file times (the test session did not finish)", 0.0, None, ""))
    other = total - sum(r[1] for r in out)
    out.append(("the rest (make, tool check, UNMET.yaml lists)", max(other, 0.0), None, ""))
    return out


def table(data: dict | None, setup: float, total: float, cores: int | None = None) -> str:
    """The table .ci/run prints (module doc)."""
    body = rows(data, setup, total)
    width = max(len(r[0]) for r in body + [("stage",)])
    line = lambda a, b, c, d: f"{a:<{width}}  {b:>8}  {c:>8}  {d:>6}".rstrip()  # noqa: E731
    on = f" on {cores} cores" if cores else ""
    lines = [f"== time per stage{on}", line("stage", "time", "CPU", "tests"),
             line("-" * width, "-" * 8, "-" * 8, "-" * 6)]
    lines += [line(a, mmss(s), "" if c is None else mmss(c), n) for a, s, c, n in body]
    cpu = sum(r[2] for r in body if r[2] is not None)
    lines.append(line("total", mmss(total), mmss(cpu) if data else "", ""))
    if sum(r[1] for r in body) > total:
        lines.append("(the test files ran on several workers side by side: their times add up to more than the total)")
    lines.append(f"(budget {BUDGET_MIN} min on 2 cores; this run {total / 60:.1f} min"
                 f"{', OVER the budget' if total > BUDGET_MIN * 60 else ''})")
    if data:
        floor = cpu / 2 / 60
        lines.append(f"(the tests' CPU time {cpu / 60:.1f} min: on 2 cores they take at least {floor:.1f} min"
                     f"{', OVER the budget' if floor > BUDGET_MIN else ''})")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="print the CI run's time per stage")
    ap.add_argument("times", type=Path, help="the JSON the test run wrote (JOLTKIT_TEST_TIMES)")
    ap.add_argument("--setup", type=float, required=True, help="seconds `make setup` took")
    ap.add_argument("--total", type=float, required=True, help="seconds the whole CI run took")
    ap.add_argument("--cores", type=int, default=None)
    a = ap.parse_args(argv)
    data = json.loads(a.times.read_text()) if a.times.is_file() and a.times.stat().st_size else None
    print(table(data, a.setup, a.total, a.cores))
    return 0


if __name__ == "__main__":
    sys.exit(main())
