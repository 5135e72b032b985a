"""Property-based bad-input tests of every public primitive generator (no EDA tool runs).

Each parameter is drawn either from its valid set or from a pool of bad values (out of range, off grid,
NaN, infinities, wrong type, bool for a number, None). Magic is replaced by a sentinel, so a generator that
accepts its values stops where it would draw the first device. Properties:

- one bad value -> ValueError that names that parameter (never accepted, never clipped, never another
  exception from deep inside);
- all values valid -> either a drawn cell, the sentinel, or a ValueError naming one of the parameters
  (combinations such as rows that do not divide the unit count);
- nothing but finished files is left in build/.
The valid side is drawn and checked with the tools in tests/integration/test_property_generators.py.
"""
from __future__ import annotations

import inspect
import math
import re

import pytest
from hypothesis import HealthCheck, given, settings
from hypothesis import strategies as st

import joltkit.devices.magic as magic_devices
from joltkit.primitives import BUILDERS, Primitive
from joltkit.primitives.mim_array import MAX_UNITS

GRID = 0.01  # device sizes: Magic draws on 10 nm (joltkit.pdk.sky130.DEVICE_GRID_UM)


class ReachedMagic(Exception):
    """The generator accepted its parameters and asked Magic for a device."""


def on_grid(lo: float, hi: float) -> st.SearchStrategy[float]:
    return st.integers(int(round(lo / GRID)), int(round(hi / GRID))).map(lambda k: round(k * GRID, 3))


BAD_NUMBER_VALUES = [0, -1, -0.5, 1e9, math.nan, math.inf, -math.inf, "1", None, True, False, [1]]

# Former findings (values that broke the property until the generators were fixed; now in the pools too and
# pinned one by one in test_former_finding).
FORMER_FINDINGS = {
    ("guard_ring", "width"): [math.nan, math.inf, 1e9, 0.51, 0.53, 0.545],  # NaN/inf/huge: not a ValueError
    ("guard_ring", "height"): [math.nan, math.inf, 1e9],  # naming it; 0.51 <= width < 0.55: "box too small"
    ("mos_in_ring", "w"): ["1", None, [1]], ("mos_in_ring", "l"): ["1", None, [1]],  # fmt() of a non-number
    ("current_mirror", "w"): ["1", None, [1]], ("current_mirror", "l"): ["1", None, [1]],
    ("diff_pair", "w"): ["1", None, [1]], ("diff_pair", "l"): ["1", None, [1]],
}


def _bad_number(gen: str, param: str) -> st.SearchStrategy:
    return st.sampled_from(BAD_NUMBER_VALUES)
BAD_COUNT = st.sampled_from([0, -1, 2.5, 1e9, math.nan, "2", None, True, [2]])
OFF_GRID_5NM = st.sampled_from([1.001, 2.0021, 5.0004, 10.0001])  # off the 5 nm manufacturing grid
OFF_GRID = st.sampled_from([1.001, 2.0021, 5.0004, 10.0001, 2.005])  # device sizes: also off 10 nm

