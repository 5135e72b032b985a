"""Limits and conditions held against the spec (conditions as data; no tools).

Every limit, corner, temperature, supply, load, output capacitor and ESR, clock frequency and duty, step edge,
ramp, band and PSRR frequency the benches, checkers and hand analyses of both blocks use equals its spec.yaml
(blocks.ldo.benches.spec_disagreements, blocks.cp2x.benches.spec_disagreements); each row's structured `at`
is stated in its text (joltkit.spec.conditions). Each kind has a negative case: the code (or the spec) moved
just past the other, and the comparison names what disagrees.
"""
from __future__ import annotations

import dataclasses
import functools
from pathlib import Path

import pytest
import yaml

from blocks.cp2x import benches as CB
from blocks.cp2x import check as CC
from blocks.cp2x import design as cdesign
from blocks.cp2x import hand as chand
from blocks.ldo import check as LC
from blocks.ldo import final as lfinal
from blocks.ldo import hand as lhand
from blocks.ldo.benches import __main__ as LB
from blocks.ldo.benches import decks as LD
from joltkit.spec import conditions as cond
from joltkit.spec import table as spec

REPO = Path(__file__).resolve().parents[2]
SPECS = {"ldo": REPO / "blocks" / "ldo" / "spec.yaml", "cp2x": REPO / "blocks" / "cp2x" / "spec.yaml"}
DISAGREEMENTS = {"ldo": LB.spec_disagreements, "cp2x": CB.spec_disagreements}


def _data(block: str) -> dict:
    return yaml.safe_load(SPECS[block].read_text(encoding="utf-8"))


def _row(data: dict, rid: str) -> dict:
    return next(r for r in data["rows"] if r["id"] == rid)


def _named(msgs: list[str], name: str) -> list[str]:
    """The disagreements whose code side (before ' but spec.yaml ') names `name`."""
    return [m for m in msgs if name in m.split(" but spec.yaml ")[0]]


# ----------------------------------------------------------------------------- both blocks agree today

@pytest.mark.parametrize("block", sorted(SPECS))
def test_code_agrees_with_the_spec(block: str) -> None:
    assert DISAGREEMENTS[block]() == []


@pytest.mark.parametrize("block", sorted(SPECS))
def test_every_structured_condition_is_stated_in_its_text(block: str) -> None:
    t = spec.load(SPECS[block])
    assert cond.text_disagreements(t) == []
    assert cond.rows_without_at(t) == []
    # the rows the benches read have their conditions as data
    with_at = {r.id for r in t.rows if r.at}
    need = {"ldo": {"pm", "undershoot", "release_overshoot", "psrr", "dropout", "startup_time", "vout_tc",
                    "vout_mismatch", "iq", "ignd_dropout", "line_reg", "gm", "pm_near_dropout", "dropout_ripple"},
            "cp2x": {"vin", "vout_100u", "fclk", "duty", "rout", "load_step_settle", "startup"}}[block]
    assert need <= with_at, sorted(need - with_at)
    assert {"corners", "temperatures"} <= set(t.bench)


def test_the_benches_read_the_spec() -> None:
    """The constants are the spec's values themselves (read at import), not copies that happen to agree."""
    lt, ct = spec.load(SPECS["ldo"]), spec.load(SPECS["cp2x"])
    assert (LD.C_OUT, LD.ESR, LD.EDGE) == (lt.bench["cout"], lt.bench["esr"], lt.row("undershoot").at["edge"])
    assert LB.MOS + LB.RES_CORNERS == lt.bench["corners"] + lt.bench["rc_corners"]
    assert (LB.FULL_TEMPS, LB.TEMPS) == (lt.bench["temperatures"], lt.bench["temp_sweep"])
    assert LB.VINS == (lt.row("vin").limits["min"], lt.row("vin").limits["max"])
    assert LB.PSRR_F == lt.row("psrr").at["f"] and LB.AC_LOADS == lt.row("pm").at["iout"]
    assert LB.PSRR_LOADS == lt.row("psrr").at["iout"] and LD.ESR_MAX == lt.bench["esr_max"]
    assert (LB.NEAR_DROPOUT_VINS, LB.STEP_LOWS, LB.STEP_VINS) == \
        (lt.bench["near_dropout_vins"], lt.bench["step_lows"], lt.bench["step_vins"])
    assert (cdesign.DESIGN.vdd_min, cdesign.DESIGN.vdd, cdesign.DESIGN.vdd_max) == ct.row("vin").at["vdd"]
    assert (cdesign.DESIGN.f_min, cdesign.DESIGN.f_clk, cdesign.DESIGN.f_max) == \
        pytest.approx(ct.row("fclk").at["fclk"], rel=1e-12)
    assert tuple(100 * x for x in (CC.DUTY_MIN, CC.DUTY, CC.DUTY_MAX)) == \
        pytest.approx(tuple(ct.row("duty").limits[k] for k in ("min", "typ", "max")), rel=1e-12)
    assert (CB.TEMPS, CB.CORNERS) == (ct.bench["temperatures"], ct.bench["corners"])


