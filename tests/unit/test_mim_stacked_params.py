"""mim_array(stacked=...): the option's bad values are refused naming them (no tools)."""
import pytest

from joltkit.primitives.mim_array import STACK_MIN, mim_array


@pytest.mark.parametrize("stacked", [1, "yes", None])
def test_stacked_must_be_a_bool(stacked):
    with pytest.raises(ValueError, match="stacked="):
        mim_array(w=10.0, l=10.0, counts=[2, 2], stacked=stacked)


@pytest.mark.parametrize("w, l", [(STACK_MIN - 0.5, 10.0), (10.0, STACK_MIN - 0.5), (2.0, 2.0)])
def test_stacked_unit_below_the_smallest_side_is_refused(w, l):
    with pytest.raises(ValueError, match="stacked=True"):
        mim_array(w=w, l=l, counts=[2, 2], stacked=True)
