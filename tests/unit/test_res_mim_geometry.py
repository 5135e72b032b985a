"""Pure geometry of the resistor and MiM arrays: matched groups share a centroid, dummies sit where the
docstrings say, and combinations that cannot be drawn are refused by name (no tools needed)."""
import itertools

import pytest

from joltkit.primitives.mim_array import DUMMY as MIM_DUMMY
from joltkit.primitives.mim_array import mim_array, mim_pattern, mim_unit_positions
from joltkit.primitives.res_array import DUMMY as RES_DUMMY
from joltkit.primitives.res_array import res_array, res_pattern, res_pitch, res_unit_positions

GRID = 0.005  # um: centroids must agree to within one grid step

# The proposed gallery sizes (the same entries as GALLERY in tests/integration/test_res_mim_arrays.py,
# which signs them off), checked here for geometry only.
RES_GALLERY = [
    {"builder": "res_array", "size": "small", "params": {"width": 0.35, "length": 5.0, "series": [2, 2]}},
    {"builder": "res_array", "size": "typical",
     "params": {"width": 0.69, "length": 20.0, "series": [2, 8], "taps": {"B": [4]}}},
    {"builder": "res_array", "size": "typical",
     "params": {"width": 1.41, "length": 10.0, "series": [3, 3], "parallel": 2}},
    {"builder": "res_array", "size": "large",
     "params": {"width": 0.35, "length": 40.0, "series": [8, 24], "dummies": 2, "taps": {"B": [8, 16]}}},
]
MIM_GALLERY = [
    {"builder": "mim_array", "size": "small", "params": {"w": 2.0, "l": 2.0, "counts": [1, 2]}},
    {"builder": "mim_array", "size": "typical", "params": {"w": 5.0, "l": 5.0, "counts": [2, 4]}},
    {"builder": "mim_array", "size": "large", "params": {"w": 10.0, "l": 10.0, "counts": [4, 16]}},
]


def _centroids(units):
    groups = {}
    for u in units:
        groups.setdefault(u.role, []).append((u.x, u.y))
    return {k: (sum(x for x, _ in v) / len(v), sum(y for _, y in v) / len(v)) for k, v in groups.items()}


RES_CASES = [dict(e["params"]) for e in RES_GALLERY] + [
    dict(width=0.35, series=(3, 4, 2)), dict(width=0.69, series=(1,), dummies=0),
    dict(width=0.35, series=(2, 6, 4, 2, 2, 8), parallel=1), dict(width=1.41, series=(1, 3), parallel=2),
]


@pytest.mark.parametrize("kw", RES_CASES, ids=str)
def test_res_groups_share_centroid_and_dummies_at_ends(kw):
    kw = {k: v for k, v in kw.items() if k in ("width", "series", "parallel", "dummies")}
    units = res_unit_positions(**kw)
    d = kw.get("dummies", 1)
    p = kw.get("parallel", 1)
    pitch = res_pitch(kw["width"])
    # dummies: exactly the first and last `dummies` slots
    assert [u.slot for u in units if u.role == RES_DUMMY] == list(range(d)) + list(range(len(units) - d, len(units)))
    # slots evenly spaced at the pitch, centred on the origin
    xs = [u.x for u in units]
    assert all(abs(b - a - pitch) < 1e-9 for a, b in zip(xs, xs[1:]))
    assert abs(sum(xs)) < 1e-6
    # each resistor has series*parallel units, every string has every position once
    for name, s in zip("ABCDEF", kw["series"]):
        mine = [u for u in units if u.role == name]
        assert len(mine) == s * p
        assert sorted((u.branch, u.segment) for u in mine) == sorted(itertools.product(range(p), range(s)))
    cents = _centroids([u for u in units if u.role != RES_DUMMY])
    for cx, cy in cents.values():
        assert abs(cx) <= GRID / 2 and abs(cy) <= GRID / 2
    # mirror symmetric pattern
    roles = [u.role for u in units]
    assert roles == roles[::-1]


def test_res_pattern_interleaves():
    assert res_pattern([2, 4], 1) == ["dummy", "B", "A", "B", "B", "A", "B", "dummy"]
    assert res_pattern([2, 2], 0) == ["A", "B", "B", "A"]
    assert res_pattern([1, 2], 0) == ["B", "A", "B"]


MIM_CASES = [dict(e["params"]) for e in MIM_GALLERY] + [
    dict(counts=(2, 2)), dict(counts=(1, 4)), dict(counts=(2, 8)), dict(counts=(4, 4, 8)), dict(counts=(8, 8)),
    dict(counts=(1, 2, 2, 4), rows=3), dict(counts=(2, 2), dummies=False), dict(w=3.0, l=7.0, counts=(2, 4, 8), rows=2),
]


