"""UNMET.yaml: the one list of what the specification asks that is not yet met, and the reconciliation of a
spec check with it.

    .venv/bin/python -m joltkit.spec.unmet              # print the list as a table (make unmet)
    .venv/bin/python -m joltkit.spec.unmet --require-empty   # exit 1, printing the list, while it holds a row
    .venv/bin/python -m joltkit.spec.unmet record --block ldo --view schematic --form short build/ldo/spec.json
                                                        # write one form's figures of a check into the list

The file sits at the repository root. It holds two kinds of entry; it is empty only when every item of the
specification is built and every figure is met::

    rows:
      - block: ldo                 # spec.yaml's `block`
        view: schematic            # schematic | post-layout | layout
        row: dropout               # spec.yaml row id (layout view: a layout check, see LAYOUT_ROWS)
        required: "≤ 200 mV at 20 mA"  # the specification's figure (or "(added row)")
        limit: "≤ 0.2 V"           # the row's limit
        mechanism: "..."           # optional: why it fails, where that is known
        runs:                      # one run per form that measures the row failing, with its numbers
          short:                   # the form (bench forms, CI's subsets, `signoff` for layout checks)
            worst: 0.247           # its worst figure (null: no resolved point)
            where: "fs 125C 20 mA" # the case it was found at
            unresolved: ["..."]    # optional: the cases of this form that did not resolve (each named)
            commit: 1052b23        # the commit and date of the run
            date: 2026-12-18
      - block: ldo                 # a layout check lists its differences, not a count
        view: layout
        row: device_units
        runs: {signoff: {differences: ["nfet ... layout 4 units, reference 5"], commit: ..., date: ...}}
      - block: ldo                 # an item of the specification that does not exist yet
        status: not built
        view: circuit              # what kind of item (NOT_BUILT_VIEWS): circuit, bench, hand, fault, layout,
                                   # views or ci
        row: bias_branch_40na      # the item's id
        required: "40 nA per bias branch"   # the specification's words
        missing: "the amplifier tail is 520 nA, ..."   # what is missing, plainly
        commit: ede29e4            # the commit the walk was made at

A spec check of a block and view, run in some form, is *reconciled* with the failing entries (`reconcile`); each
of these is a disagreement (the check exits EXIT_DISAGREES):
  - a row that fails and is not listed for (block, view), or whose entry does not list this form;
  - a listed row of this form that passes now (stale: it leaves the list);
  - a listed row of this form whose figure moved by more than the row's resolution (spec.yaml `resolution`):
    worse than listed, or better than listed (the entry is updated so that the list stays true);
  - a listed row of this form whose unresolved cases or whose differences (layout checks) are not those
    listed: a new one fails, naming it, and one that has gone fails until the entry is updated;
  - a listed row of this form that this run did not measure (a crashed bench, a missing figure).
A listed row that this form never runs, or that passes in a form the entry does not list, is reported as not
judged. A run marked partial (an interrupted run collected) judges no numbers: its failing listed rows are as
listed. `not built` entries leave the list when the item is built (with its test); no check reconciles them.
A block is signed off only when the list holds no entry of it (blocks.signoff), and no release is cut while it
holds any entry (joltkit.release).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import yaml

from joltkit import provenance

ROOT = Path(__file__).resolve().parents[2]
UNMET = ROOT / "UNMET.yaml"
# The exit status of a flow step that ran to its end and whose result disagrees with this list (a failing row
# or check it does not hold, or a listed one that passes or moved). Any other non-zero status of a step means
# it could not run (a crash, a missing tool or record); `make signoff` (blocks.signoff) tells the two apart.
EXIT_DISAGREES = 3
VIEWS = ("schematic", "post-layout", "layout")
# the checks of a layout record that the layout view lists by these ids: their figure is a list of differences
LAYOUT_ROWS = ("klayout_drc", "magic_drc", "lvs", "device_units", "guard_rings")
FIELDS = ("block", "view", "row", "required", "limit", "runs")
OPTIONAL = ("mechanism",)
RUN_FIELDS = ("worst", "where", "commit", "date")
RUN_OPTIONAL = ("unresolved",)
LAYOUT_RUN_FIELDS = ("differences", "commit", "date")
LAYOUT_RUN_OPTIONAL = ("where",)
PARTIAL = "(partial)"   # the suffix of a form collected from an interrupted run
# an item of the specification not built yet: what kind of item (its `view`) and the fields it must give
NOT_BUILT = "not built"
NOT_BUILT_VIEWS = ("circuit", "bench", "hand", "fault", "layout", "views", "ci")
NOT_BUILT_FIELDS = ("block", "status", "view", "row", "required", "missing", "commit")
STATUSES = ("failing", NOT_BUILT)
HEADER = """\
# The one list of what the specification asks that is not yet met (joltkit.spec.unmet; `make unmet` prints it,
# .ci/run prints it at its start and end); it is empty only when every item is built and every figure met.
# Two kinds of entry. A failing figure, one per (block, view, row): block (spec.yaml's `block`), view (schematic,
# post-layout or layout), row (spec row id; layout view: klayout_drc, magic_drc, lvs, device_units,
# guard_rings), the specification's figure (`required`), the row's limit, and under `runs` one record per form
# that measures it failing: its worst figure and where (a layout check: its differences), the cases it could
# not resolve, and the commit and date of the run. A spec check run in one of those forms fails when its
# figure moved past the row's resolution (spec.yaml), worse or better, when a case or difference is new or
# gone, when the row was not measured, and when a row fails that this list does not hold for that form. An
# item not built (`status: not built`): block, the kind of item (circuit, bench, hand, fault, layout, views,
# ci), its id, the specification's words, what is missing and the commit of the walk (README.md, "The
# specification, item by item"). No release while the list holds an entry. `python -m joltkit.spec.unmet
# record` writes a form's figures from a check's rows.
"""


class UnmetError(ValueError):
    """UNMET.yaml breaks a rule; the message names the entry."""


@dataclass(frozen=True)
class Run:
    """One form's figures of a failing entry."""

    form: str
    worst: float | list | None
    where: str
    commit: str
    date: str
    unresolved: tuple[str, ...] = ()
    differences: tuple[str, ...] | None = None    # a layout check's figure

    def as_dict(self) -> dict:
        if self.differences is not None:
            d = {"differences": list(self.differences)}
            if self.where:
                d["where"] = self.where
        else:
            d = {"worst": self.worst, "where": self.where}
            if self.unresolved:
                d["unresolved"] = list(self.unresolved)
        return d | {"commit": self.commit, "date": self.date}


