"""joltkit.sim.measures: minimum and maximum over named measures that keep a NaN in any place (Python's min and
max drop a NaN after the first place)."""
import math

import pytest

from joltkit.sim.measures import not_measured, strict_max, strict_min


def test_python_min_drops_a_later_nan():   # the hole the helper closes
    assert min(1.0, math.nan) == 1.0 and math.isnan(min(math.nan, 1.0))


@pytest.mark.parametrize("fn", [strict_min, strict_max])
@pytest.mark.parametrize("named, which", [
    ({"a": 1.0, "b": math.nan}, "b"),
    ({"a": math.nan, "b": 1.0}, "a"),
    ({"a": 1.0, "b": None, "c": 2.0}, "b"),
    ({"a": "nan", "b": 1.0, "c": "x"}, "a, c"),
    ({"a": math.nan, "b": math.nan}, "a, b"),
])
def test_a_nan_or_missing_value_anywhere_gives_nan_naming_it(fn, named, which):
    v, w = fn(named)
    assert math.isnan(v) and w == which


def test_values_and_their_names():
    named = {"gap1": 0.7e-9, "gap2": 0.6e-9, "gap3": 0.6e-9, "gap4": 0.8e-9}
    assert strict_min(named) == (0.6e-9, "gap2")      # ties: the first
    assert strict_max(named) == (0.8e-9, "gap4")
    assert strict_min({"a": "2.5", "b": 3}) == (2.5, "a")
    assert strict_max({"a": -math.inf, "b": math.inf}) == (math.inf, "b")   # infinities stay (rows judge them)
    assert not_measured(named) == [] and not_measured({"x": None, "y": 1.0}) == ["x"]
    with pytest.raises(ValueError):
        strict_min({})