# per generator: parameter -> (valid strategy, bad strategy)
SPACE: dict[str, dict[str, tuple[st.SearchStrategy, st.SearchStrategy]]] = {
    "guard_ring": {
        "kind": (st.sampled_from(["p", "n"]), st.sampled_from(["x", "P", "", None, 1, True])),
        "width": (on_grid(0.65, 40.0), st.one_of(_bad_number("guard_ring", "width"), OFF_GRID_5NM, st.just(0.3), st.just(0.6))),
        "height": (on_grid(0.65, 40.0), st.one_of(_bad_number("guard_ring", "height"), OFF_GRID_5NM, st.just(0.5))),
    },
    "mos_in_ring": {
        "mos": (st.sampled_from(["nfet", "pfet"]), st.sampled_from(["bjt", "NFET", "", None, 0])),
        "w": (on_grid(0.8, 100.0), st.one_of(_bad_number("mos_in_ring", "w"), OFF_GRID, st.just(0.4), st.just(100.5))),  # 0.4: below the device (0.42); 0.42..0.8 only with nf = 1
        "l": (on_grid(0.5, 20.0), st.one_of(_bad_number("mos_in_ring", "l"), OFF_GRID, st.just(0.3), st.just(21.0))),
        "nf": (st.integers(1, 64), st.one_of(BAD_COUNT, st.just(65))),
    },
    "current_mirror": {
        "mos": (st.sampled_from(["nfet", "pfet"]), st.sampled_from(["bjt", None, 1])),
        "w": (on_grid(2.0, 20.0), st.one_of(_bad_number("current_mirror", "w"), OFF_GRID, st.just(0.1))),
        "l": (on_grid(0.5, 10.0), st.one_of(_bad_number("current_mirror", "l"), OFF_GRID, st.just(0.3))),
        "ratios": (st.lists(st.integers(1, 16), min_size=2, max_size=4).map(tuple),
                   st.one_of(st.just((1,)), st.just(()), st.just((1, 0)), st.just((1, 17)), st.just((1, 2.5)),
                             st.just((1, True)), st.just((1, "2")))),
        "units": (st.integers(1, 8), st.one_of(BAD_COUNT, st.just(9))),
        "rows": (st.integers(1, 4), BAD_COUNT),
        "n_dummy": (st.integers(0, 3), st.sampled_from([-1, 1.5, None, "1", True])),
    },
    "diff_pair": {
        "mos": (st.sampled_from(["nfet", "pfet"]), st.sampled_from(["bjt", None, 1])),
        "w": (on_grid(2.0, 20.0), st.one_of(_bad_number("diff_pair", "w"), OFF_GRID, st.just(0.1))),
        "l": (on_grid(0.5, 10.0), st.one_of(_bad_number("diff_pair", "l"), OFF_GRID, st.just(0.3))),
        "units": (st.integers(1, 32), st.one_of(BAD_COUNT, st.just(33))),
        "rows": (st.integers(1, 4), BAD_COUNT),
        "n_dummy": (st.integers(0, 3), st.sampled_from([-1, 1.5, None, "1", True])),
    },
    "pnp_array": {
        "nx": (st.sampled_from([3, 5, 7, 9]), st.sampled_from([1, 2, 4, 11, 0, -3, 3.0, "3", None, True])),
        "ny": (st.sampled_from([3, 5, 7, 9]), st.sampled_from([1, 2, 4, 11, 0, -3, 3.0, "3", None, True])),
        "dummies": (st.booleans(), st.sampled_from([0, 1, "yes", None, 2.0])),
    },
    "res_array": {
        "width": (st.sampled_from([0.35, 0.69, 1.41]), st.sampled_from([0.5, 0, -0.35, math.nan, "0.35", None, True])),
        "length": (on_grid(1.0, 100.0), st.one_of(_bad_number("res_array", "length"), OFF_GRID, st.just(0.5), st.just(100.5))),
        "series": (st.lists(st.integers(1, 8), min_size=1, max_size=3),
                   st.one_of(st.just([]), st.just([0]), st.just([2, -1]), st.just([1.5]), st.just([True]),
                             st.just(["2"]), st.just([1] * 7))),
        "parallel": (st.integers(1, 4), st.one_of(BAD_COUNT, st.just(17))),
        "dummies": (st.integers(0, 3), st.sampled_from([-1, 9, 1.5, None, "1", True])),
    },
    "mim_array": {
        "w": (on_grid(2.0, 30.0), st.one_of(_bad_number("mim_array", "w"), OFF_GRID, st.just(1.5), st.just(31.0))),
        "l": (on_grid(2.0, 30.0), st.one_of(_bad_number("mim_array", "l"), OFF_GRID, st.just(1.5), st.just(31.0))),
        "counts": (st.lists(st.integers(1, 16), min_size=1, max_size=4),
                   st.one_of(st.just([]), st.just([0]), st.just([2, -2]), st.just([1.5]), st.just([True]),
                             st.just([MAX_UNITS, 2]), st.just([1] * 7))),
        "rows": (st.one_of(st.none(), st.integers(1, 4)), st.sampled_from([0, -1, 1.5, "2", True])),
        "dummies": (st.booleans(), st.sampled_from([0, 1, "yes", 2.0])),
    },
}


