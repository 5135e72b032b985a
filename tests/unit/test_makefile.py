"""The Makefile's wiring, run by make with a fake Python that records each `-m module` call and writes the
files the real step writes (no tool, no simulation): `make signoff` hands every step to `blocks.signoff --run`
(its steps are tested in tests/unit/test_signoff_steps.py) and exits with its status; `make views` builds only
the inputs that are missing; `make release` stops at the UNMET check before anything is built; `make help`
lists every target."""
import re
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]

# what each fake step writes (under the folder make runs in), like the real one
FAKE = r"""#!/bin/bash
echo "$*" >> "$FAKE_LOG"
echo "$PDK_ROOT" > "$FAKE_LOG.pdk"
mod="$2"
for f in $FAKE_FAIL; do
  if [ "$mod" = "$f" ]; then echo "fake $mod failed"; exit 3; fi
done
w() { for p in "$@"; do mkdir -p "$(dirname "$p")"; echo fake > "$p"; done; }
case "$mod" in
  blocks.ldo.circuit) w build/ldo/joltkit_ldo.spice ;;
  blocks.ldo.layout) w build/ldo/joltkit_ldo.gds build/ldo/joltkit_ldo_pex.spice build/ldo/layout/signoff.json ;;
  blocks.ldo.benches) if [[ " $* " == *" --full "* ]]; then w build/ldo/measured_full.json; else w build/ldo/measured.json; fi ;;
  blocks.ldo.postlayout) w build/ldo/spec_post.json ;;
  blocks.cp2x) w build/cp2x/joltkit_cp2x.gds build/cp2x/layout.json build/cp2x/post/bench_short.json build/cp2x/spec.json
               if [[ " $* " == *" --full "* ]]; then w build/cp2x/bench_full.json; fi ;;
  blocks.signoff) if [[ " $* " == *" --run "* ]]; then
                    w build/ldo/joltkit_ldo.spice build/ldo/joltkit_ldo.gds build/ldo/joltkit_ldo_pex.spice \
                      build/ldo/layout/signoff.json build/ldo/measured.json build/ldo/spec_post.json \
                      build/cp2x/joltkit_cp2x.gds build/cp2x/layout.json build/cp2x/post/bench_short.json \
                      build/cp2x/spec.json build/cp2x/bench_full.json
                  fi ;;
esac
echo "fake $mod ok"
"""

ALL_INPUTS = ["build/ldo/joltkit_ldo.spice", "build/ldo/joltkit_ldo.gds", "build/ldo/joltkit_ldo_pex.spice",
              "build/ldo/layout/signoff.json", "build/ldo/measured.json", "build/ldo/spec_post.json",
              "build/cp2x/joltkit_cp2x.gds", "build/cp2x/layout.json", "build/cp2x/post/bench_short.json",
              "build/cp2x/spec.json", "build/cp2x/bench_full.json"]