# ----------------------------------------------------------------------------- the code moved just past

PAST_FACTOR = 1.001   # 0.1 % past: the step these tests move a limit by


def _past(x, factor: float = PAST_FACTOR):
    """`x` moved 0.1 % (a tuple: its last value; a dict: its last entry)."""
    if isinstance(x, tuple):
        return x[:-1] + (x[-1] * factor,)
    if isinstance(x, dict):
        last = list(x)[-1]
        return {**x, last: x[last] * factor}
    return x * factor


def _set(monkeypatch, module, name, value=None, factor: float = PAST_FACTOR):
    """module.name moved 0.1 % past its value (or set to `value`), as if its literal were edited."""
    monkeypatch.setattr(module, name, _past(getattr(module, name), factor) if value is None else value)


def _default(monkeypatch, fn, name, factor: float = PAST_FACTOR):
    """The keyword default `name` of `fn` moved 0.1 % (as if its literal were edited)."""
    import inspect
    params = [p for p in inspect.signature(fn).parameters.values() if p.default is not inspect.Parameter.empty]
    monkeypatch.setattr(fn, "__defaults__", tuple(p.default * factor if p.name == name else p.default
                                                  for p in params))


def _design(monkeypatch, name, factor: float = PAST_FACTOR):
    d = cdesign.DESIGN
    monkeypatch.setattr(cdesign, "DESIGN", d.variant(**{name: getattr(d, name) * factor}))


def _hand(monkeypatch, name, factor: float = PAST_FACTOR):
    d = lhand.Design()
    monkeypatch.setattr(lhand, "Design", functools.partial(lhand.Design, **{name: getattr(d, name) * factor}))


