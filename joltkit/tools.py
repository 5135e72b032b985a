"""Finding and running the EDA tools; every failure names the tool and its log."""
from __future__ import annotations

import os
import sys
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from joltkit.pdk import sky130

REQUIRED_TOOLS = ("magic", "netgen", "klayout", "ngspice", "xschem", "openvaf", "openroad", "setarch")


class ToolError(RuntimeError):
    """A tool is missing, crashed, timed out or printed a report we do not understand."""

    def __init__(self, tool: str, message: str, log: Path | None = None):
        self.tool, self.log = tool, log
        where = f" (log: {log})" if log else ""
        super().__init__(f"{tool}: {message}{where}")


def missing_requirements() -> list[str]:
    """What the machine lacks: tools not on PATH, and the PDK."""
    missing = [t for t in REQUIRED_TOOLS if shutil.which(t) is None]
    try:
        sky130.pdk_root()
    except RuntimeError as err:
        missing.append(str(err))
    return missing


def check_requirements() -> None:
    missing = missing_requirements()
    if missing:
        raise ToolError("setup", "missing: " + "; ".join(missing))


@dataclass
class RunResult:
    returncode: int
    stdout: str
    stderr: str
    seconds: float
    log: Path


def run(tool: str, args: list[str], log: Path, cwd: Path | None = None, timeout: float = 600,
        env: dict[str, str] | None = None, check: bool = True, launcher: tuple[str, ...] = ()) -> RunResult:
    """Run `tool args` with output kept in `log`; raise ToolError if missing, timed out or failing.

    `launcher`: a command that starts the tool (e.g. ("setarch", "x86_64", "-R")), looked up on PATH after the
    tool; missing, or failing with a message of its own on stderr, it raises ToolError naming the launcher."""
    exe = shutil.which(tool)
    if exe is None:
        raise ToolError(tool, "not found on PATH")
    cmd, shown = [exe, *args], [tool, *args]
    if launcher:
        start = shutil.which(launcher[0])
        if start is None:
            raise ToolError(launcher[0], f"not found on PATH (it starts {tool})")
        cmd, shown = [start, *launcher[1:], *cmd], [*launcher, *shown]
    log.parent.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ, **(env or {}))
    t0 = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                              env=full_env, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as err:
        log.write_text(f"$ {' '.join(shown)}\nTIMEOUT after {timeout} s\n{err.stdout or ''}{err.stderr or ''}")
        raise ToolError(tool, f"timed out after {timeout:.0f} s", log) from None
    dt = time.monotonic() - t0
    log.write_text(f"$ {' '.join(shown)}\n# exit {proc.returncode}, {dt:.2f} s\n"
                   f"--- stdout\n{proc.stdout}\n--- stderr\n{proc.stderr}")
    if launcher and proc.returncode != 0:
        said = [ln[len(launcher[0]) + 1:].strip() for ln in proc.stderr.splitlines()
                if ln.startswith(f"{launcher[0]}:")]
        if said:
            raise ToolError(launcher[0], f"exited with {proc.returncode} before starting {tool}: {said[0]}", log)
    if check and proc.returncode != 0:
        raise ToolError(tool, f"exited with {proc.returncode}", log)
    return RunResult(proc.returncode, proc.stdout, proc.stderr, dt, log)


def build_dir() -> Path:
    """Root of all generated output (JOLTKIT_BUILD or ./build)."""
    return Path(os.environ.get("JOLTKIT_BUILD", "build")).resolve()


def main() -> int:
    """`python -m joltkit.tools`: report what the machine lacks (exit 2) or list the tools found."""
    missing = missing_requirements()
    if missing:
        print("joltkit needs, and this machine lacks:\n  " + "\n  ".join(missing), file=sys.stderr)
        print("Install the EDA tools (magic, netgen, klayout, ngspice, xschem, openvaf, openroad) and setarch "
              "(util-linux) on PATH and set PDK_ROOT to the folder holding sky130A.", file=sys.stderr)
        return 2
    for t in REQUIRED_TOOLS:
        print(f"{t:8s} {shutil.which(t)}")
    print(f"PDK      {sky130.pdk_root() / sky130.PDK_NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
