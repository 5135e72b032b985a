"""Property-based tests of the valid side of every primitive generator, with the tools: values drawn from
each generator's parameter space (kept small, a few examples each, derandomized so CI repeats them) give
either a ValueError naming a parameter (combinations the generator refuses) or a cell that is clean in both
DRC engines, LVS and the ring checks; no half-written file is left in build/. The bad-value side runs
widely without tools in tests/unit/test_property_generators.py."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
from hypothesis import HealthCheck, given, settings
from hypothesis import strategies as st

from joltkit.primitives import BUILDERS
from joltkit.verify.signoff import signoff_cell

pytestmark = pytest.mark.tools

GRID = 0.005


def on_grid(lo: float, hi: float) -> st.SearchStrategy[float]:
    return st.integers(int(round(lo / GRID)), int(round(hi / GRID))).map(lambda k: round(k * GRID, 3))


mos = st.sampled_from(["nfet", "pfet"])
VALID = {
    "guard_ring": st.fixed_dictionaries({"kind": st.sampled_from(["p", "n"]), "width": on_grid(0.55, 8.0),
                                         "height": on_grid(0.51, 8.0)}),
    "mos_in_ring": st.fixed_dictionaries({"mos": mos, "w": on_grid(0.8, 6.0), "l": on_grid(0.5, 2.0),
                                          "nf": st.integers(1, 4)}),
    "current_mirror": st.fixed_dictionaries({"mos": mos, "w": on_grid(1.5, 4.0), "l": on_grid(0.5, 2.0),
                                             "ratios": st.lists(st.integers(1, 3), min_size=2, max_size=3).map(tuple),
                                             "units": st.integers(1, 2), "rows": st.integers(1, 2),
                                             "n_dummy": st.integers(0, 1)}),
    "diff_pair": st.fixed_dictionaries({"mos": mos, "w": on_grid(1.5, 4.0), "l": on_grid(0.5, 2.0),
                                        "units": st.integers(1, 4), "rows": st.integers(1, 2),
                                        "n_dummy": st.integers(0, 1)}),
    "pnp_array": st.fixed_dictionaries({"nx": st.just(3), "ny": st.sampled_from([3, 5]), "dummies": st.booleans()}),
    "res_array": st.fixed_dictionaries({"width": st.sampled_from([0.35, 0.69, 1.41]), "length": on_grid(1.0, 12.0),
                                        "series": st.lists(st.integers(1, 4), min_size=1, max_size=2),
                                        "parallel": st.integers(1, 2), "dummies": st.integers(0, 1)}),
    "mim_array": st.fixed_dictionaries({"w": on_grid(2.0, 6.0), "l": on_grid(2.0, 6.0),
                                        "counts": st.lists(st.integers(1, 4), min_size=1, max_size=2),
                                        "dummies": st.booleans()}),
}


def test_every_generator_has_a_valid_space():
    assert set(VALID) == set(BUILDERS)


def _half_written(build: Path) -> list[Path]:
    """Temporary files our writers use (name.tmp, mkstemp's tmp*.gds) and unfinished device folders."""
    if not build.exists():
        return []
    return [p for p in build.rglob("*")
            if p.name.endswith(".tmp") or re.match(r"tmp\w+\.gds$", p.name) or
            (p.is_dir() and p.parent.name == "devices" and p.name.startswith("."))]


@pytest.mark.parametrize("name", sorted(VALID))
def test_valid_values_give_a_clean_cell(name, tmp_path):
    out = tmp_path / "cells"

    @settings(max_examples=2, deadline=None, derandomize=True, database=None,
              suppress_health_check=[HealthCheck.too_slow, HealthCheck.function_scoped_fixture])
    @given(VALID[name])
    def check(kwargs):
        try:
            prim = BUILDERS[name](**kwargs)
        except ValueError as err:  # a combination the generator refuses: it must say which parameter
            assert any(re.search(rf"\b{p}s?\b|\b{p[:-1]}\b", str(err)) for p in kwargs), (kwargs, str(err))
            return
        rec = signoff_cell(prim, out)
        assert rec["klayout_drc"] == 0, (kwargs, rec["klayout_drc_rules"])
        assert rec["magic_drc"] == 0, (kwargs, rec["magic_drc_rules"])
        assert rec["lvs"] == "match", (kwargs, rec["lvs_report"])
        assert rec["guard_rings"] == "ok", (kwargs, rec["guard_rings"])
        assert rec["clean"]
        assert not _half_written(out), _half_written(out)

    check()
    assert not _half_written(tools_build()), _half_written(tools_build())


def tools_build() -> Path:
    from joltkit.tools import build_dir

    return build_dir()
