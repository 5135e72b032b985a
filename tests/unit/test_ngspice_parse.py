"""Pure tests of joltkit.sim.ngspice: parsing saved ngspice output, corners, SI formatting, deck text."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from joltkit.sim import ngspice as ng

CASES = Path(__file__).resolve().parents[1] / "fixtures" / "ngspice"


def read(name: str) -> str:
    return (CASES / name).read_text(encoding="utf-8")


def test_print_convention() -> None:
    assert ng.parse_measures(read("print_ok.log")) == {"id": pytest.approx(2.234132387240e-04, rel=1e-12)}


def test_mc_print_names_per_seed() -> None:
    vals = ng.parse_measures(read("mc_print.log"))
    assert vals["id__s1"] == pytest.approx(2.261237016793e-04, rel=1e-12)
    assert vals["id__s2"] == pytest.approx(2.261409420365e-04, rel=1e-12)
    assert not any(math.isnan(v) for v in vals.values())


def test_meas_block_and_failed_meas() -> None:
    vals = ng.parse_measures(read("meas_block.log"))
    assert vals["tr"] == pytest.approx(2.361323e-09)
    assert vals["vmax"] == pytest.approx(9.958335e-01)
    assert math.isnan(vals["never"])  # ".meas ... failed!" is NaN, never 0
    assert "stack" not in vals  # "Stack = 0 bytes." after the block is not a measure


def test_missing_and_unparsable_values_are_nan() -> None:
    vals = ng.parse_measures(read("missing_and_echo.log"))
    assert vals["vout"] == 1.2
    assert vals["iq"] == 2.5e-05
    for name in ("gain", "bogus", "word"):
        assert math.isnan(vals[name]), name


def test_find_errors() -> None:
    assert any("unknown subckt" in e for e in ng.find_errors(read("unknown_model.log")))
    assert any("singular matrix" in e for e in ng.find_errors(read("singular.log")))
    assert ng.find_errors(read("print_ok.log")) == []
    # a failed .meas is a failed measure, not a broken run
    assert ng.find_errors(read("meas_block.log")) == []


@pytest.mark.parametrize("name", ["tt", "ss", "ff", "sf", "fs", "tt_mm", "FS_MM", " ss ", "ll", "hh_mm"])
def test_valid_corners(name: str) -> None:
    c = ng.Corner.parse(name)
    assert c.process in ng.MOS_CORNERS + ng.RC_CORNERS
    assert c.mismatch == name.strip().lower().endswith("_mm")
    assert ng.check_corner(name) == name.strip().lower()


@pytest.mark.parametrize("name", ["typ", "lll", "h", "mc", "tt_m", ""])
def test_unknown_corner_names_it_and_the_allowed_list(name: str) -> None:
    with pytest.raises(ValueError) as exc:
        ng.Corner.parse(name)
    assert repr(name) in str(exc.value)
    assert "tt, ss, ff, sf, fs, ll, hh, hl, lh, tt_mm" in str(exc.value)


def test_point_rejects_bad_corner() -> None:
    with pytest.raises(ValueError):
        ng.Point("xx", 27, 5.0)
    assert ng.Point("ss", 125, 5.5).label == "ss 125C 5.5V"
    assert ng.Point("tt", -40).folder_name == "tt_m40C"


@pytest.mark.parametrize("value, unit, text", [
    (1.234e-6, "A", "1.23 µA"),
    (999.6e-6, "A", "1.00 mA"),
    (-4.5e3, "Ohm", "-4.50 kOhm"),
    (1.2, "V", "1.20 V"),
    (123456, "Hz", "123 kHz"),
    (12.345e-9, "s", "12.3 ns"),
    (100e-3, "V", "100 mV"),
    (1.82e-12, "F", "1.82 pF"),
    (0.0, "V", "0 V"),
])
def test_si(value: float, unit: str, text: str) -> None:
    assert ng.si(value, unit) == text


def test_si_nan_is_visible() -> None:
    assert "nan" in ng.si(math.nan, "A")


def test_measure_names_checked() -> None:
    with pytest.raises(ValueError):
        ng.measure_lines({"Id": "-i(VD)"})
    with pytest.raises(ValueError):
        ng.measure_lines({"a__b": "1"})
    assert ng.measure_lines({"id": "-i(VD)"}).splitlines() == [
        "echo JK_WANT id", "let jkm_id = -i(VD)", "print jkm_id"]


def test_write_deck(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    kit = tmp_path / "pdk"
    lib = kit / "sky130A" / "libs.tech" / "combined"
    lib.mkdir(parents=True)
    (lib / "spinit").write_text("set ngbehavior=hsa\n")
    (lib / "sky130.lib.spice").write_text(".lib ss\n.include corners/ss.spice\n.endl ss\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("JOLTKIT_BUILD", str(tmp_path / "build"))
    deck = ng.write_deck(tmp_path / "run", "R1 vdd 0 1k", "ss", 125, {"vdd": 5.5}, "op", {"i": "-i(VVDD)"})
    text = deck.read_text()
    # the kit's library without its legacy models (ng.model_library), written into the build folder
    models = tmp_path / "build" / "pdk" / ng.MODEL_LIBRARY_NAME
    assert f".lib {models} ss\n" in text and models.read_text() == ng.model_library_text(lib / "sky130.lib.spice")
    assert ".temp 125\n" in text and "VVDD vdd 0 DC 5.5\n" in text
    assert text.index(".control") < text.index("op\n") < text.index("print jkm_i") < text.index(".endc")
    # the kit's spinit, then one ngspice thread per process
    assert (deck.parent / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
    with pytest.raises(ValueError, match="'xx'"):
        ng.write_deck(tmp_path / "bad", "", "xx")
