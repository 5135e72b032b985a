"""The designer's recipe of the LDO's page (ldo-start, ldo-state, ldo-op-state; blocks/ldo/recipe.py) at the
points where a plain op landed on each non-physical family (blocks.ldo.recipe.FAMILIES): every one lands,
VOUT inside the specification's window and every node of the op within the rails. The 126-point run is
`python -m blocks.ldo.recipe --points all`, recorded in docs/ldo/recipe.md; this is its CI subset, the snippets
loading the project's model library in place of their `.lib` file (blocks.ldo.recipe.run's `lib`: the kit's
combined library without its legacy discrete models; tests/integration/test_own_bench_snippets.py runs the
written point with both libraries and holds VOUT equal)."""
from __future__ import annotations

from pathlib import Path

import pytest

from blocks.ldo import circuit
from blocks.ldo import recipe as R
from joltkit.sim import ngspice as ng

pytestmark = pytest.mark.tools


def test_recipe_lands_at_the_family_points(tmp_path: Path):
    net = circuit.write(sch=tmp_path / f"{circuit.NAME}.sch", outdir=tmp_path / "net")
    doc = R.run(R.FAMILIES, tmp_path / "runs", jobs=2, netlist=net, lib=ng.model_library())
    assert doc["library"] == "project"
    bad = [f"{r['point']}: {r['why']}" for r in doc["points"] if r["why"]]
    assert not bad, "\n".join(bad)
    for r in doc["points"]:
        assert R.WINDOW["min"] <= r["vout"] <= R.WINDOW["max"] and r["op"]["nodes"] > 700, r
    # the record names its netlist, commit and date (docs/ldo/recipe.md is written from such a record)
    assert doc["netlist_sha256"] and doc.get("commit") and doc.get("date")
    md = R.markdown(doc, "cmd")
    assert f"recipe at {len(R.FAMILIES)} points" in md
    assert "with the project's model library in place of their `.lib` file" in md and "as written" not in md
