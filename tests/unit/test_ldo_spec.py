"""The spec-table loader's rules and the LDO spec file (no tools)."""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from joltkit.spec import table as spec

REPO = Path(__file__).resolve().parents[2]
LDO_SPEC = REPO / "blocks" / "ldo" / "spec.yaml"
LDO_REPORT = REPO / "docs" / "ldo" / "hand_analysis.md"

# Issue 4's brief, verbatim (the test is the independent copy the spec file is checked against).
ISSUE4_BRIEF = [
    ("input voltage", "VIN 2.7 to 5.5 V"),
    ("output voltage", "VOUT 1.8 V ±3 % (over line, load, temperature, corners and mismatch)"),
    ("load current", "0 to 20 mA"),
    ("temperature", "-40 to 125 °C"),
    ("dropout", "≤ 200 mV at 20 mA"),
    ("quiescent current", "≤ 5 µA, flat over load"),
    ("phase margin", "≥ 55° at 1 µA and at 20 mA load"),
    ("load-step undershoot", "≤ 100 mV with 1 µF output capacitor"),
    ("PSRR", "≥ 40 dB at 1 kHz"),
    ("area", "≤ 0.12 mm²"),
]
ADDED_ROWS = {"line_reg", "load_reg", "vout_tc", "vout_mismatch", "startup_time", "startup_overshoot", "ignd_dropout"}


@pytest.fixture
def spec_cases(cases: Path) -> Path:
    return cases / "spec"


def test_ok_case_loads_with_revision(spec_cases: Path) -> None:
    t = spec.load(spec_cases / "ok.yaml")
    assert [r.id for r in t.rows] == ["dropout", "iq", "line_reg"]
    d = t.row("dropout")
    assert d.brief == "≤ 200 mV at 20 mA" and d.limits["max"] == 0.2
    assert d.revision is not None and d.revision.figure == "≤ 250 mV at 20 mA" and d.revision.ref == "dropout_worst"
    assert d.effective["max"] == 0.25  # the revised limit is the one in force
    assert d.check(0.24) and not d.check(0.26)
    assert t.row("iq").effective["max"] == 5e-6 and t.row("iq").revision is None
    assert [r.id for r in t.revised] == ["dropout"]


@pytest.mark.parametrize("case, words", [
    ("missing_row.yaml", ["missing brief row", "quiescent current"]),
    ("revision_no_reason.yaml", ["dropout", "without a reason"]),
    ("two_revisions.yaml", ["dropout", "only once"]),
    ("figure_changed.yaml", ["iq", "verbatim"]),
    ("added_no_derivation.yaml", ["line_reg", "derived"]),
])
def test_loader_refuses_and_names_the_row(spec_cases: Path, case: str, words: list[str]) -> None:
    with pytest.raises(spec.SpecError) as err:
        spec.load(spec_cases / case)
    for w in words:
        assert w in str(err.value), str(err.value)


def _ok_data(spec_cases: Path) -> dict:
    return yaml.safe_load((spec_cases / "ok.yaml").read_text())


def test_revision_needs_figure_and_limit(spec_cases: Path) -> None:
    data = _ok_data(spec_cases)
    del data["rows"][0]["revisions"][0]["figure"]
    with pytest.raises(spec.SpecError, match="dropout.*revised figure"):
        spec.parse(data)
    data = _ok_data(spec_cases)
    del data["rows"][0]["revisions"][0]["max"]
    with pytest.raises(spec.SpecError, match="dropout.*no limit"):
        spec.parse(data)


def test_other_rules(spec_cases: Path) -> None:
    data = _ok_data(spec_cases)
    data["rows"][1]["id"] = "dropout"
    with pytest.raises(spec.SpecError, match="duplicate row id 'dropout'"):
        spec.parse(data)
    data = _ok_data(spec_cases)
    data["rows"][1]["min"], data["rows"][1]["max"] = 6e-6, 5e-6
    with pytest.raises(spec.SpecError, match="iq.*ordered"):
        spec.parse(data)
    data = _ok_data(spec_cases)
    data["rows"][2]["revisions"] = [{"figure": "x", "reason": "y", "max": 1.0}]
    with pytest.raises(spec.SpecError, match="line_reg.*only brief rows"):
        spec.parse(data)
    data = _ok_data(spec_cases)
    data["rows"][1]["unit"] = ""
    with pytest.raises(spec.SpecError, match="iq.*unit"):
        spec.parse(data)


