"""PNP centroid array, pure geometry: E1 and EN share a centroid, dummies sit on the outer ring, and
parameters the generator cannot draw are refused by name."""
import pytest

from joltkit.primitives.pnp_array import PITCH, pnp_array, pnp_name, pnp_plan, ratio_pin

GRIDS = [(3, 3, False), (3, 3, True), (5, 5, True), (3, 5, False), (9, 7, True)]


def _centroid(units):
    return sum(u.x for u in units) / len(units), sum(u.y for u in units) / len(units)


@pytest.mark.parametrize("nx, ny, dummies", GRIDS)
def test_e1_and_en_share_a_centroid(nx, ny, dummies):
    plan = pnp_plan(nx, ny, dummies)
    e1 = [u for u in plan if u.role == "E1"]
    en = [u for u in plan if u.role == ratio_pin(nx, ny)]
    assert len(e1) == 1 and len(en) == nx * ny - 1
    (x1, y1), (xn, yn) = _centroid(e1), _centroid(en)
    assert abs(x1 - xn) <= 0.005 and abs(y1 - yn) <= 0.005
    assert (x1, y1) == (0.0, 0.0)  # the docstring's origin: the array centre is the E1 centre


@pytest.mark.parametrize("nx, ny, dummies", GRIDS)
def test_dummies_fill_the_outer_ring_only(nx, ny, dummies):
    plan = pnp_plan(nx, ny, dummies)
    cols, rows = nx + 2 * dummies, ny + 2 * dummies
    assert len(plan) == cols * rows
    outer = {(u.col, u.row) for u in plan if u.col in (0, cols - 1) or u.row in (0, rows - 1)}
    dummy = {(u.col, u.row) for u in plan if u.role == "dummy"}
    assert dummy == (outer if dummies else set())
    assert len(dummy) == (2 * (nx + 2) + 2 * ny if dummies else 0)


def test_positions_on_pitch_and_grid():
    plan = pnp_plan(3, 3, True)
    for u in plan:
        assert abs(u.x - (u.col - 2) * PITCH) < 1e-9 and abs(u.y - (u.row - 2) * PITCH) < 1e-9
        assert abs(round(u.x / 0.005) * 0.005 - u.x) < 1e-9
    centre = [u for u in plan if u.role == "E1"][0]
    assert (centre.col, centre.row) == (2, 2)


def test_names_and_pins():
    assert ratio_pin(3, 3) == "E8" and ratio_pin(5, 5) == "E24" and ratio_pin(3, 5) == "E14"
    assert pnp_name(3, 3, True) == "jk_pnp_3x3_dum" and pnp_name(5, 3, False) == "jk_pnp_5x3"


@pytest.mark.parametrize("kwargs, message", [
    (dict(nx=4), "nx=4 is even: no unit sits at the centre; allowed odd nx in \\[3, 9\\]"),
    (dict(ny=6), "ny=6 is even"),
    (dict(nx=1), "nx=1 out of range; allowed odd nx in \\[3, 9\\]"),
    (dict(ny=11), "ny=11 out of range"),
    (dict(nx=3.0), "nx=3.0 must be an odd integer in \\[3, 9\\]"),
    (dict(nx=True), "nx=True must be an odd integer"),
    (dict(dummies="yes"), "dummies='yes' must be True or False"),
])
def test_bad_input_named(kwargs, message):
    with pytest.raises(ValueError, match=message):
        pnp_plan(**kwargs)
    with pytest.raises(ValueError, match=message):  # refused before any tool runs
        pnp_array(**kwargs)
