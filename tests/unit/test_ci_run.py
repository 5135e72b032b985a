""".ci/run prints the list of unmet figures before and after the tests (after them also when they fail),
ends with the table of the time each stage took, and exits with the tests' status. Run on a copy of the
script (and of tests/timing.py, which prints the table) with a fake `make` first on PATH that records its
targets; `make test` writes per-file times where JOLTKIT_TEST_TIMES says (unless FAKE_NO_TIMES) and exits
with FAKE_TEST_STATUS."""
import json
import re
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]

FAKE_MAKE = r"""#!/bin/bash
target="${@: -1}"
echo "$target" >> "$FAKE_LOG"
case "$target" in
  unmet) echo "UNMET.yaml: fake table" ;;
  test) echo "fake tests"
        [ -n "${FAKE_NO_TIMES:-}" ] || cp "$FAKE_TIMES" "$JOLTKIT_TEST_TIMES"
        exit "${FAKE_TEST_STATUS:-0}" ;;
esac
exit 0
"""


# what the repository's conftest (StageTimes) writes: two unit files, two tool-test files in the order they ran
TIMES = {"session_seconds": 200.0, "collection_seconds": 4.0, "files": {
    "tests/integration/test_b_tools.py": {"seconds": 100.0, "cpu_seconds": 190.0, "tests": 3, "tools": True},
    "tests/integration/test_a_tools.py": {"seconds": 62.5, "cpu_seconds": 61.0, "tests": 1, "tools": True},
    "tests/unit/test_x.py": {"seconds": 20.0, "cpu_seconds": 19.0, "tests": 40, "tools": False},
    "tests/unit/test_y.py": {"seconds": 10.0, "cpu_seconds": 9.5, "tests": 7, "tools": False}}}


@pytest.fixture
def ci(tmp_path):
    (tmp_path / ".ci").mkdir()
    shutil.copy(REPO / ".ci" / "run", tmp_path / ".ci" / "run")
    (tmp_path / "tests").mkdir()
    shutil.copy(REPO / "tests" / "timing.py", tmp_path / "tests" / "timing.py")
    (tmp_path / "times.json").write_text(json.dumps(TIMES))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    make = bin_dir / "make"
    make.write_text(FAKE_MAKE)
    make.chmod(make.stat().st_mode | stat.S_IXUSR)
    log = tmp_path / "targets.log"
    home = tmp_path / "home"
    home.mkdir()

    def run(test_status: int, times: bool = True):
        log.write_text("")
        env = {"PATH": f"{bin_dir}:/usr/bin:/bin", "HOME": str(home), "FAKE_LOG": str(log),
               "FAKE_TEST_STATUS": str(test_status), "FAKE_TIMES": str(tmp_path / "times.json")}
        # the timeout guards against a hung script only
        r = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], capture_output=True, text=True, timeout=60,
                           env=env | ({} if times else {"FAKE_NO_TIMES": "1"}))
        return r, log.read_text().split()
    return run


@pytest.mark.parametrize("status", [0, 1, 2])
def test_unmet_printed_around_the_tests_and_their_status_kept(ci, status):
    r, targets = ci(status)
    assert r.returncode == status, r.stdout + r.stderr
    assert targets == ["setup", "unmet", "test", "unmet"], targets
    out = r.stdout
    assert out.count("UNMET.yaml: fake table") == 2
    assert out.index("== UNMET.yaml (at the start)") < out.index("fake tests") < \
        out.index(f"== UNMET.yaml (at the end; tests exit status {status})")


def _table(out: str) -> list[list[str]]:
    """The rows of the timing table at the end of the output, split on runs of two or more spaces."""
    lines = out.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith("== time per stage"))
    assert lines[start + 1].split() == ["stage", "time", "CPU", "tests"]
    return [re.split(r"\s{2,}", ln.strip()) for ln in lines[start + 3:]]


@pytest.mark.parametrize("status", [0, 1])
def test_timing_table_ends_the_run(ci, status):
    r, _ = ci(status)
    assert r.returncode == status, r.stdout + r.stderr
    out = r.stdout
    assert out.index("== UNMET.yaml (at the end") < out.index("== time per stage")
    rows = _table(out)
    stages = [row[0] for row in rows]
    assert stages[:2] == ["setup (make setup: venv, PyPI packages)", "test collection"]
    # the unit files together (30 s, 28.5 s CPU, 47 tests), then each tool-test file in the order it ran
    assert rows[2] == ["unit tests (2 files)", "0:30", "0:28", "47"]
    assert rows[3] == ["tests/integration/test_b_tools.py", "1:40", "3:10", "3"]
    assert rows[4] == ["tests/integration/test_a_tools.py", "1:02", "1:01", "1"]
    assert rows[5][0] == "the rest (make, tool check, UNMET.yaml lists)"
    assert rows[6][0] == "total" and re.fullmatch(r"\d+:\d\d", rows[6][1]) and rows[6][2] == "4:40"
    last = out.rstrip().splitlines()
    assert re.fullmatch(r"\(budget 60 min on 2 cores; this run \d+\.\d min\)", last[-2])
    # the table is the last thing printed: the tests' CPU time (279.5 s) and its least wall time on 2 cores
    assert last[-1] == "(the tests' CPU time 4.7 min: on 2 cores they take at least 2.3 min)"


def test_timing_table_when_the_tests_wrote_none(ci):
    """Tests that died before the end of their session write no times: the table says so, the status stays."""
    r, _ = ci(3, times=False)
    assert r.returncode == 3, r.stdout + r.stderr
    stages = [row[0] for row in _table(r.stdout)]
    assert "tests: no per-file times (the test session did not finish)" in stages
    assert stages[-2] == "total"


@pytest.mark.parametrize("home", [None, ""])
def test_an_unset_or_empty_home_becomes_a_fresh_folder(tmp_path, home):
    """xschem crashes (signal 11) with no HOME: .ci/run gives the tools a fresh empty one."""
    (tmp_path / ".ci").mkdir()
    shutil.copy(REPO / ".ci" / "run", tmp_path / ".ci" / "run")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    make = bin_dir / "make"
    make.write_text('#!/bin/bash\n[ "${@: -1}" = test ] && { echo "HOME=$HOME"; [ -d "$HOME" ] || exit 9; }\nexit 0\n')
    make.chmod(make.stat().st_mode | stat.S_IXUSR)
    env = {"PATH": f"{bin_dir}:/usr/bin:/bin"} | ({} if home is None else {"HOME": home})
    r = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], capture_output=True, text=True, timeout=60, env=env)
    assert r.returncode == 0, r.stdout + r.stderr
    seen = next(ln.split("=", 1)[1] for ln in r.stdout.splitlines() if ln.startswith("HOME="))
    assert seen and Path(seen).is_dir() and not any(Path(seen).iterdir())
