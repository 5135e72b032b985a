"""Specification tables as data: loading, validation and printing.

A block's spec file (YAML) holds the brief as it was given and the rows derived from it::

    block: ldo
    brief:                       # the brief's table, figures verbatim
      - {row: dropout, figure: "≤ 200 mV at 20 mA"}
    rows:
      - id: dropout
        brief_row: dropout       # which brief row this is; null for an added row
        brief: "≤ 200 mV at 20 mA"   # the brief's figure, verbatim (printed beside any revision)
        parameter: dropout voltage
        conditions: "IOUT = 20 mA, VOUT 1.8 V nominal, -40..125 C, all corners"
        unit: V
        min: null
        typ: null
        max: 0.2
        bench: dropout
        derived: null            # for an added row: how its limit was derived (required there)
        revisions: []            # at most one: {figure, reason, ref, min, typ, max}
        hand: {ref: dropout_worst, status: met}   # optional: the hand-analysis number that checks it
        physical: {min: 0}       # optional: the range the quantity can take at all (a value outside it
                                 # is a sign, edge or formula error and fails the row as non-physical)
        at: {iout: 0.020}        # optional: the conditions as numbers (CONDITION_KEYS), read by the benches

and, optionally, what every bench of the block shares (BENCH_KEYS), read by the benches and checkers::

    bench_conditions:
      corners: [tt, ss, ff, sf, fs]     # MOS corners of the combined library
      rc_corners: [ll, hh]              # its resistor sections (tt FETs)
      temperatures: [-40, 27, 125]      # the corner grid (°C)
      cout: 1.0e-6                      # the external output capacitor (F) and its ESR (Ω)
      esr: 0.010

Rules enforced by `validate`: every brief row is present exactly once with its figure verbatim; a
revision has a non-empty reason and a revised figure; a row is revised at most once; an added row says
how its limit was derived; an `at` or `bench_conditions` value is of its key's kind, and a row's `cout` or
`esr` is the bench's. Each error names the row (and the key). `check_refs` lists anchors a report lacks;
joltkit.spec.conditions holds `at` against the row's text and the code's constants against the spec.
Top-level keys other than block, source, brief, rows and bench_conditions are left to their own loaders.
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
                              "temp_sweep": "numbers", "cout": "number", "esr": "number"}
BENCH_REQUIRED = ("corners", "temperatures")
# keys a row's `at` and bench_conditions may both give: they must agree (one output capacitor for all benches)
BENCH_SHARED = ("cout", "esr")


class SpecError(ValueError):
    """A spec file breaks a rule; the message names the row."""


@dataclass(frozen=True)
class Revision:
    figure: str
    reason: str
    ref: str | None
    limits: dict[str, float | None]


@dataclass(frozen=True)
class Row:
    id: str
    parameter: str
    conditions: str
    unit: str
    bench: str
    limits: dict[str, float | None]
    brief_row: str | None = None
    brief: str | None = None
    derived: str | None = None
    revision: Revision | None = None
    hand_ref: str | None = None
    hand_status: str | None = None
    hand_note: str | None = None
    physical: dict[str, float | None] = field(default_factory=lambda: {"min": None, "max": None})
    at: dict[str, Any] = field(default_factory=dict)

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

    @property
    def effective(self) -> dict[str, float | None]:
        """The limits in force: the revision's where revised, else the row's own."""
        if self.revision is None:
            return dict(self.limits)
        return {k: self.revision.limits.get(k, self.limits[k]) for k in LIMITS}

    def check(self, value: float) -> bool:
        lim = self.effective
        return ((lim["min"] is None or value >= lim["min"]) and (lim["max"] is None or value <= lim["max"]))


@dataclass
class SpecTable:
    block: str
    brief: list[tuple[str, str]]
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

    def by_brief_row(self, name: str) -> Row:
        for r in self.rows:
            if r.brief_row == name:
                return r
        raise KeyError(name)

    @property
    def revised(self) -> list[Row]:
        return [r for r in self.rows if r.revision is not None]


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
        raise SpecError(f"{where}: top level must be a mapping with block, brief, rows")
    for key in ("block", "brief", "rows"):
        if key not in data:
            raise SpecError(f"{where}: missing top-level key {key!r}")
    brief = []
    for i, entry in enumerate(data["brief"] or []):
        if not isinstance(entry, Mapping) or not entry.get("row") or not entry.get("figure"):
            raise SpecError(f"{where}: brief entry {i + 1} needs 'row' and 'figure'")
        brief.append((str(entry["row"]), str(entry["figure"])))
    if not isinstance(data["rows"], list):
        raise SpecError(f"{where}: 'rows' must be a list")
    rows = [_row(r, where, i) for i, r in enumerate(data["rows"])]
    table = SpecTable(str(data["block"]), brief, rows, bench=_bench(data.get("bench_conditions"), where))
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
    revs = r.get("revisions", [])
    if revs is None:
        revs = []
    if isinstance(revs, Mapping):
        revs = [revs]
    if not isinstance(revs, list):
        raise SpecError(f"row {rid!r}: 'revisions' must be a list")
    if len(revs) > 1:
        raise SpecError(f"row {rid!r}: revised {len(revs)} times; a limit may be revised only once "
                        "(a second revision of the same row)")
    revision = None
    if revs:
        rv = revs[0]
        if not isinstance(rv, Mapping):
            raise SpecError(f"row {rid!r}: a revision must be a mapping")
        reason = str(rv.get("reason") or "").strip()
        if not reason:
            raise SpecError(f"row {rid!r}: revision without a reason")
        figure = str(rv.get("figure") or "").strip()
        if not figure:
            raise SpecError(f"row {rid!r}: revision without the revised figure")
        rlim = {k: _num(rv[k], rid, f"revision {k}") for k in LIMITS if k in rv}
        if not any(v is not None for v in rlim.values()):
            raise SpecError(f"row {rid!r}: revision gives no limit (min, typ or max)")
        revision = Revision(figure, reason, rv.get("ref"), rlim)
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
               bench=str(r["bench"]), limits=limits, brief_row=r.get("brief_row"), brief=r.get("brief"),
               derived=r.get("derived"), revision=revision, hand_ref=hand.get("ref"), hand_status=status,
               hand_note=hand.get("note"), physical=physical, at=_at(r.get("at"), str(rid)))


def validate(table: SpecTable, where: str = "spec") -> None:
    ids = [r.id for r in table.rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise SpecError(f"{where}: duplicate row id {dup[0]!r}")
    names = [n for n, _ in table.brief]
    if len(set(names)) != len(names):
        raise SpecError(f"{where}: the brief lists a row twice")
    for name, figure in table.brief:
        matches = [r for r in table.rows if r.brief_row == name]
        if not matches:
            raise SpecError(f"missing brief row {name!r} (brief: {figure})")
        if len(matches) > 1:
            raise SpecError(f"brief row {name!r} appears in {len(matches)} rows")
        row = matches[0]
        if row.brief != figure:
            raise SpecError(f"row {row.id!r}: brief figure {row.brief!r} is not the brief's {figure!r} verbatim")
    for r in table.rows:
        if r.brief_row is not None and r.brief_row not in names:
            raise SpecError(f"row {r.id!r}: brief_row {r.brief_row!r} is not in the brief")
        if r.brief_row is None and not (r.derived or "").strip():
            raise SpecError(f"row {r.id!r}: an added row must say how its limit was derived ('derived')")
        if r.brief_row is None and r.revision is not None:
            raise SpecError(f"row {r.id!r}: only brief rows are revised; change an added row's derivation instead")
        for lim in (r.limits, r.effective):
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


def check_refs(table: SpecTable, report_text: str) -> list[str]:
    """Refs (revision and hand) whose anchor `id="KEY"` is missing from a report; 'row: key' strings."""
    anchors = set(re.findall(r'id="([^"]+)"', report_text))
    missing = []
    for r in table.rows:
        for ref in (r.revision.ref if r.revision else None, r.hand_ref):
            if ref and ref not in anchors:
                missing.append(f"{r.id}: {ref}")
    return missing


# ----------------------------------------------------------------------------- printing

def format_value(value: float | None, unit: str) -> str:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if unit in SI_UNITS:
        return si(value, unit, 4)
    return f"{value:g} {unit}".strip()


def format_table(table: SpecTable, markdown: bool = True) -> str:
    """The table with limits in force (SI prefixes), the brief's figure and any revision beside it."""
    head = ["id", "parameter", "conditions", "min", "typ", "max", "brief", "revised", "bench", "hand"]
    rows = []
    for r in table.rows:
        lim = r.effective
        rev = f"{r.revision.figure} — {r.revision.reason}" if r.revision else ""
        hand = f"{r.hand_status or ''} ({r.hand_ref})" if r.hand_ref else (r.hand_status or "")
        rows.append([r.id, r.parameter, r.conditions] + [format_value(lim[k], r.unit) for k in LIMITS] +
                    [r.brief or f"(added) {r.derived}", rev, r.bench, hand])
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
