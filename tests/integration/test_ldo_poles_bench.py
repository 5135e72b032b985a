"""The pole hand analysis (blocks.ldo.poles) against the loop bench at tt 27 °C 2.7 V and the pm row's four
loads: the hand's crossover within poles.FC_RATIO of the bench's and its phase margin within poles.PM_TOL
degrees (a factor of 2 in fc, or a pole or zero dropped from the product, fails). The hand takes its ops from
the same start states as the bench (one start run per load, about 15–20 s each); the whole test takes about
a minute on 2 cores."""
from __future__ import annotations

import numpy as np
import pytest

from blocks.ldo import poles as P
from blocks.ldo.benches import __main__ as B

pytestmark = pytest.mark.tools


@pytest.fixture(scope="module")
def both(tmp_path_factory) -> tuple[dict, list]:
    root = tmp_path_factory.mktemp("ldo_poles")
    todo = [B._loop("tt", B.T_TYP, 2.7, il) for il in B.AC_LOADS]
    data = B.run("short", todo=todo, root=root / "bench", jobs=2)
    bench = P.bench_of(data)
    starts = P.bench_starts(root / "bench", data)
    hand = P.run([2.7], root=root / "hand", jobs=2, net=root / "bench" / "joltkit_ldo_sim.spice", starts=starts)
    return bench, hand


def test_every_point_ran(both) -> None:
    bench, hand = both
    assert len(hand) == len(B.AC_LOADS) == 4
    for r in hand:
        assert r.error is None, f"{r.iload:g} A: {r.error}"
        assert (2.7, r.iload) in bench, f"no bench case at {r.iload:g} A"


def test_hand_crossover_and_margin_agree_with_the_bench(both) -> None:
    bench, hand = both
    bad = []
    for r in hand:
        b = bench[(2.7, r.iload)]
        why = P.agrees(r.result["fc"], b["fc"], r.result["pm"], b["pm"])
        print(f"{r.iload:g} A: hand fc {r.result['fc']:.4g} Hz PM {r.result['pm']:.1f}°, bench fc {b['fc']:.4g} Hz "
              f"PM {b['pm']:.1f}°")
        bad += [f"{r.iload:g} A: {w}" for w in why]
        # the planted check: the same comparison with the hand's crossover off by 2 fails at every load
        for k in (2.0, 0.5):
            assert P.agrees(r.result["fc"] * k, b["fc"], r.result["pm"], b["pm"]), (r.iload, k)
    assert not bad, "; ".join(bad)


def test_hand_dc_gain_agrees_with_the_bench_at_its_first_frequency(both) -> None:
    # the bench's T0 is |T| at its sweep's first frequency (1 Hz), below the output pole only above 1 µA
    bench, hand = both
    for r in hand:
        b = bench[(2.7, r.iload)]
        t1 = abs(P.loop_gain(r.loop)(np.array([1.0]))[0])
        assert t1 == pytest.approx(b["t0"], rel=0.25), r.iload


def test_the_zero_tracks_the_load(both) -> None:
    # R_triode falls with the pass current: at each heavier load the zero's resistance is lower
    _, hand = both
    rows = sorted(hand, key=lambda r: r.iload)
    rz = [r.result["r_z"] for r in rows]
    assert all(a > b for a, b in zip(rz, rz[1:])), rz
    assert rz[0] > 1e8 and rows[-1].result["r_tri"] < rows[-1].result["r_zs"], rz
