"""Minimum and maximum over named measures that may be NaN, without losing a NaN.

Python's `min` and `max` compare with `<` and `>`, which are False against NaN, so a NaN in the first place
wins and a NaN in any later place is dropped: `min(1.0, nan)` is 1.0, `min(nan, 1.0)` is nan. A failed
measure (NaN, see joltkit.sim's measurement convention) among several would then pass as the others'
minimum. `strict_min` / `strict_max` give NaN when any value is NaN or missing, and say which::

    strict_min({"gap1": 2e-9, "gap2": math.nan})    # (nan, "gap2")
    strict_min({"gap1": 2e-9, "gap2": 3e-9})        # (2e-09, "gap1"): the value and the name it came from

Pure Python: the spec checkers import it without ngspice.
"""
from __future__ import annotations

import math
from typing import Mapping


def _value(v) -> float:
    """`v` as a float; NaN for None or anything that is not a number."""
    if v is None:
        return math.nan
    try:
        return float(v)
    except (TypeError, ValueError):
        return math.nan


def not_measured(named: Mapping[str, object]) -> list[str]:
    """The names whose value is missing (None), not a number or NaN, in `named`'s order."""
    return [k for k, v in named.items() if math.isnan(_value(v))]


def _strict(named: Mapping[str, object], pick) -> tuple[float, str]:
    if not named:
        raise ValueError("no values to take the minimum or maximum of")
    missing = not_measured(named)
    if missing:
        return math.nan, ", ".join(missing)
    return pick(((_value(v), k) for k, v in named.items()), key=lambda x: x[0])


def strict_min(named: Mapping[str, object]) -> tuple[float, str]:
    """(smallest value, its name) over `named` {name: value}; (nan, the names without a value, comma
    separated) when any value is None, not a number or NaN. Ties: the first name. ValueError when empty."""
    return _strict(named, min)


def strict_max(named: Mapping[str, object]) -> tuple[float, str]:
    """(largest value, its name) over `named`; NaN as strict_min."""
    return _strict(named, max)