@dataclass(frozen=True)
class Entry:
    block: str
    view: str
    row: str
    required: str
    limit: str
    runs: Mapping[str, Run] = field(default_factory=dict)
    mechanism: str = ""
    status: str = "failing"     # or NOT_BUILT: an item of the specification that does not exist yet
    missing: str = ""           # for NOT_BUILT: what is missing
    commit_: str = ""           # for NOT_BUILT: the commit of the walk

    @property
    def built(self) -> bool:
        return self.status != NOT_BUILT

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.block, self.view, self.row)

    @property
    def forms(self) -> tuple[str, ...]:
        return tuple(self.runs)

    @property
    def form(self) -> str:
        return ", ".join(self.runs)

    @property
    def headline(self) -> Run | None:
        """The run with the worst figure (least margin to the entry's limit); the first run where that cannot
        be told (a layout check, a run without a figure)."""
        if not self.runs:
            return None
        bounds = limit_bounds(self.limit)
        scored = [(_margin(bounds, r.worst), i, r) for i, r in enumerate(self.runs.values())]
        known = [x for x in scored if x[0] is not None]
        return min(known)[2] if known and bounds else next(iter(self.runs.values()))

    @property
    def worst(self):
        h = self.headline
        return None if h is None else (list(h.differences) if h.differences is not None else h.worst)

    @property
    def where(self) -> str:
        if not self.built:
            return self.missing
        h = self.headline
        return "" if h is None else f"{h.form} form: {h.where}"

    @property
    def commit(self) -> str:
        if not self.built:
            return self.commit_
        h = self.headline
        return "" if h is None else h.commit


