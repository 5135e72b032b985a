"""The LDO page's "Loop and dropout" section (blocks.ldo.page.loop_dropout_section) from small synthetic runs:
the loop matrix at the rows' ESR and the largest, the loop between the dropout point and 2.7 V, the dropout and
ripple with the current sink, and the load steps. A case the run does not hold reads "not run", a failed one
"failed: reason", a flagged one "flagged: reason" (left out of the least and greatest values); every least or
greatest value shown is picked on unequal inputs in both orders and named with its case; a record the run's
figures do not hold fails the table loudly. One test joins the benches' own figures (blocks.ldo.benches'
figures() on synthetic waveforms) to the page's cells, so a change of their `where` text cannot go unseen."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from blocks.ldo import check as C
from blocks.ldo import page
from blocks.ldo.benches import __main__ as B
from blocks.ldo.benches import decks as D
from joltkit.project_words import findings
from joltkit.sim.ngspice import si

VOUT_LIMITS = C.row_limits("vout")
PATH = Path("build/ldo/measured_full.json")
MACHINE = "/" + "wor" + "k/"       # put together so that this file holds no machine path itself


class Run:
    """A measured record under construction: raw records and the figures the benches would write beside them."""

    def __init__(self, form: str = "full"):
        self.data = {"form": form, "netlist_sha256": "0123456789abcdef", "circuit_rev": "abc1234",
                     "date": "2026-12-18 12:00 UTC", "raw": {}, "figures": {}}

    def _fig(self, row: str, value: float, where: str, suspect: str | None) -> None:
        e = {"value": value, "where": where}
        if suspect:
            e["suspect"] = suspect
        self.data["figures"].setdefault(row, []).append(e)

    def loop(self, c, t, v, il, pm, gm, esr=D.ESR, fc=12e3, bound=False, flag=None) -> B.Case:
        case = B._loop(c, t, v, il, esr)
        self.data["raw"][case.label] = {"bench": "loop", "corner": c, "temp": float(t), "vin": float(v),
                                        "opts": case.o, "folder": "x", "pm": pm, "fc": fc, "t0": 300.0, "gm": gm,
                                        "f180": 60e3, "gm_bound": bound, "esr": esr}
        lab = si(il, "A") + ("" if esr == D.ESR else f", ESR {si(esr, 'Ω')}")
        row = "pm_near_dropout" if B.near_dropout(case) else "pm"
        self._fig(row, pm, f"{case.point} {lab} (fc {si(fc, 'Hz')}, T0 300)", flag)
        self._fig("gm", gm, f"{case.point} {lab} (phase lag 180° at 60.0 kHz)", flag)
        return case

    def dropout(self, c, t, do, rip, flag=None) -> B.Case:
        case = B._c("dropout", c, t, D.VIN_MIN)
        self.data["raw"][case.label] = {"bench": "dropout", "corner": c, "temp": float(t), "vin": D.VIN_MIN,
                                        "opts": {}, "folder": "x", "dropout": do, "ripple": rip, "ripple_vin": 2.4}
        self._fig("dropout", do, f"{c} {t:g}C 20 mA sink (VOUT −2 % of VOUT at 2.7 V, 1.7900 V)", flag)
        self._fig("dropout_ripple", rip, f"{c} {t:g}C 20 mA VIN 2.7 → 1.990 V (worst 500 µs window from VIN 2.4 V)",
                  flag)
        return case

    def step(self, c, t, v, lo, under, over, flag=None) -> B.Case:
        case = B._c("step", c, t, v, ilo=lo)
        self.data["raw"][case.label] = {"bench": "step", "corner": c, "temp": float(t), "vin": float(v),
                                        "opts": case.o, "folder": "x", "undershoot": under, "overshoot": over}
        low = si(lo, "A") if lo else "0 A"
        self._fig("undershoot", under, f"{case.point} {low}→20.0 mA, 1 µs", flag)
        self._fig("release_overshoot", over, f"{case.point} 20.0 mA→{low}, 1 µs", flag)
        return case

    def failed(self, case: B.Case, error: str) -> B.Case:
        self.data["raw"][case.label] = {"error": error}
        self.data.setdefault("cases", []).append(B._case_json(case, {"error": error}))
        for row in B.rows_of(case):
            self._fig(row, math.nan, case.label, f"simulation failed: {error}")
        return case

    def text(self) -> str:
        return "\n".join(page.loop_dropout_section(self.data, PATH, "the run given as --full"))


def _matrix(run: Run, esr=D.ESR, skip=(), pm=70.0, gm=20.0) -> None:
    for c, t in B.LOOP_MATRIX:
        for v in B.VINS:
            for il in B.AC_LOADS:
                if (c, t, v, il) not in skip:
                    run.loop(c, t, v, il, pm, gm, esr)


def _cell(rows, key, i):
    return dict(rows)[key][i]


def _line(text: str, start: str) -> str:
    return next(ln for ln in text.splitlines() if ln.startswith(start))


def _section(text: str, head: str) -> str:
    """The text of one ### block of the section."""
    part = text.split(f"### {head}", 1)[1]
    return part.split("\n### ", 1)[0]


