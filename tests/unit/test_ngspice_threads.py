"""joltkit.sim.ngspice.one_thread: the `set num_threads=1` line in a deck folder's .spiceinit (no ngspice run;
tests/integration/test_ngspice_run.py counts the running process's threads)."""
from __future__ import annotations

from pathlib import Path

from joltkit import tools
from joltkit.sim import ngspice as ng


def test_one_thread_writes_appends_once(tmp_path: Path) -> None:
    init = tmp_path / ".spiceinit"
    assert ng.one_thread(tmp_path) == init
    assert init.read_text() == "set num_threads=1\n"  # none before: the line alone
    init.write_text("set ngbehavior=hsa")  # the kit's settings without a final newline
    ng.one_thread(tmp_path)
    assert init.read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
    ng.one_thread(tmp_path)
    assert init.read_text() == "set ngbehavior=hsa\nset num_threads=1\n"  # not twice


def test_run_passes_one_thread(tmp_path: Path, monkeypatch) -> None:
    """ng.run starts ngspice with OMP_NUM_THREADS=1 and the .spiceinit line in place (tools.run stubbed)."""
    seen = {}

    def fake_run(tool, args, log, cwd=None, timeout=600, env=None, check=True):
        seen.update(tool=tool, env=env, init=(Path(cwd) / ".spiceinit").read_text())
        return tools.RunResult(0, "jkm_x = 1.0\n", "", 0.0, log)

    monkeypatch.setattr(tools, "run", fake_run)
    deck = tmp_path / "deck.spice"
    deck.write_text("* no .spiceinit beside it\n")
    assert ng.run(deck).values == {"x": 1.0}
    assert seen == {"tool": "ngspice", "env": {"OMP_NUM_THREADS": "1"}, "init": "set num_threads=1\n"}