_NUM = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def limit_bounds(text: str) -> tuple[float | None, float | None] | None:
    """(min, max) of a limit text "≤ X u", "≥ X u" or "A … B u"; None when it is none of these."""
    t = str(text).replace("−", "-").strip()
    if m := re.match(rf"^≤\s*({_NUM})", t):
        return None, float(m.group(1))
    if m := re.match(rf"^≥\s*({_NUM})", t):
        return float(m.group(1)), None
    if m := re.match(rf"^({_NUM})\s*…\s*({_NUM})", t):
        return float(m.group(1)), float(m.group(2))
    return None


def _margin(bounds: tuple[float | None, float | None] | None, value) -> float | None:
    """How far `value` lies inside `bounds` (negative: outside); for a covered range [lo, hi] how far it
    reaches past them. None when it cannot be told."""
    if bounds is None or value is None:
        return None
    lo, hi = bounds
    try:
        if isinstance(value, (list, tuple)):
            a, b = float(value[0]), float(value[-1])
            ms = ([lo - a] if lo is not None else []) + ([b - hi] if hi is not None else [])
        else:
            v = float(value)
            ms = ([v - lo] if lo is not None else []) + ([hi - v] if hi is not None else [])
    except (TypeError, ValueError, IndexError):
        return None
    ms = [m for m in ms if not math.isnan(m)]
    return min(ms) if ms else None


def _txt(v) -> str:
    return ", ".join(map(str, v)) if isinstance(v, list) else str(v)


def _parse_run(tag: str, form: str, r, layout: bool) -> Run:
    if not isinstance(r, Mapping):
        raise UnmetError(f"{tag}: runs.{form} is not a mapping")
    need, opt = (LAYOUT_RUN_FIELDS, LAYOUT_RUN_OPTIONAL) if layout else (RUN_FIELDS, RUN_OPTIONAL)
    missing = [k for k in need if k not in r or (k not in ("worst",) and r[k] in (None, "", []))]
    if missing:
        raise UnmetError(f"{tag}: runs.{form} lacks {', '.join(missing)}")
    extra = sorted(set(r) - set(need) - set(opt))
    if extra:
        raise UnmetError(f"{tag}: runs.{form}: field(s) {', '.join(extra)} not read ({', '.join(need + opt)})")
    if layout:
        diffs = r["differences"]
        if not isinstance(diffs, list) or not all(isinstance(x, str) and x for x in diffs):
            raise UnmetError(f"{tag}: runs.{form}.differences must be a list of texts, one per difference")
        return Run(form, None, str(r.get("where", "")), str(r["commit"]), str(r["date"]),
                   differences=tuple(diffs))
    w = r["worst"]
    if w is not None and not (isinstance(w, (int, float)) and not isinstance(w, bool) and math.isfinite(w)) and \
            not (isinstance(w, list) and w and all(isinstance(x, (int, float)) and not isinstance(x, bool)
                                                   and math.isfinite(x) for x in w)):
        raise UnmetError(f"{tag}: runs.{form}.worst {w!r} is not a number, a list of numbers or null")
    un = r.get("unresolved", [])
    if not isinstance(un, list) or not all(isinstance(x, str) and x for x in un):
        raise UnmetError(f"{tag}: runs.{form}.unresolved must be a list of case texts")
    return Run(form, w, str(r["where"]), str(r["commit"]), str(r["date"]), unresolved=tuple(un))


