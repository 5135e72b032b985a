"""Tool failures surface as ToolError naming the tool and its log, never as a pass: every wrapper, with fake
executables on PATH that are missing, crash, hang or print a report we do not understand."""
from __future__ import annotations

import os
import stat
from pathlib import Path

import pytest

from joltkit import tools
from joltkit.sim import ngspice
from joltkit.verify.drc_klayout import run_klayout_drc
from joltkit.verify.lvs import run_netgen
from joltkit.verify.magic import extract, run_magic_drc

# A fake tool: FAKE_MODE crash -> junk and exit 3; hang -> sleep; garbage -> exit 0 with output and report
# files that are not what the wrapper expects (a KLayout report that is not XML, a netgen report with no
# verdict, Magic's end marker without the DRC count, ngspice without the measure asked for).
FAKE = r"""#!/bin/sh
case "$FAKE_MODE" in
  crash) echo "Segmentation fault (fake)"; exit 3 ;;
  hang) exec /bin/sleep 30 ;;
esac
last=""
for a in "$@"; do
  case "$a" in report=*) echo "<not-a-report" > "${a#report=}" ;; esac
  last="$a"
done
case "${0##*/}" in
  netgen) echo "Circuit 1 contains 2 devices" > "$last" ;;
  magic) echo "JK_DONE" ;;
  *) echo "fake output" ;;
esac
exit 0
"""

TOOLS = ("klayout", "magic_drc", "magic_extract", "netgen", "ngspice")
# what each wrapper must say about a report it does not understand
GARBAGE = {"klayout": "cannot read DRC report", "magic_drc": "unexpected DRC report",
           "magic_extract": "wrote no netlist", "netgen": "no 'Final result' line", "ngspice": "failed measures: vout"}
MODES = ("missing", "crash", "hang", "garbage")


@pytest.fixture
def fake_env(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in ("klayout", "magic", "netgen", "ngspice"):
        p = bin_dir / name
        p.write_text(FAKE)
        p.chmod(p.stat().st_mode | stat.S_IXUSR)
    (bin_dir / "setarch").symlink_to(tools.shutil.which("setarch"))   # the real launcher magic is started by
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "spinit").write_text("* fake spinit\n")
    (kit / "sky130.lib.spice").write_text(".lib tt\n.include corners/tt.spice\n.endl tt\n")   # a fake library
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("JOLTKIT_BUILD", str(tmp_path / "build"))
    real_run = tools.run
    # every wrapper passes its own long timeout; a short one keeps the hang case to seconds
    monkeypatch.setattr(tools, "run", lambda *a, **k: real_run(*a, **{**k, "timeout": 4}))
    work = tmp_path / "work"
    work.mkdir()
    gds = work / "top.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")  # not read by the fakes
    spice = work / "top.spice"
    spice.write_text(".subckt top a b\nR1 a b 1k\n.ends top\n")
    return bin_dir, work, gds, spice


def _call(tool: str, work: Path, gds: Path, spice: Path):
    out = work / "out"
    if tool == "klayout":
        return run_klayout_drc(gds, "top", out)
    if tool == "magic_drc":
        return run_magic_drc(gds, "top", out)
    if tool == "magic_extract":
        return extract(gds, "top", out)
    if tool == "netgen":
        return run_netgen(spice, spice, "top", out)
    deck = ngspice.write_deck(out, "R1 a 0 1k", control="op", measures={"vout": "param vout=1"})
    return ngspice.run(deck, expect=["vout"])


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("tool", TOOLS)
def test_tool_failure_is_a_named_error(tool, mode, fake_env, monkeypatch):
    bin_dir, work, gds, spice = fake_env
    exe = tool.split("_")[0]
    if mode == "missing":
        (bin_dir / exe).unlink()
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(tools.ToolError) as info:
        _call(tool, work, gds, spice)
    err = info.value
    assert err.tool == exe, err
    assert str(err).startswith(f"{exe}: ")
    if mode == "missing":
        assert "not found on PATH" in str(err)
    else:
        assert err.log is not None and Path(err.log).is_file(), err
        assert str(err.log) in str(err)
        expected = {"hang": "timed out", "crash": "exit", "garbage": GARBAGE[tool]}[mode]
        assert expected in str(err), err
        if mode == "crash":
            assert "3" in str(err), err


def test_fakes_are_really_used(fake_env):
    """The fakes stand in for the tools (PATH holds nothing else), so a pass above cannot come from a real
    tool."""
    bin_dir, *_ = fake_env
    assert os.environ["PATH"] == str(bin_dir)
    for exe in ("klayout", "magic", "netgen", "ngspice"):
        assert Path(tools.shutil.which(exe)).parent == bin_dir