# (id, block, how to plant the disagreement, names the comparison must report)
PAST = [
    # limits (the hand analyses' and checkers' copies of the spec's limits)
    ("ldo-limit-iq", "ldo", lambda mp: _set(mp, lfinal, "IQ_LIMIT"), ["final.IQ_LIMIT"]),
    ("ldo-limit-pm", "ldo", lambda mp: _set(mp, lfinal, "PM_FLOOR", factor=0.999), ["final.PM_FLOOR"]),
    ("ldo-limit-psrr", "ldo", lambda mp: _set(mp, lfinal, "PSRR_LIMIT", factor=0.999), ["final.PSRR_LIMIT"]),
    ("ldo-limit-dropout", "ldo", lambda mp: _hand(mp, "dropout"), ["hand.Design.dropout"]),
    ("ldo-limit-pm-hand", "ldo", lambda mp: _hand(mp, "pm_min", 0.999), ["hand.Design.pm_min"]),
    ("cp2x-limit-ripple", "cp2x", lambda mp: _set(mp, chand, "TARGETS", dataclasses.replace(
        chand.TARGETS, ripple_limit=chand.TARGETS.ripple_limit * PAST_FACTOR)), ["hand.TARGETS.ripple_limit"]),
    ("cp2x-limit-vout", "cp2x", lambda mp: _set(mp, chand, "TARGETS", dataclasses.replace(
        chand.TARGETS, vout_tol=chand.TARGETS.vout_tol * PAST_FACTOR)), ["hand.TARGETS.vout_target x"]),
    ("cp2x-limit-drift", "cp2x", lambda mp: _set(mp, CC, "DRIFT_MAX"), ["check.DRIFT_MAX"]),
    # corners
    ("ldo-corner", "ldo", lambda mp: _set(mp, LB, "MOS", LB.MOS[:-1]), ["MOS"]),
    ("ldo-rc-corner", "ldo", lambda mp: _set(mp, LB, "RES_CORNERS", LB.RES_CORNERS + ("hl",)),
     ["RES_CORNERS", "corners of cases('full')"]),
    ("cp2x-corner", "cp2x", lambda mp: _set(mp, CB, "CORNERS", CB.CORNERS[:-1]),
     ["CORNERS", "corners of cases('full')"]),
    # temperatures
    ("ldo-temperature", "ldo", lambda mp: _set(mp, LB, "FULL_TEMPS"), ["FULL_TEMPS", "temperatures of cases('full')"]),
    ("ldo-temperature-sweep", "ldo", lambda mp: _set(mp, LB, "TEMPS"), ["TEMPS"]),
    ("ldo-temperature-typical", "ldo", lambda mp: _set(mp, LB, "T_TYP"), ["T_TYP"]),
    ("cp2x-temperature", "cp2x", lambda mp: _set(mp, CB, "TEMPS", factor=0.999),
     ["TEMPS", "temperatures of cases('full')"]),
    # supplies
    ("ldo-supply", "ldo", lambda mp: _set(mp, LB, "VINS"), ["VINS", "dc VIN of cases('full')"]),
    ("ldo-supply-dropout", "ldo", lambda mp: _default(mp, LD.dropout, "vmax"), ["decks.dropout(vmax=)"]),
    ("ldo-supply-line", "ldo", lambda mp: _default(mp, LD.line_step, "v_hi"), ["decks.line_step(v_lo=, v_hi=)"]),
    ("ldo-supply-hand", "ldo", lambda mp: _hand(mp, "vin_max"), ["(hand.Design.vin_min, vin_max)"]),
    ("cp2x-supply", "cp2x", lambda mp: _design(mp, "vdd_tol", 1.002),
     ["(DESIGN.vdd_min, DESIGN.vdd_max)", "VDD of cases('full')"]),
    ("cp2x-supply-typical", "cp2x", lambda mp: _design(mp, "vdd"), ["DESIGN.vdd"]),
    # loads
    ("ldo-load", "ldo", lambda mp: _set(mp, LD, "LOADS"), ["decks.LOADS"]),
    ("ldo-load-step", "ldo", lambda mp: _default(mp, LD.load_step, "i_hi"), ["decks.load_step(i_lo=, i_hi=)"]),
    ("ldo-load-dropout", "ldo", lambda mp: _default(mp, LD.dropout, "iload"), ["decks.dropout(iload=)"]),
    ("ldo-load-ac", "ldo", lambda mp: _set(mp, LB, "AC_LOADS"),
     ["AC_LOADS", "loop loads of cases('full')", "loop (VIN, load, ESR) of cases('loop')"]),
    ("ldo-load-ac-ends", "ldo", lambda mp: _set(mp, LB, "LOOP_ENDS"),
     ["LOOP_ENDS"]),
    ("ldo-load-psrr", "ldo", lambda mp: _set(mp, LB, "PSRR_LOADS"), ["PSRR_LOADS", "psrr loads of cases('full')"]),
    ("ldo-load-near-dropout", "ldo", lambda mp: _set(mp, LB, "NEAR_DROPOUT_IOUT"),
     ["NEAR_DROPOUT_IOUT", "near-dropout (VIN, load) of cases('full')", "near-dropout (VIN, load) of cases('loop')"]),
    ("ldo-supply-near-dropout", "ldo", lambda mp: _set(mp, LB, "NEAR_DROPOUT_VINS"),
     ["NEAR_DROPOUT_VINS", "near-dropout (VIN, load) of cases('full')", "near-dropout (VIN, load) of cases('loop')"]),
    ("ldo-step-lows", "ldo", lambda mp: _set(mp, LB, "STEP_LOWS", (0.0, 1.001e-6)),
     ["STEP_LOWS", "step (VIN, light load) of cases('full')", "the rows' step light load missing from STEP_LOWS"]),
    ("ldo-step-vins", "ldo", lambda mp: _set(mp, LB, "STEP_VINS"),
     ["STEP_VINS", "step (VIN, light load) of cases('full')", "step (VIN, light load) of cases('short')"]),
    ("ldo-loop-matrix", "ldo", lambda mp: _set(mp, LB, "LOOP_MATRIX", LB.LOOP_MATRIX[:-1] + (("ff", -41.0),)),
     ["LOOP_MATRIX outside the grid", "(corner, temp) of cases('loop') and cases('loop-ci') outside the grid"]),
    ("ldo-loop-ci", "ldo", lambda mp: _set(mp, LB, "LOOP_CI", LB.LOOP_CI + [("tt", 27.0, 2.7, 2.0e-2, 0.0999)]),
     ["loop (VIN, load, ESR) of cases('loop-ci') outside pm's"]),
    ("ldo-load-startup", "ldo", lambda mp: _set(mp, LB, "STARTUP_LOADS"),
     ["STARTUP_LOADS", "startup (VIN, load) of the fast ramps of cases('full')"]),
    ("cp2x-load", "cp2x", lambda mp: _design(mp, "i_load"), ["DESIGN.i_load"]),
    ("cp2x-load-low", "cp2x", lambda mp: _set(mp, CC, "I_LOW"), ["check.I_LOW"]),
    # output capacitor and ESR
    ("ldo-cout", "ldo", lambda mp: _set(mp, LD, "C_OUT"), ["decks.C_OUT"]),
    ("ldo-esr", "ldo", lambda mp: _set(mp, LD, "ESR"), ["decks.ESR"]),
    ("ldo-esr-max", "ldo", lambda mp: _set(mp, LD, "ESR_MAX"), ["decks.ESR_MAX"]),
    ("ldo-esr-cases", "ldo", lambda mp: _set(mp, LB, "ESRS"),
     ["ESRS", "loop ESRs of cases('full')", "loop (VIN, load, ESR) of cases('loop')"]),
    ("ldo-cout-hand", "ldo", lambda mp: _hand(mp, "c_out"), ["hand.Design.c_out"]),
    ("ldo-esr-hand", "ldo", lambda mp: _hand(mp, "esr"), ["hand.Design.esr"]),
    ("ldo-load-hand", "ldo", lambda mp: _hand(mp, "i_load_max"), ["hand.Design.i_load_max"]),
    # clock frequency and duty
    ("cp2x-fclk", "cp2x", lambda mp: _design(mp, "f_clk"), ["DESIGN.f_clk", "fCLK of cases('full')"]),
    ("cp2x-fclk-tolerance", "cp2x", lambda mp: _design(mp, "f_tol"),
     ["(DESIGN.f_min, DESIGN.f_max)", "fCLK of the clock-tolerance cases"]),
    ("cp2x-duty-check", "cp2x", lambda mp: _set(mp, CC, "DUTY_MAX"), ["check.DUTY_MAX"]),
    ("cp2x-duty-benches", "cp2x", lambda mp: _set(mp, CB, "DUTY_MIN", factor=0.999),
     ["DUTY_MIN", "duty cases of cases('short')"]),
    # edges, ramps, bands, windows, measuring points and the PSRR frequency
    ("ldo-edge", "ldo", lambda mp: _set(mp, LD, "EDGE"), ["decks.EDGE"]),
    ("ldo-edge-default", "ldo", lambda mp: _default(mp, LD.load_step, "edge"), ["decks.load_step(edge=)"]),
    ("ldo-psrr-frequency", "ldo", lambda mp: _set(mp, LB, "PSRR_F"), ["PSRR_F"]),
    ("ldo-startup-ramp", "ldo", lambda mp: _set(mp, LB, "STARTUP_RAMP"), ["STARTUP_RAMP"]),
    ("ldo-startup-band", "ldo", lambda mp: _default(mp, LC.startup_figures, "tol"), ["check.startup_figures(tol=)"]),
    ("ldo-dropout-band", "ldo", lambda mp: _default(mp, LC.dropout_voltage, "drop"),
     ["check.dropout_voltage(drop=)"]),
    ("ldo-ripple-window", "ldo", lambda mp: _set(mp, LB, "RIPPLE_WINDOW"), ["RIPPLE_WINDOW"]),
    ("ldo-ripple-floor", "ldo", lambda mp: _set(mp, LB, "DROP_MAX"), ["DROP_MAX"]),
    ("ldo-iq-window", "ldo", lambda mp: _set(mp, LB, "IQ_VIN"), ["IQ_VIN"]),
    ("ldo-ignd-window", "ldo", lambda mp: _set(mp, LB, "IGND_VIN"), ["IGND_VIN"]),
    ("ldo-tc-point", "ldo", lambda mp: _set(mp, LD, "TC_VIN"), ["decks.TC_VIN"]),
    ("ldo-mc-point", "ldo", lambda mp: _set(mp, LB, "MC_VIN"),
     ["(MC_CORNER + '_mm', MC_TEMP, MC_VIN, MC_IOUT)", "mc (corner_mm, temp, VIN) of cases('full')"]),
    ("cp2x-edge", "cp2x", lambda mp: _set(mp, CB, "T_EDGE_LOAD"), ["T_EDGE_LOAD"]),
    ("cp2x-ramp", "cp2x", lambda mp: _set(mp, CC, "T_RAMP"), ["check.T_RAMP"]),
    ("cp2x-step-time", "cp2x", lambda mp: _set(mp, CC, "T_STEP"), ["check.T_STEP"]),
    ("cp2x-band", "cp2x", lambda mp: _set(mp, CB, "STEP_BAND"), ["STEP_BAND"]),
    ("cp2x-band-startup", "cp2x", lambda mp: _set(mp, CB, "START_SETTLE"), ["START_SETTLE"]),
    ("cp2x-window", "cp2x", lambda mp: _set(mp, CB, "WINDOW"), ["WINDOW"]),
    ("cp2x-hold", "cp2x", lambda mp: _set(mp, CB, "T_AFTER_STEP"), ["T_AFTER_STEP"]),
]