def parse(data, where: str = "UNMET.yaml") -> list[Entry]:
    """Entries of a loaded document; UnmetError naming the entry for a missing or unread field, an unknown view,
    a run without its numbers or a (block, view, row) listed twice."""
    if data is None:
        data = {"rows": []}
    if not isinstance(data, Mapping) or not isinstance(data.get("rows", None), list):
        raise UnmetError(f"{where}: top level must be a mapping with a list 'rows' (may be empty: rows: [])")
    out: list[Entry] = []
    seen: set = set()
    for i, e in enumerate(data["rows"]):
        tag = f"{where}: entry {i + 1}"
        if not isinstance(e, Mapping):
            raise UnmetError(f"{tag} is not a mapping")
        status = e.get("status", "failing")
        if status not in STATUSES:
            raise UnmetError(f"{tag} ({e.get('block')}/{e.get('view')}/{e.get('row')}): status {status!r} not one "
                             f"of {', '.join(STATUSES)}")
        fields = NOT_BUILT_FIELDS if status == NOT_BUILT else FIELDS
        missing = [k for k in fields if k not in e or e[k] in (None, "", [], {})]
        if missing:
            raise UnmetError(f"{tag} ({e.get('block')}/{e.get('view')}/{e.get('row')}) lacks {', '.join(missing)}")
        views = NOT_BUILT_VIEWS if status == NOT_BUILT else VIEWS
        if e["view"] not in views:
            raise UnmetError(f"{tag}: view {e['view']!r} not one of {', '.join(views)}"
                             + (" (a not-built item)" if status == NOT_BUILT else ""))
        extra = sorted(set(e) - set(fields) - {"status"} - (set(OPTIONAL) if status != NOT_BUILT else set()))
        if extra:
            raise UnmetError(f"{tag} ({e['block']}/{e['view']}/{e['row']}): field(s) {', '.join(extra)} not read "
                             f"for a {status} entry ({', '.join(fields)})")
        tag = f"{tag} ({e['block']}/{e['view']}/{e['row']})"
        if status == NOT_BUILT:
            x = Entry(block=_txt(e["block"]), view=_txt(e["view"]), row=_txt(e["row"]), required=_txt(e["required"]),
                      limit="", status=NOT_BUILT, missing=_txt(e["missing"]), commit_=_txt(e["commit"]))
        else:
            if not isinstance(e["runs"], Mapping):
                raise UnmetError(f"{tag}: runs must be a mapping form -> its figures")
            layout = e["view"] == "layout"
            runs = {str(f): _parse_run(tag, str(f), r, layout) for f, r in e["runs"].items()}
            x = Entry(block=_txt(e["block"]), view=_txt(e["view"]), row=_txt(e["row"]), required=_txt(e["required"]),
                      limit=_txt(e["limit"]), runs=runs, mechanism=_txt(e.get("mechanism", "")))
        key = x.key if x.built else (x.block, f"not built/{x.view}", x.row)
        if key in seen:
            raise UnmetError(f"{tag}: {'/'.join(x.key)} listed twice (one entry per block, view and row)")
        seen.add(key)
        out.append(x)
    return out


def _read(path: Path | str):
    path = Path(path)
    if not path.is_file():
        raise UnmetError(f"{path} missing: the list of unmet figures must exist (rows: [] when empty)")
    try:
        return yaml.safe_load(path.read_text(encoding="utf-8"))
    except yaml.YAMLError as err:
        raise UnmetError(f"{path}: not valid YAML: {err}") from None


def load(path: Path | str = UNMET) -> list[Entry]:
    return parse(_read(path), str(path))


def entries_for(entries: Iterable[Entry], block: str, view: str | None = None) -> list[Entry]:
    """The entries of `block` (both kinds); with `view`, the failing figures of that view only."""
    return [e for e in entries if e.block == block and (view is None or (e.built and e.view == view))]


def not_built(entries: Iterable[Entry], block: str | None = None) -> list[Entry]:
    """The items of the specification not built yet (of `block`, or all)."""
    return [e for e in entries if not e.built and (block is None or e.block == block)]


