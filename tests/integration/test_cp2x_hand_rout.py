"""The hand analysis's Rout against the settled bench: docs/cp2x/hand_analysis.md's `rout_tt` (the two-phase
formula on the page's Ron table, tt, 27 °C, 1.8 V, 20 MHz) and `load_step` at the same point on the schematic
netlist, both windows settled.

Tolerance ±10 %: at tt they agree within a few per cent (the page's section 10 says why the slow corners are
a few per cent apart); a factor of 2 either way fails, and so does the capacitors' term 1/(2 f C) alone
(about 20 % under the bench)."""
from pathlib import Path

import pytest

from blocks.cp2x import benches, check, circuit, report
from blocks.cp2x.design import DESIGN

pytestmark = pytest.mark.tools

PAGE = Path(__file__).resolve().parents[2] / "docs" / "cp2x" / "hand_analysis.md"
TOLERANCE = 0.10


def within(hand: float, bench: float) -> bool:
    return abs(hand / bench - 1) <= TOLERANCE


def test_tolerance_catches_a_factor_of_two_and_the_capacitor_term_alone():
    page = PAGE.read_text()
    hand, ssl = report.read_quantity(page, "rout_tt", "Ω"), report.read_quantity(page, "rout_ssl", "Ω")
    assert within(hand, hand) and not within(2 * hand, hand) and not within(hand / 2, hand)
    # just inside and just past the tolerance, on each side
    assert within(hand * 1.099, hand) and within(hand * 0.901, hand)
    assert not within(hand * 1.101, hand) and not within(hand * 0.899, hand)
    assert not within(ssl, hand)  # 1/(2 f C) alone: the switches' share is more than the tolerance


def test_hand_rout_against_the_settled_bench(build: Path):
    page = PAGE.read_text()
    assert report.design_differences(page, DESIGN) == []
    hand = report.read_quantity(page, "rout_tt", "Ω")
    netlist = circuit.export()
    rec = benches.run_cases([benches.Case("load_step", "tt", 27.0, DESIGN.vdd, DESIGN.f_clk)], netlist,
                            build / "cp2x_hand_rout", DESIGN, workers=1)[0]
    r = check.derive(rec, DESIGN)
    assert check.settled(r), check.unsettled_text(r)
    assert within(hand, r["rout"]), f"hand {hand:.0f} Ω, bench {r['rout']:.0f} Ω (±{TOLERANCE:.0%})"
