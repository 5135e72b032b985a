"""The suite's rule "nothing skipped, nothing xfailed": a pytest session that holds a skipped, xfailed or
xpassed test exits non-zero and names the test; a clean one exits 0.

Each case runs pytest in a subprocess on a temporary folder holding copies of the suite's own
tests/conftest.py and tests/strict_outcomes.py (byte for byte, so the wiring checked is the suite's)."""
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parents[1]

CASES = {
    "clean": ("""
        def test_ok():
            assert 1 + 1 == 2
        """, 0, None),
    "skip_mark": ("""
        import pytest

        def test_ok():
            assert True

        @pytest.mark.skip(reason="not today")
        def test_skipped():
            assert False
        """, 1, ("SKIPPED", "test_skipped", "not today")),
    "skip_call": ("""
        import pytest

        def test_skipped_inside():
            pytest.skip("tool absent")
        """, 1, ("SKIPPED", "test_skipped_inside", "tool absent")),
    "skip_module": ("""
        import pytest
        pytest.skip("whole module", allow_module_level=True)

        def test_never():
            assert True
        """, 1, ("SKIPPED", "case_skip_module.py", "whole module")),
    "xfail_mark": ("""
        import pytest

        @pytest.mark.xfail(reason="known bad")
        def test_xfailed():
            assert False
        """, 1, ("XFAILED", "test_xfailed", "known bad")),
    "xfail_call": ("""
        import pytest

        def test_ok():
            assert True

        def test_xfailed_inside():
            pytest.xfail("circuit not yet to spec")
        """, 1, ("XFAILED", "test_xfailed_inside", "circuit not yet to spec")),
    "xpass": ("""
        import pytest

        @pytest.mark.xfail(reason="expected to fail")
        def test_xpassed():
            assert True
        """, 1, ("XPASSED", "test_xpassed", "expected to fail")),
}


def _run(tmp_path: Path, name: str, body: str) -> subprocess.CompletedProcess:
    shutil.copy(TESTS / "conftest.py", tmp_path / "conftest.py")
    shutil.copy(TESTS / "strict_outcomes.py", tmp_path / "strict_outcomes.py")
    (tmp_path / "pytest.ini").write_text("[pytest]\n")   # rootdir here: not the repository's settings
    f = tmp_path / f"case_{name}.py"
    f.write_text(textwrap.dedent(body))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(f)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name", CASES)
def test_session_exit_status(tmp_path, name):
    body, want, named = CASES[name]
    r = _run(tmp_path, name, body)
    out = r.stdout + r.stderr
    assert r.returncode == want, f"{name}: exit {r.returncode}, want {want}\n{out}"
    if named is None:
        assert "not allowed" not in out, out
        assert " passed" in out, out
    else:
        kind, test, reason = named
        line = next((ln for ln in out.splitlines() if ln.startswith(f"{kind} ") and test in ln), None)
        assert line is not None, f"{name}: no line naming {kind} {test}\n{out}"
        assert reason in line, f"{name}: reason {reason!r} not in {line!r}"
        assert "not allowed in this suite" in out


def test_failure_keeps_its_own_status(tmp_path):
    """A session with a real failure as well as a skip keeps pytest's own status (1) and still lists the skip."""
    r = _run(tmp_path, "fail_and_skip", """
        import pytest

        def test_bad():
            assert False

        @pytest.mark.skip(reason="later")
        def test_skipped():
            pass
        """)
    assert r.returncode == 1, r.stdout
    assert "SKIPPED case_fail_and_skip.py::test_skipped - later" in r.stdout
