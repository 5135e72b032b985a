"""joltkit_cp2x's short bench form on the exported schematic netlist: its failing rows are exactly those
UNMET.yaml lists for cp2x's schematic column in the short form (the check's reconciliation is consistent),
spec.json and bench_short.json are written in the agreed form with the netlist's digest."""
import json
from pathlib import Path

import pytest

from blocks.cp2x import benches, check, circuit
from blocks.cp2x.design import DESIGN
from joltkit.records import netlist_sha256
from joltkit.spec import unmet

pytestmark = pytest.mark.tools


def test_short_form_matches_the_unmet_list(build: Path):
    netlist = circuit.export()
    records, rows, code = benches.run_form("short", netlist, build / "cp2x", DESIGN)
    entries = unmet.load()
    rec = check.reconcile(rows, "schematic", "short", entries)
    failing = {r["id"]: (r["worst"], r["limit"], r["where"]) for r in rows if not r["pass"]}
    listed = {e.row for e in unmet.entries_for(entries, check.load_spec().block, "schematic") if "short" in e.forms}
    assert rec.ok and code == 0, rec.text()
    assert set(failing) == listed, (failing, listed)
    doc = json.loads((build / "cp2x" / "spec.json").read_text())
    assert doc["block"] == "joltkit_cp2x" and doc["pass"] is (not failing) and doc["unmet_ok"] is True
    assert doc["netlist_sha256"] == netlist_sha256(netlist) and doc["view"] == "schematic"
    for r in doc["rows"]:
        assert {"parameter", "unit", "required", "limit", "worst", "where", "margin", "pass"} <= set(r)
    bench = json.loads((build / "cp2x" / "bench_short.json").read_text())
    assert bench["netlist_sha256"] == netlist_sha256(netlist)
    assert len(records) == len(benches.cases("short"))
    # every measuring window of the settling benches settled (a row that fails fails on its value)
    derived = [check.derive(r, DESIGN) for r in records]
    assert all(check.settled(r) for r in derived), [check.unsettled_text(r) for r in derived if not check.settled(r)]
    assert {r["duty"] for r in derived} == {45.0, 50.0, 55.0}