# ----------------------------------------------------------------------------- missing and failed cases

def test_a_case_the_run_does_not_hold_reads_not_run_never_blank():
    run = Run()
    _matrix(run, skip={("sf", -40.0, 5.5, 2e-3)})
    rows = page.loop_matrix(run.data, D.ESR)
    assert _cell(rows, ("sf", -40.0, 5.5), 2)["state"] == "not run"
    text = run.text()
    line = _line(text, "| sf -40 °C, 5.5 V |")
    assert line.split(" | ")[3] == "not run"
    matrix = _section(text, "Loop gain at the loop matrix's points, ESR 10")
    assert "39 resolved, 0 flagged, 0 failed, 1 not run" in matrix
    # no cell of any table is empty
    for ln in text.splitlines():
        if ln.startswith("| ") and not ln.startswith("|---"):
            assert all(x.strip() for x in ln.strip().strip("|").split("|")), ln
    # the other tables: every case missing, every cell says so
    near = _line(_section(text, "Between the dropout point"), "| tt 27 °C |")
    assert near.count("not run") == len(B.NEAR_DROPOUT_VINS)
    assert "not run" in _line(_section(text, "Load steps"), "| tt 27 °C |")
    assert _line(text, "| hh |").count("not run") == len(B.FULL_TEMPS)
    assert "none: no case resolved" in _section(text, "Dropout with the current sink")


def test_a_failed_case_reads_failed_with_its_reason_without_a_machine_path_or_a_broken_cell():
    run = Run()
    _matrix(run, skip={("ff", -40.0, 2.7, 0.02)})
    why = f"start ff -40C 2.7V 20.0 mA: |T(0)| low; see {MACHINE}runs/x/benches/loop/deck.log"
    run.failed(B._loop("ff", -40, 2.7, 0.02), why)
    run.failed(B._c("dropout", "fs", 125, D.VIN_MIN), "post-processing: dropout.dat missing")
    run.failed(B._c("step", "ss", 125, 5.5, ilo=0.0), "start ss 125C 5.5V 0 A: not settled")
    rows = page.loop_matrix(run.data, D.ESR)
    cell = _cell(rows, ("ff", -40.0, 2.7), 3)
    assert cell["state"] == "failed" and "not settled" not in cell["why"]
    text = run.text()
    line = _line(text, "| ff -40 °C, 2.7 V |")
    assert "failed: start ff -40C 2.7V 20.0 mA: \\|T(0)\\| low; see deck.log" in line
    assert line.replace("\\|", "").count("|") == 6          # the escaped pipes keep the row's five cells
    assert not findings(text), findings(text)               # no machine path on the page
    assert "39 resolved, 0 flagged, 1 failed, 0 not run" in text
    assert _line(text, "| fs |").count("failed: post-processing: dropout.dat missing") == 1   # one cell per case
    assert "failed: start ss 125C 5.5V 0 A: not settled" in _line(_section(text, "Load steps"), "| ss 125 °C |")


