"""The fault campaign's plan over the six small gallery cells the campaign's former CI subset drew from: the same
seed plans the same mutants (cells, kinds, seeds), another seed plans others. Marked `tools`: planning builds
each cell, and Magic draws the devices of every gallery cell but the guard rings (MOS, PNP, resistor, MiM). The
tool-free form, over the guard rings, is tests/unit/test_campaign_plan_rings.py."""
import pytest

from joltkit.verify import campaign

pytestmark = pytest.mark.tools

CELLS = (r"^(guard_ring small|mos_in_ring typical \{'mos': 'pfet'|diff_pair small|pnp_array small|"
         r"res_array small|mim_array small)")
SEED, COUNT = 9, 24


def test_campaign_is_repeatable_over_mos_cells():
    refs = campaign.cell_refs(["gallery"], CELLS)
    assert len(refs) == 6
    a, b = campaign.make_plan(refs, SEED, COUNT), campaign.make_plan(refs, SEED, COUNT)
    assert a == b
    assert a != campaign.make_plan(refs, SEED + 1, COUNT)
    assert {p.kind for p in campaign.make_plan(refs, SEED, 36)} == set(campaign.KINDS)
