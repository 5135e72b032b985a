"""docs/cp2x/hand_analysis.md is the page of the present design (section 0 holds blocks/cp2x/design.py's
sizes), and the readers that take its numbers back (blocks/cp2x/report.py) refuse what they cannot read
(no tools)."""
from pathlib import Path

import pytest

from blocks.cp2x import report
from blocks.cp2x.design import DESIGN

PAGE = Path(__file__).resolve().parents[2] / "docs" / "cp2x" / "hand_analysis.md"


def test_the_committed_page_is_of_the_present_design():
    assert report.design_differences(PAGE.read_text(), DESIGN) == []


def test_a_page_of_other_sizes_is_told_apart():
    text = PAGE.read_text().replace(f"| wp | {DESIGN.wp!r} |", f"| wp | {DESIGN.wp + 1!r} |")
    assert report.design_differences(text, DESIGN) == [f"wp: page {DESIGN.wp + 1!r}, design {DESIGN.wp!r}"]
    assert report.design_differences(PAGE.read_text(), DESIGN.variant(wn=DESIGN.wn + 2)) != []


def test_read_quantity_scales_and_refuses():
    row = '| <a id="rout_tt"></a>`rout_tt` | Rout | 2.913 kΩ | f | tt |'
    assert report.read_quantity(row, "rout_tt", "Ω") == pytest.approx(2913.0)
    assert report.read_quantity(row.replace("2.913 kΩ", "25.01 µA"), "rout_tt", "A") == pytest.approx(25.01e-6)
    with pytest.raises(ValueError, match="rout_tt"):
        report.read_quantity(row.replace("2.913 kΩ", "n/a"), "rout_tt", "Ω")
    with pytest.raises(ValueError, match="rout_tt"):
        report.read_quantity(row + "\n" + row, "rout_tt", "Ω")
    with pytest.raises(ValueError, match="rout_max"):
        report.read_quantity(row, "rout_max", "Ω")
    with pytest.raises(ValueError, match="Design table"):
        report.read_design("# no table")


def _result(corner: str, rout: float):
    from blocks.cp2x.hand import Cond, CondResult
    return CondResult(Cond(corner, 27.0, 1.8), *([0.0] * 4), rout, *([0.0] * 14))


def test_slowest_takes_the_highest_rout_in_either_order():
    from blocks.cp2x.hand import slowest
    lo, hi = _result("sf", 2900.0), _result("ss", 3100.0)
    assert slowest([lo, hi]) is hi and slowest([hi, lo]) is hi
    with pytest.raises(ValueError):
        slowest([])
