"""joltkit_ldo's loop-only CI form (`python -m blocks.ldo.benches --form loop-ci`): the loop bench at the
extremes of the loop matrix (sf and ff −40 °C at VIN 2.7/5.5 V × 1 µA and 20 mA, fs 125 °C 2.7 V 20 mA, sf
−40 °C 2.7 V 20 mA at the largest ESR, and one point between the dropout point and 2.7 V), each op from the
block's own start. The rows it feeds (pm, gm, pm_near_dropout) are held against UNMET.yaml in the form
`loop-ci`: a row that fails and is not listed, or a listed row that passes, fails this test; every case must
give a figure (an unresolved point is a failure of this test, never a pass). The form's cases that the short
form also runs are taken from the session's short run (tests/conftest.py `ldo_short`: the same decks on the
same netlist give the same figures to the last bit, tests/integration/test_ldo_determinism.py)."""
import json

import pytest

from blocks.ldo import check as C
from blocks.ldo.benches.__main__ import _case_from_json, cases, run
from joltkit.spec import table as spec_table

pytestmark = pytest.mark.tools

ROWS = ("pm", "gm", "pm_near_dropout")


def test_loop_ci_form(ldo_short):
    short, folder = ldo_short
    want = {c.label for c in cases("loop-ci")}
    # the form's cases that the session's short run holds are kept from it, the others run here
    kept = {**short, "cases": [e for e in short["cases"] if _case_from_json(e)[0].label in want]}
    have = {_case_from_json(e)[0].label for e in kept["cases"]}
    assert have and have < want, sorted(have)
    out = run("loop-ci", jobs=2, root=folder, todo=[c for c in cases("loop-ci") if c.label not in have],
              merge=kept)
    (folder / "measured_loop_ci.json").write_text(json.dumps(out, default=float))
    assert sorted(_case_from_json(e)[0].label for e in out["cases"]) == sorted(want)
    fig = out["figures"]
    assert set(fig) == set(ROWS), sorted(fig)
    unresolved = [(row, e["where"], e["suspect"]) for row in ROWS for e in fig[row] if e.get("suspect")]
    assert not unresolved, unresolved
    table = spec_table.load(C.SPEC)
    rows = [r for r in C.evaluate(table, fig) if r["id"] in ROWS]
    assert [r["id"] for r in rows] == [r for r in (x.id for x in table.rows) if r in ROWS]
    assert all(r["measured"] for r in rows)
    rc = C.reconcile(rows, "schematic", "loop-ci")
    print(C.format_rows(rows))
    print(rc.text())
    assert rc.ok, rc.text()
