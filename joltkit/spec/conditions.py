"""Conditions held against the spec: a row's structured `at` against its text, and the numbers the benches and
checkers of a block run with against its spec.yaml.

Both return disagreements as strings that name what disagrees (an empty list: all agree), so a test can
assert on them and a negative case can show a planted disagreement named::

    text_disagreements(table)   # ["row 'undershoot': at edge = 2e-06 s is not stated in its text ..."]
    compare([("decks.EDGE", D.EDGE, row.cond("edge"), "undershoot.at.edge")])
    # ["decks.EDGE = 2e-06 but spec.yaml undershoot.at.edge = 1e-06"]

`at` values are SI numbers; the text states them with SI prefixes ("20 mA", "1 µs", "10 mΩ", "1 kHz",
"-40 to 125 °C", "45 %"). A number without a unit takes the unit of the next number it is joined to by
"to", "and", "→" or "…" ("0 → 2.7 V" is 0 V); a structured 0 also matches a bare 0 ("IOUT = 0").
"""
from __future__ import annotations

import math
import re
from typing import Any, Iterable, Sequence

from joltkit.spec.table import CONDITION_KEYS, SpecTable

PREFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "μ": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6,
          "G": 1e9}
UNITS = ("Hz", "°C", "V", "A", "s", "F", "Ω", "%")
# a key's value is stated in the text as value / factor (band: a fraction of VOUT, stated in %)
TEXT_FACTOR = {"band": 0.01}

_NUM = r"[-−]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_QTY = re.compile(rf"(?<![\w.])({_NUM})\s*(?:([pnuµμmkMG]?)({'|'.join(UNITS)})(?![A-Za-z]))?")
_JOIN = re.compile(r"\s*(?:to|and|→|…|or)\s*$")


def quantities(text: str) -> list[tuple[float, str]]:
    """(value in SI units, unit) of every number in `text`; a number without a unit of its own takes the unit
    of the next number joined to it ("0 to 20 mA": 0 A and 20 mA); unit "" where none follows."""
    found = []
    for m in _QTY.finditer(text):
        num, prefix, unit = m.group(1), m.group(2) or "", m.group(3) or ""
        found.append([float(num.replace("−", "-")), prefix, unit, m.start(), m.end()])
    # carry a unit back over "to", "and", "→", "…", "or" to numbers without one
    for i in range(len(found) - 2, -1, -1):
        cur, nxt = found[i], found[i + 1]
        if not cur[2] and nxt[2] and _JOIN.match(text[cur[4]:nxt[3]]):
            cur[1], cur[2] = nxt[1], nxt[2]
    return [(v * PREFIX[p], u) for v, p, u, _, _ in found]


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-18)


def row_text_disagreements(row) -> list[str]:
    """The structured conditions of `row` its text (conditions and parameter) does not state: each `at`
    value must appear in the text in its key's unit (CONDITION_KEYS), each corner name as a word."""
    text = f"{row.parameter}; {row.conditions}"
    qty = quantities(text)
    out = []
    for key, value in row.at.items():
        vals = value if isinstance(value, tuple) else (value,)
        unit = CONDITION_KEYS[key]
        for v in vals:
            if key == "corner":
                if not re.search(rf"(?<![\w]){re.escape(v)}(?![\w])", text):
                    out.append(f"row {row.id!r}: at corner {v!r} is not named in its text {row.conditions!r}")
                continue
            t = v / TEXT_FACTOR.get(key, 1.0)
            ok = any(u == unit and _same(x, t) for x, u in qty) or (v == 0 and any(x == 0 for x, _ in qty))
            if not ok:
                out.append(f"row {row.id!r}: at {key} = {v:g} is not stated in its text as {t:g} {unit} "
                           f"({row.conditions!r})")
    return out


def text_disagreements(table: SpecTable) -> list[str]:
    """row_text_disagreements of every row of `table`."""
    return [s for r in table.rows for s in row_text_disagreements(r)]


def rows_without_at(table: SpecTable) -> list[str]:
    """Rows whose conditions state a number with a unit but that have no structured `at`."""
    return [f"row {r.id!r}: its conditions state {', '.join(f'{x:g} {u}' for x, u in q)} but it has no 'at'"
            for r in table.rows if not r.at and (q := [(x, u) for x, u in quantities(r.conditions) if u])]


def _equal(a: Any, b: Any) -> bool:
    if isinstance(a, (set, frozenset)) or isinstance(b, (set, frozenset)):
        sa, sb = set(a), set(b)
        return len(sa) == len(sb) and all(any(_equal(x, y) for y in sb) for x in sa)
    if isinstance(a, (list, tuple)) and isinstance(b, (list, tuple)):
        return len(a) == len(b) and all(_equal(x, y) for x, y in zip(a, b))
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        return _same(float(a), float(b))
    return a == b


def _show(x: Any) -> str:
    if isinstance(x, (set, frozenset)):
        x = sorted(x, key=repr)
        return "{" + ", ".join(_show(v) for v in x) + "}"
    if isinstance(x, (list, tuple)):
        return "(" + ", ".join(_show(v) for v in x) + ")"
    return f"{x:g}" if isinstance(x, float) else repr(x) if isinstance(x, str) else str(x)


def compare(checks: Iterable[Sequence]) -> list[str]:
    """Each (name, code value, spec value, spec reference) whose values differ, as
    "NAME = CODE but spec.yaml REFERENCE = SPEC". Numbers agree within 1e-9 relative; lists and tuples
    element by element; a set on either side as a set (order and repeats ignored)."""
    return [f"{name} = {_show(code)} but spec.yaml {ref} = {_show(want)}"
            for name, code, want, ref in checks if not _equal(code, want)]