@pytest.mark.parametrize("block, plant, names", [p[1:] for p in PAST], ids=[p[0] for p in PAST])
def test_code_just_past_the_spec_is_named(monkeypatch, block, plant, names) -> None:
    assert DISAGREEMENTS[block]() == []
    plant(monkeypatch)
    msgs = DISAGREEMENTS[block]()
    for name in names:
        assert _named(msgs, name), f"{name!r} not named in {msgs}"


def test_a_case_list_that_cannot_be_built_is_named(monkeypatch) -> None:
    """A corner taken out of the grid that the short form still runs: the case list itself fails, named."""
    monkeypatch.setattr(LB, "MOS", ("tt", "ss", "ff", "sf"))
    msgs = LB.spec_disagreements()
    assert any(m.startswith("cases(): corner 'fs'") for m in msgs), msgs


# ----------------------------------------------------------------------------- the spec moved just past

@pytest.mark.parametrize("block, rid, key, name", [
    ("ldo", "undershoot", "edge", "decks.EDGE"),
    ("ldo", "psrr", "f", "PSRR_F"),
    ("ldo", "pm", "iout", "AC_LOADS"),
    ("ldo", "pm_near_dropout", "vin", "NEAR_DROPOUT_VINS"),
    ("ldo", "dropout_ripple", "window", "RIPPLE_WINDOW"),
    ("ldo", "startup_time", "ramp", "STARTUP_RAMP"),
    ("cp2x", "rout", "drift", "check.DRIFT_MAX"),
    ("cp2x", "vout_100u", "iout", "DESIGN.i_load"),
    ("cp2x", "load_step_settle", "edge", "T_EDGE_LOAD"),
], ids=["ldo-edge", "ldo-psrr-f", "ldo-pm-loads", "ldo-near-dropout-vins", "ldo-ripple-window", "ldo-ramp",
        "cp2x-drift", "cp2x-load", "cp2x-edge"])
