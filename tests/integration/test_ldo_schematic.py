"""joltkit_ldo: the xschem LVS netlist exports and regulates at the typical DC point (tt, 27 °C, VIN 3.3 V)."""
import re
from pathlib import Path

import pytest

from blocks.ldo import circuit
from blocks.ldo.benches import decks as D
from joltkit.sim import ngspice as ng
from joltkit.spec import table as spec_table
from joltkit.verify.lvs import subckt_pins

pytestmark = pytest.mark.tools


def test_netlist_exports_and_regulates_at_typical(tmp_path):
    net = circuit.write(sch=tmp_path / "joltkit_ldo.sch", outdir=tmp_path / "net")
    text = net.read_text()
    assert subckt_pins(text, "joltkit_ldo") == ["VIN", "VOUT", "VSS"]
    # kit devices only: every instance is a subckt call of a sky130_fd_pr device
    inst = [ln for ln in text.splitlines() if ln and ln[0].isalpha() and not ln.startswith(".")]
    assert inst and all(ln.startswith("X") and "sky130_fd_pr__" in ln for ln in inst)
    d = circuit.Design()
    assert re.search(rf"^XMP VOUT pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L={d.pass_l:g} W={d.pass_w:g}\S* "
                     rf"nf={d.pass_nf}\b", text, re.M)

    spec = spec_table.load(circuit.HERE / "spec.yaml")
    vout_lim = spec.row("vout").limits
    iq_max = spec.row("iq").limits["max"]
    # the op from the block's own start at the point, as the benches take it
    from blocks.ldo.benches.__main__ import StateKey, run_start
    start = run_start(StateKey("tt", 27.0, 3.3, D.LOADS["1u"]), D.sim_netlist(net, tmp_path / "sim.spice"),
                      tmp_path / "start")
    assert "error" not in start, start.get("error")
    deck = D.dc(net, Path(start["state"]))(ng.Point("tt", 27, 3.3))
    # the timeout only guards against a hung ngspice (the blocks' own long runs use 1800 s); no pass/fail on time
    res = ng.run(ng.write_deck(tmp_path / "dc", deck.body, "tt", 27, control=deck.control), timeout=1800)
    vout, iq = res["vout_1u"], res["iq_1u"]
    assert vout_lim["min"] <= vout <= vout_lim["max"], f"VOUT {vout:.4f} V at tt 27 °C 3.3 V 1 µA"
    assert 0 < iq <= iq_max, f"Iq {iq * 1e6:.3f} µA at tt 27 °C 3.3 V 1 µA"
    assert vout_lim["min"] <= res["vout_20m"] <= vout_lim["max"], f"VOUT {res['vout_20m']:.4f} V at 20 mA"
