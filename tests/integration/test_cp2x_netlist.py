"""joltkit_cp2x's schematic: up to date with circuit.py, exported by xschem to the expected `.subckt`."""
from pathlib import Path

import pytest

from blocks.cp2x import circuit, extract
from blocks.cp2x.design import DESIGN
from joltkit.pdk import sky130
from joltkit.verify.lvs import subckt_pins

pytestmark = pytest.mark.tools


def _body(text: str) -> list[str]:
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")]


def test_committed_schematic_is_what_circuit_writes():
    assert circuit.schematic(DESIGN).text() == circuit.SCH.read_text(), \
        "blocks/cp2x/joltkit_cp2x.sch is stale: run python -m blocks.cp2x.circuit --write-sch"


def test_export_matches_the_device_list(build: Path):
    net = circuit.export()
    assert net == build / "cp2x" / "joltkit_cp2x.spice"
    text = net.read_text()
    assert subckt_pins(text, "joltkit_cp2x") == ["VDD", "VOUT", "VSS", "CLK"]
    hd = Path(sky130.paths()["hd_spice"]).read_text()
    ref = circuit.reference_subckt(DESIGN, lambda c: extract.hd_pin_order(hd, c))
    assert _body(text) == _body(ref)
