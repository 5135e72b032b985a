"""The added rows' limits against the hand analysis's allocation of the specification's VOUT tolerance (no tools).

The vout row's ±3 % (read from spec.yaml through joltkit.spec.table) is split by blocks.ldo.final.allocate into
one share per error term, stacked as the benches judge the row (every op point ± 3σ: a worst-case linear sum).
The generated report (docs/ldo/hand_analysis.md) prints the shares; spec.yaml's added rows must carry those
limits or tighter ones, and the shares must sum to at most the ±3 %.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from blocks.ldo import final
from blocks.ldo import formulas as F
from joltkit.spec import table as spec

REPO = Path(__file__).resolve().parents[2]
LDO_SPEC = REPO / "blocks" / "ldo" / "spec.yaml"
LDO_REPORT = REPO / "docs" / "ldo" / "hand_analysis.md"
VOUT, SPAN = 1.8, 165.0  # the design's VOUT (V) and the temperature row's span (K)
# added row -> the report key of its limit
SHARE_KEYS = {"load_reg": "alloc_load_reg", "line_reg": "alloc_line", "vout_tc": "alloc_tc",
              "vout_mismatch": "alloc_mismatch"}
STEP = {"load_reg": final.ALLOC_STEP_V, "line_reg": final.ALLOC_STEP_V, "vout_tc": final.ALLOC_STEP_TC,
        "vout_mismatch": final.ALLOC_STEP_V}
_SI = {"p": 1e-12, "n": 1e-9, "µ": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}


def report_value(text: str, key: str) -> float:
    """A Part A quantity of the generated report, in SI (the 'value' column of its anchored row)."""
    m = re.search(rf'<a id="{re.escape(key)}"></a>`{re.escape(key)}` \| [^|]* \| ([^|]+) \|', text)
    assert m, f"{key} not in the report"
    v = m.group(1).strip()
    n = re.fullmatch(r"([-−]?[\d.,]+(?:e[-+]?\d+)?)\s*(?:([pnµmkM]?)(V|A|F|Ω|Hz|s)|ppm/K)?", v)
    assert n, f"{key}: cannot read {v!r}"
    return float(n.group(1).replace("−", "-").replace(",", "")) * _SI[n.group(2) or ""]


def budget_terms(text: str) -> dict[str, float]:
    """The final point's VOUT budget (Part A's table 'VOUT budget', the first in the report): term -> V."""
    part = text[text.index("### VOUT error budget"):]
    out = {}
    for name in final.TERM_ROWS:
        m = re.search(rf"^\| {re.escape(name)} \| ([\d.]+) ([pnµm]?)V \|", part, re.M)
        assert m, f"{name} not in the budget table"
        out[name] = float(m.group(1)) * _SI[m.group(2)]
    return out


def vout_window() -> tuple[float, float]:
    """(nominal, half-window in V) of the vout row, from spec.yaml."""
    lim = spec.load(LDO_SPEC).row("vout").limits
    return lim["typ"], min(lim["max"] - lim["typ"], lim["typ"] - lim["min"])


def spec_limits(t: spec.SpecTable) -> dict[str, float]:
    """The added rows' limits as the allocation states them: max of load_reg, line_reg, vout_tc; the
    vout_mismatch window's larger half about its typical value."""
    mm = t.row("vout_mismatch").limits
    return {"load_reg": t.row("load_reg").limits["max"], "line_reg": t.row("line_reg").limits["max"],
            "vout_tc": t.row("vout_tc").limits["max"],
            "vout_mismatch": max(mm["max"] - mm["typ"], mm["typ"] - mm["min"])}


def problems(limits: dict[str, float], shares: dict[str, float], res_corner: float, budget: float) -> list[str]:
    """What breaks the rule: a row's limit looser than its share, or the shares the limits allow (stacked as
    final.limits_sum stacks them) over the vout row's tolerance `budget` (V). [] when none."""
    out = [f"{row}: limit {limits[row]:g} looser than its share {shares[row]:g}"
           for row in SHARE_KEYS if limits[row] > shares[row] * (1 + 1e-9)]
    total = final.limits_sum({**limits, "res_corner": res_corner}, VOUT, SPAN)
    if total > budget * (1 + 1e-9):
        out.append(f"sum {total:g} V over the tolerance {budget:g} V")
    return out


@pytest.fixture(scope="module")
def report() -> str:
    return LDO_REPORT.read_text(encoding="utf-8")


@pytest.fixture(scope="module")
def shares(report: str) -> dict[str, float]:
    return {row: report_value(report, key) for row, key in SHARE_KEYS.items()}


def test_the_tolerance_is_the_specifications_and_the_report_reads_it(report: str) -> None:
    typ, half = vout_window()
    assert (typ, half) == pytest.approx((1.8, 0.054))
    assert final.vout_tolerance(LDO_SPEC) == pytest.approx((1.8, 0.03))
    assert report_value(report, "vout_tol") == pytest.approx(half / typ)


def test_shares_sum_to_at_most_the_vout_rows_tolerance(report: str, shares: dict[str, float]) -> None:
    _, budget = vout_window()
    res = report_value(report, "alloc_res_corner")
    total = final.limits_sum({**shares, "res_corner": res}, VOUT, SPAN)
    assert total <= budget * (1 + 1e-9), total
    assert report_value(report, "alloc_sum") == pytest.approx(total / VOUT, rel=1e-3)  # printed to 4 digits
    assert problems(shares, shares, res, budget) == []


