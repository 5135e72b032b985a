"""Pure parts of the views: LEF pin specs and text, pin comparison, model wrapper netlists, the pump
model's deck filter, the LDO fit's closed-form steps."""
import math

import pytest

from blocks.cp2x import model_fit as CP
from blocks.ldo import model_fit as LDO
from joltkit.sim.ngspice import Deck
from joltkit.views import lef as L
from joltkit.views import osdi as O


def test_pinspec_parse_and_defaults():
    assert L.PinSpec.parse("VIN").use == "POWER"
    assert L.PinSpec.parse("VSS").use == "GROUND"
    s = L.PinSpec.parse("clk:input:clock")
    assert (s.name, s.direction, s.use) == ("clk", "INPUT", "CLOCK")
    for bad in ("a b", "X:SIDEWAYS", "X:INPUT:MAGIC", "A:B:C:D"):
        with pytest.raises(ValueError):
            L.PinSpec.parse(bad)


def test_lef_text_holds_size_pins_and_obs():
    a = L.Abstract("cellx", (3.0, 2.0), (0.5, 0.25), {"A": {"met1": [(0, 0, 1, 0.5)]}},
                   {"A": L.PinSpec("A")}, {"met1": [(1.5, 0, 3, 2)], "li1": [(0, 1, 3, 2)]})
    t = L.lef_text(a)
    assert "MACRO cellx" in t and "SIZE 3.000 BY 2.000 ;" in t and "FOREIGN cellx 0.500 0.250 ;" in t
    assert "PIN A" in t and "RECT 0.000 0.000 1.000 0.500 ;" in t
    assert t.index("OBS") > t.index("END A") and "LAYER li1 ;" in t
    assert t.rstrip().endswith("END LIBRARY")


def test_compare_pins_equal_cover_and_differences():
    want = {"A": {"met1": [(0, 0, 2, 1)]}}
    split = {"A": {"met1": [(0, 0, 1, 1), (1, 0, 2, 1)]}}
    assert L.compare_pins(split, want) == []
    assert L.compare_pins({"A": {"met1": [(0, 0, 2, 1.5)]}}, want)
    assert L.compare_pins({"A": {"met2": [(0, 0, 2, 1)]}}, want)
    assert L.compare_pins({}, want) == ["pin A missing from the read-back"]


def test_wrapper_netlist(tmp_path):
    p = O.wrapper_netlist(tmp_path / "w.spice", "blk", ["A", "B"], "mod_va", ["A", "B", "s"], {"k": 1.5e-6})
    t = p.read_text()
    assert ".subckt blk A B" in t and "N1 A B s blk_model" in t and "mod_va k=1.5e-06" in t
    with pytest.raises(ValueError):
        O.wrapper_netlist(tmp_path / "x.spice", "blk", ["A"], "m", ["A"], {"k": math.nan})
    with pytest.raises(ValueError):
        O.wrapper_netlist(tmp_path / "x.spice", "1bad name", ["A"], "m", ["A"], {})


def test_cp2x_model_deck_drops_internal_node_measures():
    ctl = "\n".join(["save all @m.xdut.xmn1.m[id]", "tran 1n 1u",
                     "meas tran vavg avg v(VOUT) from=0 to=1u",
                     "meas tran gap1 trig v(xdut.ca) val=1 rise=1 targ v(xdut.cb) val=1 fall=1",
                     "let isw = abs(@m.xdut.xmn1.m[id])", "meas tran qsw integ isw from=0 to=1u"])
    d = CP.model_deck(Deck("body", ctl, {"vout": "vavg", "gap1": "gap1", "qsw": "qsw/10"}))
    assert "xdut" not in d.control and "qsw" not in d.control and "meas tran vavg" in d.control
    assert d.measures == {"vout": "vavg"}
    with pytest.raises(ValueError):
        CP.model_deck(Deck("body", "plot v(xdut.ca)", {}))
    d = CP.model_deck(Deck("body", "wrdata w.txt v(VOUT) v(xdut.ca)\ntran 1n 1u", {}))
    assert d.control == "tran 1n 1u"


def test_ldo_line_terms_and_secant():
    k, k2 = LDO._line_terms(2.8e-3, 5e-4, 0.0, 0.0)
    span = LDO.VIN_HI - LDO.VIN_LO
    assert k * span + k2 * span ** 2 == pytest.approx(2.8e-3)
    assert k + 2 * k2 * (LDO.VIN_PSRR - LDO.VIN_LO) == pytest.approx(5e-4)
    # y = 2x: from (1, 2) towards 6 with a known previous point (0, 0) -> x = 3; step limit holds
    assert LDO._secant((0.0, 0.0), (1.0, 2.0), 6.0, 1.0, 10.0) == pytest.approx(3.0)
    assert LDO._secant((0.0, 0.0), (1.0, 2.0), 6.0, 1.0, 0.5) == pytest.approx(1.5)
