"""A listed row whose bench crashes disagrees with UNMET.yaml: the dropout bench of a copy of the repository is
made to crash by a planted fault (tests/faults/ldo_dropout_bench_crash.py), one dropout case of the short form
runs there, and the spec check (`python -m blocks.ldo.check`) is held against a list that names the dropout
row for the short form at its figure. The check must exit with unmet.EXIT_DISAGREES, naming the case as not
measured, never report the row "as listed"."""
import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from blocks.ldo import check as C
from joltkit.spec import table as spec_table
from joltkit.spec import unmet

pytestmark = pytest.mark.tools

ROOT = Path(__file__).resolve().parents[2]
FAULT = ROOT / "tests" / "faults" / "ldo_dropout_bench_crash.py"
RUN = """
import json, sys
from pathlib import Path
from blocks.ldo.benches.__main__ import run, _c, _json_default
from blocks.ldo.benches import decks as D
out = run("short", jobs=1, root=Path(sys.argv[1]), todo=[_c("dropout", "tt", 27, D.VIN_MIN)])
Path(sys.argv[2]).write_text(json.dumps(out, default=_json_default))
"""


def _copy(dst: Path) -> Path:
    files = subprocess.run(["git", "ls-files", "blocks", "joltkit"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for f in files:
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, dst / f)
    return dst


def test_a_crashed_bench_of_a_listed_row_disagrees(tmp_path):
    spec = importlib.util.spec_from_file_location("fault", FAULT)
    fault = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fault)
    copy = _copy(tmp_path / "copy")
    patched = fault.apply(copy)
    assert "deliberate test bug" in patched.read_text()
    with pytest.raises(fault.FaultNotFound):          # applied twice: the anchor is gone, it refuses
        fault.apply(copy)
    measured = tmp_path / "measured.json"
    env = {**os.environ, "PYTHONPATH": str(copy)}
    p = subprocess.run([sys.executable, "-c", RUN, str(tmp_path / "run"), str(measured)], cwd=copy, env=env,
                       capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stderr[-2000:]
    out = json.loads(measured.read_text())
    assert len(out["cases"]) == 1 and "deliberate test bug" in out["cases"][0]["result"]["error"]
    # the list names dropout for the short form at a figure (as an earlier run measured it)
    listed = {"rows": [{"block": "ldo", "view": "schematic", "row": "dropout", "required": "≤ 200 mV at 20 mA",
                        "limit": "≤ 0.2 V", "runs": {"short": {"worst": 0.2081, "where": "fs 125C 20 mA sink",
                                                               "commit": "abc1234", "date": "2026-12-18"}}}]}
    lst = tmp_path / "UNMET.yaml"
    lst.write_text(yaml.safe_dump(listed, allow_unicode=True))
    code = C.main(["--measured", str(measured), "--out", str(tmp_path / "spec.json"),
                   "--layout", str(tmp_path / "none.json"), "--unmet", str(lst)])
    assert code == unmet.EXIT_DISAGREES
    doc = json.loads((tmp_path / "spec.json").read_text())
    row = next(r for r in doc["rows"] if r["id"] == "dropout")
    assert not row["measured"] and row["unresolved_cases"], row
    rows = C.evaluate(spec_table.load(C.SPEC), out["figures"])
    rc = C.reconcile(rows, "schematic", "short", lst)
    assert not rc.ok and any(x.startswith("dropout") for x in rc.unmeasured), rc.text()
    assert not any(x.startswith("dropout") for x in rc.listed_failing)
    print(rc.text())
