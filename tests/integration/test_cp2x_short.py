"""joltkit_cp2x's short bench form on the exported schematic netlist: every spec row passes, spec.json is
written in the agreed form; the planted faults fail their rows (one deck each)."""
import json
from pathlib import Path

import pytest

from blocks.cp2x import benches, check, circuit
from blocks.cp2x.design import DESIGN, FAULTS

pytestmark = pytest.mark.tools


def test_short_form_passes(build: Path):
    netlist = circuit.export()
    records, rows, code = benches.run_form("short", netlist, build / "cp2x", DESIGN)
    failed = {r["id"]: (r["worst"], r["limit"], r["where"]) for r in rows if not r["pass"]}
    assert code == 0 and failed == {}, failed
    doc = json.loads((build / "cp2x" / "spec.json").read_text())
    assert doc["block"] == "joltkit_cp2x" and doc["pass"] is True
    for r in doc["rows"]:
        assert {"parameter", "unit", "brief", "limit", "worst", "where", "margin", "pass"} <= set(r)
    assert len(records) == len(benches.cases("short"))


def _fault_rows(build: Path, fault: str, bench: str, row_ids: list[str]) -> dict:
    d = DESIGN.variant(**FAULTS[fault])
    netlist = circuit.variant_netlist(d, fault)
    recs = benches.run_cases([benches.Case(bench, "tt", 27.0, d.vdd, d.f_clk)], netlist,
                             build / "faults" / fault, d)
    table = check.load_spec()
    return {i: check.evaluate_row(table.row(i), [check.derive(r, d) for r in recs]) for i in row_ids}


def test_planted_fault_no_nonoverlap_fails_shoot_through(build: Path):
    rows = _fault_rows(build, "no_nonoverlap", "noload", ["shoot_through"])
    assert not rows["shoot_through"]["pass"], rows


def test_planted_fault_flying_cap_tenth_fails_ripple_or_vout(build: Path):
    # one flying capacitor at a tenth: every other half period delivers little (at tt the ripple row fails
    # first, about 0.14 V; at the low corners VOUT falls under 2.97 V as well)
    rows = _fault_rows(build, "fly_tenth", "startup_100u", ["ripple", "vout_100u"])
    assert not (rows["ripple"]["pass"] and rows["vout_100u"]["pass"]), rows
