from pathlib import Path

import pytest
from hypothesis import settings

import strict_outcomes
from joltkit.tools import missing_requirements

CASES = Path(__file__).parent / "cases"

# Every property test draws the same examples on every run and machine (derandomize: examples from a fixed
# seed per test), keeps no example database between runs, and has no per-example time limit (a test passes
# or fails on what it checks, never on wall-clock time). A test's own @settings overrides only what it names.
settings.register_profile("joltkit", derandomize=True, database=None, deadline=None, print_blob=False)
settings.load_profile("joltkit")


def pytest_configure(config):
    """Any skipped, xfailed or xpassed test fails the session, listed at the end (tests/strict_outcomes.py)."""
    strict_outcomes.register(config)


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(autouse=True)
def _tools_present(request):
    """A test marked `tools` fails at once, naming what is missing, when the EDA tools or the PDK are absent
    (never a silent skip)."""
    if request.node.get_closest_marker("tools"):
        missing = missing_requirements()
        if missing:
            pytest.fail(f"this test runs the EDA tools; missing: {'; '.join(missing)}", pytrace=False)


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A private build folder for a test (JOLTKIT_BUILD); the device cache stays shared."""
    monkeypatch.setenv("JOLTKIT_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"
