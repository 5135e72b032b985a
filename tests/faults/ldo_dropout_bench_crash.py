"""DELIBERATE TEST BUG: a planted fault for the tests, never part of the product. Nothing in joltkit imports it.

It makes the LDO's dropout bench crash: in a copy of blocks/ldo/benches/decks.py, the dropout deck's template
raises before it writes a deck, so every dropout case of a run ends as a failed case (its error in the case
record) and the dropout row gets no resolved figure. The check that must catch it: the reconciliation of the
spec check with UNMET.yaml (joltkit.spec.unmet.reconcile), where the dropout row is listed for the run's form:
a listed row that the form should measure and did not is a disagreement naming the case, never "as listed"
(tests/integration/test_unmet_bench_crash.py).

    python tests/faults/ldo_dropout_bench_crash.py COPY_ROOT      # patches COPY_ROOT/blocks/ldo/benches/decks.py

If the dropout template is not where this script looks for it (the code moved), it raises FaultNotFound
naming what it looked for and writes nothing (exit status 2).
"""
from __future__ import annotations

import sys
from pathlib import Path

ANCHOR = ('        ctl = [op_lines(), ng.measure_lines({"vout_op": "v(vout)"}),\n'
          '               f"tran {DROP_STEP_MAX:g}')
BUG = ('        raise ValueError("deliberate test bug: the dropout bench crashes (tests/faults)")\n' + ANCHOR)


class FaultNotFound(RuntimeError):
    """The code the fault patches is not there any more."""


def apply(root: Path) -> Path:
    """Patch the copy under `root`; the patched file."""
    p = Path(root) / "blocks" / "ldo" / "benches" / "decks.py"
    if not p.is_file():
        raise FaultNotFound(f"{p}: no decks.py to patch")
    text = p.read_text()
    if "deliberate test bug" in text:
        raise FaultNotFound(f"{p}: already patched (a deliberate test bug is in it): not applied twice")
    if text.count(ANCHOR) != 1:
        raise FaultNotFound(f"{p}: the dropout deck's control lines (its tran at DROP_STEP_MAX) found {text.count(ANCHOR)} "
                            "times, expected once")
    p.write_text(text.replace(ANCHOR, BUG))
    return p


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/faults/ldo_dropout_bench_crash.py COPY_ROOT")
    try:
        print(f"patched {apply(Path(sys.argv[1]))}")
    except FaultNotFound as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(2)
