import pytest

from joltkit.primitives.mirror import mirror_counts
from joltkit.primitives.mos_array import DUMMY, centroid, centroid_pattern, with_dummies

CASES = [
    ({"REF": 1, "OUT": 2}, 1), ({"REF": 1, "OUT": 8}, 1), ({"REF": 2, "OUT": 2}, 2), ({"REF": 2, "OUT": 16}, 2),
    ({"REF": 1, "OUT1": 2, "OUT2": 4}, 1), ({"REF": 2, "OUT1": 4, "OUT2": 8}, 2), ({"A": 2, "B": 2}, 2),
    ({"A": 4, "B": 4}, 2), ({"A": 8, "B": 8}, 4), ({"A": 3, "B": 6}, 3),
]


@pytest.mark.parametrize("counts, rows", CASES)
def test_every_group_has_the_array_centre_as_centroid(counts, rows):
    grid = centroid_pattern(counts, rows)
    assert len(grid) == rows and len({len(r) for r in grid}) == 1
    cx, cy = (len(grid[0]) - 1) / 2, (rows - 1) / 2
    for g, n in counts.items():
        assert sum(row.count(g) for row in grid) == n
        x, y = centroid(grid, g)
        assert abs(x - cx) < 1e-9 and abs(y - cy) < 1e-9, (g, x, y)


def test_two_rows_cross_quad():
    assert centroid_pattern({"A": 2, "B": 2}, 2) == [["A", "B"], ["B", "A"]]


@pytest.mark.parametrize("counts, rows, message", [
    ({"REF": 1, "OUT": 1}, 1, "groups \\['REF', 'OUT'\\] have odd counts"),
    ({"REF": 1, "OUT": 1}, 2, "have odd counts; allowed: all counts even"),
    ({"REF": 1, "OUT": 3}, 1, "have odd counts"),
    ({"A": 2, "B": 3}, 2, "5 units do not fill 2 rows"),
    ({"A": 0, "B": 2}, 1, "A=0 must be an integer >= 1"),
    ({"A": 2, "B": 2}, 0, "rows=0 must be an integer >= 1"),
])
def test_impossible_arrangements_are_refused(counts, rows, message):
    with pytest.raises(ValueError, match=message):
        centroid_pattern(counts, rows)


def test_dummies_at_both_ends_of_every_row():
    grid = with_dummies(centroid_pattern({"A": 4, "B": 4}, 2), 2)
    for row in grid:
        assert row[:2] == [DUMMY, DUMMY] and row[-2:] == [DUMMY, DUMMY]
        assert DUMMY not in row[2:-2]
    with pytest.raises(ValueError, match="n_dummy=-1"):
        with_dummies(grid, -1)


def test_mirror_counts():
    assert mirror_counts((1, 2, 4), 2) == {"REF": 2, "OUT1": 4, "OUT2": 8}
    assert mirror_counts((1, 8), 1) == {"REF": 1, "OUT": 8}
    with pytest.raises(ValueError, match="ratio 0"):
        mirror_counts((1, 0), 1)
    with pytest.raises(ValueError, match="at least one output"):
        mirror_counts((1,), 1)