def test_spec_just_past_the_code_is_named(block, rid, key, name) -> None:
    data = _data(block)
    at = _row(data, rid)["at"]
    at[key] = [x * PAST_FACTOR for x in at[key]] if isinstance(at[key], list) else at[key] * PAST_FACTOR
    msgs = DISAGREEMENTS[block](spec.parse(data))
    assert _named(msgs, name), msgs
    assert any(f"{rid}.at.{key}" in m.split(" but spec.yaml ")[1] for m in _named(msgs, name)), msgs


@pytest.mark.parametrize("block, key, value, name", [
    ("ldo", "corners", lambda v: v + ["tt_x"], "MOS"),
    ("ldo", "temperatures", lambda v: v[:-1] + [v[-1] * PAST_FACTOR], "FULL_TEMPS"),
    ("ldo", "cout", lambda v: v * PAST_FACTOR, "decks.C_OUT"),
    ("ldo", "esr_max", lambda v: v * PAST_FACTOR, "decks.ESR_MAX"),
    ("ldo", "near_dropout_vins", lambda v: v[:-1] + [v[-1] * PAST_FACTOR], "NEAR_DROPOUT_VINS"),
    ("ldo", "step_lows", lambda v: v[:-1] + [v[-1] * PAST_FACTOR], "STEP_LOWS"),
    ("ldo", "step_vins", lambda v: v[:-1] + [v[-1] * PAST_FACTOR], "STEP_VINS"),
    ("cp2x", "temperatures", lambda v: [v[0] * PAST_FACTOR] + v[1:], "TEMPS"),
], ids=["ldo-corners", "ldo-temperatures", "ldo-cout", "ldo-esr-max", "ldo-near-dropout-vins", "ldo-step-lows",
        "ldo-step-vins", "cp2x-temperatures"])
