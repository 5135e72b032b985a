"""The spec-table loader's rules and the LDO spec file (no tools)."""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from joltkit.spec import table as spec

REPO = Path(__file__).resolve().parents[2]
LDO_SPEC = REPO / "blocks" / "ldo" / "spec.yaml"
LDO_REPORT = REPO / "docs" / "ldo" / "hand_analysis.md"

# The specification's LDO figures, verbatim (the test is the independent copy the spec file is checked against).
LDO_SPECIFICATION = [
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


def test_ok_case_loads(spec_cases: Path) -> None:
    t = spec.load(spec_cases / "ok.yaml")
    assert [r.id for r in t.rows] == ["dropout", "iq", "line_reg"]
    d = t.row("dropout")
    assert d.required == "≤ 200 mV at 20 mA" and d.limits["max"] == 0.2
    assert d.check(0.2) and not d.check(0.2001)
    assert t.row("iq").limits["max"] == 5e-6


@pytest.mark.parametrize("case, words", [
    ("missing_row.yaml", ["missing required row", "quiescent current"]),
    ("revision_entry.yaml", ["dropout", "'revisions' entry", "never changes"]),
    ("looser.yaml", ["dropout", "looser", "max 0.2001 above the figure's 0.2"]),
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


def test_an_empty_revisions_entry_is_refused_too(spec_cases: Path) -> None:
    """Not even `revisions: []` is read: the key itself is refused (no revision machinery left to use)."""
    data = _ok_data(spec_cases)
    data["rows"][2]["revisions"] = []
    with pytest.raises(spec.SpecError, match="'line_reg'.*'revisions' entry"):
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
    data["rows"][1]["unit"] = ""
    with pytest.raises(spec.SpecError, match="iq.*unit"):
        spec.parse(data)


def test_printer_uses_si_prefixes_and_shows_the_figure(spec_cases: Path) -> None:
    t = spec.load(spec_cases / "ok.yaml")
    md = spec.format_table(t)
    assert "200.0 mV" in md and "5.000 µA" in md and "9.000 mV" in md
    assert "≤ 200 mV at 20 mA" in md
    assert md.splitlines()[1].startswith("|---|")
    txt = spec.format_table(t, markdown=False)
    assert "dropout" in txt and "|" not in txt.splitlines()[2]
    assert spec.format_value(1.746, "V") == "1.746 V" and spec.format_value(55, "°") == "55 °"
    assert spec.format_value(None, "V") == ""


def test_check_refs(spec_cases: Path) -> None:
    t = spec.load(spec_cases / "ok.yaml")
    assert spec.check_refs(t, '<a id="iq_125"></a>') == []
    assert spec.check_refs(t, '<a id="iq_126"></a>') == ["iq: iq_125"]


def test_main_prints_and_fails_on_bad_file(spec_cases: Path, capsys) -> None:
    assert spec.main([str(spec_cases / "ok.yaml"), "--text"]) == 0
    assert "line_reg" in capsys.readouterr().out
    assert spec.main([str(spec_cases / "missing_row.yaml")]) == 1
    assert "quiescent current" in capsys.readouterr().err


# ----------------------------------------------------------------------------- the LDO's own file

def test_ldo_spec_has_every_required_row_verbatim() -> None:
    t = spec.load(LDO_SPEC)
    assert t.block == "ldo"
    assert t.required == LDO_SPECIFICATION
    for name, figure in LDO_SPECIFICATION:
        row = t.by_required_row(name)
        assert row.required == figure
        assert row.bench
    assert ADDED_ROWS <= {r.id for r in t.rows if r.required_row is None}
    for r in t.rows:
        if r.required_row is None:
            assert r.derived and r.hand_ref, r.id


def test_ldo_spec_limits_are_the_specifications() -> None:
    t = spec.load(LDO_SPEC)
    expect = {"vin": (2.7, None, 5.5), "vout": (1.746, 1.8, 1.854), "iout": (0.0, None, 0.02),
              "temp": (-40, 27, 125), "dropout": (None, None, 0.2), "iq": (None, None, 5e-6),
              "pm": (55, None, None), "undershoot": (None, None, 0.1), "psrr": (40, None, None),
              "area": (None, None, 0.12)}
    for rid, (lo, typ, hi) in expect.items():
        r = t.row(rid)
        assert (r.limits["min"], r.limits["typ"], r.limits["max"]) == pytest.approx((lo, typ, hi)), rid


def test_ldo_spec_refs_exist_in_the_generated_report() -> None:
    t = spec.load(LDO_SPEC)
    text = LDO_REPORT.read_text(encoding="utf-8")
    assert text.startswith("# LDO hand analysis (generated)")
    assert spec.check_refs(t, text) == []


def test_ldo_spec_statuses_follow_the_final_point() -> None:
    """The generated report finds no status its numbers contradict."""
    t = spec.load(LDO_SPEC)
    for r in t.rows:
        assert r.hand_status in {"met", "not_met", "at_risk", "open"}, r.id
    text = LDO_REPORT.read_text(encoding="utf-8")
    assert "⚠" not in text
    assert "# Part A — the final design point" in text and "# Part B — design point 1" in text