def test_printer_uses_si_prefixes_and_shows_both_figures(spec_cases: Path) -> None:
    t = spec.load(spec_cases / "ok.yaml")
    md = spec.format_table(t)
    assert "250.0 mV" in md and "5.000 µA" in md and "9.000 mV" in md
    assert "≤ 200 mV at 20 mA" in md and "≤ 250 mV at 20 mA — worst-corner device limit" in md
    assert md.splitlines()[1].startswith("|---|")
    txt = spec.format_table(t, markdown=False)
    assert "dropout" in txt and "|" not in txt.splitlines()[2]
    assert spec.format_value(1.746, "V") == "1.746 V" and spec.format_value(55, "°") == "55 °"
    assert spec.format_value(None, "V") == ""


def test_check_refs(spec_cases: Path) -> None:
    t = spec.load(spec_cases / "ok.yaml")
    assert spec.check_refs(t, '<a id="dropout_worst"></a> <a id="iq_125"></a>') == []
    assert spec.check_refs(t, '<a id="iq_125"></a>') == ["dropout: dropout_worst"]


def test_main_prints_and_fails_on_bad_file(spec_cases: Path, capsys) -> None:
    assert spec.main([str(spec_cases / "ok.yaml"), "--text"]) == 0
    assert "line_reg" in capsys.readouterr().out
    assert spec.main([str(spec_cases / "missing_row.yaml")]) == 1
    assert "quiescent current" in capsys.readouterr().err


# ----------------------------------------------------------------------------- the LDO's own file

def test_ldo_spec_has_every_brief_row_verbatim() -> None:
    t = spec.load(LDO_SPEC)
    assert t.block == "ldo"
    assert t.brief == ISSUE4_BRIEF
    for name, figure in ISSUE4_BRIEF:
        row = t.by_brief_row(name)
        assert row.brief == figure
        assert row.bench
    assert ADDED_ROWS <= {r.id for r in t.rows if r.brief_row is None}
    for r in t.rows:
        if r.brief_row is None:
            assert r.derived and r.hand_ref, r.id


def test_ldo_spec_limits_match_the_brief_where_unrevised() -> None:
    t = spec.load(LDO_SPEC)
    expect = {"vin": (2.7, None, 5.5), "vout": (1.746, 1.8, 1.854), "iout": (0.0, None, 0.02),
              "dropout": (None, None, 0.2), "iq": (None, None, 5e-6), "pm": (55, None, None),
              "undershoot": (None, None, 0.1), "psrr": (40, None, None), "area": (None, None, 0.12)}
    for rid, (lo, typ, hi) in expect.items():
        r = t.row(rid)
        if r.revision is None:
            assert (r.limits["min"], r.limits["typ"], r.limits["max"]) == pytest.approx((lo, typ, hi)), rid


def test_ldo_spec_refs_exist_in_the_generated_report() -> None:
    t = spec.load(LDO_SPEC)
    text = LDO_REPORT.read_text(encoding="utf-8")
    assert text.startswith("# LDO hand analysis (generated)")
    assert spec.check_refs(t, text) == []
    for r in t.revised:  # a revision's reason must point at a number of the report
        assert r.revision.ref, r.id


def test_ldo_spec_statuses_follow_the_final_point() -> None:
    """No row is left not_met without a revision, and the generated report finds no status its numbers contradict."""
    t = spec.load(LDO_SPEC)
    for r in t.rows:
        assert r.hand_status in {"met", "at_risk", "open"} or r.revision is not None, r.id
    text = LDO_REPORT.read_text(encoding="utf-8")
    assert "⚠" not in text
    assert "# Part A — the final design point" in text and "# Part B — design point 1" in text


def test_ldo_vout_revision_keeps_the_brief_and_points_at_the_report() -> None:
    t = spec.load(LDO_SPEC)
    assert [r.id for r in t.revised] == ["vout"]
    r = t.row("vout")
    assert r.brief == ISSUE4_BRIEF[1][1]  # the brief's figure stays beside the revision
    assert (r.limits["min"], r.limits["max"]) == pytest.approx((1.746, 1.854))
    lim = r.effective
    assert lim["min"] < 1.746 and lim["max"] > 1.854 and lim["typ"] == pytest.approx(1.8)
    anchors = set(__import__("re").findall(r'id="([^"]+)"', LDO_REPORT.read_text(encoding="utf-8")))
    assert r.revision.ref in anchors
    cited = set(__import__("re").findall(r"\(([a-z_0-9]+)\)", r.revision.reason))
    assert cited and cited <= anchors, cited - anchors  # every key the reason names is in the report