def test_a_long_reason_is_cut_with_an_ellipsis_and_keeps_its_escapes_whole():
    s = page._plain("x" * 300 + " |T| " + "y" * 10, limit=50)
    assert s.endswith("…") and len(s) == 50 and "\\" not in s
    s = page._plain("a |T| b", limit=50)
    assert s == "a \\|T\\| b"


def test_a_record_the_figures_do_not_hold_fails_the_table_loudly():
    run = Run()
    case = run.loop("tt", 27, 2.7, 1e-6, 70.0, 20.0)
    run.data["figures"]["gm"] = []
    with pytest.raises(ValueError, match=f"{case.label}: the run's figures hold no gm entry"):
        page.case_cell(run.data, case)
    with pytest.raises(ValueError, match="no gm entry"):
        run.text()


def test_the_largest_esr_table_only_when_its_cases_ran_and_then_missing_ones_read_not_run():
    run = Run()
    _matrix(run)
    text = run.text()
    assert f"No loop case at ESR {si(D.ESR_MAX, 'Ω')} in this run." in text
    assert f"### Loop gain at the loop matrix's points, ESR {si(D.ESR_MAX, 'Ω')}" not in text
    run.loop("sf", -40, 2.7, 0.02, 50.0, 12.0, esr=D.ESR_MAX)
    text = run.text()
    big = _section(text, f"Loop gain at the loop matrix's points, ESR {si(D.ESR_MAX, 'Ω')}")
    assert "1 resolved, 0 flagged, 0 failed, 39 not run" in big
    assert "50.0°" in _line(big, "| sf -40 °C, 2.7 V |") and "at `loop sf -40C 2.7V esr=100m iload=20.0m`" in big


def test_a_lower_bound_gain_margin_is_shown_and_named_as_one():
    run = Run()
    run.loop("tt", 27, 2.7, 1e-6, 80.0, 41.0, bound=True)
    run.loop("tt", 27, 2.7, 20e-3, 60.0, 45.0)
    text = run.text()
    assert "GM ≥ 41.0 dB" in _line(text, "| tt 27 °C, 2.7 V |")
    assert "least gain margin: 41.0 dB (a lower bound) at `loop tt 27C 2.7V iload=1.00µ`" in text


# ----------------------------------------------------------------------------- flagged cases

def test_a_near_dropout_point_not_in_regulation_shows_why_and_is_left_out_of_the_least():
    run = Run()
    why = "VOUT 1.71 V at its op outside 1.746..1.854 V: not in regulation"
    run.loop("sf", -40, 2.1, 0.02, 12.0, 5.0, flag=why)       # the lowest values, but flagged
    run.loop("sf", -40, 2.2, 0.02, 35.0, 14.0)
    run.loop("sf", -40, 2.3, 0.02, 45.0, 16.0)
    rows = page.near_dropout_table(run.data)
    assert _cell(rows, ("sf", -40.0), 0)["flags"]["pm_near_dropout"] == why
    text = run.text()
    block = _section(text, "Between the dropout point and 2.7 V")
    line = _line(block, "| sf -40 °C |")
    assert f"**flagged**: {why} (12.0°, 12.0 kHz, GM 5.0 dB)" in line
    assert "Least phase margin: 35.0° at `loop sf -40C 2.2V iload=20.0m`" in block
    assert "least gain margin: 14.0 dB at `loop sf -40C 2.2V iload=20.0m`" in block
    assert "2 resolved, 1 flagged, 0 failed" in block


def test_a_flagged_dropout_keeps_its_ripple_when_only_the_dropout_is_flagged():
    run = Run()
    case = run.dropout("tt", 27, math.nan, 2e-4)
    fig = run.data["figures"]["dropout"][-1]
    fig["suspect"] = "VOUT never fell 2 % below VOUT(2.7 V) in 1.7..2.7 V, or never regulated"
    cell = page.case_cell(run.data, case)
    assert page.cell_value(cell, "dropout", "dropout") is None
    assert page.cell_value(cell, "ripple", "dropout_ripple") == 2e-4
    line = _line(run.text(), "| tt |")
    assert "**flagged**: VOUT never fell 2 % below" in line and "200 µV" in line


