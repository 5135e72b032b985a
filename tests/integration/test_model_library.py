"""The project's model library (joltkit.sim.ngspice.model_library: the kit's combined library without its
legacy discrete models) against the kit's library itself, in ngspice: one deck holding every kind of device
the blocks simulate (the 5 V MOS pair, the PNP, the xhigh_po resistor, both MiM capacitors, and the hd cells'
nfet_01v8 and pfet_01v8_hvt) gives the same printed values, to all 12 digits, with either library, at a MOS
corner and at the resistor/capacitor corners (an operating point and a small-signal point that the MiM
capacitors carry). A device that only the legacy files define stops the run with the project's library."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from joltkit.pdk import sky130
from joltkit.sim import ngspice as ng
from joltkit.tools import ToolError

pytestmark = pytest.mark.tools

BODY = """VD d 0 3
VDN dn 0 3
VG g 0 1.2 AC 1
XMN dn g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1
XMP n1 g d d sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
RN1 n1 0 100k
XQ1 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
IE d e 1u
XR1 d r 0 sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
XC1 r g sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2 r g sky130_fd_pr__cap_mim_m3_2 W=10 L=10 MF=1
R2 r 0 100k
VL l 0 1.8
XML l g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMH 0 g l l sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15"""
MEASURES = {"in": "-i(vdn)", "ip": "-i(vd)", "il": "-i(vl)", "ve": "v(e)", "vr": "v(r)", "vn1": "v(n1)",
            "gac": "ac1.gac_v", "rac": "ac1.rac_v"}
CONTROL = "ac lin 1 100k 100k\nlet gac_v = mag(i(vg))\nlet rac_v = mag(v(r))\nop"
SECTIONS = ("tt", "sf", "ll", "hh")


def _deck(folder: Path, lib: Path, section: str) -> Path:
    """The deck of write_deck (its .spiceinit, measures and control) with `.lib lib section`."""
    deck = ng.write_deck(folder, BODY, section, 27.0, control=CONTROL, measures=MEASURES)
    text = deck.read_text()
    assert f".lib {ng.model_library()} {section}\n" in text
    deck.write_text(text.replace(f".lib {ng.model_library()} {section}\n", f".lib {lib} {section}\n"))
    return deck


def test_library_leaves_out_only_legacy_lines():
    kit = sky130.paths()["spice_lib"]
    mine = ng.model_library().read_text().splitlines()
    kept = [ln for ln in kit.read_text().splitlines() if not ng.LEGACY_INCLUDE.match(ln)]
    # line for line: the kit's lines, includes pointed at the kit's folder, legacy lines as comments
    body = [ln for ln in mine[2:] if not ln.startswith("* left out: ")]
    assert len(body) == len(kept)
    for a, b in zip(kept, body):
        if a.lstrip().lower().startswith(".include"):
            assert b.split()[-1] == str(kit.parent / a.split()[-1].strip('"')), (a, b)
            assert Path(b.split()[-1]).is_file(), b
        else:
            assert a == b
    left = [ln for ln in mine if ln.startswith("* left out: ")]
    assert left and all("corners/" in ln for ln in left)


def test_same_figures_with_either_library(tmp_path):
    kit = sky130.paths()["spice_lib"]
    mine = ng.model_library()
    jobs = [(s, name, lib) for s in SECTIONS for name, lib in (("kit", kit), ("mine", mine))]

    def one(job):
        section, name, lib = job
        return job, ng.run(_deck(tmp_path / f"{section}_{name}", lib, section), timeout=600)

    with ThreadPoolExecutor(2) as ex:
        res = {(s, n): r for (s, n, _), r in ex.map(one, jobs)}
    for s in SECTIONS:
        a, b = res[(s, "kit")].values, res[(s, "mine")].values
        assert set(a) == set(MEASURES) and not res[(s, "kit")].failed, res[(s, "kit")].log
        assert a == b, (s, {k: (a[k], b.get(k)) for k in a if a[k] != b.get(k)})
        print(s, {k: ng.si(v) for k, v in a.items()}, f"kit {res[(s, 'kit')].seconds:.1f} s, "
              f"mine {res[(s, 'mine')].seconds:.1f} s")
    # the sections are told apart: the resistor corners move the resistor's node and the MiM's current, the
    # MOS corner the FETs' currents
    mine = {s: res[(s, "mine")].values for s in SECTIONS}
    assert mine["ll"]["vr"] > mine["tt"]["vr"] > mine["hh"]["vr"]
    assert mine["ll"]["gac"] < mine["tt"]["gac"] < mine["hh"]["gac"]
    assert mine["sf"]["in"] != mine["tt"]["in"] and mine["sf"]["ip"] != mine["tt"]["ip"]


def test_a_legacy_device_stops_the_run(tmp_path):
    deck = ng.write_deck(tmp_path, "VD d 0 1.8\nXM1 d d 0 0 sky130_fd_pr__special_nfet_01v8 W=1 L=0.15",
                         "tt", control="op", measures={"i": "-i(vd)"})
    with pytest.raises(ToolError, match="unknown subckt|could not find"):
        ng.run(deck, timeout=600)