@pytest.mark.parametrize("kw", MIM_CASES, ids=str)
def test_mim_groups_share_centroid_and_dummy_ring(kw):
    units = mim_unit_positions(**kw)
    counts = kw["counts"]
    cents = _centroids([u for u in units if u.role != MIM_DUMMY])
    assert set(cents) == set("ABCDEF"[:len(counts)])
    for cx, cy in cents.values():
        assert abs(cx) <= GRID / 2 and abs(cy) <= GRID / 2
    for name, n in zip("ABCDEF", counts):
        assert sum(u.role == name for u in units) == n
    active = [u for u in units if u.role != MIM_DUMMY]
    rows = max(u.row for u in active) + 1
    cols = max(u.col for u in active) + 1
    assert rows * cols == sum(counts)
    assert {(u.row, u.col) for u in active} == set(itertools.product(range(rows), range(cols)))
    dummies = [u for u in units if u.role == MIM_DUMMY]
    if kw.get("dummies", True):
        # one full ring: rows -1 and `rows`, columns -1 and `cols`, nothing else
        ring = {(r, c) for r in range(-1, rows + 1) for c in range(-1, cols + 1)
                if r in (-1, rows) or c in (-1, cols)}
        assert {(u.row, u.col) for u in dummies} == ring and len(dummies) == len(ring)
    else:
        assert not dummies
    # uniform grid centred on the origin
    xs = sorted({u.x for u in units})
    ys = sorted({u.y for u in units})
    assert abs(xs[0] + xs[-1]) < 1e-6 and abs(ys[0] + ys[-1]) < 1e-6
    assert len({round(b - a, 6) for a, b in zip(xs, xs[1:])}) <= 1
    assert len({round(b - a, 6) for a, b in zip(ys, ys[1:])}) <= 1


def test_mim_pattern_examples():
    assert mim_pattern([2, 2], 2, 2) == [["A", "B"], ["B", "A"]]
    assert mim_pattern([1, 2], 1, 3) == [["B", "A", "B"]]
    grid = mim_pattern([8, 8], 4, 4)  # a checkerboard
    assert all(grid[r][c] != grid[r][c + 1] for r in range(4) for c in range(3))


@pytest.mark.parametrize("kwargs, message", [
    (dict(width=0.5), "width=0.5: allowed 0.35, 0.69, 1.41"),
    (dict(length=0.5), r"length=0.5: allowed 1.0 .. 100.0"),
    (dict(length=10.001), "length=10.001 um is off the 0.01 um grid"),
    (dict(series=()), r"series=\(\): give 1..6"),
    (dict(series=(2, 0)), "each count must be an integer >= 1"),
    (dict(series=(3, 5)), "resistors A, B all have an odd unit count"),
    (dict(parallel=0), "parallel=0: allowed an integer 1..16"),
    (dict(dummies=-1), "dummies=-1: allowed an integer 0..8"),
    (dict(series=(64, 64)), "130 units .* exceed the 128"),
    (dict(taps={"C": [1]}), "taps: unknown resistor 'C'"),
    (dict(taps={"B": [4]}), "taps: B node 4 out of range; allowed 1..3"),
    (dict(taps={"A": [1, 1]}), r"taps: A lists node\(s\) twice"),
])
def test_res_array_rejects(kwargs, message):
    with pytest.raises(ValueError, match=message):
        res_array(**kwargs)


@pytest.mark.parametrize("kwargs, message", [
    (dict(w=1.0), r"w=1.0: allowed 2.0 .. 30.0"),
    (dict(l=40.0), r"l=40.0: allowed 2.0 .. 30.0"),
    (dict(w=5.003), "w=5.003 um is off the 0.01 um grid"),
    (dict(counts=(1, 1)), "capacitors A, B have odd unit counts"),
    (dict(counts=(2, 0)), "each count must be an integer >= 1"),
    (dict(counts=(2, 2), rows=3), "rows=3: the unit total 4"),
    (dict(counts=(1, 3), rows=2), r"rows=2 x cols=2: no common-centroid arrangement"),
    (dict(counts=(2, 4), rows=0), "rows=0: allowed a positive integer"),
    (dict(dummies=2), "dummies=2: allowed True"),
])
def test_mim_array_rejects(kwargs, message):
    with pytest.raises(ValueError, match=message):
        mim_array(**kwargs)


def test_cell_names_are_deterministic():
    from joltkit.primitives.mim_array import mim_array_name
    from joltkit.primitives.res_array import res_array_name
    assert res_array_name(0.35, 40.0, [8, 24], 1, 2, {"B": [8, 16]}) == "jk_res_w0p35_l40_s8-24_p1_d2_tB8-16"
    assert mim_array_name(5.0, 5.0, [2, 4], 2, True) == "jk_mim_w5_l5_c2-4_r2_d1"