def test_an_other_point_than_the_grid_is_added_to_its_table():
    run = Run()
    run.loop("tt", 125, 2.2, 0.02, 40.0, 15.0)           # near dropout at a point outside the loop matrix
    rows = page.near_dropout_table(run.data)
    assert [k for k, _ in rows][:len(B.LOOP_MATRIX)] == [(c, float(t)) for c, t in B.LOOP_MATRIX]
    assert _cell(rows, ("tt", 125.0), 1)["state"] == "ran"
    run.step("sf", 125, 2.7, 1e-6, 0.05, 0.03)
    pts = [k for k, _ in page.step_table(run.data)]
    assert ("sf", 125.0) in pts and (("tt", 27.0) in pts) == any(c.corner == "tt" for c in B.cases("full", ("step",)))


def test_a_failed_case_at_a_point_outside_the_forms_list_still_gets_its_row():
    run = Run(form="short")
    case = run.failed(B._c("step", "sf", -40, 5.5, ilo=B.STEP_LOWS[0]), "start sf -40C 5.5V 0 A: not settled")
    rows = page.step_table(run.data)
    assert ("sf", -40.0) in [k for k, _ in rows]
    assert "failed: start sf -40C 5.5V 0 A: not settled" in _line(_section(run.text(), "Load steps"), "| sf -40 °C |")
    assert page.case_cell(run.data, case)["state"] == "failed"


def test_the_step_table_shows_the_cases_of_a_short_form_that_did_not_run():
    run = Run(form="short")
    text = run.text()
    want = {(c.corner, c.temp) for c in B.cases("short", ("step",))}
    assert {k for k, _ in page.step_table(run.data)} == want
    assert _line(_section(text, "Load steps"), "| tt 27 °C |").count("not run") == len(B.STEP_LOWS) * len(B.STEP_VINS)


# ----------------------------------------------------------------------------- least and greatest, both orders

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("greatest", [False, True])
def test_extreme_picks_the_least_or_the_greatest_in_both_orders(order, greatest):
    run = Run()
    vals = (30.0, 60.0)
    cases = [run.loop("tt", 27, 2.7, il, vals[i], 20.0) for il, i in zip((1e-6, 0.02), order)]
    cells = [page.case_cell(run.data, c) for c in cases]
    v, cell = page.extreme(cells, "pm", "pm", greatest)
    assert v == (60.0 if greatest else 30.0)
    assert cell["label"] == cases[order.index(1 if greatest else 0)].label


def _two(kind: str, lo: float, hi: float, swap: bool) -> tuple[Run, str, str]:
    """A run with two cases of `kind` holding `lo` and `hi` (swapped between the cases when `swap`), and the
    labels of the cases holding lo and hi."""
    run = Run()
    a, b = (hi, lo) if swap else (lo, hi)
    if kind in ("pm", "gm"):
        other = 20.0 if kind == "pm" else 70.0
        ca = run.loop("ss", 125, 5.5, 1e-4, *((a, other) if kind == "pm" else (other, a)))
        cb = run.loop("ff", -40, 2.7, 2e-3, *((b, other) if kind == "pm" else (other, b)))
    elif kind in ("pm_nd", "gm_nd"):
        other = 20.0 if kind == "pm_nd" else 70.0
        ca = run.loop("fs", 125, 2.4, 0.02, *((a, other) if kind == "pm_nd" else (other, a)))
        cb = run.loop("ff", -40, 2.1, 0.02, *((b, other) if kind == "pm_nd" else (other, b)))
    elif kind in ("pm_esr", "gm_esr"):
        other = 20.0 if kind == "pm_esr" else 70.0
        ca = run.loop("sf", -40, 2.7, 0.02, *((a, other) if kind == "pm_esr" else (other, a)), esr=D.ESR_MAX)
        cb = run.loop("tt", 27, 5.5, 1e-6, *((b, other) if kind == "pm_esr" else (other, b)), esr=D.ESR_MAX)
    elif kind in ("dropout", "ripple"):
        ca = run.dropout("ll", 125, *((a, 1e-4) if kind == "dropout" else (0.1, a)))
        cb = run.dropout("sf", -40, *((b, 1e-4) if kind == "dropout" else (0.1, b)))
    else:
        ca = run.step("fs", 125, 2.7, 0.0, *((a, 0.02) if kind == "undershoot" else (0.02, a)))
        cb = run.step("tt", 27, 5.5, 1e-6, *((b, 0.02) if kind == "undershoot" else (0.02, b)))
    lab_lo, lab_hi = (cb.label, ca.label) if swap else (ca.label, cb.label)
    return run, lab_lo, lab_hi


