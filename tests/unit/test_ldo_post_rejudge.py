"""blocks.ldo.postlayout.rejudge: a finished run judged again against today's spec.yaml from its case folders,
without simulating (no tools). A run with a case missing is refused, naming the column."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from blocks.ldo import postlayout as P
from blocks.ldo.benches import __main__ as B


def _dc_values(vout: float) -> dict:
    v = {"dv_0": 1e-5, "dv_20m": 1e-5}
    for k in ("0", "1u", "20m"):
        v[f"vout_{k}"], v[f"iq_{k}"] = vout, 4.0e-6
    return v


def _run(tmp_path: Path, vout_sch: float, vout_pex: float, drop: int = 0) -> tuple[Path, Path]:
    root = tmp_path / "postlayout"
    for col, vout in (("sch", vout_sch), ("pex", vout_pex)):
        (root / col).mkdir(parents=True)
        cases = B.cases("short", ("dc",))
        op = {"nodes": 774, "max": ["x1.pg", 2.0], "min": ["vss", 0.0], "vout": vout, "state_vout": vout}
        lines = [json.dumps(B._case_json(c, {"values": _dc_values(vout), "folder": str(root / col / c.folder),
                                             "op": op}))
                 for c in cases[drop:]]
        (root / col / "cases.jsonl").write_text("\n".join(lines) + "\n")
    rec = tmp_path / "spec_post.json"
    rec.write_text(json.dumps({"netlist_sha256": "abc", "commit": "1234567", "date": "2026-12-17 12:45 UTC",
                               "command": "python -m blocks.ldo.postlayout --only dc", "form": "short subset",
                               "run": {"benches": ["dc"], "corners": [["tt", 27.0]], "pairs": [],
                                       "cases_sch": 8, "cases_post": 8, "seconds_sch": 1.0, "seconds_post": 1.0,
                                       "cpu_seconds_sch": 1.0, "cpu_seconds_post": 1.0,
                                       "failed_cases_sch": [], "failed_cases_post": []}, "rows": []}))
    return rec, root


def test_rejudge_holds_stored_figures_against_todays_limits(tmp_path):
    # 1.745 V: inside the old ±5 %, outside the specification's 1.746 V; the schematic column at 1.80 V
    rec, root = _run(tmp_path, 1.80, 1.745)
    doc = P.rejudge(rec, root, layout=tmp_path / "no_layout.json")
    rows = {r["id"]: r for r in doc["rows"]}
    assert rows["vout"]["pass"] and rows["vout"]["worst"] == pytest.approx(1.80)
    assert not rows["vout"]["post"]["pass"] and rows["vout"]["post"]["worst"] == pytest.approx(1.745)
    assert rows["vout"]["limit"] == "1.746 … 1.854"
    # the run's own provenance is kept; the judgement is named beside it
    assert (doc["commit"], doc["date"], doc["netlist_sha256"]) == ("1234567", "2026-12-17 12:45 UTC", "abc")
    assert doc["judged"]["how"].startswith("figures recomputed")
    head = " ".join(P.header_lines(doc))
    assert "commit 1234567" in head and "Judged again at commit" in head


def test_rejudge_refuses_a_run_with_a_case_missing(tmp_path):
    rec, root = _run(tmp_path, 1.80, 1.80, drop=1)
    with pytest.raises(ValueError, match="did not finish"):
        P.rejudge(rec, root, layout=tmp_path / "no_layout.json")


def test_rejudge_refuses_a_missing_record(tmp_path):
    _, root = _run(tmp_path, 1.80, 1.80)
    with pytest.raises(FileNotFoundError):
        P.rejudge(tmp_path / "absent.json", root)
