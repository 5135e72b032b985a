"""blocks.signoff reads the block flows' JSON and fails on anything missing, failing or not run post-layout."""
import json

from blocks import signoff


def _write(path, doc):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc))


LAY = {"klayout_drc": 0, "magic_drc": 0, "lvs": "match", "lvs_clean": True, "guard_rings": "ok", "area_mm2": 0.05}
ROW = {"id": "vout", "brief": "1.8 V", "limit": {"min": 1.71, "max": 1.89}, "unit": "V", "worst": 1.79, "pass": True}


def _tree(tmp_path, ldo_post=True, cp_pass=True, drc=0):
    _write(tmp_path / "ldo" / "layout" / "signoff.json", LAY | {"klayout_drc": drc})
    _write(tmp_path / "ldo" / ("spec_post.json" if ldo_post else "spec.json"),
           {"rows": [ROW | ({"post": {"worst": 1.78, "pass": True}} if ldo_post else {})]})
    _write(tmp_path / "cp2x" / "layout.json", LAY | {"clean": True})
    _write(tmp_path / "cp2x" / "spec.json", {"rows": [ROW | {"post_layout": {"worst": 1.7, "pass": cp_pass}}]})


def test_all_clean_passes(tmp_path):
    _tree(tmp_path)
    text, ok = signoff.report(tmp_path)
    assert ok, text
    assert "1.71 … 1.89" in text and "every row passes" in text


def test_missing_files_fail_naming_the_command(tmp_path):
    text, ok = signoff.report(tmp_path)
    assert not ok
    assert "MISSING (run python -m blocks.ldo.layout)" in text and "MISSING (run python -m blocks.cp2x)" in text


def test_post_layout_not_run_fails(tmp_path):
    _tree(tmp_path, ldo_post=False)
    text, ok = signoff.report(tmp_path)
    assert not ok and "not run" in text


def test_failing_post_row_or_drc_fails(tmp_path):
    _tree(tmp_path, cp_pass=False)
    assert not signoff.report(tmp_path)[1]
    _tree(tmp_path, drc=3)
    text, ok = signoff.report(tmp_path)
    assert not ok and "<-- FAIL" in text
