"""The charge pump's spec file against the specification, the checker's row map and the hand report (no tools)."""
from pathlib import Path

from blocks.cp2x import check
from joltkit.spec import table as spec

REPO = Path(__file__).resolve().parents[2]
SPEC = REPO / "blocks" / "cp2x" / "spec.yaml"
REPORT = REPO / "docs" / "cp2x" / "hand_analysis.md"

# The specification's charge-pump figures, verbatim (the independent copy the spec file is checked against).
CP2X_SPECIFICATION = [
    ("input voltage", "VIN 1.8 V"),
    ("output voltage", "VOUT about 3.3 V at 100 µA load"),
    ("output ripple", "≤ 50 mV"),
]
# rows the charge pump's specification asks to add beyond its three figures, by the id this spec gives them
ADDED = {"fclk", "t_nonoverlap", "efficiency", "vout_noload", "rout", "startup", "idd_noload", "area"}


def test_required_rows_verbatim():
    t = spec.load(SPEC)
    assert t.required == CP2X_SPECIFICATION
    for name, figure in CP2X_SPECIFICATION:
        assert t.by_required_row(name).required == figure


def test_added_rows_present_with_derivations():
    t = spec.load(SPEC)
    ids = {r.id for r in t.rows}
    assert ADDED <= ids
    for r in t.rows:
        if r.required_row is None:
            assert r.derived and r.hand_ref, r.id


def test_brief_limits():
    t = spec.load(SPEC)
    assert t.row("ripple").limits["max"] == 0.050
    v = t.row("vout_100u").limits
    assert v["min"] < 3.3 < v["max"]
    vin = t.row("vin").limits
    assert vin["min"] < 1.8 < vin["max"]


def test_every_row_has_a_measure_and_a_hand_anchor():
    t = spec.load(SPEC)
    assert {r.id for r in t.rows} == set(check.ROW_MEASURES)
    assert spec.check_refs(t, REPORT.read_text(encoding="utf-8")) == []
