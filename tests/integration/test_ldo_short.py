"""joltkit_ldo's short bench form (the default of `python -m blocks.ldo.benches`, run once for the session:
tests/conftest.py `ldo_short`) and the spec check on the netlist of the circuit on disk: spec.json has its
form ({"block", "rows": [...]}, blocks.ldo.check.spec_json) with every spec row present; the rows that fail
are exactly those UNMET.yaml lists for the LDO's schematic in the short form, each at its listed figure within
the row's resolution and with its listed unresolved cases (a new failure, a figure worse or better than
listed, a new unresolved case, or a listed row that now passes fails this test), and the check's exit status
says so (unmet.EXIT_DISAGREES when it disagrees)."""
import json

import pytest

from blocks.ldo import check as C
from blocks.ldo.benches.__main__ import cases
from joltkit.spec import table as spec_table
from joltkit.spec import unmet

pytestmark = pytest.mark.tools


def test_short_form_and_check(ldo_short):
    out, folder = ldo_short   # the session's run of the short form (tests/conftest.py)
    measured = folder / "measured.json"
    measured.write_text(json.dumps(out, default=float))
    assert len(out["cases"]) == len(cases("short"))
    spec = folder / "spec.json"
    # the layout record from this run's own folder (there is none): never build/ldo's from a make target
    code = C.main(["--measured", str(measured), "--out", str(spec),
                   "--layout", str(folder / "layout" / "signoff.json")])
    doc = json.loads(spec.read_text())
    table = spec_table.load(C.SPEC)
    assert doc["block"] == "joltkit_ldo"
    assert [r["id"] for r in doc["rows"]] == [r.id for r in table.rows]
    keys = {"parameter", "unit", "required", "limit", "worst", "where", "margin", "pass"}
    assert all(keys <= set(r) for r in doc["rows"])
    # every row except the layout area gets a resolved figure from the short form (an unresolved point is
    # no figure: such a row must be listed for the short form with its unresolved cases, which reconcile holds)
    resolved = lambda rid: [x for x in out["figures"].get(rid, [])                    # noqa: E731
                            if not x.get("suspect") and not table.row(rid).non_physical(x.get("value"))]
    no_figures = [r.id for r in table.rows if not resolved(r.id)]
    listed = {e.row for e in unmet.entries_for(unmet.load(), table.block, "schematic") if "short" in e.runs}
    assert set(no_figures) <= {"area"} | listed, no_figures
    assert doc["netlist_sha256"] == out["netlist_sha256"] and doc["form"] == "short"
    rows = C.evaluate(table, out["figures"])
    rc = C.reconcile(rows, "schematic", "short")
    print(C.format_rows(rows))
    print(rc.text())
    assert code == (0 if rc.ok else unmet.EXIT_DISAGREES)
    assert rc.ok, rc.text()
