"""The time per test file that tests/conftest.py's StageTimes plugin records for .ci/run's table, from a real
pytest session on a copy of the conftest, and the table tests/timing.py prints from it."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TESTS))
import timing  # noqa: E402  (tests/timing.py: stdlib only, run by .ci/run as a script)

UNIT = """
import subprocess
import sys
import time

def test_one():
    time.sleep(0.2)

def test_two():
    # about half a second of CPU in a child process the test waits for
    spin = "import time\\nt = time.process_time()\\nwhile time.process_time() - t < 0.5: pass"
    subprocess.run([sys.executable, "-c", spin], check=True)
"""
TOOLS = """
import pytest

pytestmark = pytest.mark.tools

@pytest.fixture(scope="module")
def built():
    return 1

def test_a(built):
    assert built

@pytest.mark.parametrize("x", [1, 2, 3])
def test_b(built, x):
    assert x
"""


def _session(tmp_path: Path, env_times: bool) -> tuple[subprocess.CompletedProcess, Path]:
    root = tmp_path / "repo"
    (root / "tests" / "unit").mkdir(parents=True)
    (root / "tests" / "integration").mkdir()
    for f in ("conftest.py", "strict_outcomes.py"):
        shutil.copy(TESTS / f, root / "tests" / f)
    (root / "pytest.ini").write_text("[pytest]\nmarkers =\n    tools: runs the EDA tools\n")
    (root / "tests" / "unit" / "test_u.py").write_text(textwrap.dedent(UNIT))
    (root / "tests" / "integration" / "test_t.py").write_text(textwrap.dedent(TOOLS))
    out = tmp_path / "times.json"
    env = {k: v for k, v in os.environ.items() if k != "JOLTKIT_TEST_TIMES"}
    if env_times:
        env["JOLTKIT_TEST_TIMES"] = str(out)
    # the tools tests here run no tool; the check for the tools themselves passes on this machine
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"], cwd=root,
                       capture_output=True, text=True, timeout=300, env=env)  # timeout: hang guard only
    return r, out


def test_plugin_writes_times_per_file(tmp_path):
    r, out = _session(tmp_path, env_times=True)
    assert r.returncode == 0, r.stdout + r.stderr
    data = json.loads(out.read_text())
    files = data["files"]
    assert list(files) == ["tests/integration/test_t.py", "tests/unit/test_u.py"]  # the order they ran
    assert files["tests/integration/test_t.py"]["tests"] == 4 and files["tests/integration/test_t.py"]["tools"]
    assert files["tests/unit/test_u.py"]["tests"] == 2 and not files["tests/unit/test_u.py"]["tools"]
    # setup + call + teardown add up: the unit file holds at least its 0.2 s sleep, and its CPU time the child's
    # 0.5 s (the sleep takes none of it: 0.2 s more would be wall time counted as CPU)
    assert files["tests/unit/test_u.py"]["seconds"] >= 0.2 + 0.5
    assert 0.5 <= files["tests/unit/test_u.py"]["cpu_seconds"] < files["tests/unit/test_u.py"]["seconds"]
    assert data["session_seconds"] >= sum(f["seconds"] for f in files.values())
    assert 0 <= data["collection_seconds"] <= data["session_seconds"]
    rows = timing.rows(data, setup=10.0, total=data["session_seconds"] + 10.0)
    assert rows[2][2] == files["tests/unit/test_u.py"]["cpu_seconds"]
    assert [r[0] for r in rows] == ["setup (make setup: venv, PyPI packages)", "test collection",
                                    "unit tests (1 files)", "tests/integration/test_t.py",
                                    "the rest (make, tool check, UNMET.yaml lists)"]
    assert rows[2][3] == "2" and rows[3][3] == "4"


def test_plugin_writes_nothing_unasked(tmp_path):
    r, out = _session(tmp_path, env_times=False)
    assert r.returncode == 0, r.stdout + r.stderr
    assert not out.exists()


def test_clock_text_and_bad_times():
    assert [timing.mmss(s) for s in (0, 59.4, 60, 120.4, 3599.6, 3725)] == \
        ["0:00", "0:59", "1:00", "2:00", "1:00:00", "1:02:05"]
    with pytest.raises(ValueError, match="-1"):
        timing.rows(None, setup=-1, total=5)
    over = timing.table(None, setup=0, total=61 * 60)
    assert over.splitlines()[-1] == "(budget 60 min on 2 cores; this run 61.0 min, OVER the budget)"
    # the CPU floor on 2 cores, just past the budget and just inside it
    def f(cpu):
        return {"files": {"tests/integration/test_t.py": {"seconds": 1.0, "cpu_seconds": cpu, "tests": 1,
                                                          "tools": True}}}
    assert timing.table(f(7212.0), setup=0, total=3000).splitlines()[-1] == \
        "(the tests' CPU time 120.2 min: on 2 cores they take at least 60.1 min, OVER the budget)"
    assert timing.table(f(7188.0), setup=0, total=3000).splitlines()[-1] == \
        "(the tests' CPU time 119.8 min: on 2 cores they take at least 59.9 min)"
    # a times file without CPU seconds, or a negative figure, fails naming the file
    for bad in ({"seconds": 1.0, "tests": 1, "tools": True}, {"seconds": 1.0, "cpu_seconds": -1.0, "tests": 1,
                                                                "tools": True}):
        with pytest.raises(ValueError, match="test_t.py: no CPU seconds"):
            timing.rows({"files": {"tests/integration/test_t.py": bad}}, setup=0, total=10)


def test_longest_units_first_name_units_that_exist():
    """tests/conftest.py sends LONGEST_FIRST's units to the workers first: each is a group of GROUPS or a test
    file that exists (a renamed file would lose its place without this)."""
    import conftest
    for unit in conftest.LONGEST_FIRST:
        assert unit in set(conftest.GROUPS.values()) or (TESTS.parent / unit).is_file(), unit
    assert len(set(conftest.LONGEST_FIRST)) == len(conftest.LONGEST_FIRST)