@dataclass
class Reconciled:
    """What a spec check of (block, view) in `form` says about the list."""

    block: str
    view: str
    form: str
    unlisted: list[str] = field(default_factory=list)     # failing, not listed for this form
    stale: list[str] = field(default_factory=list)        # listed for this form, and passing
    worse: list[str] = field(default_factory=list)        # listed, figure worse by more than the resolution
    better: list[str] = field(default_factory=list)       # listed, figure better by more than the resolution
    changed: list[str] = field(default_factory=list)      # listed, unresolved cases or differences not as listed
    unmeasured: list[str] = field(default_factory=list)   # listed for this form, not measured by this run
    listed_failing: list[str] = field(default_factory=list)   # listed and failing here, as listed
    not_judged: list[str] = field(default_factory=list)   # listed for other forms only, or not run here

    @property
    def ok(self) -> bool:
        return not (self.unlisted or self.stale or self.worse or self.better or self.changed or self.unmeasured)

    def text(self) -> str:
        head = f"UNMET.yaml against {self.block} {self.view} ({self.form} form): "
        lines = [head + ("consistent" if self.ok else "NOT consistent")]
        for lab, xs in (("failing and not listed for this form (add them to UNMET.yaml, or fix the circuit)",
                         self.unlisted),
                        ("listed but passing now (remove them from UNMET.yaml)", self.stale),
                        ("worse than listed", self.worse),
                        ("better than listed: update the entry", self.better),
                        ("cases or differences not as listed", self.changed),
                        ("listed for this form but not measured by this run", self.unmeasured),
                        ("listed and failing, as listed", self.listed_failing),
                        ("listed, not judged by this run", self.not_judged)):
            if xs:
                lines.append(f"  {lab}: " + "; ".join(xs))
        return "\n".join(lines)


def _val(v) -> str:
    if v is None:
        return "—"
    if isinstance(v, float):
        return "nan" if math.isnan(v) else f"{v:.4g}"
    if isinstance(v, (list, tuple)):
        return " … ".join(_val(x) for x in v)
    return str(v)


def _num_or_none(v):
    """A figure as JSON holds it: NaN and missing are None (no resolved point)."""
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return None
    if isinstance(v, (list, tuple)):
        return [float(x) for x in v]
    return float(v)


def _differences(row: Mapping) -> tuple[str, ...] | None:
    d = row.get("differences")
    return None if d is None else tuple(str(x) for x in d)


def _compare(e: Entry, run: Run, r: Mapping, spec_row, out: Reconciled) -> None:
    """A listed row of this form that fails in this run: held against the entry's numbers."""
    rid = r["id"]
    if run.differences is not None:
        fresh = _differences(r)
        if fresh is None:
            out.unmeasured.append(f"{rid}: the run gives no list of differences to hold against the listed "
                                  f"{len(run.differences)}")
            return
        new = [x for x in fresh if x not in run.differences]
        gone = [x for x in run.differences if x not in fresh]
        if new or gone:
            out.changed.append(f"{rid}: " + "; ".join(
                ([f"new difference: {x}" for x in new]) + ([f"listed, gone now (update the entry): {x}" for x in gone])))
        else:
            out.listed_failing.append(f"{rid}: {len(fresh)} difference(s), as listed")
        return
    fresh, listed = _num_or_none(r.get("worst")), run.worst
    problems = False
    un_new = [c for c in r.get("unresolved_cases", []) if c not in run.unresolved]
    un_gone = [c for c in run.unresolved if c not in r.get("unresolved_cases", [])]
    if un_new:
        out.unmeasured.append(f"{rid}: unresolved here, not listed: " + "; ".join(un_new))
        problems = True
    if un_gone:
        out.changed.append(f"{rid}: listed unresolved, resolved now (update the entry): " + "; ".join(un_gone))
        problems = True
    if fresh is None and listed is not None:
        out.unmeasured.append(f"{rid}: no resolved figure (listed {_val(listed)} at {run.where}); "
                              f"{r.get('where', '')}")
        return
    if spec_row is None:
        raise UnmetError(f"{e.block}/{e.view}/{rid}: no spec row to take the resolution from")
    if spec_row.differs(listed, fresh):
        bounds = (spec_row.limits.get("min"), spec_row.limits.get("max"))
        m_new, m_old = _margin(bounds, fresh), _margin(bounds, listed)
        desc = (f"{rid}: {_val(fresh)} at {r.get('where', '')}; listed {_val(listed)} at {run.where} "
                f"(resolution one step = {spec_row.step(listed if listed is not None else fresh):.3g})")
        if listed is None or m_old is None or (m_new is not None and m_new > m_old):
            out.better.append(desc)
        else:
            out.worse.append(desc)
        return
    if not problems:
        out.listed_failing.append(f"{rid}: {_val(fresh)} (listed {_val(listed)})")


