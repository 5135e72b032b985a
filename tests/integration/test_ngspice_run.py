"""Runs the real ngspice on the kit models: corner ordering, repeatable mismatch MC, error reporting."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from joltkit.pdk import sky130
from joltkit.sim import ngspice as ng
from joltkit import tools
from joltkit.tools import ToolError


pytestmark = pytest.mark.tools

# One 5 V nfet biased at VGS = VDS = 1.8 V; drain current flows out of VD's + terminal, hence -i(VD).
NFET = """VG g 0 1.8
VD d 0 1.8
XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1"""
ID = {"id": "-i(VD)"}
# ngspice's timeout in these tests only guards against a hung process (a deck here takes seconds): no test
# passes or fails on wall-clock time
HANG = 600


@pytest.mark.tools
def test_nfet_corner_order(tmp_path: Path) -> None:
    points = [ng.Point(c, 27) for c in ("tt", "ss", "ff")]
    res = ng.run_points(lambda p: ng.Deck(NFET, "op", ID), points, tmp_path)
    ids = {p.corner: r["id"] for p, r in zip(points, res)}
    print({c: ng.si(v, "A") for c, v in ids.items()})
    assert 1e-5 < ids["ss"] < ids["tt"] < ids["ff"] < 1e-3
    assert (tmp_path / "000_tt_27C" / ".spiceinit").is_file()


@pytest.mark.tools
def test_mismatch_mc_repeatable(tmp_path: Path) -> None:
    seeds = [11, 12, 13, 14, 15]
    first = ng.monte_carlo(tmp_path / "a", NFET, ID, seeds)
    second = ng.monte_carlo(tmp_path / "b", NFET, ID, seeds)
    print([ng.si(r["id"], "A", 6) for r in first])
    values = [r["id"] for r in first]
    assert values == [r["id"] for r in second]  # same seeds, same samples, bit for bit
    assert len(set(values)) == len(values)  # each seed its own sample
    assert all(math.isfinite(v) and 1e-4 < v < 4e-4 for v in values)
    assert "tt_mm" in (tmp_path / "a" / "deck.spice").read_text()


@pytest.mark.tools
def test_unknown_model_raises(tmp_path: Path) -> None:
    body = NFET.replace("nfet_g5v0d10v5", "nfet_does_not_exist")
    deck = ng.write_deck(tmp_path, body, "tt", 27, control="op", measures=ID)
    with pytest.raises(ToolError) as exc:
        ng.run(deck, timeout=HANG)
    assert exc.value.tool == "ngspice" and exc.value.log == deck.with_suffix(".log")
    assert "unknown subckt" in str(exc.value) and str(exc.value.log) in str(exc.value)


@pytest.mark.tools
def test_failed_measure_is_not_zero(tmp_path: Path) -> None:
    # A tran .meas that never triggers: run raises, and with allow_failed the value is NaN.
    body = "V1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.tran 0.1n 20n\n" \
           ".meas tran never WHEN v(b)=5\n.meas tran vmax MAX v(b)"
    deck = ng.write_deck(tmp_path, body, "tt", 27, control="run")
    with pytest.raises(ToolError, match="never"):
        ng.run(deck, timeout=HANG)
    res = ng.run(deck, timeout=HANG, allow_failed=True)
    assert res.failed == ("never",) and math.isnan(res.values["never"])
    assert res.values["vmax"] == pytest.approx(1.0, abs=0.01)


# The thread count of the ngspice process, read while it waits on `shell` after the analysis (its OpenMP
# threads, once started, stay until it exits): the script walks up from its own shell to the ngspice
# process and prints its /proc Threads field as a JK_MEAS line.
THREADS_SH = """p=$$
while [ "$p" -gt 1 ]; do
  if [ "$(cat /proc/$p/comm)" = ngspice ]; then
    echo "JK_MEAS threads $(awk '/^Threads:/ {print $2}' /proc/$p/status)"; exit 0
  fi
  p=$(awk '{print $4}' /proc/$p/stat)
done
echo "JK_MEAS threads"
"""
PROBE = "op\nshell sh threads.sh"


def _threads(res: ng.SimResult | str) -> float:
    values = ng.parse_measures(res) if isinstance(res, str) else res.values
    return values["threads"]


@pytest.mark.tools
def test_one_thread_per_process(tmp_path: Path) -> None:
    """Every ngspice that joltkit starts runs one thread: the .spiceinit write_deck writes says so, and the
    running process has one thread; the same deck with the kit's spinit alone (no num_threads) runs two,
    so the probe sees what it counts."""
    deck = ng.write_deck(tmp_path / "one", NFET, "tt", 27, control=PROBE)
    (deck.parent / "threads.sh").write_text(THREADS_SH)
    assert ng.SPICEINIT_THREADS == "set num_threads=1"
    assert (deck.parent / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"
    res = ng.run(deck, timeout=HANG, expect=["threads"])
    assert _threads(res) == 1, res.log

    # counter-case: the kit's spinit alone, ngspice started directly (not through ng.run)
    two = tmp_path / "two"
    two.mkdir()
    (two / "deck.spice").write_text(deck.read_text())
    (two / "threads.sh").write_text(THREADS_SH)
    (two / ".spiceinit").write_text(sky130.paths()["spinit"].read_text())
    raw = tools.run("ngspice", ["-b", "deck.spice"], two / "deck.log", cwd=two, timeout=HANG,
                    env=ng.RUN_ENV)
    assert _threads(raw.stdout) == 2, raw.log  # ngspice's default, OMP_NUM_THREADS=1 notwithstanding


@pytest.mark.tools
def test_hand_written_deck_runs_one_thread(tmp_path: Path) -> None:
    """A deck written without write_deck (no .spiceinit, as joltkit.views.osdi's model-only decks) also
    runs one thread: ng.run writes the one line into the folder's .spiceinit."""
    lib = sky130.paths()["spice_lib"]
    deck = tmp_path / "deck.spice"
    deck.write_text(f"* hand-written\n.lib {lib} tt\n{NFET}\n.control\n{PROBE}\n.endc\n.end\n")
    (tmp_path / "threads.sh").write_text(THREADS_SH)
    res = ng.run(deck, timeout=HANG, expect=["threads"])
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert _threads(res) == 1, res.log