def test_space_covers_every_public_generator():
    assert set(SPACE) == set(BUILDERS)
    for name, space in SPACE.items():
        sig = inspect.signature(BUILDERS[name])
        assert set(space) <= set(sig.parameters), name


def _names(param: str) -> list[str]:
    """How a message may name a parameter: as itself or, for a list, by one element ('ratio 17 in ...')."""
    return [param] + ([param[:-1]] if param.endswith("s") else [])


def _mentions(msg: str, param: str) -> bool:
    return any(re.search(rf"\b{re.escape(n)}\b", msg) for n in _names(param))


@st.composite
def draws(draw, name: str):
    space = SPACE[name]
    n_bad = draw(st.sampled_from([0, 0, 1]))  # a third of the draws carry one bad value
    bad = draw(st.sampled_from(sorted(space))) if n_bad else None
    kwargs = {p: draw(space[p][1] if p == bad else space[p][0]) for p in space}
    return kwargs, bad


@pytest.fixture
def no_magic(monkeypatch, tmp_path):
    def refuse(device, params=None, root=None):
        raise ReachedMagic(device)

    monkeypatch.setattr(magic_devices, "generate_gds", refuse)
    monkeypatch.setenv("JOLTKIT_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


def _call(name: str, kwargs: dict, bad: str | None, build) -> None:
    try:
        out = BUILDERS[name](**kwargs)
    except ReachedMagic:
        assert bad is None, f"{name}: bad {bad}={kwargs[bad]!r} reached Magic"
    except ValueError as err:
        msg = str(err)
        if bad is not None and not _mentions(msg, bad):
            # allowed only when the other (valid) values are refused together anyway, the bad one at its default
            default = inspect.signature(BUILDERS[name]).parameters[bad].default
            try:
                BUILDERS[name](**(kwargs | {bad: default}))
            except ValueError:
                assert any(_mentions(msg, p) for p in kwargs), f"{name}({kwargs}): names no parameter: {msg}"
            except ReachedMagic:
                raise AssertionError(f"{name}({kwargs}): message does not name {bad!r}: {msg}") from None
            else:
                raise AssertionError(f"{name}({kwargs}): message does not name {bad!r}: {msg}")
        elif bad is None:
            assert any(_mentions(msg, p) for p in kwargs), f"{name}({kwargs}): names no parameter: {msg}"
    else:
        assert bad is None, f"{name}: bad {bad}={kwargs[bad]!r} was accepted"
        assert isinstance(out, Primitive)
    leftovers = [p for p in build.rglob("*") if p.is_file()] if build.exists() else []
    assert not leftovers, leftovers


@pytest.mark.parametrize("name", sorted(SPACE))
def test_generator_refuses_or_accepts_cleanly(name, no_magic):
    @settings(max_examples=250, deadline=None, suppress_health_check=[HealthCheck.function_scoped_fixture],
              derandomize=True)
    @given(draws(name))
    def check(case):
        kwargs, bad = case
        _call(name, kwargs, bad, no_magic)

    check()


@pytest.mark.parametrize("name", sorted(SPACE))
def test_every_parameter_refused_alone(name, no_magic):
    """Each parameter's bad pool, one value at a time, with everything else at its default."""
    @settings(max_examples=60, deadline=None, suppress_health_check=[HealthCheck.function_scoped_fixture],
              derandomize=True)
    @given(st.data())
    def check(data):
        param = data.draw(st.sampled_from(sorted(SPACE[name])))
        value = data.draw(SPACE[name][param][1])
        _call(name, {param: value}, param, no_magic)

    check()


@pytest.mark.parametrize("gen, param, value", [(g, p, v) for (g, p), vs in FORMER_FINDINGS.items() for v in vs],
                         ids=lambda v: repr(v))
def test_former_finding(gen, param, value, no_magic):
    kwargs = {param: value}
    if gen == "guard_ring" and param == "width" and isinstance(value, float) and value < 1:
        kwargs["height"] = 2.0
    with pytest.raises(ValueError) as err:
        BUILDERS[gen](**kwargs)
    assert _mentions(str(err.value), param), str(err.value)
