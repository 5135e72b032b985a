"""The fixed-seed CI subset of the fault campaign (make faults runs the full one): 36 mutants, three of
each of the twelve kinds, drawn from six small gallery cells. Every mutant that is not shown harmless must be caught,
and each kind by the check meant for it."""
import json

import pytest

from joltkit.verify import campaign

pytestmark = pytest.mark.tools

CI_CELLS = (r"^(guard_ring small|mos_in_ring typical \{'mos': 'pfet'|diff_pair small|pnp_array small|"
            r"res_array small|mim_array small)")
CI_SEED, CI_COUNT = 9, 36

# the check(s) a kind is meant for: at least one mutant of the kind must be caught by one of them
MEANT = campaign.MEANT


@pytest.fixture(scope="module")
def summary(tmp_path_factory):
    out = tmp_path_factory.mktemp("faults")
    s = campaign.run_campaign(seed=CI_SEED, count=CI_COUNT, jobs=2, cells=CI_CELLS, out=out, progress=False)
    assert json.loads((out / "summary.json").read_text())["count"] == CI_COUNT
    return s


def test_ci_subset_covers_every_kind(summary):
    # every cell a mutant was drawn from was clean before (baseline), and only those were run
    assert all(b["clean"] for b in summary["baseline"]), summary["baseline"]
    assert {b["cell"] for b in summary["baseline"]} == {r["cell"] for r in summary["mutants"]}
    assert summary["skipped"] == 0
    kinds = {r["kind"] for r in summary["mutants"]}
    assert kinds == set(campaign.KINDS)
    assert len(summary["mutants"]) == CI_COUNT >= 30


def test_every_non_harmless_mutant_caught(summary):
    errors = [(r["id"], r.get("error")) for r in summary["mutants"] if r["status"] == "error"]
    assert not errors
    findings = [(r["id"], r["cell"], r["description"]) for r in summary["mutants"] if r["status"] == "finding"]
    assert not findings
    for r in summary["mutants"]:
        if r["status"] == "harmless":
            # harmless only with a computed reason: the connection survives through redundant cuts, or only a
            # stub without any device terminal or pin was cut off
            assert r["kind"] == "via_delete" and r["reason"], r
            f = r["facts"]
            assert (r["net_count"][0] == r["net_count"][1] and f["redundant_neighbours"] > 0) or \
                f["terminal_nets_unchanged"], r
    non_harmless = [r for r in summary["mutants"] if r["status"] != "harmless"]
    assert non_harmless and all(r["caught_by"] for r in non_harmless)


@pytest.mark.parametrize("kind", campaign.KINDS)
def test_kind_caught_by_its_check(summary, kind):
    caught = [r for r in summary["mutants"] if r["kind"] == kind and r["status"] == "caught"]
    assert caught, f"no {kind} mutant was caught"
    assert any(MEANT[kind] & set(r["caught_by"]) for r in caught), [(r["id"], r["caught_by"]) for r in caught]


def test_campaign_is_repeatable():
    """The same seed plans the same mutants (cells, kinds, seeds); another seed plans others."""
    refs = campaign.cell_refs(["gallery"], CI_CELLS)
    a, b = campaign.make_plan(refs, CI_SEED, 24), campaign.make_plan(refs, CI_SEED, 24)
    assert a == b
    assert a != campaign.make_plan(refs, CI_SEED + 1, 24)
