"""Schematics written from Python open in xschem and netlist to the devices and ports they were given."""
import pytest

from joltkit.schematic import Schematic, export_netlist
from joltkit.schematic.xschem import symbol_pins
from joltkit.verify.lvs import subckt_pins

pytestmark = pytest.mark.tools


def test_symbol_pins_from_kit():
    assert set(symbol_pins("sky130_fd_pr/pfet_g5v0d10v5.sym")) == {"D", "G", "S", "B"}
    with pytest.raises(ValueError, match="unknown xschem symbol"):
        symbol_pins("sky130_fd_pr/nosuch.sym")


def test_schematic_netlists_as_written(tmp_path):
    s = Schematic("demo")
    for net in ("VIN", "VOUT", "VSS"):
        s.port(net)
    s.device("sky130_fd_pr/pfet_g5v0d10v5.sym", "M1", {"D": "VOUT", "G": "VSS", "S": "VIN", "B": "VIN"},
             L=0.5, W=10, nf=2, mult=1, model="pfet_g5v0d10v5", spiceprefix="X")
    with pytest.raises(ValueError, match="do not match symbol"):
        s.device("sky130_fd_pr/pfet_g5v0d10v5.sym", "M2", {"D": "A"})
    net = export_netlist(s.write(tmp_path / "demo.sch"), tmp_path / "net").read_text()
    assert subckt_pins(net, "demo") == ["VIN", "VOUT", "VSS"]
    assert "XM1 VOUT VSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 m=1" in net
