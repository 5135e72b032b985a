"""Specification tables as data: loading, validation and printing.

A block's spec file (YAML) holds the specification's figures as they were given and the rows that judge them::

    block: ldo
    required:                    # the specification's table, figures verbatim
      - {row: dropout, figure: "≤ 200 mV at 20 mA"}
    rows:
      - id: dropout
        required_row: dropout    # which required figure this row judges; null for an added row
        required: "≤ 200 mV at 20 mA"   # the specification's figure, verbatim
        parameter: dropout voltage
        conditions: "IOUT = 20 mA, VOUT 1.8 V nominal, -40..125 C, all corners"
        unit: V
        resolution: {digits: 4}  # how far a figure may move before it differs: a unit in its 4th significant
                                 # digit, or {of_limit: F}, the fraction F of the row's largest |limit|
        min: null
        typ: null
        max: 0.2                 # the limits: never looser than the required figure
        bench: dropout
        derived: null            # for an added row: how its limit was derived (required there)
        hand: {ref: dropout_worst, status: met}   # optional: the hand-analysis number that checks it
        physical: {min: 0}       # optional: the range the quantity can take at all (a value outside it
                                 # is a sign, edge or formula error and fails the row as non-physical)
        at: {iout: 0.020}        # optional: the conditions as numbers (CONDITION_KEYS), read by the benches
        about: {tolerance: 0.10, why: "..."}   # a row whose figure is "about X" only: how far its window may
                                 # reach on each side of X (a fraction of X), and why

and, optionally, what every bench of the block shares (BENCH_KEYS), read by the benches and checkers::

    bench_conditions:
      corners: [tt, ss, ff, sf, fs]     # MOS corners of the combined library
      rc_corners: [ll, hh]              # its resistor sections (tt FETs)
      temperatures: [-40, 27, 125]      # the corner grid (°C)
      cout: 1.0e-6                      # the external output capacitor (F) and its ESR (Ω)
      esr: 0.010

Rules enforced by `validate`: every required figure has exactly one row, with its figure verbatim; a limit of
the specification never changes, so a row carrying a `revisions` entry is refused, and so is a required row
whose limits are looser than its figure (`figure_limits` reads the figure: "≤ X" and "≥ X" bound the value,
"X ±P %" is a window, "A to B" and a bare "X" are a range the row must cover, "about X" a value its window
must hold); a row whose figure is "about X" states `about` (the tolerance P, 0 < P < 1, and why), its window
holds X and reaches no further than X·(1 − P) … X·(1 + P), and no other row states `about`; an added row says
how its limit was derived; every row states its `resolution` ({digits: N}, N in 1..9, or {of_limit: F},
0 < F < 1, on a row with a limit), the step by which a figure differs from a listed one (`Row.step`,
`Row.differs`: UNMET.yaml's failing figures are held to it); an `at` or `bench_conditions` value is of its key's
kind, and a row's `cout` or `esr` is the bench's. Each error names the row (and the key). `check_refs` lists
anchors a report lacks; joltkit.spec.conditions holds `at` against the row's text and the code's constants
against the spec. Top-level keys other than block, source, required, rows and bench_conditions are left to
their own loaders.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Iterable, Mapping

import yaml

from joltkit.sim.ngspice import si

REQUIRED_FIELDS = ("id", "parameter", "conditions", "unit", "bench")
LIMITS = ("min", "typ", "max")
SI_UNITS = {"V", "A", "F", "s", "Hz", "Ω", "W", "V/A", "A/V"}
HAND_STATUS = {"met", "not_met", "at_risk", "open"}
# a row's `resolution`, one of: {digits: N} the figure's printed significant digits (an int in 1..9), or
# {of_limit: F} a fraction of the row's largest |limit| (0 < F < 1)
RESOLUTION_KEYS = ("digits", "of_limit")
DIGITS_RANGE = (1, 9)

# A row's structured conditions `at`: key -> the unit its value is stated in within the row's text. Values are
# SI numbers (temperatures in °C, duty in %, `band` a fraction of VOUT stated in %), one value or a list: the
# points the row is checked at (for a range, its ends). `corner` takes corner names.
CONDITION_KEYS: dict[str, str] = {
    "vin": "V", "vdd": "V", "iout": "A", "temp": "°C", "corner": "", "cout": "F", "esr": "Ω",
    "edge": "s", "ramp": "s", "f": "Hz", "fclk": "Hz", "duty": "%", "band": "%",
    "t_step": "s", "hold": "s", "window": "s", "drift": "V",
}
# The block-level `bench_conditions`: key -> kind ("names": a list of corner names, "numbers": a list of
# numbers, "number": one number > 0); `corners` and `temperatures` are required when the section is there.
BENCH_KEYS: dict[str, str] = {"corners": "names", "rc_corners": "names", "temperatures": "numbers",
                              "temp_sweep": "numbers", "cout": "number", "esr": "number",
                              "startup_ramps": "numbers", "startup_loads": "numbers", "esr_max": "number",
                              "near_dropout_vins": "numbers", "step_lows": "numbers", "step_vins": "numbers"}
BENCH_REQUIRED = ("corners", "temperatures")
# keys a row's `at` and bench_conditions may both give: they must agree (one output capacitor for all benches)
BENCH_SHARED = ("cout", "esr")


class SpecError(ValueError):
    """A spec file breaks a rule; the message names the row."""


@dataclass(frozen=True)
class Row:
    id: str
    parameter: str
    conditions: str
    unit: str
    bench: str
    limits: dict[str, float | None]
    resolution: dict[str, int | float]     # {"digits": N} or {"of_limit": F} (RESOLUTION_KEYS)
    required_row: str | None = None
    required: str | None = None
    derived: str | None = None
    hand_ref: str | None = None
    hand_status: str | None = None
    hand_note: str | None = None
    physical: dict[str, float | None] = field(default_factory=lambda: {"min": None, "max": None})
    at: dict[str, Any] = field(default_factory=dict)
    about: dict[str, Any] | None = None    # {"tolerance": P, "why": text} on a row whose figure is "about X"

    def step(self, value) -> float:
        """One resolution step of this row at `value`: with {digits: N} one unit in the N-th significant digit
        of `value` (at 0, or at a value that is not a finite number, of the row's non-zero min or max nearest
        to 0; 10**-N when the row has neither); with {of_limit: F} the fraction F of the row's largest |min| or
        |max|. A list (a range row's [lo, hi]) takes the finest step of its ends."""
        if isinstance(value, (list, tuple)):
            return min((self.step(v) for v in value), default=self.step(None))
        if "of_limit" in self.resolution:
            return self.resolution["of_limit"] * _largest_limit(self)
        n = self.resolution["digits"]
        x = _finite(value)
        if x is None or x == 0.0:
            x = _nearest_limit(self)
            if x is None:
                return 10.0 ** -n
        return 10.0 ** (_exponent(abs(x)) - n + 1)

    def differs(self, listed, fresh) -> bool:
        """Whether figure `fresh` moved from `listed` by more than one resolution step (`step(listed)`). Lists (a
        range row's [lo, hi]) compare end by end, any end moved is enough; a list and a single figure, or lists
        of other lengths, differ. A missing figure (None or NaN) differs from a number, two missing ones do not."""
        seq = (isinstance(listed, (list, tuple)), isinstance(fresh, (list, tuple)))
        if any(seq):
            return not all(seq) or len(listed) != len(fresh) or any(map(self.differs, listed, fresh))
        a, b = _finite_or_inf(listed), _finite_or_inf(fresh)
        if a is None or b is None:
            return (a is None) != (b is None)
        if a == b:
            return False
        return abs(b - a) > self.step(a)

    def cond(self, key: str):
        """The structured condition `key` of this row (a float, a tuple of floats, or corner names);
        SpecError naming the row and the key when the row's `at` does not give it."""
        if key not in self.at:
            raise SpecError(f"row {self.id!r}: no condition {key!r} in its 'at' (has: {', '.join(self.at) or 'none'})")
        return self.at[key]

    def points(self, key: str) -> tuple:
        """`cond(key)` as a tuple (one value: a 1-tuple)."""
        v = self.cond(key)
        return v if isinstance(v, tuple) else (v,)

    def non_physical(self, value) -> str | None:
        """Why `value` cannot be a measurement of this row: missing (None), not a number, NaN, infinite (a
        division by zero or a measure that never triggered), or outside `physical` (a sign, edge or formula
        error); None when it can."""
        if value is None:
            return "no value (missing measurement)"
        try:
            v = float(value)
        except (TypeError, ValueError):
            return f"no value ({value!r} is not a number)"
        if math.isnan(v):
            return "no value (NaN: the measurement did not happen)"
        if math.isinf(v):
            return f"non-physical: {v} {self.unit} (division by zero or a measure that never triggered)"
        lo, hi = self.physical["min"], self.physical["max"]
        if (lo is not None and v < lo) or (hi is not None and v > hi):
            rng = f"{'-inf' if lo is None else f'{lo:g}'} .. {'inf' if hi is None else f'{hi:g}'}"
            return f"non-physical: {v:.6g} {self.unit} outside {rng} (sign, edge or formula error)"
        return None

    def check(self, value: float) -> bool:
        lim = self.limits
        return ((lim["min"] is None or value >= lim["min"]) and (lim["max"] is None or value <= lim["max"]))


def _finite(value) -> float | None:
    """`value` as a finite float; None when it is none (None, not a number, NaN, infinite)."""
    v = _finite_or_inf(value)
    return v if v is not None and math.isfinite(v) else None


def _finite_or_inf(value) -> float | None:
    """`value` as a float; None for a missing figure (None, NaN, not a number, a list)."""
    if value is None or isinstance(value, (bool, list, tuple)):
        return None
    try:
        v = float(value)
    except (TypeError, ValueError):
        return None
    return None if math.isnan(v) else v


def _exponent(x: float) -> int:
    """floor(log10(x)) for x > 0, exact at powers of ten."""
    e = math.floor(math.log10(x))
    if 10.0 ** (e + 1) <= x:
        e += 1
    elif 10.0 ** e > x:
        e -= 1
    return e


def _largest_limit(row: Row) -> float:
    """The largest |min| or |max| of a row (0.0 when it has neither)."""
    return max((abs(v) for v in (row.limits["min"], row.limits["max"]) if v is not None), default=0.0)


def _nearest_limit(row: Row) -> float | None:
    """The row's non-zero min or max nearest to 0 (None when it has neither)."""
    return min((v for v in (row.limits["min"], row.limits["max"]) if v), key=abs, default=None)


@dataclass
class SpecTable:
    block: str
    required: list[tuple[str, str]]
    rows: list[Row] = field(default_factory=list)
    path: Path | None = None
    bench: dict[str, Any] = field(default_factory=dict)   # bench_conditions

    def bench_condition(self, key: str):
        """A value of `bench_conditions` (a tuple of names or numbers, or a float); SpecError naming the key
        when the spec does not give it."""
        if key not in self.bench:
            raise SpecError(f"{self.block}: bench_conditions has no {key!r} (has: {', '.join(self.bench) or 'none'})")
        return self.bench[key]

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise KeyError(row_id)

    def by_required_row(self, name: str) -> Row:
        for r in self.rows:
            if r.required_row == name:
                return r
        raise KeyError(name)

# ----------------------------------------------------------------------------- required figures as limits

# unit prefixes and the units a required figure may be stated in (the row's unit is the same base unit)
_PREFIX = {"": 1.0, "p": 1e-12, "n": 1e-9, "µ": 1e-6, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6}
_BASE_UNITS = ("mm²", "°C", "dB", "Hz", "V", "A", "F", "Ω", "°", "%", "s")
_NUM = r"[-−]?\d+(?:\.\d+)?"
_UNIT = r"(?P<{0}>(?:[pnµumkM]?(?:V|A|F|Ω|Hz|s))|mm²|°C|dB|°|%)"
_LABEL = r"(?:[A-Z][A-Za-z0-9]*\s+)?"          # a leading quantity name (VIN, VOUT)
_FIGURE_FORMS = (
    ("max", re.compile(rf"^≤\s*(?P<a>{_NUM})\s*{_UNIT.format('u')}")),
    ("min", re.compile(rf"^≥\s*(?P<a>{_NUM})\s*{_UNIT.format('u')}")),
    ("window", re.compile(rf"^{_LABEL}(?P<a>{_NUM})\s*{_UNIT.format('u')}\s*±\s*(?P<p>\d+(?:\.\d+)?)\s*%")),
    ("range", re.compile(rf"^{_LABEL}(?P<a>{_NUM})\s*(?:{_UNIT.format('u0')}\s*)?to\s*(?P<b>{_NUM})\s*{_UNIT.format('u')}")),
    ("about", re.compile(rf"^{_LABEL}about\s+(?P<a>{_NUM})\s*{_UNIT.format('u')}")),
    ("point", re.compile(rf"^{_LABEL}(?P<a>{_NUM})\s*{_UNIT.format('u')}(?:\s|$|,)")),
)


@dataclass(frozen=True)
class FigureLimits:
    """What a required figure asks of its row, in the row's unit.

    kind "max" / "min": the measured value must stay under / over `value` (the row's max / min no looser);
    "window": within [lo, hi] (value ± tolerance; the row's min no lower, max no higher); "range" and
    "point": the row's [min, max] must cover [lo, hi] (a supply, load or temperature range, or a single
    point of one); "about": the row's window must hold `value` (the specification gives no tolerance: the row
    states its own, `about`, and its window reaches no further)."""

    kind: str
    lo: float | None
    hi: float | None
    value: float | None
    unit: str


def _scale(unit: str, row_unit: str, figure: str) -> float:
    """Factor from a figure's unit to the row's unit (same base, prefix applied); SpecError otherwise."""
    if unit == row_unit or (unit == "°" and row_unit == "°"):
        return 1.0
    for base in _BASE_UNITS:
        if unit.endswith(base) and row_unit == base and unit[: -len(base)] in _PREFIX:
            return _PREFIX[unit[: -len(base)]]
    raise SpecError(f"figure {figure!r}: unit {unit!r} is not the row's unit {row_unit!r} (or a prefix of it)")


def figure_limits(figure: str, row_unit: str) -> FigureLimits:
    """The limits a required figure states, in `row_unit`; SpecError naming the figure when it is none of
    the forms "≤ X u", "≥ X u", "[NAME] X u ±P %", "[NAME] A [u] to B u", "[NAME] about X u", "[NAME] X u"
    (text after the number and unit is the figure's conditions)."""
    text = figure.strip().replace("−", "-")
    for kind, rx in _FIGURE_FORMS:
        m = rx.match(text)
        if not m:
            continue
        k = _scale(m.group("u"), row_unit, figure)
        a = float(m.group("a")) * k
        if kind == "max":
            return FigureLimits("max", None, a, a, row_unit)
        if kind == "min":
            return FigureLimits("min", a, None, a, row_unit)
        if kind == "window":
            tol = abs(a) * float(m.group("p")) / 100.0
            return FigureLimits("window", a - tol, a + tol, a, row_unit)
        if kind == "range":
            b = float(m.group("b")) * k
            return FigureLimits("range", min(a, b), max(a, b), None, row_unit)
        if kind == "about":
            return FigureLimits("about", None, None, a, row_unit)
        return FigureLimits("point", a, a, a, row_unit)
    raise SpecError(f"figure {figure!r}: not a form the loader reads (≤ X, ≥ X, X ±P %, A to B, about X, X)")


def _looser(lim: Mapping[str, float | None], fig: FigureLimits) -> list[str]:
    """How the limits `lim` are looser than (or miss) what the figure asks; [] when they are not."""
    eps = lambda x: 1e-9 * max(1.0, abs(x))                                     # noqa: E731
    lo, hi = lim.get("min"), lim.get("max")
    out = []
    if fig.kind in ("max", "window"):
        if hi is None:
            out.append(f"no max, the figure's is {fig.hi:g}")
        elif hi > fig.hi + eps(fig.hi):
            out.append(f"max {hi:g} above the figure's {fig.hi:g}")
    if fig.kind in ("min", "window"):
        if lo is None:
            out.append(f"no min, the figure's is {fig.lo:g}")
        elif lo < fig.lo - eps(fig.lo):
            out.append(f"min {lo:g} below the figure's {fig.lo:g}")
    if fig.kind in ("range", "point"):
        if lo is None or lo > fig.lo + eps(fig.lo):
            out.append(f"min {lo if lo is None else f'{lo:g}'} does not cover the figure's {fig.lo:g}")
        if hi is None or hi < fig.hi - eps(fig.hi):
            out.append(f"max {hi if hi is None else f'{hi:g}'} does not cover the figure's {fig.hi:g}")
    if fig.kind == "about":
        if lo is None or hi is None or not lo <= fig.value <= hi:
            out.append(f"window {lo} … {hi} does not hold the figure's {fig.value:g}")
    return out



# ----------------------------------------------------------------------------- loading

def load(path: str | Path) -> SpecTable:
    """Read and validate a spec file; raises SpecError naming the offending row."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except yaml.YAMLError as err:
        raise SpecError(f"{path}: not valid YAML: {err}") from None
    table = parse(data, where=str(path))
    table.path = path
    return table


def parse(data: Any, where: str = "spec") -> SpecTable:
    if not isinstance(data, Mapping):
        raise SpecError(f"{where}: top level must be a mapping with block, required, rows")
    for key in ("block", "required", "rows"):
        if key not in data:
            raise SpecError(f"{where}: missing top-level key {key!r}")
    required = []
    for i, entry in enumerate(data["required"] or []):
        if not isinstance(entry, Mapping) or not entry.get("row") or not entry.get("figure"):
            raise SpecError(f"{where}: required entry {i + 1} needs 'row' and 'figure'")
        required.append((str(entry["row"]), str(entry["figure"])))
    if not isinstance(data["rows"], list):
        raise SpecError(f"{where}: 'rows' must be a list")
    rows = [_row(r, where, i) for i, r in enumerate(data["rows"])]
    table = SpecTable(str(data["block"]), required, rows, bench=_bench(data.get("bench_conditions"), where))
    validate(table, where)
    return table


def _num(value: Any, row: str, key: str) -> float | None:
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"row {row!r}: {key} must be a number or null, got {value!r}")
    return float(value)


def _value(value: Any, who: str, key: str, kind: str):
    """One structured value of kind "number", "numbers" (one or a list; a list becomes a tuple) or "names";
    SpecError naming `who` and `key` when it is missing, empty, not of the kind, or not finite."""
    if value is None or value == [] or value == "":
        raise SpecError(f"{who}: {key} has no value")
    if kind == "names":
        vals = value if isinstance(value, list) else [value]
        if not all(isinstance(v, str) and v.strip() for v in vals):
            raise SpecError(f"{who}: {key} must be a name or a list of names, got {value!r}")
        return tuple(vals) if isinstance(value, list) else value
    vals = value if isinstance(value, list) and kind == "numbers" else [value]
    for v in vals:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            want = "a number" if kind == "number" else "a number or a list of numbers"
            raise SpecError(f"{who}: {key} must be {want}, got {value!r}")
    out = tuple(float(v) for v in vals)
    return out if isinstance(value, list) else out[0]


def _at(raw: Any, rid: str) -> dict[str, Any]:
    """A row's `at`: {key: float | tuple of floats | name(s)}, keys from CONDITION_KEYS."""
    if raw is None:
        return {}
    if not isinstance(raw, Mapping):
        raise SpecError(f"row {rid!r}: 'at' must be a mapping of conditions, got {raw!r}")
    out = {}
    for key, value in raw.items():
        if key not in CONDITION_KEYS:
            raise SpecError(f"row {rid!r}: at {key!r} is not a condition key ({', '.join(CONDITION_KEYS)})")
        out[key] = _value(value, f"row {rid!r}", f"at {key}", "names" if key == "corner" else "numbers")
    return out


def _bench(raw: Any, where: str) -> dict[str, Any]:
    """The block-level `bench_conditions` ({} when the spec has none)."""
    if raw is None:
        return {}
    if not isinstance(raw, Mapping):
        raise SpecError(f"{where}: 'bench_conditions' must be a mapping")
    out = {}
    for key, value in raw.items():
        if key not in BENCH_KEYS:
            raise SpecError(f"bench_conditions: {key!r} is not a bench key ({', '.join(BENCH_KEYS)})")
        kind = BENCH_KEYS[key]
        v = _value(value if kind == "number" or isinstance(value, list) or value is None else [value],
                   "bench_conditions", key, kind)
        if kind == "number" and v <= 0:
            raise SpecError(f"bench_conditions: {key} must be > 0, got {value!r}")
        out[key] = v
    for key in BENCH_REQUIRED:
        if key not in out:
            raise SpecError(f"bench_conditions: missing {key!r}")
    return out


def _row(r: Any, where: str, index: int) -> Row:
    if not isinstance(r, Mapping):
        raise SpecError(f"{where}: row {index + 1} is not a mapping")
    rid = r.get("id") or f"#{index + 1}"
    for key in REQUIRED_FIELDS:
        if r.get(key) in (None, ""):
            raise SpecError(f"row {rid!r}: missing {key!r}")
    limits = {k: _num(r.get(k), rid, k) for k in LIMITS}
    if "revisions" in r:
        raise SpecError(f"row {rid!r}: a 'revisions' entry: a limit of the specification never changes "
                        "(the row's min/typ/max are the limits; no revised figure is read)")
    hand = r.get("hand") or {}
    if hand and not isinstance(hand, Mapping):
        raise SpecError(f"row {rid!r}: 'hand' must be a mapping")
    status = hand.get("status")
    if status is not None and status not in HAND_STATUS:
        raise SpecError(f"row {rid!r}: hand status {status!r} not one of {sorted(HAND_STATUS)}")
    phys = r.get("physical") or {}
    if not isinstance(phys, Mapping) or set(phys) - {"min", "max"}:
        raise SpecError(f"row {rid!r}: 'physical' must be a mapping with min and/or max")
    physical = {k: _num(phys.get(k), rid, f"physical {k}") for k in ("min", "max")}
    return Row(id=str(rid), parameter=str(r["parameter"]), conditions=str(r["conditions"]), unit=str(r["unit"]),
               bench=str(r["bench"]), limits=limits, resolution=_resolution(r, str(rid), limits),
               required_row=r.get("required_row"), required=r.get("required"),
               derived=r.get("derived"), hand_ref=hand.get("ref"), hand_status=status,
               hand_note=hand.get("note"), physical=physical, at=_at(r.get("at"), str(rid)),
               about=_about(r.get("about", None), str(rid), "about" in r))


def _resolution(r: Mapping, rid: str, limits: Mapping[str, float | None]) -> dict[str, int | float]:
    """A row's `resolution`: {"digits": N} or {"of_limit": F}; SpecError naming the row and the value."""
    form = "resolution: {digits: N} or {of_limit: F}"
    if "resolution" not in r or r["resolution"] is None:
        raise SpecError(f"row {rid!r}: no resolution ({form})")
    raw = r["resolution"]
    if not isinstance(raw, Mapping) or len(raw) != 1 or next(iter(raw)) not in RESOLUTION_KEYS:
        raise SpecError(f"row {rid!r}: resolution {raw!r} is not one of {form}")
    (key, value), = raw.items()
    number = not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
    if key == "digits":
        lo, hi = DIGITS_RANGE
        if not (number and isinstance(value, int) and lo <= value <= hi):
            raise SpecError(f"row {rid!r}: resolution digits {value!r} is not a whole number {lo} to {hi}")
        return {"digits": value}
    if not (number and 0.0 < value < 1.0):
        raise SpecError(f"row {rid!r}: resolution of_limit {value!r} is not a fraction between 0 and 1")
    if not any(limits[k] for k in ("min", "max")):
        raise SpecError(f"row {rid!r}: resolution of_limit {value!r} on a row with no non-zero min or max "
                        "(a fraction of no limit; use {digits: N})")
    return {"of_limit": float(value)}


def _about(raw: Any, rid: str, given: bool) -> dict[str, Any] | None:
    """A row's `about`: {"tolerance": P, "why": text}, or None when the row has none; SpecError naming the row."""
    if not given:
        return None
    if not isinstance(raw, Mapping) or set(raw) != {"tolerance", "why"}:
        raise SpecError(f"row {rid!r}: about {raw!r} must be {{tolerance: P, why: \"...\"}}")
    p, why = raw["tolerance"], raw["why"]
    if isinstance(p, bool) or not isinstance(p, (int, float)) or not 0.0 < p < 1.0:
        raise SpecError(f"row {rid!r}: about tolerance {p!r} is not a fraction between 0 and 1")
    if not isinstance(why, str) or not why.strip():
        raise SpecError(f"row {rid!r}: about says no why (how far the window reaches and why), got {why!r}")
    return {"tolerance": float(p), "why": why.strip()}


def validate(table: SpecTable, where: str = "spec") -> None:
    ids = [r.id for r in table.rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise SpecError(f"{where}: duplicate row id {dup[0]!r}")
    names = [n for n, _ in table.required]
    if len(set(names)) != len(names):
        raise SpecError(f"{where}: the specification lists a row twice")
    for name, figure in table.required:
        matches = [r for r in table.rows if r.required_row == name]
        if not matches:
            raise SpecError(f"missing required row {name!r} (specification: {figure})")
        if len(matches) > 1:
            raise SpecError(f"required row {name!r} appears in {len(matches)} rows")
        row = matches[0]
        if row.required != figure:
            raise SpecError(f"row {row.id!r}: required figure {row.required!r} is not the specification's {figure!r} verbatim")
    for r in table.rows:
        if r.required_row is not None and r.required_row not in names:
            raise SpecError(f"row {r.id!r}: required_row {r.required_row!r} is not in the specification's list")
        if r.required_row is None and not (r.derived or "").strip():
            raise SpecError(f"row {r.id!r}: an added row must say how its limit was derived ('derived')")
        lim = r.limits
        fig = figure_limits(r.required, r.unit) if r.required is not None else None
        if fig is not None and fig.kind == "about" and r.about is None:
            raise SpecError(f"row {r.id!r}: the figure {r.required!r} gives no tolerance: the row states its own, "
                            "about: {tolerance: P, why: \"...\"}")
        if r.about is not None and (fig is None or fig.kind != "about"):
            raise SpecError(f"row {r.id!r}: 'about' on a row whose figure is not \"about X\" "
                            f"({'an added row' if fig is None else repr(r.required)})")
        if fig is not None:
            loose = _looser(lim, fig)
            if loose:
                raise SpecError(f"row {r.id!r}: limits looser than the specification's {r.required!r}: "
                                + "; ".join(loose) + " (a limit of the specification never changes)")
            if fig.kind == "about":
                _about_reach(r, fig)
        vals = [lim[k] for k in LIMITS if lim[k] is not None]
        if not vals:
            raise SpecError(f"row {r.id!r}: no limit (min, typ or max)")
        if vals != sorted(vals):
            raise SpecError(f"row {r.id!r}: limits not ordered min <= typ <= max: {lim}")
        lo, hi = r.physical["min"], r.physical["max"]
        if (lo is not None and vals[0] < lo) or (hi is not None and vals[-1] > hi):
            raise SpecError(f"row {r.id!r}: limits {lim} lie outside its physical range {r.physical}")
        for key in BENCH_SHARED:
            if key in r.at and key in table.bench and not math.isclose(r.at[key], table.bench[key], rel_tol=1e-12):
                raise SpecError(f"row {r.id!r}: at {key} = {r.at[key]:g} is not bench_conditions {key} = "
                                f"{table.bench[key]:g} (one value for every bench)")


def _about_reach(r: Row, fig: FigureLimits) -> None:
    """A row whose figure is "about X" reaches no further than X·(1 − P) … X·(1 + P), P its `about`
    tolerance (beyond a 1e-9 relative epsilon); SpecError naming the row, the window and the allowed reach."""
    x, p = fig.value, r.about["tolerance"]
    lo_ok, hi_ok = x - p * abs(x), x + p * abs(x)
    eps = 1e-9 * abs(x)
    lo, hi = r.limits["min"], r.limits["max"]
    out = []
    if lo < lo_ok - eps:
        out.append(f"min {lo:g} below {lo_ok:g}")
    if hi > hi_ok + eps:
        out.append(f"max {hi:g} above {hi_ok:g}")
    if out:
        raise SpecError(f"row {r.id!r}: window {lo:g} … {hi:g} {r.unit} reaches beyond its about tolerance: "
                        + "; ".join(out) + f" (the allowed reach is {lo_ok:g} … {hi_ok:g} {r.unit}, "
                        f"{x:g} {r.unit} ± {p * 100:g} % of {r.required!r})")


def check_refs(table: SpecTable, report_text: str) -> list[str]:
    """Hand refs whose anchor `id="KEY"` is missing from a report; 'row: key' strings."""
    anchors = set(re.findall(r'id="([^"]+)"', report_text))
    missing = []
    for r in table.rows:
        if r.hand_ref and r.hand_ref not in anchors:
            missing.append(f"{r.id}: {r.hand_ref}")
    return missing


# ----------------------------------------------------------------------------- printing

def format_value(value: float | None, unit: str) -> str:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if unit in SI_UNITS:
        return si(value, unit, 4)
    return f"{value:g} {unit}".strip()


def format_table(table: SpecTable, markdown: bool = True) -> str:
    """The table with the limits (SI prefixes) and the specification's figure beside them."""
    head = ["id", "parameter", "conditions", "min", "typ", "max", "required", "bench", "hand"]
    rows = []
    for r in table.rows:
        lim = r.limits
        hand = f"{r.hand_status or ''} ({r.hand_ref})" if r.hand_ref else (r.hand_status or "")
        rows.append([r.id, r.parameter, r.conditions] + [format_value(lim[k], r.unit) for k in LIMITS] +
                    [r.required or f"(added) {r.derived}", r.bench, hand])
    if markdown:
        esc = lambda c: str(c).replace("|", "\\|")
        out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        out += ["| " + " | ".join(esc(c) for c in row) + " |" for row in rows]
        return "\n".join(out)
    widths = [max(len(str(x)) for x in col) for col in zip(head, *rows)]
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([line(head), line("-" * w for w in widths)] + [line(r) for r in rows])


def main(argv: Iterable[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m joltkit.spec.table", description="validate and print a spec table")
    ap.add_argument("spec", type=Path)
    ap.add_argument("--text", action="store_true", help="plain text instead of Markdown")
    ap.add_argument("--report", type=Path, help="check that every ref has an anchor in this report")
    args = ap.parse_args(list(argv) if argv is not None else None)
    try:
        table = load(args.spec)
    except SpecError as err:
        print(f"spec error: {err}", file=sys.stderr)
        return 1
    print(format_table(table, markdown=not args.text))
    if args.report:
        missing = check_refs(table, args.report.read_text(encoding="utf-8"))
        if missing:
            print("refs missing from the report: " + ", ".join(missing), file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