def test_bench_conditions_past_the_code_are_named(block, key, value, name) -> None:
    data = _data(block)
    value = data["bench_conditions"][key] = value(data["bench_conditions"][key])
    if key == "cout":  # one output capacitor for every bench: the rows move with it
        for r in data["rows"]:
            if "cout" in (r.get("at") or {}):
                r["at"]["cout"] = value
    msgs = DISAGREEMENTS[block](spec.parse(data))
    assert _named(msgs, name), msgs


# ----------------------------------------------------------------------------- the text against `at`

def test_quantities_read_from_text() -> None:
    q = cond.quantities("IOUT 1 µA → 20 mA in 1 µs, COUT 1 µF, ESR 10 mΩ, VIN 0 → 2.7 V, -40 to 125 °C, "
                        "f = 1 kHz, 45 %, startup_100u")
    assert q == [pytest.approx(x) for x in [(1e-6, "A"), (0.02, "A"), (1e-6, "s"), (1e-6, "F"), (0.01, "Ω"),
                                             (0.0, "V"), (2.7, "V"), (-40.0, "°C"), (125.0, "°C"), (1e3, "Hz"),
                                             (45.0, "%")]]


@pytest.mark.parametrize("block, rid, field, text, words", [
    ("ldo", "undershoot", "conditions", "IOUT 1 µA → 20 mA in 1.001 µs, COUT 1 µF, ESR 10 mΩ, VIN 2.7 V",
     ["'undershoot'", "at edge = 1e-06"]),
    ("ldo", "pm", "conditions", "IOUT = 1 µA and 20 mA (checked at 1 µA, 100 µA, 2 mA and 20 mA), COUT 1 µF with "
                                "10.01 mΩ ESR, all corners, -40 to 125 °C, VIN 2.7 and 5.5 V", ["'pm'", "at esr = 0.01"]),
    ("ldo", "pm", "conditions", "IOUT = 1 µA and 20 mA (checked at 1 µA, 100 µA and 20 mA), COUT 1 µF with "
                                "10 mΩ ESR, all corners, -40 to 125 °C, VIN 2.7 and 5.5 V", ["'pm'", "at iout = 0.002"]),
    ("ldo", "pm_near_dropout", "conditions", "IOUT = 20 mA, VIN 2.1 V, 2.2 V, 2.3 V, 2.4 V and 2.6 V, COUT 1 µF with "
                                             "10 mΩ ESR, all corners, -40 to 125 °C", ["'pm_near_dropout'", "at vin = 2.5"]),
    ("ldo", "dropout_ripple", "conditions", "IOUT = 20 mA, VIN falling from 2.7 V, 0.6 ms windows, -40 to 125 °C",
     ["'dropout_ripple'", "at window = 0.0005"]),
    ("ldo", "vout_tc", "conditions", "-40 to 125 °C, IOUT 1 µA, VIN 3.3 V, ss", ["'vout_tc'", "corner 'tt'"]),
    ("ldo", "startup_time", "parameter", "start-up time (VIN step to VOUT within 2.1 %)",
     ["'startup_time'", "at band = 0.02"]),
    ("cp2x", "duty", "conditions", "startup_100u at 45 % and 55.1 %, sf fs, -40 °C, 1.71 and 1.89 V, 20 MHz",
     ["'duty'", "at duty = 55"]),
    ("cp2x", "fclk", "conditions", "checked at 18 and 22.02 MHz, everything else at 20 MHz",
     ["'fclk'", "at fclk = 2.2e+07"]),
], ids=["ldo-edge", "ldo-esr", "ldo-pm-loads", "ldo-near-dropout-vins", "ldo-ripple-window", "ldo-corner",
        "ldo-band", "cp2x-duty", "cp2x-fclk"])
