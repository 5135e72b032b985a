import json
import os
import resource
import shutil
import tempfile
import time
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
    """Any skipped, xfailed or xpassed test fails the session, listed at the end (tests/strict_outcomes.py);
    the time per test file is recorded for .ci/run's table (tests/timing.py); the session's default output
    folder is a fresh one (below)."""
    strict_outcomes.register(config)
    config.pluginmanager.register(StageTimes(), StageTimes.name)
    # No test writes into, or reads what a make target left in, the repository's build/ (or a JOLTKIT_BUILD
    # set outside): code called with its default output folder writes into a fresh folder for this session,
    # set before the test modules are imported (some take paths from it at import). Tests that need their
    # own folder set JOLTKIT_BUILD again (the `build` fixture) or pass one.
    config._joltkit_build_before = os.environ.get("JOLTKIT_BUILD")
    config._joltkit_build = tempfile.mkdtemp(prefix="joltkit-test-build-")
    os.environ["JOLTKIT_BUILD"] = config._joltkit_build


def pytest_unconfigure(config):
    before = getattr(config, "_joltkit_build_before", None)
    if before is None:
        os.environ.pop("JOLTKIT_BUILD", None)
    else:
        os.environ["JOLTKIT_BUILD"] = before
    if getattr(config, "_joltkit_build", None):
        shutil.rmtree(config._joltkit_build, ignore_errors=True)


def _cpu_seconds() -> float:
    """User + system CPU seconds of this process and of its finished (waited-for) child processes."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


class StageTimes:
    """Seconds, CPU seconds and tests per test file, written to JOLTKIT_TEST_TIMES at the end of the session
    (the format and the table .ci/run prints from it: tests/timing.py). A test's CPU seconds are those its
    process (the pytest-xdist worker that ran it) and the tools it started and waited for spent during its
    setup, call and teardown: what the test costs whatever else the machine runs beside it."""

    name = "joltkit-stage-times"

    def __init__(self):
        self.t0 = time.monotonic()
        self.collection = 0.0
        self.files: dict[str, dict] = {}
        self._tests: dict[str, set[str]] = {}

    def _file(self, nodeid: str) -> dict:
        path = nodeid.split("::", 1)[0]
        return self.files.setdefault(path, {"seconds": 0.0, "cpu_seconds": 0.0, "tests": 0, "tools": False})

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_makereport(self, item, call):
        # runs in the process that ran the phase (a worker under pytest-xdist): the report carries the phase's
        # CPU seconds to the controller (an attribute of a report travels with it)
        report = (yield).get_result()
        report.joltkit_cpu_seconds = item.__dict__.pop("_joltkit_cpu", 0.0)

    @staticmethod
    def _phase(item):
        c0 = _cpu_seconds()
        yield
        item._joltkit_cpu = _cpu_seconds() - c0

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_setup(self, item):
        yield from self._phase(item)

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_call(self, item):
        yield from self._phase(item)

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_teardown(self, item):
        yield from self._phase(item)

    def pytest_collection_finish(self, session):
        self.collection = time.monotonic() - self.t0
        for item in session.items:
            if item.get_closest_marker("tools"):
                self._file(item.nodeid)["tools"] = True

    def pytest_runtest_logreport(self, report):
        f = self._file(report.nodeid)
        f["seconds"] += report.duration   # setup, call and teardown
        f["cpu_seconds"] += getattr(report, "joltkit_cpu_seconds", 0.0)
        if "tools" in report.keywords:    # (a report from a pytest-xdist worker: the controller collects none)
            f["tools"] = True
        seen = self._tests.setdefault(report.nodeid.split("::", 1)[0], set())
        seen.add(report.nodeid)
        f["tests"] = len(seen)

    def pytest_sessionfinish(self, session, exitstatus):
        out = os.environ.get("JOLTKIT_TEST_TIMES")
        # only the repository's own session writes (not a pytest a test starts on a copy of this conftest), and
        # under pytest-xdist only the controller, which has every worker's reports (a worker has its own alone)
        if out and session.config.rootpath == Path(__file__).resolve().parents[1] and \
                not hasattr(session.config, "workerinput"):
            Path(out).write_text(json.dumps({"session_seconds": time.monotonic() - self.t0,
                                             "collection_seconds": self.collection, "files": self.files},
                                            indent=1))


# The suite runs on pytest-xdist workers, one per core (`make test`: -n $(nproc) --dist loadgroup). A test file is one unit of
# work (its module fixtures are made once), and the files that share a session fixture are one unit, so that
# the fixture is made once: GROUPS names them; every other file is its own group.
GROUPS = {"tests/integration/test_fault_list.py": "ldo_layout",
          "tests/integration/test_ldo_layout.py": "ldo_layout",
          "tests/integration/test_ldo_postlayout.py": "ldo_layout",
          "tests/integration/test_ldo_short.py": "ldo_short",
          "tests/integration/test_ldo_loop_ci.py": "ldo_short"}


# The units that take longest (CPU minutes of the CI run on 2026-12-21, tests/timing.py's table) go to the workers
# first, longest first, and the rest follow in collection order: a long unit started last would leave the other
# workers idle at the end.
LONGEST_FIRST = ("ldo_short", "ldo_layout", "tests/integration/test_cp2x_short.py",
                 "tests/integration/test_own_bench_snippets.py", "tests/integration/test_cp2x_layout.py",
                 "tests/integration/test_views_models.py")


def pytest_collection_modifyitems(config, items):
    for item in items:
        path = item.nodeid.split("::", 1)[0]
        for fx in set(GROUPS.values()) & set(getattr(item, "fixturenames", ())):
            if GROUPS.get(path) != fx:   # the session fixture would be made again on the other worker
                raise pytest.UsageError(f"{path} uses the session fixture {fx}: add it to tests/conftest.py GROUPS")
        item.add_marker(pytest.mark.xdist_group(GROUPS.get(path, path)))
    unit = lambda item: GROUPS.get(item.nodeid.split("::", 1)[0], item.nodeid.split("::", 1)[0])  # noqa: E731
    items.sort(key=lambda item: LONGEST_FIRST.index(unit(item)) if unit(item) in LONGEST_FIRST else
               len(LONGEST_FIRST))   # (a stable sort: each unit's tests keep their order)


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
    """A private build folder for a test (JOLTKIT_BUILD), its device cache included."""
    monkeypatch.setenv("JOLTKIT_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.fixture(scope="session")
def ldo_layout(tmp_path_factory):
    """The LDO drawn and routed once for the session (blocks.ldo.layout.write, about 1.5 min) in its own
    folder: (folder, GDS, reference netlist, info); the LVS reference is folder/layout/ref/joltkit_ldo.spice.
    Shared by the tests that need the layout: they read it and write into their own folders."""
    from blocks.ldo import layout as L

    out = tmp_path_factory.mktemp("ldo_layout")
    gds, ref, info = L.write(out=out)
    return out, gds, ref, info


@pytest.fixture(scope="session")
def ldo_short(tmp_path_factory):
    """joltkit_ldo's short bench form run once for the session (blocks.ldo.benches.run("short"), on 2 jobs)
    in its own folder: (measured data, folder). test_ldo_short judges it; test_ldo_loop_ci keeps its loop cases
    that the loop-ci form shares (the same decks on the same netlist: test_ldo_determinism) and runs the rest."""
    from blocks.ldo.benches.__main__ import run

    root = tmp_path_factory.mktemp("ldo_short")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("JOLTKIT_BUILD", str(root / "build"))
        out = run("short", jobs=2, root=root / "build" / "ldo")
    return out, root / "build" / "ldo"

