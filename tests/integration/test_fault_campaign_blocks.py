"""The fixed-seed CI subset of the block fault campaign (make faults runs 72 block mutants over cp2x and the
LDO): 10 mutants of the charge pump, one of each kind that applies to it (the eight layout kinds, wl, mult;
it has no resistor or PNP), each through the block sign-off's checks. cp2x only: it is drawn in about a second
and a mutant takes 30-60 s, against the LDO's minute of place-and-route and 2-3 min per mutant."""
import json

import pytest

from joltkit.verify import campaign

pytestmark = pytest.mark.tools

CI_SEED, CI_COUNT = 5, 10
CP2X_KINDS = {k for k in campaign.KINDS if k not in ("res_drop", "pnp_ratio")}


@pytest.fixture(scope="module")
def summary(tmp_path_factory):
    out = tmp_path_factory.mktemp("faults_blocks")
    s = campaign.run_campaign(seed=CI_SEED, count=0, block_count=CI_COUNT, blocks="cp2x", jobs=2, out=out,
                              progress=False)
    assert json.loads((out / "summary.json").read_text())["block_count"] == CI_COUNT
    return s


def test_block_subset_covers_every_kind(summary):
    assert [b["cell"] for b in summary["baseline"]] == ["joltkit_cp2x"]
    assert all(b["clean"] for b in summary["baseline"]), summary["baseline"]
    assert summary["skipped"] == 0
    assert len(summary["mutants"]) == CI_COUNT
    assert {r["cell"] for r in summary["mutants"]} == {"joltkit_cp2x"}
    assert {r["kind"] for r in summary["mutants"]} == CP2X_KINDS
    assert set(summary["block_tables"]) == {"joltkit_cp2x"}


def test_every_block_mutant_caught_by_its_check(summary):
    errors = [(r["id"], r.get("error")) for r in summary["mutants"] if r["status"] == "error"]
    assert not errors
    findings = [(r["id"], r["description"]) for r in summary["mutants"] if r["status"] == "finding"]
    assert not findings
    for r in summary["mutants"]:
        if r["status"] == "harmless":  # only a deleted cut, with a computed reason
            assert r["kind"] == "via_delete" and r["reason"], r
        else:
            assert r["status"] == "caught" and campaign.MEANT[r["kind"]] & set(r["caught_by"]), \
                (r["id"], r["description"], r["caught_by"])
    assert sum(r["status"] == "caught" for r in summary["mutants"]) >= CI_COUNT - 1


def test_block_mutants_stay_out_of_kit_cells(summary):
    """Every layout mutant was written with the kit's hd cells still as subcells, the only subcells (the
    mutation went into the block's own top cell; LVS compared the hd cells with the kit's netlists)."""
    import klayout.db as db
    from pathlib import Path
    lay = [r for r in summary["mutants"] if r["kind"] not in campaign.NETLIST_MUTATIONS]
    assert lay
    for r in lay:
        gds = next(Path(summary["out"]).glob(f"mutants/{r['id']}/joltkit_cp2x.gds"))
        ly = db.Layout()
        ly.read(str(gds))
        kids = {ly.cell(i).name for i in ly.cell("joltkit_cp2x").each_child_cell()}
        assert kids and all(k.startswith("sky130_fd_sc_hd__") for k in kids), (r["id"], kids)