# (kind, the ### block, the sentence's start, least (False) or greatest (True), low and high value, shown as)
SHOWN = [
    ("pm", "Loop gain at the loop matrix's points, ESR 10", "Least phase margin:", False, 41.0, 63.0, "{:.1f}°"),
    ("gm", "Loop gain at the loop matrix's points, ESR 10", "least gain margin:", False, 11.0, 19.0, "{:.1f} dB"),
    ("pm_esr", "Loop gain at the loop matrix's points, ESR 100", "Least phase margin:", False, 41.0, 63.0, "{:.1f}°"),
    ("gm_esr", "Loop gain at the loop matrix's points, ESR 100", "least gain margin:", False, 11.0, 19.0,
     "{:.1f} dB"),
    ("pm_nd", "Between the dropout point", "Least phase margin:", False, 31.0, 52.0, "{:.1f}°"),
    ("gm_nd", "Between the dropout point", "least gain margin:", False, 11.0, 19.0, "{:.1f} dB"),
    ("dropout", "Dropout with the current sink", "Largest dropout:", True, 0.120, 0.170, "mV"),
    ("ripple", "Dropout with the current sink", "largest ripple:", True, 2e-5, 3e-4, "si"),
    ("undershoot", "Load steps", "Largest undershoot:", True, 0.040, 0.090, "mV"),
    ("overshoot", "Load steps", "largest release overshoot:", True, 0.030, 0.080, "mV"),
]


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("kind, block, start, greatest, lo, hi, shown", SHOWN, ids=[s[0] for s in SHOWN])
def test_each_least_or_greatest_value_shown_is_picked_and_named_in_both_orders(kind, block, start, greatest, lo,
                                                                                hi, shown, swap):
    run, lab_lo, lab_hi = _two(kind, lo, hi, swap)
    text = _section(run.text(), block)
    v, lab = (hi, lab_hi) if greatest else (lo, lab_lo)
    txt = f"{v * 1e3:.1f} mV" if shown == "mV" else si(v, "V") if shown == "si" else shown.format(v)
    assert f"{start} {txt} at `{lab}`" in text, text


# ----------------------------------------------------------------------------- the benches' own figures

def _op(vin: float, vout: float = 1.79) -> dict:
    return {"nodes": 774, "max": ["vin", vin], "min": ["vss", 0.0], "vout": vout, "state_vout": vout}


