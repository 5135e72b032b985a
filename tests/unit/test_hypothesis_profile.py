"""The hypothesis profile tests/conftest.py loads: fixed examples, no database, no time limit, in every
property test (also where a test's own @settings names other fields)."""
from __future__ import annotations

from hypothesis import given, settings
from hypothesis import strategies as st


def _draw_ten() -> list[int]:
    seen: list[int] = []

    @settings(max_examples=10)  # names only the count, as tests/unit/test_property_campaign.py does
    @given(st.integers(0, 10**9))
    def check(x: int) -> None:
        seen.append(x)

    check()
    return seen


def test_profile_loaded() -> None:
    now = settings()
    assert settings._current_profile == "joltkit"
    assert now.derandomize is True and now.database is None and now.deadline is None


def test_same_examples_every_run() -> None:
    """Two runs of the same property draw the same examples (a randomized run would differ with
    overwhelming probability over 10 draws from 10^9 values)."""
    first, second = _draw_ten(), _draw_ten()
    assert first == second and len(set(first)) > 1