@pytest.fixture
def mk(tmp_path):
    """Run a make target in a folder holding a copy of the Makefile; returns (result, [modules called])."""
    shutil.copy(REPO / "Makefile", tmp_path / "Makefile")
    (tmp_path / "pyproject.toml").write_text("[project]\n")
    stamp = tmp_path / "stamp"
    stamp.write_text("")   # newer than pyproject.toml: no venv is made
    py = tmp_path / "fakepy"
    py.write_text(FAKE)
    py.chmod(py.stat().st_mode | stat.S_IXUSR)
    log = tmp_path / "calls.log"

    def run(target: str, fail: tuple[str, ...] = ()) -> tuple[subprocess.CompletedProcess, list[str]]:
        log.write_text("")
        r = subprocess.run(["make", "--no-print-directory", target, f"PY={py}", f"STAMP={stamp}"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=120,
                           env={"PATH": "/usr/bin:/bin", "FAKE_LOG": str(log), "FAKE_FAIL": " ".join(fail)})
        calls = [ln.split()[1] + (" --full" if " --full" in ln else "") for ln in log.read_text().splitlines()]
        return r, calls

    run.folder = tmp_path
    return run


def test_signoff_is_the_step_runner(mk):
    r, calls = mk("signoff")
    assert r.returncode == 0, r.stdout + r.stderr
    assert calls == ["joltkit.tools", "blocks.signoff"]
    log = (mk.folder / "calls.log").read_text().split()
    assert log[-3:] == ["--run", "--jobs", "2"], log


def test_signoff_status_is_the_runners(mk):
    """The runner exits non-zero (a block not signed off, a step that could not run or disagrees): so does make."""
    r, calls = mk("signoff", fail=("blocks.signoff",))
    assert r.returncode != 0
    assert calls == ["joltkit.tools", "blocks.signoff"]


def test_signoff_needs_the_tools(mk):
    r, calls = mk("signoff", fail=("joltkit.tools",))
    assert r.returncode != 0 and calls == ["joltkit.tools"]


def test_views_on_an_empty_build_builds_its_inputs(mk):
    r, calls = mk("views")
    assert r.returncode == 0, r.stdout + r.stderr
    # each input step once, cp2x's full form (which also writes what `make cp2x` writes) and not its short one
    assert sorted(calls) == sorted(["joltkit.tools", "blocks.ldo.circuit", "blocks.ldo.layout", "blocks.ldo.benches",
                                    "blocks.ldo.postlayout", "blocks.cp2x --full", "joltkit.views"]), calls
    assert calls[-1] == "joltkit.views"
    assert calls.index("blocks.ldo.layout") < calls.index("blocks.ldo.postlayout")
    for f in ALL_INPUTS:
        assert (mk.folder / f).is_file(), f


def test_views_after_signoff_runs_no_block_step(mk):
    """`make signoff` runs the charge pump's full form, so `make views` after it runs only the views."""
    r, _ = mk("signoff")
    assert r.returncode == 0
    r, calls = mk("views")
    assert r.returncode == 0, r.stdout + r.stderr
    assert calls == ["joltkit.tools", "joltkit.views"], calls


def test_views_with_only_the_full_form_missing_runs_it(mk):
    r, _ = mk("signoff")
    (mk.folder / "build/cp2x/bench_full.json").unlink()
    r, calls = mk("views")
    assert r.returncode == 0, r.stdout + r.stderr
    assert calls == ["joltkit.tools", "blocks.cp2x --full", "joltkit.views"], calls


def test_views_stops_when_an_input_step_fails(mk):
    r, calls = mk("views", fail=("blocks.ldo.layout",))
    assert r.returncode != 0
    assert "joltkit.views" not in calls and "blocks.ldo.postlayout" not in calls


@pytest.mark.parametrize("target, needs", [
    ("ldo-datasheet", ["blocks.ldo.circuit", "blocks.ldo.benches", "blocks.ldo.layout", "blocks.ldo.postlayout"]),
    ("ldo-check", ["blocks.ldo.circuit", "blocks.ldo.benches", "blocks.ldo.layout"]),
    ("ldo-post", ["blocks.ldo.circuit", "blocks.ldo.layout"]),
    ("ldo-page", ["blocks.ldo.circuit", "blocks.ldo.benches", "blocks.ldo.benches --full"]),
])
def test_ldo_targets_build_missing_inputs(mk, target, needs):
    entry = {"ldo-datasheet": "blocks.ldo.datasheet", "ldo-check": "blocks.ldo.check",
             "ldo-post": "blocks.ldo.postlayout", "ldo-page": "blocks.ldo.page --full"}[target]
    r, calls = mk(target)
    assert r.returncode == 0, r.stdout + r.stderr
    assert sorted(c for c in calls if c != "joltkit.tools") == sorted(needs + [entry]), calls
    assert calls[-1] == entry
    r, calls = mk(target)   # all present now: only the target's own step (and the tool check) runs
    assert [c for c in calls if c != "joltkit.tools"] == [entry], calls


def test_release_refused_before_anything_is_built(mk):
    r, calls = mk("release", fail=("joltkit.spec.unmet",))
    assert r.returncode != 0
    assert calls == ["joltkit.spec.unmet"], calls
    assert not (mk.folder / "build").exists()


def test_release_with_an_empty_list_signs_off_builds_views_then_bundles(mk):
    r, calls = mk("release")
    assert r.returncode == 0, r.stdout + r.stderr
    assert calls[0] == "joltkit.spec.unmet" and calls[-1] == "joltkit.release"
    assert calls.index("blocks.signoff") < calls.index("joltkit.views") < calls.index("joltkit.release")


def test_unmet_target(mk):
    r, calls = mk("unmet")
    assert r.returncode == 0 and calls == ["joltkit.spec.unmet"]


def test_help_lists_every_target():
    text = (REPO / "Makefile").read_text()
    phony = re.search(r"^\.PHONY:(.*)$", text, flags=re.M).group(1).split()
    r = subprocess.run(["make", "--no-print-directory", "help"], cwd=REPO, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    listed = {ln.split()[0] for ln in r.stdout.splitlines() if ln.strip()}
    assert set(phony) == listed, f"not in help: {set(phony) - listed}; not phony: {listed - set(phony)}"
    documented = set(re.findall(r"^([a-z0-9-]+):.*## ", text, flags=re.M))
    assert documented == listed


def test_pdk_root_defaults_to_opt_pdk_and_a_set_one_is_kept(mk, tmp_path):
    r, _ = mk("check-tools")
    assert r.returncode == 0 and (mk.folder / "calls.log.pdk").read_text().strip() == "/opt/pdk"
    r = subprocess.run(["make", "--no-print-directory", "check-tools", f"PY={mk.folder / 'fakepy'}",
                        f"STAMP={mk.folder / 'stamp'}"], cwd=mk.folder, capture_output=True, text=True, timeout=60,
                       env={"PATH": "/usr/bin:/bin", "FAKE_LOG": str(mk.folder / "calls.log"), "FAKE_FAIL": "",
                            "PDK_ROOT": "/somewhere/else"})
    assert r.returncode == 0 and (mk.folder / "calls.log.pdk").read_text().strip() == "/somewhere/else"
