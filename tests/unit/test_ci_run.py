""".ci/run prints the list of unmet figures before and after the tests (after them also when they fail) and
exits with the tests' status. Run on a copy of the script with a fake `make` first on PATH that records
its targets; `make test` exits with FAKE_TEST_STATUS."""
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
  test) echo "fake tests"; exit "${FAKE_TEST_STATUS:-0}" ;;
esac
exit 0
"""


@pytest.fixture
def ci(tmp_path):
    (tmp_path / ".ci").mkdir()
    shutil.copy(REPO / ".ci" / "run", tmp_path / ".ci" / "run")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    make = bin_dir / "make"
    make.write_text(FAKE_MAKE)
    make.chmod(make.stat().st_mode | stat.S_IXUSR)
    log = tmp_path / "targets.log"
    home = tmp_path / "home"
    home.mkdir()

    def run(test_status: int):
        log.write_text("")
        r = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], capture_output=True, text=True, timeout=60,
                           env={"PATH": f"{bin_dir}:/usr/bin:/bin", "HOME": str(home), "FAKE_LOG": str(log),
                                "FAKE_TEST_STATUS": str(test_status)})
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
