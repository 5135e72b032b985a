"""`make signoff` (blocks.signoff --run): every step of every block runs whatever the verdicts; a step that
could not run skips the later steps of its own block only, named; the run exits 1 when a step could not run,
a step disagrees with UNMET.yaml or a block is not signed off, and says which. The steps are a fake Python
that records each `-m module` call and exits as told (no tool, no simulation)."""
import json
import stat
import sys

import pytest

from blocks import signoff as S
from joltkit.spec import unmet

FAKE = r"""#!/bin/bash
echo "$*" >> "$FAKE_LOG"
for kv in $FAKE_EXIT; do
  if [ "${kv%%=*}" = "$2" ]; then echo "fake $2 exits ${kv#*=}"; exit "${kv#*=}"; fi
done
echo "fake $2 ok"
"""
MODULES = [s.module for s in S.STEPS]


@pytest.fixture
def fake(tmp_path):
    py = tmp_path / "fakepy"
    py.write_text(FAKE)
    py.chmod(py.stat().st_mode | stat.S_IXUSR)
    log = tmp_path / "calls.log"

    def run(monkeypatch, exits: dict[str, int] = {}):
        log.write_text("")
        monkeypatch.setenv("FAKE_LOG", str(log))
        monkeypatch.setenv("FAKE_EXIT", " ".join(f"{m}={c}" for m, c in exits.items()))
        outcomes = S.run_steps(S.STEPS, str(py), 2, tmp_path / "logs")
        calls = [ln.split()[1] for ln in log.read_text().splitlines()]
        return outcomes, calls

    run.python = str(py)
    return run


def _by_module(outcomes):
    return {o.step.module: o for o in outcomes}


def test_every_step_runs_in_order_with_jobs_where_it_takes_them(fake, monkeypatch, tmp_path):
    outcomes, calls = fake(monkeypatch)
    assert calls == MODULES
    assert all(o.status == S.AGREES for o in outcomes)
    lines = (tmp_path / "calls.log").read_text().splitlines()
    for s, ln in zip(S.STEPS, lines):
        assert ("--jobs 2" in ln) == s.jobs, ln
    assert "-m blocks.cp2x --full --jobs 2" in "\n".join(lines)
    assert (tmp_path / "logs" / "ldo.layout.log").read_text() == "fake blocks.ldo.layout ok\n"
    assert S.verdict(outcomes, blocks_ok=True) == (0, [])


@pytest.mark.parametrize("module", MODULES)
def test_a_verdict_never_stops_the_run(fake, monkeypatch, module):
    """One step disagrees with UNMET.yaml, the others agree: every step still runs; the run fails naming it."""
    outcomes, calls = fake(monkeypatch, {module: unmet.EXIT_DISAGREES})
    assert calls == MODULES
    o = _by_module(outcomes)
    assert o[module].status == S.DISAGREES
    assert all(x.status == S.AGREES for m, x in o.items() if m != module)
    code, why = S.verdict(outcomes, blocks_ok=True)
    assert code == 1 and len(why) == 1 and module in why[0] and "disagrees with UNMET.yaml" in why[0]


@pytest.mark.parametrize("module", MODULES)
@pytest.mark.parametrize("status", [1, 2, 4])
def test_a_step_that_could_not_run_skips_its_own_block_only(fake, monkeypatch, module, status):
    outcomes, calls = fake(monkeypatch, {module: status})
    broken = next(s for s in S.STEPS if s.module == module)
    later = [s.module for s in S.STEPS[S.STEPS.index(broken) + 1:] if s.block == broken.block]
    assert calls == [m for m in MODULES if m not in later]
    o = _by_module(outcomes)
    assert o[module].status == S.COULD_NOT_RUN and o[module].code == status
    for m in later:
        assert o[m].status == S.SKIPPED and module in o[m].why and f"exit {status}" in o[m].why
    others = [s.module for s in S.STEPS if s.block != broken.block]
    assert all(o[m].status == S.AGREES for m in others)
    code, why = S.verdict(outcomes, blocks_ok=True)
    assert code == 1 and any(module in w and S.COULD_NOT_RUN in w for w in why)
    assert sum(S.SKIPPED in w for w in why) == len(later)


def test_the_exit_status_just_past_each_kind():
    """0 agrees; 3 (EXIT_DISAGREES) disagrees; 2 and 4, either side of it, could not run."""
    assert S._classify(0) == S.AGREES
    assert S._classify(unmet.EXIT_DISAGREES) == S.DISAGREES
    for code in (1, 2, 4, 127, -9):
        assert S._classify(code) == S.COULD_NOT_RUN


def test_a_block_not_signed_off_fails_the_run_alone(fake, monkeypatch):
    outcomes, _ = fake(monkeypatch)
    code, why = S.verdict(outcomes, blocks_ok=False)
    assert code == 1 and why == ["a block is not signed off (the blocks' table above)"]


def test_a_python_that_cannot_start_could_not_run(tmp_path):
    outcomes = S.run_steps(S.STEPS[:2], str(tmp_path / "no-such-python"), None, tmp_path / "logs")
    assert [o.status for o in outcomes] == [S.COULD_NOT_RUN, S.COULD_NOT_RUN]   # two blocks: each tried
    assert outcomes[0].code == 127


def test_run_prints_the_three_tables_within_120_columns_and_writes_steps_json(fake, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FAKE_LOG", str(tmp_path / "calls.log"))
    monkeypatch.setenv("FAKE_EXIT", f"blocks.ldo.layout=1 blocks.cp2x={unmet.EXIT_DISAGREES}")
    code = S.run(2, tmp_path / "build", unmet.UNMET, python=fake.python)
    out = capsys.readouterr().out
    assert code == 1
    summary = out[out.index("== signoff: the steps"):]
    for part in ("Blocks", "UNMET.yaml (the one list of what is not met)", "NOT signed off"):
        assert part in summary
    wide = [ln for ln in summary.splitlines() if len(ln) > S.WIDTH]
    assert not wide, wide
    doc = json.loads((tmp_path / "build" / "signoff" / "steps.json").read_text())
    status = {s["command"].split()[2]: s["status"] for s in doc["steps"]}
    assert status["blocks.ldo.layout"] == S.COULD_NOT_RUN and status["blocks.ldo.benches"] == S.SKIPPED
    assert status["blocks.cp2x"] == S.DISAGREES and status["joltkit.signoff"] == S.AGREES
    assert doc["exit"] == 1 and doc["blocks_signed_off"] is False


def test_a_garbled_unmet_list_fails_the_run(fake, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FAKE_LOG", str(tmp_path / "calls.log"))
    monkeypatch.setenv("FAKE_EXIT", "")
    bad = tmp_path / "UNMET.yaml"
    bad.write_text("rows: [ {block: ldo\n")
    with pytest.raises(unmet.UnmetError):
        S.run(None, tmp_path / "build", bad, steps=S.STEPS[:1], python=fake.python)


def test_the_spec_table_fits_120_columns_whichever_column_is_long():
    long = "x" * 300
    for i in range(6):
        row = ["a"] * 6
        row[i] = long
        text = S.table([tuple(row), ("b",) * 6])
        assert max(len(ln) for ln in text.splitlines()) <= S.WIDTH, i


def test_main_without_run_only_reads(tmp_path, capsys):
    assert S.main(["--build", str(tmp_path)]) == 1
    assert "MISSING" in capsys.readouterr().out
    assert not (tmp_path / "signoff").exists()


def test_steps_use_this_python_by_default():
    assert S.run_steps.__defaults__[1] == sys.executable
