"""pytest plugin: a session in which any test was skipped, xfailed or xpassed fails.

Nothing in joltkit's suite may be skipped or expected to fail: a figure that is not met is listed in
UNMET.yaml and the test that measures it compares strictly. This plugin (registered by tests/conftest.py)
collects every report whose outcome is a skip (a skip mark, pytest.skip(), a skipped module or class at
collection), an xfail (mark or pytest.xfail()) or an xpass, lists them at the end of the run with their
reasons, and sets the session's exit status to 1 (TESTS_FAILED) when it would otherwise have been 0 or
5 (no tests ran).
"""
from __future__ import annotations

import pytest

EXIT_STATUS = pytest.ExitCode.TESTS_FAILED


def _reason(report) -> str:
    if getattr(report, "wasxfail", None):
        return str(report.wasxfail)
    lr = report.longrepr
    if isinstance(lr, tuple) and len(lr) == 3:   # (file, line, "Skipped: reason")
        return str(lr[2]).removeprefix("Skipped: ")
    text = str(lr or "").strip()
    return text.splitlines()[-1] if text else ""


def classify(report) -> str | None:
    """'skipped', 'xfailed', 'xpassed' or None (an outcome this plugin lets through)."""
    wasxfail = hasattr(report, "wasxfail")
    if report.outcome == "skipped":
        return "xfailed" if wasxfail else "skipped"
    if report.outcome == "passed" and wasxfail and getattr(report, "when", "call") == "call":
        return "xpassed"
    return None


class StrictOutcomes:
    """The plugin object (one per session): register it with config.pluginmanager.register(StrictOutcomes())."""

    name = "joltkit-strict-outcomes"

    def __init__(self):
        self.bad: list[tuple[str, str, str]] = []   # (kind, nodeid, reason)

    def _record(self, report):
        kind = classify(report)
        if kind:
            self.bad.append((kind, report.nodeid, _reason(report)))

    def pytest_runtest_logreport(self, report):
        self._record(report)

    def pytest_collectreport(self, report):
        if report.outcome == "skipped":
            self._record(report)

    def pytest_sessionfinish(self, session, exitstatus):
        if self.bad and exitstatus in (pytest.ExitCode.OK, pytest.ExitCode.NO_TESTS_COLLECTED):
            session.exitstatus = EXIT_STATUS

    def pytest_terminal_summary(self, terminalreporter, exitstatus, config):
        if not self.bad:
            return
        tr = terminalreporter
        tr.write_sep("=", f"{len(self.bad)} test(s) skipped, xfailed or xpassed: not allowed in this suite",
                     red=True)
        for kind, nodeid, reason in self.bad:
            tr.write_line(f"{kind.upper()} {nodeid}" + (f" - {reason}" if reason else ""))
        tr.write_line("The session fails (exit status 1): fix the test or the code, or list the unmet figure "
                      "in UNMET.yaml and compare strictly.")


def register(config) -> StrictOutcomes:
    """Register the plugin once on `config` (from a conftest's pytest_configure); returns it."""
    have = config.pluginmanager.get_plugin(StrictOutcomes.name)
    if have is not None:
        return have
    plugin = StrictOutcomes()
    config.pluginmanager.register(plugin, StrictOutcomes.name)
    return plugin
