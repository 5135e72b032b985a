"""Every required row's limits held against the specification's figures (no tools).

The specification's figures are fixed: a limit never changes. The loader reads each required figure
(`figure_limits`) and refuses a row whose limits are looser; here every row of both blocks is moved one gate
step past its figure, side by side (must be refused, naming the row) and one step inside it (must load).
The numbers below are this test's own copy of the specification, independent of the spec files.
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest
import yaml

from joltkit.spec import gates
from joltkit.spec import table as spec

REPO = Path(__file__).resolve().parents[2]
SPECS = {"ldo": REPO / "blocks" / "ldo" / "spec.yaml", "cp2x": REPO / "blocks" / "cp2x" / "spec.yaml"}

# (block, row id) -> (kind, lo, hi, value) as the specification states it, in the row's unit
SPECIFICATION = {
    ("ldo", "vin"): ("range", 2.7, 5.5, None),
    ("ldo", "vout"): ("window", 1.746, 1.854, 1.8),
    ("ldo", "iout"): ("range", 0.0, 0.020, None),
    ("ldo", "temp"): ("range", -40.0, 125.0, None),
    ("ldo", "dropout"): ("max", None, 0.200, 0.200),
    ("ldo", "iq"): ("max", None, 5e-6, 5e-6),
    ("ldo", "pm"): ("min", 55.0, None, 55.0),
    ("ldo", "undershoot"): ("max", None, 0.100, 0.100),
    ("ldo", "psrr"): ("min", 40.0, None, 40.0),
    ("ldo", "area"): ("max", None, 0.12, 0.12),
    ("cp2x", "vin"): ("point", 1.8, 1.8, 1.8),
    ("cp2x", "vout_100u"): ("about", None, None, 3.3),
    ("cp2x", "ripple"): ("max", None, 0.050, 0.050),
}


def _data(block: str) -> dict:
    return yaml.safe_load(SPECS[block].read_text(encoding="utf-8"))


def _row(data: dict, rid: str) -> dict:
    return next(r for r in data["rows"] if r["id"] == rid)


def test_every_required_row_is_in_this_copy() -> None:
    """No required row escapes the check below (a new one must be added to SPECIFICATION)."""
    have = {(b, r.id) for b, p in SPECS.items() for r in spec.load(p).rows if r.required_row is not None}
    assert have == set(SPECIFICATION)


@pytest.mark.parametrize("key", sorted(SPECIFICATION), ids=lambda k: f"{k[0]}-{k[1]}")
def test_figure_reads_as_the_specification(key) -> None:
    block, rid = key
    r = spec.load(SPECS[block]).row(rid)
    f = spec.figure_limits(r.required, r.unit)
    kind, lo, hi, value = SPECIFICATION[key]
    assert f.kind == kind
    for got, want in ((f.lo, lo), (f.hi, hi), (f.value, value)):
        assert (got is None) == (want is None) and (want is None or got == pytest.approx(want, rel=1e-12)), (f, key)


def _cases():
    """(block, row, side, position, value): the row's `side` limit one step past (looser than) or inside
    (tighter than) what the figure states, for every side the figure states."""
    out = []
    for (block, rid), (kind, lo, hi, value) in sorted(SPECIFICATION.items()):
        scale = max(abs(x) for x in (lo, hi, value) if x is not None)
        st = lambda x: gates.step(x, "", scale)                               # noqa: E731
        if kind in ("max", "window"):
            out += [(block, rid, "max", "past", hi + st(hi)), (block, rid, "max", "inside", hi - st(hi))]
        if kind in ("min", "window"):
            out += [(block, rid, "min", "past", lo - st(lo)), (block, rid, "min", "inside", lo + st(lo))]
        if kind in ("range", "point"):   # a range the row must cover: a narrower one is looser
            out += [(block, rid, "min", "past", lo + st(lo)), (block, rid, "min", "inside", lo - st(lo)),
                    (block, rid, "max", "past", hi - st(hi)), (block, rid, "max", "inside", hi + st(hi))]
        if kind == "about":              # the row's window must hold the figure's value
            out += [(block, rid, "min", "past", value + st(value)), (block, rid, "min", "inside", value - st(value)),
                    (block, rid, "max", "past", value - st(value)), (block, rid, "max", "inside", value + st(value))]
    return out


@pytest.mark.parametrize("block, rid, side, position, value", _cases(),
                         ids=lambda x: x if isinstance(x, str) else f"{x:.6g}")
def test_one_step_looser_is_refused_one_step_tighter_accepted(block, rid, side, position, value) -> None:
    data = _data(block)
    row = _row(data, rid)
    row[side] = value
    if side == "min" and row.get("typ") is not None and value > row["typ"]:
        row["typ"] = None    # keep min <= typ <= max: only the limit under test moves
    if side == "max" and row.get("typ") is not None and value < row["typ"]:
        row["typ"] = None
    if position == "past":
        with pytest.raises(spec.SpecError) as err:
            spec.parse(data)
        assert f"row {rid!r}" in str(err.value) and "looser" in str(err.value), str(err.value)
    else:
        t = spec.parse(data)
        assert t.row(rid).limits[side] == pytest.approx(value)


@pytest.mark.parametrize("key", sorted(k for k, v in SPECIFICATION.items() if v[0] in ("max", "min", "window")),
                         ids=lambda k: f"{k[0]}-{k[1]}")
def test_a_missing_limit_is_looser(key) -> None:
    """A row that drops the side its figure bounds (max: null) is refused too."""
    block, rid = key
    data = _data(block)
    side = "max" if SPECIFICATION[key][0] in ("max", "window") else "min"
    _row(data, rid)[side] = None
    with pytest.raises(spec.SpecError, match=rf"row '{rid}'.*looser.*no {side}"):
        spec.parse(data)


def test_the_spec_files_load_unchanged() -> None:
    for p in SPECS.values():
        assert spec.load(p).rows


@pytest.mark.parametrize("figure, unit, kind, lo, hi", [
    ("≤ 200 mV at 20 mA", "V", "max", None, 0.2),
    ("≥ 55° at 1 µA", "°", "min", 55.0, None),
    ("VOUT 1.8 V ±3 % (over line)", "V", "window", 1.746, 1.854),
    ("VIN 2.7 to 5.5 V", "V", "range", 2.7, 5.5),
    ("0 to 20 mA", "A", "range", 0.0, 0.02),
    ("-40 to 125 °C", "°C", "range", -40.0, 125.0),
    ("≤ 0.12 mm²", "mm²", "max", None, 0.12),
    ("≥ 40 dB at 1 kHz", "dB", "min", 40.0, None),
    ("VIN 1.8 V", "V", "point", 1.8, 1.8),
])
def test_figure_forms(figure, unit, kind, lo, hi) -> None:
    f = spec.figure_limits(figure, unit)
    assert f.kind == kind
    assert (f.lo, f.hi) == pytest.approx((lo, hi)) if lo is not None and hi is not None else True
    assert f.lo == pytest.approx(lo) if lo is not None else f.lo is None
    assert f.hi == pytest.approx(hi) if hi is not None else f.hi is None


@pytest.mark.parametrize("figure, unit, words", [
    ("small enough", "V", ["'small enough'", "not a form"]),
    ("≤ 200 mV", "A", ["'≤ 200 mV'", "'mV'", "'A'"]),
    ("", "V", ["not a form"]),
])
def test_unreadable_figure_is_refused_naming_it(figure, unit, words) -> None:
    with pytest.raises(spec.SpecError) as err:
        spec.figure_limits(figure, unit)
    for w in words:
        assert w in str(err.value), str(err.value)


def test_an_unreadable_required_figure_fails_the_load_naming_the_row() -> None:
    data = _data("ldo")
    data["required"] = [dict(e) for e in data["required"]]
    for e in data["required"]:
        if e["row"] == "dropout":
            e["figure"] = "small enough"
    _row(data, "dropout")["required"] = "small enough"
    with pytest.raises(spec.SpecError, match="small enough"):
        spec.parse(copy.deepcopy(data))
