"""The fault campaign's plan is a function of its seed (no tools): the same seed plans the same mutants (cells,
kinds, seeds), another seed plans others. The campaign itself is a score printed with its seed (`make faults
SEED=N`), not a CI gate; this is the one property of its random draw that CI holds.

Planning builds each cell and tries each kind on it, and every gallery cell that holds a device (MOS, PNP,
resistor, MiM) has Magic draw it: so the plan over the campaign's former CI cells runs Magic and is held in
tests/integration/test_campaign_plan.py (marked `tools`). The guard rings are the gallery cells klayout.db
draws alone; here any tool run fails the test (tools.run and subprocess are replaced) and the output folder is
an empty one, so no device drawn earlier by Magic is read from a cache."""
import subprocess

import pytest

from joltkit import tools
from joltkit.verify import campaign

CELLS = r"^guard_ring "
SEED, COUNT = 9, 24


@pytest.fixture
def no_tools(monkeypatch, tmp_path):
    def refuse(*args, **kwargs):
        raise AssertionError(f"the plan ran a tool: {args[:2]}")

    monkeypatch.setattr(tools, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)
    monkeypatch.setenv("JOLTKIT_BUILD", str(tmp_path / "build"))


def test_campaign_is_repeatable(no_tools):
    """The same seed plans the same mutants (cells, kinds, seeds); another seed plans others."""
    refs = campaign.cell_refs(["gallery"], CELLS)
    assert [r.label.split(" {")[0] for r in refs] == ["guard_ring small", "guard_ring typical", "guard_ring large"]
    a, b = campaign.make_plan(refs, SEED, COUNT), campaign.make_plan(refs, SEED, COUNT)
    assert a == b and len(a) == COUNT
    other = campaign.make_plan(refs, SEED + 1, COUNT)
    assert a != other
    # the kinds are taken in turn whatever the seed; the cells and the mutants' own seeds come from it
    assert [p.kind for p in a] == [p.kind for p in other]
    assert [(p.ref, p.seed) for p in a] != [(p.ref, p.seed) for p in other]
    assert {p.id for p in a} == {p.id for p in other}


def test_plan_ids_name_their_kind_in_order(no_tools):
    refs = campaign.cell_refs(["gallery"], CELLS)
    plans = campaign.make_plan(refs, SEED, COUNT)
    assert [p.id for p in plans] == [f"m{n:04d}_{p.kind}" for n, p in enumerate(plans)]
    table = campaign.applicable(refs)
    assert all(p.ref in table[p.kind] for p in plans)
