"""Magic's R+C extraction gives a netlist ngspice runs as it is, with the reference's port order, and its
parasitic resistance shows in the drain current; the extraction asks for the KLU solver (PEX_SOLVER), which the
deck that includes it uses and the one of the reference netlist does not."""
import pytest

from joltkit.primitives import mos_in_ring
from joltkit.sim import ngspice as ng
from joltkit.verify.magic import PEX_SOLVER, STYLE_LINE, extract

pytestmark = pytest.mark.tools

BENCH = {  # a saturated device: gate and drain at the supply's 1.8 V from the source
    "nfet": "VG g 0 1.8\nVD d 0 1.8\nX1 d g 0 0 {cell}\n",
    "pfet": "VG g 0 0\nVD d 0 0\nVS s 0 1.8\nX1 d g s s {cell}\n",
}


@pytest.mark.parametrize("mos", ["nfet", "pfet"])
def test_pex_netlist_simulates(mos, build):
    p = mos_in_ring(mos, 5.0, 1.0, 2)
    gds, ref = p.write(build / mos)
    pex = extract(gds, p.name, build / mos / "pex", mode="pex", pins=p.pins)
    text = pex.read_text()
    assert text.splitlines()[0].startswith(STYLE_LINE) and text.split("\n", 1)[1].startswith(PEX_SOLVER)
    assert f".subckt {p.name} D G S B" in text
    assert sum(ln.startswith("R") for ln in text.splitlines()) > 0
    assert sum(ln.startswith("C") for ln in text.splitlines()) > 0
    ids = {}
    for tag, net in (("ref", ref), ("pex", pex)):
        deck = ng.write_deck(build / mos / f"sim_{tag}", f".include {net}\n" + BENCH[mos].format(cell=p.name),
                             control="op", measures={"id": "abs(i(VD))"})
        res = ng.run(deck)
        ids[tag] = res["id"]
        solver = "KLU" if tag == "pex" else "SPARSE 1.3"
        assert f"Using {solver} as Direct Linear Solver" in res.log.read_text(), (tag, res.log)
    # series resistance of the extracted wiring lowers the current, by a few per cent
    assert 0.85 * ids["ref"] < ids["pex"] < 0.999 * ids["ref"], ids