def test_added_rows_carry_their_share_or_tighter(report: str, shares: dict[str, float]) -> None:
    t = spec.load(LDO_SPEC)
    lim = spec_limits(t)
    assert problems(lim, shares, report_value(report, "alloc_res_corner"), vout_window()[1]) == []
    mm = t.row("vout_mismatch").limits
    assert mm["typ"] == pytest.approx(1.8) and mm["max"] - mm["typ"] == pytest.approx(mm["typ"] - mm["min"])


@pytest.mark.parametrize("row", list(SHARE_KEYS))
def test_a_limit_one_step_past_its_share_fails(report: str, shares: dict[str, float], row: str) -> None:
    lim = spec_limits(spec.load(LDO_SPEC))
    lim[row] += STEP[row]
    found = problems(lim, shares, report_value(report, "alloc_res_corner"), vout_window()[1])
    assert found and found[0].startswith(f"{row}: limit"), found


def test_a_share_moved_past_the_tolerance_fails(report: str, shares: dict[str, float]) -> None:
    """Moving the load share by whatever is left of the ±3 % and one step more breaks the sum, even with the
    row's limit equal to the share."""
    _, budget = vout_window()
    res = report_value(report, "alloc_res_corner")
    slack = budget - final.limits_sum({**shares, "res_corner": res}, VOUT, SPAN)
    moved = {**shares, "load_reg": shares["load_reg"] + slack + final.ALLOC_STEP_V}
    found = problems(moved, moved, res, budget)
    assert found and found[0].startswith("sum"), found
    # and a budget one step smaller than the limits' sum fails the same way
    used = final.limits_sum({**shares, "res_corner": res}, VOUT, SPAN)
    assert problems(shares, shares, res, used - final.ALLOC_STEP_V)


def test_shares_are_the_final_points_terms_scaled_and_rounded_down(report: str, shares: dict[str, float]) -> None:
    """Each share is the final point's term × (tolerance / worst-case sum), rounded DOWN by less than a step."""
    g = lambda k: report_value(report, k)
    table = budget_terms(report)  # 3 digits; the keyed quantities carry 4
    terms = {"nominal offset at 27 °C": table["nominal offset at 27 °C"], "temperature (box)": g("vout_drift_kit"),
             "resistor sheet corner": abs(g("vout_res_corner")), "load regulation": g("load_reg"),
             "line regulation": g("line_reg_v"), "mismatch 3σ": 3 * g("sigma_vout")}
    assert set(terms) == set(table) == set(final.TERM_ROWS)
    for name, v in terms.items():  # the budget table is those numbers
        assert table[name] == pytest.approx(v, rel=5e-3), name
    _, budget = vout_window()
    total = F.worst_case_sum(list(terms.values()))
    assert g("vout_err_total") == pytest.approx(total / VOUT, rel=2e-3)
    assert g("alloc_scale") == pytest.approx(budget / total, rel=2e-3)
    raw = dict(zip(terms, F.allocate_proportional(list(terms.values()), budget)))
    want = {"load_reg": raw["load regulation"], "line_reg": raw["line regulation"],
            "vout_tc": raw["temperature (box)"] / (VOUT * SPAN) * 1e6,
            "vout_mismatch": raw["nominal offset at 27 °C"] + raw["mismatch 3σ"]}
    for row, share in want.items():  # the report's inputs carry 4 digits: 0.2 % slack on the raw share
        assert shares[row] <= share * 1.002, row
        assert shares[row] > share * 0.998 - STEP[row], row


def test_allocation_helpers() -> None:
    s = F.allocate_proportional([1.0, -3.0, 6.0], 5.0)
    assert s == pytest.approx([0.5, 1.5, 3.0]) and sum(s) == pytest.approx(5.0)
    assert F.allocate_proportional([1.0, 1.0], 4.0) == pytest.approx([2.0, 2.0])  # room: scaled up alike
    with pytest.raises(ValueError):
        F.allocate_proportional([0.0, 0.0], 1.0)
    assert F.worst_case_sum([3.0, -4.0]) == 7.0  # linear, not root-sum-square (5)
    assert F.floor_to(24.99e-3, 0.1e-3) == pytest.approx(24.9e-3)
    assert F.floor_to(24.9e-3, 0.1e-3) == pytest.approx(24.9e-3)  # a multiple keeps its value
    assert F.floor_to(8.19, 1.0) == 8.0 and F.floor_to(0.0, 1.0) == 0.0
    with pytest.raises(ValueError):
        F.floor_to(1.0, 0.0)
    shares = {n: 1e-3 for n in final.TERM_ROWS}
    lim = final.allocation_limits(shares, VOUT, SPAN)
    assert lim["vout_mismatch"] == pytest.approx(2e-3) and lim["load_reg"] == pytest.approx(1e-3)
    assert lim["vout_tc"] == math.floor(1e-3 / (VOUT * SPAN) * 1e6)
    assert final.limits_sum(lim, VOUT, SPAN) <= 6e-3
