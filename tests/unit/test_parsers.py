from pathlib import Path

import pytest

from joltkit import tools
from joltkit.verify.drc_klayout import parse_lyrdb
from joltkit.verify.lvs import parse_netgen_report, subckt_pins
from joltkit.verify.magic import parse_magic_drc

# tool-produced reports (tests/fixtures/README.md says how each was made)
FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"


def test_lyrdb_clean_has_no_items():
    counts, _ = parse_lyrdb(FIXTURES / "drc" / "clean.lyrdb")
    assert counts == {}


def test_lyrdb_counts_rules():
    counts, examples = parse_lyrdb(FIXTURES / "drc" / "spacing_fault.lyrdb")
    assert counts == {"m2.2": 1, "m2.x": 1, "m2.4_a": 1}
    assert examples["m2.2"] and "polygon" in examples["m2.2"][0] or "edge" in examples["m2.2"][0]


def test_lyrdb_unreadable_is_tool_error(tmp_path):
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("<report-database><items>")
    with pytest.raises(tools.ToolError, match="klayout: cannot read DRC report"):
        parse_lyrdb(bad)


def test_magic_drc_parse():
    counts = parse_magic_drc((FIXTURES / "drc" / "spacing_fault.magic.txt").read_text())
    assert counts == {"met2.2": 7, "met2.5 - met2.4": 8}
    assert parse_magic_drc("JK_DRC_TOTAL 0\nJK_DONE\n") == {}
    with pytest.raises(ValueError, match="no JK_DRC_TOTAL"):
        parse_magic_drc("No errors found.\n")
    with pytest.raises(ValueError, match="disagrees"):
        parse_magic_drc("JK_DRC_RULE 2 Metal1 width (met1.1)\nJK_DRC_TOTAL 3\n")


@pytest.mark.parametrize("case, unique, prop, pins", [
    ("match", True, False, False),
    ("property_error", True, True, False),
    ("short", False, False, True),
    ("open", False, False, True),
])
def test_netgen_report_verdicts(case, unique, prop, pins):
    f = parse_netgen_report((FIXTURES / "lvs" / f"{case}.log").read_text(), "jk_pfet_ring_w5_l1_nf2")
    assert f["has_final"]
    assert f["match_unique"] is unique
    assert f["property_errors"] is prop
    assert f["pin_mismatch"] is pins


def test_netgen_counts():
    f = parse_netgen_report((FIXTURES / "lvs" / "open.log").read_text(), "x")
    assert f["device_counts"] == (2, 1) and f["net_counts"] == (5, 4)


def test_subckt_pins():
    assert subckt_pins(".subckt foo A B  C\n.ends\n", "foo") == ["A", "B", "C"]
    with pytest.raises(ValueError, match="no .subckt bar"):
        subckt_pins(".subckt foo A\n", "bar")