def reconcile(entries: Iterable[Entry], block: str, view: str, form: str, rows: Sequence[Mapping],
              spec=None) -> Reconciled:
    """Hold a check's result `rows` ({id, pass, worst, where}; optionally `unresolved_cases`, the cases that
    did not resolve, and for a layout check `differences`) for (block, view), run in `form`, against the list.
    `spec` (a joltkit.spec.table.SpecTable) gives each row's resolution; a figure entry of this form needs it.
    A row absent from `rows` was not measured by this run."""
    if view not in VIEWS:
        raise UnmetError(f"view {view!r} not one of {', '.join(VIEWS)}")
    listed = {e.row: e for e in entries_for(entries, block, view)}
    by_id = {r["id"]: r for r in rows}
    out = Reconciled(block, view, form)
    partial = form.endswith(PARTIAL)
    spec_rows = {r.id: r for r in spec.rows} if spec is not None else {}
    for r in rows:
        rid = r["id"]
        e = listed.get(rid)
        desc = f"{rid}: {_val(r.get('worst'))} ({r.get('where', '')})"
        if e is None:
            if not r["pass"]:
                out.unlisted.append(desc)
            continue
        run = e.runs.get(form)
        if partial:
            (out.listed_failing if not r["pass"] else out.not_judged).append(
                f"{rid} (a partial run judges no numbers)" if not r["pass"] else f"{rid} (passes in a partial run)")
        elif run is None:
            if r["pass"]:
                out.not_judged.append(f"{rid} (listed from the {e.form} form; passes in this {form} run)")
            else:
                out.unlisted.append(f"{desc}: fails in the {form} form, which its entry does not list "
                                    f"(it lists {e.form}): add runs.{form}")
        elif r["pass"]:
            out.stale.append(f"{rid}: listed {_val(run.worst if run.differences is None else len(run.differences))}"
                             f" ({run.where}), now {_val(r.get('worst'))}")
        else:
            _compare(e, run, r, spec_rows.get(rid), out)
    for rid, e in listed.items():
        if rid in by_id:
            continue
        if form in e.runs and not partial:
            out.unmeasured.append(f"{rid}: listed for the {form} form ({_val(e.runs[form].worst)} at "
                                  f"{e.runs[form].where}), not in this run's rows")
        else:
            out.not_judged.append(f"{rid} (not run)")
    return out


# ----------------------------------------------------------------------------- writing a form's figures

def run_from_row(row: Mapping, commit: str, date: str, form: str = "") -> dict:
    """A form's record (as a dict for YAML) from a failing result row of a spec check."""
    if row.get("differences") is not None:
        d = {"differences": [str(x) for x in row["differences"]]}
        if row.get("where"):
            d["where"] = str(row["where"])
        return d | {"commit": commit, "date": date}
    d = {"worst": _num_or_none(row.get("worst")), "where": str(row.get("where", ""))}
    if row.get("unresolved_cases"):
        d["unresolved"] = [str(x) for x in row["unresolved_cases"]]
    return d | {"commit": commit, "date": date}


