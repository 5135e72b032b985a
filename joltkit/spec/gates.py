"""Just-past-limit cases for every row of a spec table: a check that is never shown to fail may not be a check.

For every row and every side it has (the limits in force: `min`, `max`), two cases:

* `inside`: the measured value one step inside the limit; the block's check must pass it;
* `past`:   one step past the limit; the check must fail it, for that reason (margin below zero, or for a
  range row the uncovered end named).

The step is one unit in the last printed digit of the limit (`last_digit`: its last significant digit, at
least the fourth, which the spec table prints), or 0.1 % of the limit, whichever is smaller (a limit of 0 takes
0.1 % of the row's largest limit instead). The cases come from the spec alone, so a new row
gets its cases with no new test code; how a case is fed to a block's check (one value, the worst of several
cases, the mean ± 3σ of samples, a covered range, a layout record) is the block's checker's business (its
row kinds), tested in tests/unit/test_spec_gates.py.

Range rows (a VIN, load, temperature, clock or duty range the block must regulate over) are coverage gates:
their measured value is the end of the range over which regulating points ran. There `inside` means the
points reach one step beyond the limit (the end is covered) and `past` that they stop one step short of it.

    .venv/bin/python -m joltkit.spec.gates blocks/ldo/spec.yaml   # list the cases
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from typing import Iterable

from joltkit.spec import table as spec_table

SIDES = ("min", "max")
POSITIONS = ("inside", "past")
REL_STEP = 1e-3   # 0.1 % of the limit


def last_digit(value: float) -> float:
    """One unit in the last printed digit of `value`: its last significant digit as written (the shortest
    decimal that reads back as the same float: 1.7568 -> 1e-4, 3500 -> 100), but never coarser than the fourth
    significant digit, which the spec table prints (0.2 -> '200.0 mV' -> 1e-4, 18e6 -> '18.00 MHz' -> 1e4)."""
    if not math.isfinite(value) or value == 0.0:
        raise ValueError(f"no last digit for {value!r}")
    d = Decimal(repr(float(value))).normalize()
    return 10.0 ** min(d.as_tuple().exponent, d.adjusted() - 3)


def step(limit: float, unit: str, scale: float | None = None) -> float:
    """The gate step at `limit`: min(one unit in the last printed digit, 0.1 % of |limit|). A limit of 0 has no
    relative step: 0.1 % of `scale` (the row's largest |limit|) is taken instead (ValueError without one)."""
    if limit == 0.0:
        if not scale:
            raise ValueError(f"a limit of 0 {unit} needs a non-zero scale for its gate step")
        return REL_STEP * abs(scale)
    return min(last_digit(limit), REL_STEP * abs(limit))


@dataclass(frozen=True)
class GateCase:
    """One case: row `row` of block `block`, side `side` (min | max), `position` (inside | past) of `limit`
    by `step`. `coverage`: a range row (see the module doc)."""

    block: str
    row: str
    side: str
    position: str
    limit: float
    step: float
    unit: str
    coverage: bool = False

    @property
    def id(self) -> str:
        return f"{self.block}-{self.row}-{self.side}-{self.position}"

    @property
    def expect_pass(self) -> bool:
        return self.position == "inside"

    @property
    def value(self) -> float:
        """The measured value of the case (for a range row: the end the regulating points reach)."""
        # outward = the direction past a limit: below a min, above a max
        outward = -1.0 if self.side == "min" else 1.0
        if self.coverage:                      # a covered end beyond the limit passes; short of it fails
            outward = -outward
        return self.limit + (outward if self.position == "past" else -outward) * self.step

    def __str__(self) -> str:
        return f"{self.id}: {self.value:.10g} {self.unit} (limit {self.limit:g}, step {self.step:.3g})"


def cases(table: spec_table.SpecTable, coverage: Iterable[str] = (), block: str | None = None) -> list[GateCase]:
    """Every row's cases (inside and past) on each side it has, limits in force; `coverage`: the ids of the
    block's range rows. The block name in the ids is the spec's `block` unless given."""
    cov = set(coverage)
    unknown = cov - {r.id for r in table.rows}
    if unknown:
        raise ValueError(f"coverage rows {sorted(unknown)} are not rows of the {table.block} spec")
    out = []
    for r in table.rows:
        lim = r.limits
        scale = max(abs(v) for v in (lim["min"], lim["typ"], lim["max"]) if v is not None)
        for side in SIDES:
            if lim[side] is None:
                continue
            s = step(lim[side], r.unit, scale)
            out += [GateCase(block or table.block, r.id, side, pos, lim[side], s, r.unit, r.id in cov)
                    for pos in POSITIONS]
    return out


def main(argv: Iterable[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m joltkit.spec.gates", description="list a spec's gate cases")
    ap.add_argument("spec", type=Path)
    ap.add_argument("--coverage", default="", help="comma-separated range-row ids")
    a = ap.parse_args(list(argv) if argv is not None else None)
    try:
        table = spec_table.load(a.spec)
    except spec_table.SpecError as err:
        print(f"spec error: {err}", file=sys.stderr)
        return 1
    for c in cases(table, [x for x in a.coverage.split(",") if x]):
        print(c)
    return 0


if __name__ == "__main__":
    sys.exit(main())
