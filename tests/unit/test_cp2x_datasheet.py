"""docs/cp2x/datasheet.md's generator on synthetic records (no tools): a failing row shows FAIL, the duty and
clock cases are listed apart from the 20 MHz, 50 % points, and records of another netlist are refused."""
from pathlib import Path

from blocks.cp2x import datasheet
from test_cp2x_check import raw_records


def _data(**step_over):
    return {"form": "short", "netlist": "joltkit_cp2x.spice", "netlist_sha256": "aaaa", "seconds": 1.0,
            "records": raw_records(step_over=step_over)}


def test_a_failing_rout_is_shown_failing_and_a_passing_one_passing():
    text = datasheet.render(_data(vlow=3.27 + 90e-6 * 3600))  # 3.6 kΩ against 3.5 kΩ
    line = next(ln for ln in text.splitlines() if ln.startswith("| rout |"))
    assert "**FAIL**" in line and "3.600 kΩ" in line
    line = next(ln for ln in datasheet.render(_data()).splitlines() if ln.startswith("| rout |"))
    assert "**FAIL**" not in line and "| pass |" in line


def test_duty_and_clock_cases_listed_apart():
    text = datasheet.render(_data())
    part = text.split("## Clock tolerance and duty")[1].split("##")[0]
    assert "| 45 % |" in part and "| 55 % |" in part and "18.0 MHz" in part and "22.0 MHz" in part
    every = text.split("## Every point (20 MHz")[1].split("##")[0]
    assert len([ln for ln in every.splitlines() if ln.startswith("| ss |")]) == 1  # the 50 % point only
    assert "sha256 aaaa" in text


def test_records_of_another_netlist_are_refused(tmp_path: Path):
    net = tmp_path / "joltkit_cp2x.spice"
    net.write_text("* netlist\n")
    from joltkit.records import netlist_sha256
    h = netlist_sha256(net)
    good = {"netlist_sha256": h}
    assert datasheet.check_digests(good, good, good, net) == []
    msgs = datasheet.check_digests(good, {"netlist_sha256": "bbbb"}, good, net)
    assert len(msgs) == 1 and "post-layout records" in msgs[0] and "stale" in msgs[0]
    msgs = datasheet.check_digests(good, None, {}, net)
    assert len(msgs) == 1 and "layout.json" in msgs[0]
