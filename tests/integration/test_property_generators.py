"""Property-based tests of the valid side of every primitive generator, with the tools: values drawn from
each generator's parameter space (kept small, a few examples each, derandomized so CI repeats them) give
either a ValueError naming a parameter (combinations the generator refuses) or a cell that is clean in both
DRC engines, LVS and the ring checks; no half-written file is left in build/. The bad-value side runs
widely without tools in tests/unit/test_property_bad_input.py."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
from hypothesis import HealthCheck, Phase, given, settings
from hypothesis import strategies as st

from joltkit.primitives import BUILDERS
from joltkit.verify.campaign import run_checks

pytestmark = pytest.mark.tools

GRID = 0.005
DEV_GRID = 0.01  # Magic draws device sizes on 10 nm: see test_known_finding_device_size_5nm


def on_grid(lo: float, hi: float, grid: float = GRID) -> st.SearchStrategy[float]:
    return st.integers(int(round(lo / grid)), int(round(hi / grid))).map(lambda k: round(k * grid, 3))


mos = st.sampled_from(["nfet", "pfet"])
VALID = {
    # 0.51 um (the documented minimum) .. about 0.8 um is not DRC-clean: test_known_finding_small_ring
    "guard_ring": st.fixed_dictionaries({"kind": st.sampled_from(["p", "n"]), "width": on_grid(0.8, 8.0),
                                         "height": on_grid(0.8, 8.0)}),
    "mos_in_ring": st.fixed_dictionaries({"mos": mos, "w": on_grid(0.8, 6.0, DEV_GRID), "l": on_grid(0.5, 2.0, DEV_GRID),
                                          "nf": st.integers(1, 4)}),
    "current_mirror": st.fixed_dictionaries({"mos": mos, "w": on_grid(1.5, 4.0, DEV_GRID), "l": on_grid(0.5, 2.0, DEV_GRID),
                                             "ratios": st.lists(st.integers(1, 3), min_size=2, max_size=3).map(tuple),
                                             "units": st.integers(1, 2), "rows": st.integers(1, 2),
                                             "n_dummy": st.integers(0, 1)}),
    "diff_pair": st.fixed_dictionaries({"mos": mos, "w": on_grid(1.5, 4.0, DEV_GRID), "l": on_grid(0.5, 2.0, DEV_GRID),
                                        "units": st.integers(1, 4), "rows": st.integers(1, 2),
                                        "n_dummy": st.integers(0, 1)}),
    "pnp_array": st.fixed_dictionaries({"nx": st.just(3), "ny": st.sampled_from([3, 5]), "dummies": st.booleans()}),
    "res_array": st.fixed_dictionaries({"width": st.sampled_from([0.35, 0.69, 1.41]), "length": on_grid(1.0, 12.0, DEV_GRID),
                                        "series": st.lists(st.integers(1, 4), min_size=1, max_size=2),
                                        "parallel": st.integers(1, 2), "dummies": st.integers(0, 1)}),
    "mim_array": st.fixed_dictionaries({"w": on_grid(2.0, 6.0, DEV_GRID), "l": on_grid(2.0, 6.0, DEV_GRID),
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

    @settings(max_examples=2, deadline=None, derandomize=True, database=None, phases=[Phase.generate],
              suppress_health_check=[HealthCheck.too_slow, HealthCheck.function_scoped_fixture])
    @given(VALID[name])
    def check(kwargs):
        try:
            prim = BUILDERS[name](**kwargs)
        except ValueError as err:  # a combination the generator refuses: it must say which parameter
            assert any(re.search(rf"\b{p}s?\b|\b{p[:-1]}\b", str(err)) for p in kwargs), (kwargs, str(err))
            return
        # both DRC engines, LVS, device units, MOS / bipolar / tap ring checks (the campaign's checks)
        res = run_checks(prim, out / prim.name)
        assert {"klayout_drc", "magic_drc", "lvs", "units", "mos_rings", "bjt_ring", "tap_rings"} <= set(res)
        failed = {k: v["detail"] for k, v in res.items() if v["failed"]}
        assert not failed, (kwargs, failed)
        assert not _half_written(out), _half_written(out)

    check()
    assert not _half_written(tools_build()), _half_written(tools_build())


def tools_build() -> Path:
    from joltkit.tools import build_dir

    return build_dir()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_smallest_ring_is_clean_and_smaller_refused(kind, tmp_path):
    """Former finding: 0.51..0.6 um openings were accepted but broke psdm.1 / nsdm.1 in KLayout. The minimum is
    now RULES["ring.min_opening"]: that size draws clean, one grid step below is refused naming the parameter."""
    from joltkit.pdk import sky130
    from joltkit.primitives import guard_ring
    from joltkit.verify.drc_klayout import run_klayout_drc

    lo = sky130.RULES["ring.min_opening"]
    prim = guard_ring(kind, lo, lo)
    gds, _ = prim.write(tmp_path)
    assert run_klayout_drc(gds, prim.name, tmp_path).clean
    with pytest.raises(ValueError, match="width"):
        guard_ring(kind, round(lo - sky130.GRID_UM, 3), 2.0)


@pytest.mark.parametrize("builder, kwargs, param", [
    ("mos_in_ring", dict(mos="nfet", w=2.005, l=1.0, nf=1), "w"),
    ("res_array", dict(width=0.35, length=5.005, series=[2, 2]), "length"),
    ("mim_array", dict(w=3.005, l=3.0, counts=[1, 2]), "w"),
])
def test_device_size_off_10nm_refused(builder, kwargs, param):
    """Former finding: Magic draws device sizes on 10 nm, so a 5 nm value was drawn 5 nm off the reference
    (and netgen passed it). Such sizes are now refused at the boundary, naming the parameter."""
    with pytest.raises(ValueError, match=rf"{param}=.* off the 0.01 um"):
        BUILDERS[builder](**kwargs)