def test_the_benches_figures_join_the_pages_cells(tmp_path):
    """Through blocks.ldo.benches' figures(): a loop case at each ESR, a near-dropout case out of regulation, a
    dropout and a step case, and a failed one; the page finds each figure's flag (none missing)."""
    f = np.logspace(0.0, 8.0, 161)
    s = 1j * f
    t = 3000.0 / ((1 + s / 10.0) * (1 + s / 20e3) * (1 + s / 150e3))
    results = {}

    def loop(case, vout=1.79):
        folder = tmp_path / case.folder
        folder.mkdir()
        np.savetxt(folder / "loop.dat", np.column_stack([f, t.real, f, t.imag]))
        results[case] = {"values": {"vout_op": vout}, "folder": str(folder), "op": _op(case.vin, vout)}
        return case

    reg = loop(B._loop("sf", -40, 2.7, 0.02))
    big = loop(B._loop("sf", -40, 2.7, 0.02, D.ESR_MAX))
    out = loop(B._loop("fs", 125, 2.1, 0.02), vout=VOUT_LIMITS[0] - 0.01)
    nd = loop(B._loop("fs", 125, 2.2, 0.02))
    step = B._c("step", "tt", 27, 5.5, ilo=B.STEP_LOWS[0])
    (tmp_path / "step").mkdir()
    tt = np.linspace(0, D.T_STOP, 2001)
    v = 1.79 - 0.05 * ((tt > D.T_PRE) & (tt < D.T_PRE + 5e-6))
    np.savetxt(tmp_path / "step" / "tran.dat", np.column_stack([tt, v, tt, v * 0]))
    results[step] = {"values": {}, "folder": str(tmp_path / "step"), "op": _op(5.5)}
    drop = B._c("dropout", "hh", 125, D.VIN_MIN)
    (tmp_path / "drop").mkdir()
    td = np.linspace(0.0, D.DROP_HOLD + D.DROP_T_RAMP, 20001)
    vin = np.where(td <= D.DROP_HOLD, 2.7, 2.7 - (td - D.DROP_HOLD) / D.DROP_T_RAMP)
    vo = np.minimum(1.79, vin - 0.15)
    np.savetxt(tmp_path / "drop" / "dropout.dat",
               np.column_stack([td, vin, td, vo, td, np.full_like(td, 3e-6), td, vin * 0]))
    results[drop] = {"values": {}, "folder": str(tmp_path / "drop"), "op": _op(2.7)}
    gone = B._loop("ss", 125, 5.5, 1e-4)
    results[gone] = {"error": "start ss 125C 5.5V 100 µA: not settled"}
    fig, raw = B.figures(results, VOUT_LIMITS)
    data = {"form": "full", "raw": raw, "figures": fig}
    for case in (reg, big, nd, step, drop):
        cell = page.case_cell(data, case)
        assert cell["state"] == "ran" and not any(cell["flags"].values()), (case.label, cell["flags"])
    cell = page.case_cell(data, out)
    assert "not in regulation" in cell["flags"]["pm_near_dropout"] and "not in regulation" in cell["flags"]["gm"]
    assert page.case_cell(data, gone) == {"label": gone.label, "state": "failed",
                                          "why": "start ss 125C 5.5V 100 µA: not settled"}
    text = "\n".join(page.loop_dropout_section(data, PATH, "the run given as --full"))
    assert "**flagged**: VOUT" in _line(_section(text, "Between the dropout point"), "| fs 125 °C | ")
    assert "Largest dropout: " in text and f"at `{drop.label}`" in text
    assert f"at `{step.label}`" in text


def test_the_section_names_its_run_and_file_without_a_machine_path():
    run = Run()
    text = "\n".join(page.loop_dropout_section(run.data, Path(MACHINE + "main/build/ldo/measured_full.json"),
                                               "the run given as --full"))
    assert "`build/ldo/measured_full.json`" in text and not findings(text)
    assert "commit abc1234, netlist sha256 0123456789abcdef, date 2026-12-18 12:00 UTC" in text


def test_every_cell_of_the_tables_is_a_case_of_the_full_form_and_the_full_form_fills_them():
    full = {c.label for c in B.cases("full")}
    data = {"form": "full", "raw": {}, "figures": {}}
    tables = ([cs for _, cs in page.loop_matrix(data, e)] for e in B.ESRS)
    cells = [c for t in tables for cs in t for c in cs]
    cells += [c for f in (page.near_dropout_table, page.dropout_table, page.step_table) for _, cs in f(data) for c in cs]
    labels = [c["label"] for c in cells]
    assert len(labels) == len(set(labels))
    assert set(labels) <= full
    want = {c.label for c in B.cases("full") if c.bench in ("dropout", "step") or c in B._loop_matrix(B.LOOP_MATRIX)}
    assert want <= set(labels)