def _limit_text(row: Mapping) -> str:
    lim = row.get("limit")
    if isinstance(lim, Mapping):
        lo, hi = lim.get("min"), lim.get("max")
        lim = f"{lo:g} … {hi:g}" if lo is not None and hi is not None else \
            (f"≥ {lo:g}" if lo is not None else f"≤ {hi:g}")
    return f"{lim} {row.get('unit', '')}".strip()


def entry_from_row(block: str, view: str, form: str, row: Mapping, commit: str, date: str = "") -> dict:
    """A list entry (as a dict for YAML) from a failing result row of a spec check, with this form's run."""
    return {"block": block, "view": view, "row": row["id"], "required": str(row.get("required") or "(added row)"),
            "limit": _limit_text(row) if view != "layout" else "clean",
            "runs": {form: run_from_row(row, commit, date or provenance.now()[:10])}}


def record(data, block: str, view: str, form: str, rows: Sequence[Mapping], commit: str, date: str) -> dict:
    """The document `data` (UNMET.yaml as loaded) with this form's figures of (block, view) written from a
    check's `rows`: a failing row gets runs[form] (a new entry where there is none), a passing row loses it
    (and its entry goes when no run is left); rows the run did not give are left as they are."""
    parse(data)   # refuse a broken list before writing into it
    if form.endswith(PARTIAL):
        raise UnmetError(f"form {form!r}: a partial run's figures are not written into the list")
    out = [dict(e) for e in data.get("rows", [])]
    idx = {(e.get("block"), e.get("view"), e.get("row")): i for i, e in enumerate(out)
           if e.get("status", "failing") != NOT_BUILT}
    drop = set()
    for r in rows:
        i = idx.get((block, view, r["id"]))
        if not r["pass"]:
            if i is None:
                out.append(entry_from_row(block, view, form, r, commit, date))
            else:
                out[i]["runs"] = {**out[i]["runs"], form: run_from_row(r, commit, date)}
        elif i is not None and form in out[i]["runs"]:
            out[i]["runs"] = {k: v for k, v in out[i]["runs"].items() if k != form}
            if not out[i]["runs"]:
                drop.add(i)
    doc = {"rows": [e for i, e in enumerate(out) if i not in drop]}
    parse(doc)
    return doc


def dump(data, path: Path | str = UNMET) -> None:
    """Write a list document with its header, the keys of each entry in the order of FIELDS."""
    parse(data)
    order = {k: i for i, k in enumerate(("block", "status", "view", "row", "required", "limit", "mechanism",
                                         "missing", "runs", "commit"))}
    rows = [dict(sorted(e.items(), key=lambda kv: order.get(kv[0], 99))) for e in data["rows"]]
    text = yaml.safe_dump({"rows": rows}, allow_unicode=True, sort_keys=False, width=118)
    Path(path).write_text(HEADER + text, encoding="utf-8")


WIDTH = 120   # the printed table's width; text columns are cut to fit it (the YAML keeps the full text)


def _cut(text: str, width: int) -> str:
    text = " ".join(str(text).split())
    return text if len(text) <= width else text[: max(0, width - 1)] + "…"


def _columns(head: Sequence[str], rows: Sequence[Sequence[str]], last_min: int = 20) -> list[str]:
    """Aligned lines of `rows` under `head`, the last column cut so that a line fits WIDTH."""
    widths = [max(len(str(x)) for x in col) for col in zip(head, *rows)] if rows else [len(h) for h in head]
    fixed = sum(widths[:-1]) + 2 * (len(widths) - 1)
    last = max(last_min, WIDTH - fixed)
    fmt = lambda cells: "  ".join(                                                   # noqa: E731
        [str(c).ljust(w) for c, w in zip(cells[:-1], widths[:-1])] + [_cut(cells[-1], last)]).rstrip()
    return [fmt(head), fmt(["-" * w for w in widths[:-1]] + ["-" * min(last, widths[-1])])] + [fmt(r) for r in rows]