def test_text_that_disagrees_with_at_is_named(block, rid, field, text, words) -> None:
    data = _data(block)
    _row(data, rid)[field] = text
    msgs = cond.text_disagreements(spec.parse(data))
    assert len(msgs) == 1, msgs
    for w in words:
        assert w in msgs[0], msgs


def test_a_row_stating_numbers_without_at_is_named() -> None:
    data = _data("ldo")
    del _row(data, "psrr")["at"]
    assert cond.rows_without_at(spec.parse(data)) == ["row 'psrr': its conditions state 1000 Hz, 1e-06 A, 0.02 A, "
                                                      "2.7 V, 5.5 V but it has no 'at'"]


# ----------------------------------------------------------------------------- loading refuses bad values

def _refused(data: dict) -> str:
    with pytest.raises(spec.SpecError) as err:
        spec.parse(data)
    return str(err.value)


@pytest.mark.parametrize("rid, key, value, words", [
    ("undershoot", "edge", None, ["row 'undershoot'", "at edge has no value"]),
    ("undershoot", "edge", "1us", ["row 'undershoot'", "at edge must be a number"]),
    ("undershoot", "edge", float("nan"), ["row 'undershoot'", "at edge must be a number"]),
    ("psrr", "iout", [1.0e-6, True], ["row 'psrr'", "at iout must be a number"]),
    ("psrr", "freq", 1000, ["row 'psrr'", "at 'freq' is not a condition key"]),
    ("vout_tc", "corner", 27, ["row 'vout_tc'", "at corner must be a name"]),
    ("pm", "cout", 2.2e-6, ["row 'pm'", "at cout = 2.2e-06 is not bench_conditions cout = 1e-06"]),
    ("release_overshoot", "esr", 0.02, ["row 'release_overshoot'", "at esr = 0.02 is not bench_conditions esr"]),
], ids=["null", "string", "nan", "bool", "unknown-key", "corner-number", "cout", "esr"])
def test_a_bad_at_value_names_row_and_key(rid, key, value, words) -> None:
    data = _data("ldo")
    _row(data, rid)["at"][key] = value
    msg = _refused(data)
    for w in words:
        assert w in msg, msg


@pytest.mark.parametrize("change, words", [
    (lambda b: b.pop("corners"), ["bench_conditions: missing 'corners'"]),
    (lambda b: b.pop("temperatures"), ["bench_conditions: missing 'temperatures'"]),
    (lambda b: b.update(cout=-1.0e-6), ["bench_conditions: cout must be > 0"]),
    (lambda b: b.update(esr=None), ["bench_conditions: esr has no value"]),
    (lambda b: b.update(corners=["tt", 3]), ["bench_conditions: corners must be a name"]),
    (lambda b: b.update(temperatures=[-40, "hot"]), ["bench_conditions: temperatures must be a number"]),
    (lambda b: b.update(vdd=[1.8]), ["bench_conditions: 'vdd' is not a bench key"]),
], ids=["no-corners", "no-temperatures", "negative-cout", "null-esr", "corner-number", "temperature-text",
        "unknown-key"])
def test_a_bad_bench_condition_names_the_key(change, words) -> None:
    data = _data("ldo")
    change(data["bench_conditions"])
    msg = _refused(data)
    for w in words:
        assert w in msg, msg


def test_asking_for_a_missing_condition_names_row_and_key() -> None:
    t = spec.load(SPECS["cp2x"])
    with pytest.raises(spec.SpecError, match=r"row 'area': no condition 'iout'"):
        t.row("area").cond("iout")
    with pytest.raises(spec.SpecError, match=r"cp2x: bench_conditions has no 'cout'"):
        t.bench_condition("cout")


def test_specs_without_the_new_sections_still_load(cases: Path) -> None:
    """bench_conditions and `at` are optional (the loader's other fixtures have neither); other top-level
    keys (post_layout_pairs) are left to their own loaders."""
    t = spec.load(cases / "spec" / "ok.yaml")
    assert t.bench == {} and all(r.at == {} for r in t.rows)
    data = _data("ldo")
    data["post_layout_pairs"] = [{"corner": "tt", "style": "ngspice()"}]
    assert spec.parse(data).bench["corners"] == ("tt", "ss", "ff", "sf", "fs")
