"""blocks/cp2x/pex_budget.py: the extracted capacitors summed per pair of nets and the no-load current each
group of switched nets draws for them (pure; no tools)."""
import math

import pytest

from blocks.cp2x import pex_budget as pb

NETLIST = """* joltkit: Magic extraction style ngspice()
.subckt joltkit_cp2x VDD VOUT VSS CLK
X8 A CA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
R0 CA.t1 CA.t0 0.5
C0 CA VSS 100f
C1 CA.t1 VSS.t3 0.02p
C2 A CA 80f
C3 A B 2f
C4 A VOUT 10f
C5 GA KA 50f
C6 KA VSS 20f
C7 X1 VSS 5f
C8 a_1_2# VDD 3f
C9 X1 A 1f
C10 CLK VSS 7f
C11 CLK X1 4f
C12 VDD VSS 900f
C13 CA.t0 CA.t1 6f
C14 VDD VSS -0
.ends
"""


def test_pair_caps_sums_each_net_over_its_network_nodes():
    caps = pb.pair_caps(NETLIST)
    assert caps[("CA", "VSS")] == pytest.approx(120e-15)   # CA and CA.t1 to VSS and VSS.t3
    assert caps[("A", "CA")] == pytest.approx(80e-15)
    assert ("CA", "CA") not in caps                         # between two nodes of one net: left out
    assert caps[("VDD", "VSS")] == pytest.approx(900e-15)   # "-0" parses as zero
    assert pb.net_of("VDD.t79") == "VDD" and pb.net_of("VDD.n3") == "VDD" and pb.net_of("a_1_2#") == "a_1_2#"


@pytest.mark.parametrize("text, unit", [("0.5f", 0.5e-15), ("2p", 2e-12), ("3e-15", 3e-15), ("7a", 7e-18),
                                        ("-0", 0.0), ("1.5n", 1.5e-9), ("2fF", 2e-15)])
def test_value_scales(text, unit):
    assert pb.value(text) == pytest.approx(unit)


@pytest.mark.parametrize("line", ["C1 A VSS", "C1 A VSS 1.2x", "C1 A VSS f"])
def test_a_garbled_capacitor_line_is_refused_naming_it(line):
    with pytest.raises(ValueError, match="line 1|capacitor value"):
        pb.pair_caps(line + "\n")


def test_budget_weights_each_kind_of_capacitor():
    vdd, f = 1.8, 20e6
    shares = {s.group: s for s in pb.budget(pb.pair_caps(NETLIST), vdd, f)}
    assert list(shares) == list(pb.GROUPS)
    # bottom plates: CA to VSS (120 fF) once per period; A-CA moves together: nothing
    assert shares["bottom plates"].c_static == pytest.approx(120e-15)
    assert shares["bottom plates"].current == pytest.approx(120e-15 * vdd * f)
    # pump nodes: A-VOUT 10 fF static; A-B 2 fF anti-phase: 4 C V f, half on each side (both pump nodes)
    pn = shares["pump nodes"]
    assert pn.c_static == pytest.approx(10e-15) and pn.c_anti == pytest.approx(2e-15)
    assert pn.current == pytest.approx((10e-15 + 4 * 2e-15) * vdd * f)
    assert pn.c_equiv == pytest.approx(18e-15)
    # boost nodes: KA-VSS 20 fF; GA-KA (a MiM's plates) nothing
    assert shares["boost nodes"].current == pytest.approx(20e-15 * vdd * f)
    # clock path: X1-VSS 5, internal net 3, X1-A 1 (counted on the clock side), CLK-X1 4; CLK-VSS is the source's
    assert shares["clock path"].c_static == pytest.approx(13e-15)


def test_anti_phase_costs_four_times_a_static_capacitor_and_in_phase_nothing():
    static = pb.budget({("A", "VSS"): 1e-15}, 1.0, 1.0)
    anti = pb.budget({("A", "B"): 1e-15}, 1.0, 1.0)
    inphase = pb.budget({("A", "CA"): 1e-15}, 1.0, 1.0)
    total = lambda shares: sum(s.current for s in shares)
    assert total(anti) == pytest.approx(4 * total(static))
    assert total(inphase) == 0.0
    # the phases as the circuit has them: A with CA, GB, KB; B with CB, GA, KA
    assert total(pb.budget({("A", "GA"): 1e-15}, 1.0, 1.0)) == pytest.approx(4e-15)
    assert total(pb.budget({("A", "GB"): 1e-15}, 1.0, 1.0)) == 0.0


@pytest.mark.parametrize("vdd, f", [(0.0, 20e6), (1.8, 0.0), (-1.8, 20e6), (1.8, math.nan)])
def test_budget_refuses_a_supply_or_clock_that_is_not_positive(vdd, f):
    with pytest.raises(ValueError):
        pb.budget({("A", "VSS"): 1e-15}, vdd, f)
