"""UNMET.yaml: the one list of what the specification asks that is not yet met, and the reconciliation of a
spec check with it.

    .venv/bin/python -m joltkit.spec.unmet              # print the list as a table (make unmet)
    .venv/bin/python -m joltkit.spec.unmet --require-empty   # exit 1, printing the list, while it holds a row

The file sits at the repository root. It holds two kinds of entry; it is empty only when every item of the
specification is built and every figure is met::

    rows:
      - block: ldo                 # spec.yaml's `block`
        view: schematic            # schematic | post-layout | layout
        row: dropout               # spec.yaml row id (layout view: a layout check, see LAYOUT_ROWS)
        form: [short, full]        # the runs that measured it failing (bench forms, `signoff` for layout
                                   # checks); a run of any of them judges whether the row still fails
        required: "≤ 200 mV at 20 mA"  # the specification's figure (or "(added row)")
        limit: "≤ 0.2 V"           # the row's limit
        worst: 0.247               # the worst measured value over those runs (null: not measured / unresolved)
        where: "fs 125C 20 mA ..." # where it occurred (and in which form)
        commit: 1052b23            # the commit it was measured at
      - block: ldo                 # an item of the specification that does not exist yet
        status: not built
        view: circuit              # what kind of item (NOT_BUILT_VIEWS): circuit, bench, hand, fault, layout,
                                   # views or ci
        row: bias_branch_40na      # the item's id
        required: "40 nA per bias branch"   # the specification's words
        missing: "the amplifier tail is 520 nA, ..."   # what is missing, plainly
        commit: ede29e4            # the commit the walk was made at

A spec check of a block and view, run in some form, is *reconciled* with the failing entries (`reconcile`):
  - a row that fails and is not listed for (block, view) is an error: a new failure or a regression;
  - a listed row that passes in a run of the entry's own form is an error: the list went stale (a row
    that now passes leaves it);
  - a listed row that the run did not judge in its entry's form is reported, not judged.
`not built` entries leave the list when the item is built (with its test); no check reconciles them. The
check's exit status is that of the reconciliation; a block is signed off only when the list holds no entry of
it (blocks.signoff), and no release is cut while it holds any entry (joltkit.release).
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import yaml

from joltkit import provenance

ROOT = Path(__file__).resolve().parents[2]
UNMET = ROOT / "UNMET.yaml"
# The exit status of a flow step that ran to its end and whose result disagrees with this list (a failing row
# or check it does not hold, or a listed one that passes). Any other non-zero status of a step means it could
# not run (a crash, a missing tool or record); `make signoff` (blocks.signoff) tells the two apart.
EXIT_DISAGREES = 3
VIEWS = ("schematic", "post-layout", "layout")
# the checks of a layout record that the layout view lists by these ids
LAYOUT_ROWS = ("klayout_drc", "magic_drc", "lvs", "device_units", "guard_rings")
FIELDS = ("block", "view", "row", "form", "required", "limit", "worst", "where", "commit")
# an item of the specification not built yet: what kind of item (its `view`) and the fields it must give
NOT_BUILT = "not built"
NOT_BUILT_VIEWS = ("circuit", "bench", "hand", "fault", "layout", "views", "ci")
NOT_BUILT_FIELDS = ("block", "status", "view", "row", "required", "missing", "commit")
STATUSES = ("failing", NOT_BUILT)


class UnmetError(ValueError):
    """UNMET.yaml breaks a rule; the message names the entry."""


@dataclass(frozen=True)
class Entry:
    block: str
    view: str
    row: str
    form: str
    required: str
    limit: str
    worst: float | str | None
    where: str
    commit: str
    status: str = "failing"     # or NOT_BUILT: an item of the specification that does not exist yet
    missing: str = ""           # for NOT_BUILT: what is missing

    @property
    def built(self) -> bool:
        return self.status != NOT_BUILT

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.block, self.view, self.row)

    @property
    def forms(self) -> tuple[str, ...]:
        return tuple(x.strip() for x in self.form.split(","))


def parse(data, where: str = "UNMET.yaml") -> list[Entry]:
    """Entries of a loaded document; UnmetError naming the entry for a missing field, an unknown view or a
    (block, view, row) listed twice."""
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
        missing = [k for k in fields if k not in e or (k != "worst" and e[k] in (None, "", []))]
        if missing:
            raise UnmetError(f"{tag} ({e.get('block')}/{e.get('view')}/{e.get('row')}) lacks {', '.join(missing)}")
        views = NOT_BUILT_VIEWS if status == NOT_BUILT else VIEWS
        if e["view"] not in views:
            raise UnmetError(f"{tag}: view {e['view']!r} not one of {', '.join(views)}"
                             + (" (a not-built item)" if status == NOT_BUILT else ""))
        extra = sorted(set(e) - set(fields) - {"status"})
        if extra:
            raise UnmetError(f"{tag} ({e['block']}/{e['view']}/{e['row']}): field(s) {', '.join(extra)} not read "
                             f"for a {status} entry ({', '.join(fields)})")
        txt = lambda v: ", ".join(map(str, v)) if isinstance(v, list) else str(v)     # noqa: E731
        if status == NOT_BUILT:
            x = Entry(block=txt(e["block"]), view=txt(e["view"]), row=txt(e["row"]), form="",
                      required=txt(e["required"]), limit="", worst=None, where=txt(e["missing"]),
                      commit=txt(e["commit"]), status=NOT_BUILT, missing=txt(e["missing"]))
        else:
            x = Entry(**{k: e[k] if k == "worst" else txt(e[k]) for k in FIELDS})
        key = x.key if x.built else (x.block, f"not built/{x.view}", x.row)
        if key in seen:
            raise UnmetError(f"{tag}: {'/'.join(x.key)} listed twice (one entry per block, view and row)")
        seen.add(key)
        out.append(x)
    return out


def load(path: Path | str = UNMET) -> list[Entry]:
    path = Path(path)
    if not path.is_file():
        raise UnmetError(f"{path} missing: the list of unmet figures must exist (rows: [] when empty)")
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except yaml.YAMLError as err:
        raise UnmetError(f"{path}: not valid YAML: {err}") from None
    return parse(data, str(path))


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
    unlisted: list[str] = field(default_factory=list)     # failing, not in the list: "row: worst (where)"
    stale: list[str] = field(default_factory=list)        # listed, and passing in a run of their form
    listed_failing: list[str] = field(default_factory=list)   # listed and failing here (as expected)
    not_judged: list[str] = field(default_factory=list)   # listed for another form, or not run here

    @property
    def ok(self) -> bool:
        return not self.unlisted and not self.stale

    def text(self) -> str:
        head = f"UNMET.yaml against {self.block} {self.view} ({self.form} form): "
        if self.ok:
            head += "consistent"
        else:
            head += "NOT consistent"
        lines = [head]
        for lab, xs in (("failing and not listed (add them to UNMET.yaml, or fix the circuit)", self.unlisted),
                        ("listed but passing now (remove them from UNMET.yaml)", self.stale),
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


def reconcile(entries: Iterable[Entry], block: str, view: str, form: str,
              rows: Sequence[Mapping]) -> Reconciled:
    """Hold a check's result `rows` ({id, pass, worst, where}) for (block, view), run in `form`, against the
    list. A row absent from `rows` was not judged by this run."""
    if view not in VIEWS:
        raise UnmetError(f"view {view!r} not one of {', '.join(VIEWS)}")
    listed = {e.row: e for e in entries_for(entries, block, view)}
    out = Reconciled(block, view, form)
    judged = set()
    for r in rows:
        rid = r["id"]
        judged.add(rid)
        e = listed.get(rid)
        desc = f"{rid}: {_val(r.get('worst'))} ({r.get('where', '')})"
        if not r["pass"]:
            (out.listed_failing if e is not None else out.unlisted).append(desc)
        elif e is not None:
            if form in e.forms:
                out.stale.append(f"{rid}: listed {_val(e.worst)} ({e.where}), now {_val(r.get('worst'))}")
            else:
                out.not_judged.append(f"{rid} (listed from the {e.form} form; passes in this {form} run)")
    out.not_judged += [f"{rid} (not run)" for rid in listed if rid not in judged]
    return out


def entry_from_row(block: str, view: str, form: str, row: Mapping, commit: str) -> dict:
    """A list entry (as a dict for YAML) from a failing result row of a spec check."""
    lim = row.get("limit")
    if isinstance(lim, Mapping):
        lo, hi = lim.get("min"), lim.get("max")
        lim = f"{lo:g} … {hi:g}" if lo is not None and hi is not None else \
            (f"≥ {lo:g}" if lo is not None else f"≤ {hi:g}")
    worst = row.get("worst")
    if isinstance(worst, float) and math.isnan(worst):
        worst = None
    return {"block": block, "view": view, "row": row["id"], "form": form,
            "required": str(row.get("required") or "(added row)"), "limit": f"{lim} {row.get('unit', '')}".strip(),
            "worst": worst, "where": str(row.get("where", "")), "commit": commit}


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
    """The list as two tables (failing figures, items not built) within WIDTH columns."""
    if not entries:
        return "UNMET.yaml: nothing unmet: every figure met and every item built."
    failing = [e for e in entries if e.built]
    todo = [e for e in entries if not e.built]
    out = [f"UNMET.yaml: {len(failing)} figure(s) not yet met, {len(todo)} item(s) of the specification not built"]
    if failing:
        out += ["", "Failing figures (worst over the runs named by form, at the commit):"]
        out += _columns(("block", "view", "row", "limit", "worst", "form", "commit", "where"),
                        [(e.block, e.view, e.row, _cut(e.limit, 18), _cut(_val(e.worst), 14), _cut(e.form, 11),
                          e.commit, e.where) for e in failing])
    if todo:
        out += ["", "Not built (the specification's words: what is missing):"]
        out += _columns(("block", "view", "row", "commit", "required: missing"),
                        [(e.block, e.view, e.row, e.commit, f"{e.required}: {e.missing}") for e in todo])
    return "\n".join(out)


def main(argv: Sequence[str] | None = None) -> int:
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
