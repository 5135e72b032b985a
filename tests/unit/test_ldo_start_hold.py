"""The start run's VIN: the ramp's 100 pieces, then VIN held in pieces of START_HOLD_STEP for START_HOLD
(breakpoints that keep ngspice's time step small while the block settles; decks.START_HOLD says why)."""
import re

import pytest

from blocks.ldo.benches import decks as D
from joltkit.sim.ngspice import Point


def _points(pwl: str) -> list[tuple[str, float]]:
    body = re.fullmatch(r"PWL\((.*)\)", pwl.replace("\n+ ", " ")).group(1).split()
    return [(body[i], float(body[i + 1])) for i in range(0, len(body), 2)]


def test_hold_points_follow_the_ramp():
    pts = _points(D.ramp_pwl(2.7, 1e-3, hold=20e-3, hold_step=0.2e-3))
    assert len(pts) == 101 + 100
    assert pts[100] == ("1m", 2.7) and pts[101] == ("1.2m", 2.7) and pts[-1] == ("21m", 2.7)
    assert all(v == 2.7 for _, v in pts[100:])
    assert len(_points(D.ramp_pwl(2.7, 1e-3))) == 101          # no hold: the ramp alone


@pytest.mark.parametrize("hold, step", [(1e-3, 0.0), (0.0, 1e-3), (1e-3, 2e-3), (-1e-3, 1e-4), (1e-3, -1e-4)])
def test_bad_hold_is_refused(hold, step):
    with pytest.raises(ValueError, match="hold"):
        D.ramp_pwl(2.7, 1e-3, hold=hold, hold_step=step)


def test_the_start_deck_holds_vin_after_its_ramp(tmp_path):
    deck = D.start(tmp_path / "net.spice", 0.02)(Point("sf", 125.0, 2.7))
    vin = next(ln for ln in deck.body.splitlines() if ln.startswith("VIN "))
    pts = _points(vin.split(" ", 3)[3])
    times = [t for t, _ in pts]
    assert f"{D.spice_num(D.START_RAMP + D.START_HOLD)}" == times[-1]
    assert len(pts) == D.RAMP_POINTS + 1 + round(D.START_HOLD / D.START_HOLD_STEP)