def format_table(entries: Sequence[Entry]) -> str:
    """The list as two tables (failing figures, a line per form; items not built) within WIDTH columns."""
    if not entries:
        return "UNMET.yaml: nothing unmet: every figure met and every item built."
    failing = [e for e in entries if e.built]
    todo = [e for e in entries if not e.built]
    out = [f"UNMET.yaml: {len(failing)} figure(s) not yet met, {len(todo)} item(s) of the specification not built"]
    if failing:
        out += ["", "Failing figures (per form: the worst, where, and the commit of the run):"]
        lines = []
        for e in failing:
            for r in e.runs.values():
                fig = f"{len(r.differences)} diff." if r.differences is not None else _val(r.worst)
                where = (r.where + (f" (+ {len(r.unresolved)} unresolved)" if r.unresolved else "")
                         if r.differences is None else "; ".join(r.differences))
                lines.append((e.block, e.view, e.row, _cut(e.limit, 18), _cut(fig, 14), _cut(r.form, 11),
                              r.commit, where))
        out += _columns(("block", "view", "row", "limit", "worst", "form", "commit", "where"), lines)
    if todo:
        out += ["", "Not built (the specification's words: what is missing):"]
        out += _columns(("block", "view", "row", "commit", "required: missing"),
                        [(e.block, e.view, e.row, e.commit, f"{e.required}: {e.missing}") for e in todo])
    return "\n".join(out)


def _rows_of(path: Path, column: str | None) -> list[dict]:
    """A check's result rows from its JSON record ({"rows": [...]}); with `column`, each row's sub-record of
    that name (the post-layout column) with the row's id."""
    doc = json.loads(Path(path).read_text())
    rows = doc.get("rows")
    if not isinstance(rows, list) or not rows:
        raise UnmetError(f"{path}: no rows to record")
    if column is None:
        return rows
    out = []
    for r in rows:
        c = r.get(column)
        if not isinstance(c, Mapping):
            raise UnmetError(f"{path}: row {r.get('id')} has no {column!r} column")
        out.append({**c, "id": r["id"], "unit": r.get("unit", ""), "required": r.get("required"),
                    "limit": c.get("limit", r.get("limit"))})
    return out


def main(argv: Sequence[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["record"]:
        ap = argparse.ArgumentParser(prog="python -m joltkit.spec.unmet record",
                                     description="write one form's figures of a spec check into the list")
        ap.add_argument("rows", type=Path, help="the check's JSON record (build/<block>/spec.json and the like)")
        ap.add_argument("--block", required=True)
        ap.add_argument("--view", required=True, choices=VIEWS)
        ap.add_argument("--form", required=True)
        ap.add_argument("--column", default=None, help="take each row's sub-record of this name (post-layout: post)")
        ap.add_argument("--commit", required=True, help="the commit the run measured")
        ap.add_argument("--date", required=True, help="the run's date (YYYY-MM-DD)")
        ap.add_argument("--file", type=Path, default=UNMET)
        a = ap.parse_args(argv[1:])
        try:
            doc = record(_read(a.file), a.block, a.view, a.form, _rows_of(a.rows, a.column), a.commit, a.date)
            dump(doc, a.file)
        except (UnmetError, OSError, ValueError) as err:
            print(f"error: {err}", file=sys.stderr)
            return 2
        print(f"wrote {provenance.display_path(a.file)}: {a.block} {a.view} {a.form} form from {a.rows}")
        return 0
    ap = argparse.ArgumentParser(prog="python -m joltkit.spec.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--file", type=Path, default=UNMET)
    ap.add_argument("--require-empty", action="store_true", help="exit 1 while the list holds a row")
    a = ap.parse_args(argv)
    try:
        entries = load(a.file)
    except UnmetError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print(format_table(entries))
    if a.require_empty and entries:
        print(f"refused: {provenance.display_path(a.file)} holds {len(entries)} entries (unmet figures or items not "
              "built);\nno release while the list holds a row")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
