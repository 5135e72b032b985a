"""joltkit_cp2x's short bench form on the exported schematic netlist: its failing rows are exactly those
UNMET.yaml lists for cp2x's schematic column in the short form (the check's reconciliation is consistent),
spec.json and bench_short.json are written in the agreed form with the netlist's digest; the planted
faults fail their rows (one deck each)."""
import json
from pathlib import Path

import pytest

from blocks.cp2x import benches, check, circuit
from blocks.cp2x.design import DESIGN, FAULTS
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


FAULT_DECKS = {"no_nonoverlap": ("noload", ["shoot_through"]),
               "fly_tenth": ("startup_100u", ["ripple", "vout_100u"])}


@pytest.fixture(scope="module")
def fault_rows(tmp_path_factory) -> dict:
    """Both planted faults' decks at the typical point, run side by side (one ngspice each); the rows each
    fault should fail, evaluated by the checker."""
    from concurrent.futures import ThreadPoolExecutor
    root = tmp_path_factory.mktemp("cp2x_faults")
    table = check.load_spec()

    def one(fault: str) -> tuple[str, dict]:
        d = DESIGN.variant(**FAULTS[fault])
        bench, row_ids = FAULT_DECKS[fault]
        netlist = circuit.variant_netlist(d, fault, root)
        recs = benches.run_cases([benches.Case(bench, "tt", 27.0, d.vdd, d.f_clk)], netlist,
                                 root / "faults" / fault, d, workers=1)
        derived = [check.derive(r, d) for r in recs]
        return fault, {i: check.evaluate_row(table.row(i), derived) for i in row_ids}

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, FAULT_DECKS))


def test_planted_fault_no_nonoverlap_fails_shoot_through(fault_rows):
    rows = fault_rows["no_nonoverlap"]
    assert not rows["shoot_through"]["pass"], rows


def test_planted_fault_flying_cap_tenth_fails_ripple_or_vout(fault_rows):
    # one flying capacitor at a tenth: every other half period delivers little (at tt the ripple row fails
    # first, about 0.14 V; at the low corners VOUT falls under 2.97 V as well)
    rows = fault_rows["fly_tenth"]
    assert not (rows["ripple"]["pass"] and rows["vout_100u"]["pass"]), rows
