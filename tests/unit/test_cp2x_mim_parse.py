"""Parsing of Magic PEX capacitors in blocks.cp2x.mim_pex (no tools)."""
import pytest

from blocks.cp2x import layout, mim_pex

NETLIST = """.subckt u TOP BOT
X0 TOP.t0 BOT.t0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
R0 TOP TOP.t0 0.0248
C0 BOT TOP 78.9944f
C1 TOP w_0_0# 13.85f
C2 BOT VSUBS 40.9757f
C3 BOT.t0 VSUBS 56.2569f
C4 TOP.t0 VSUBS 68.2615f
C5 TOPX VSUBS 1p
.ends
"""


def test_value_prefixes():
    """mim_pex reads capacitor values with blocks/cp2x/pex_budget.value (one parser for both)."""
    assert mim_pex.pex_budget.value("78.9944f") == pytest.approx(78.9944e-15)
    assert mim_pex.pex_budget.value("1.5p") == pytest.approx(1.5e-12)
    assert mim_pex.pex_budget.value("2e-15") == pytest.approx(2e-15)
    with pytest.raises(ValueError, match="capacitor value 'abc'"):
        mim_pex.pex_budget.value("abc")


def test_parse_caps_sums_network_nodes_only():
    c_sub, c_other, mims = mim_pex.parse_caps(NETLIST, "BOT")
    assert c_sub == pytest.approx((40.9757 + 56.2569) * 1e-15)
    assert c_other == pytest.approx(78.9944e-15)
    assert mims == 1
    # w_0_0# is Magic's substrate name in a cell without a substrate port; TOPX is another net
    c_sub, c_other, _ = mim_pex.parse_caps(NETLIST, "TOP")
    assert c_sub == pytest.approx((68.2615 + 13.85) * 1e-15)
    assert c_other == pytest.approx(78.9944e-15)


def test_size_checked():
    with pytest.raises(ValueError, match="MiM w 40"):
        mim_pex.run(w=40.0)


def test_resistance_nets_leave_out_plates():
    nets = layout.resistance_nets()
    assert "VDD" in nets and "X1" in nets
    assert not set(nets) & layout.PLATE_NETS
