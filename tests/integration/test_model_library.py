"""The project's model library (joltkit.sim.ngspice.model_library: the kit's combined library without its
legacy discrete models, and the same narrowed to the MOS subcircuits a deck uses) against the kit's library
itself, in ngspice: one deck holding every kind of device the blocks simulate (the 5 V MOS pair, the PNP, the
xhigh_po resistor, both MiM capacitors, and the hd cells' nfet_01v8 and pfet_01v8_hvt) gives the same printed
values, to all 12 digits, with each library, at a MOS corner and at the resistor/capacitor corners (an
operating point and a small-signal point that the MiM capacitors carry); so does the LDO's op deck of the
5 V pair alone. A device that only the legacy files define stops the run with the project's library, and so
does a MOS device left out of a narrowed one."""
from __future__ import annotations

import re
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


def _deck(folder: Path, lib: Path, section: str, body: str = BODY, measures=MEASURES, control=CONTROL) -> Path:
    """The deck of write_deck (its .spiceinit, measures and control) with `.lib lib section`."""
    deck = ng.write_deck(folder, body, section, 27.0, control=control, measures=measures)
    text = deck.read_text()
    assert f".lib {ng.model_library(devices=ng.deck_devices(body))} {section}\n" in text
    text, n = re.subn(rf"^\.lib \S+ {section}$", f".lib {lib} {section}", text, flags=re.M)
    assert n == 1
    deck.write_text(text)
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
    narrow = ng.model_library(devices=ng.deck_devices(BODY))
    assert narrow != mine   # the deck's four MOS devices: a narrowed library
    libs = (("kit", kit), ("mine", mine), ("narrow", narrow))
    jobs = [(s, name, lib) for s in SECTIONS for name, lib in libs]

    def one(job):
        section, name, lib = job
        return job, ng.run(_deck(tmp_path / f"{section}_{name}", lib, section), timeout=600)

    with ThreadPoolExecutor(2) as ex:
        res = {(s, n): r for (s, n, _), r in ex.map(one, jobs)}
    for s in SECTIONS:
        a = res[(s, "kit")].values
        assert set(a) == set(MEASURES) and not res[(s, "kit")].failed, res[(s, "kit")].log
        for other in ("mine", "narrow"):
            b = res[(s, other)].values
            assert a == b, (s, other, {k: (a[k], b.get(k)) for k in a if a[k] != b.get(k)})
        print(s, {k: ng.si(v) for k, v in a.items()},
              ", ".join(f"{n} {res[(s, n)].seconds:.1f} s" for n, _ in libs))
    # the sections are told apart: the resistor corners move the resistor's node and the MiM's current, the
    # MOS corner the FETs' currents
    mine = {s: res[(s, "mine")].values for s in SECTIONS}
    assert mine["ll"]["vr"] > mine["tt"]["vr"] > mine["hh"]["vr"]
    assert mine["ll"]["gac"] < mine["tt"]["gac"] < mine["hh"]["gac"]
    assert mine["sf"]["in"] != mine["tt"]["in"] and mine["sf"]["ip"] != mine["tt"]["ip"]


# the LDO's MOS pair alone (its decks' narrowed library), at a MOS corner and a resistor corner
PAIR = "\n".join(ln for ln in BODY.splitlines() if not ln.startswith(("XML", "XMH", "VL ")))
PAIR_MEASURES = {k: v for k, v in MEASURES.items() if k != "il"}


@pytest.mark.parametrize("section", ["ss", "hh"])
def test_the_mos_pair_alone_same_figures(tmp_path, section):
    narrow = ng.model_library(devices=ng.deck_devices(PAIR))
    fet = next(ln.split()[-1] for ln in narrow.read_text().splitlines() if ln.startswith(".include") and
               "models_fet" in ln)
    assert [ln.split()[1] for ln in Path(fet).read_text().splitlines() if ln.startswith(".subckt")] == \
        ["sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"]
    with ThreadPoolExecutor(2) as ex:
        a, b = ex.map(lambda n_lib: ng.run(_deck(tmp_path / n_lib[0], n_lib[1], section, PAIR, PAIR_MEASURES),
                                           timeout=600),
                      (("mine", ng.model_library()), ("narrow", narrow)))
    assert set(a.values) == set(PAIR_MEASURES) and not a.failed, a.log
    assert a.values == b.values, {k: (a.values[k], b.values.get(k)) for k in a.values}


def test_a_mos_device_left_out_of_a_narrowed_library_stops_the_run(tmp_path):
    deck = _deck(tmp_path, ng.model_library(devices={"sky130_fd_pr__pfet_01v8_hvt"}), "tt",
                 "VD d 0 1.8\nXM1 d d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15", {"i": "-i(vd)"}, "op")
    with pytest.raises(ToolError, match="unknown subckt|could not find") as e:
        ng.run(deck, timeout=600)
    assert "sky130_fd_pr__nfet_01v8" in str(e.value).lower(), e.value
    # the same deck on the library narrowed to its own device runs
    ok = _deck(tmp_path / "ok", ng.model_library(devices={"sky130_fd_pr__nfet_01v8"}), "tt",
               "VD d 0 1.8\nXM1 d d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15", {"i": "-i(vd)"}, "op")
    assert ng.run(ok, timeout=600).values["i"] > 1e-5


def test_a_legacy_device_stops_the_run(tmp_path):
    deck = ng.write_deck(tmp_path, "VD d 0 1.8\nXM1 d d 0 0 sky130_fd_pr__special_nfet_01v8 W=1 L=0.15",
                         "tt", control="op", measures={"i": "-i(vd)"})
    with pytest.raises(ToolError, match="unknown subckt|could not find"):
        ng.run(deck, timeout=600)
