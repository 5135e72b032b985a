"""Determinism of the LDO benches: the same decks on the same netlist, run twice in two run folders at
different paths, give the same figures to the last bit.

Three cases of the short form at tt 27 °C (blocks.ldo.benches.cases("short")), the cheapest of each bench there:
`dc` at VIN 5.5 V (op at 1 µA, settled 0 A and 20 mA transient points), `loop` at 2.7 V 1 µA and `step` (the
load step, decks.load_step) at 2.7 V. The netlist is written once (xschem, then the kit's simulation form and
the loop-gain probe, as blocks.ldo.benches.run does); each run goes through the benches' own pool (run_all, one
ngspice process at a time, each on one thread; the two runs side by side) and post-processing (figures), so what
is compared is exactly what a bench run records: every spec-row figure (value, where, flag), every case's raw
record and every measure ngspice printed, key by key, floats compared bit for bit. A failed case, a failed or
missing measure, or a figure missing or flagged unresolved fails the test (nothing is skipped).
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blocks.ldo import check as C
from blocks.ldo import circuit
from blocks.ldo.benches import __main__ as B
from blocks.ldo.benches import decks as D
from joltkit.sim import ngspice as ng

# a bench's case record keys that name where or how long it ran, not what it measured
NOT_FIGURES = {"folder", "seconds"}


def _cases() -> list[B.Case]:
    """dc, loop and step at tt 27 °C, each at the short form's cheapest condition for it (about 10, 7 and 15 s
    of ngspice on one core)."""
    want = [B.Case("dc", "tt", float(B.T_TYP), D.VIN_MAX),
            B.Case("loop", "tt", float(B.T_TYP), D.VIN_MIN, (("iload", D.I_LIGHT),)),
            B.Case("step", "tt", float(B.T_TYP), D.STEP_VIN, (("ilo", D.STEP_LOADS[0]),))]
    short = B.cases("short", ("dc", "loop", "step"))
    assert all(c in short for c in want), f"not all of {[c.label for c in want]} are in the short form"
    return want


def _expected_rows(todo: list[B.Case]) -> set[str]:
    """The rows these cases feed; line_reg needs the dc pair at 2.7 and 5.5 V, which this test does not run."""
    return {r for c in todo for r in B.rows_of(c)} - {"line_reg"}


def differences(a, b, path: str = "") -> list[str]:
    """Where `a` and `b` differ, as 'path: a != b' strings (empty when equal): dicts key by key (a key on one
    side only is a difference), lists item by item, floats bit for bit (float.hex: -0.0 is not 0.0; a NaN
    on either side is a difference, never equal)."""
    out: list[str] = []
    if isinstance(a, dict) and isinstance(b, dict):
        for k in sorted(set(a) | set(b), key=str):
            if k not in a or k not in b:
                out.append(f"{path}/{k}: only in the {'first' if k in a else 'second'} run")
            else:
                out += differences(a[k], b[k], f"{path}/{k}")
    elif isinstance(a, (list, tuple)) and isinstance(b, (list, tuple)):
        if len(a) != len(b):
            out.append(f"{path}: {len(a)} items != {len(b)}")
        out += [d for i, (x, y) in enumerate(zip(a, b)) for d in differences(x, y, f"{path}[{i}]")]
    elif isinstance(a, float) or isinstance(b, float):
        if not (isinstance(a, (int, float)) and isinstance(b, (int, float))) or math.isnan(a) or math.isnan(b) \
                or float(a).hex() != float(b).hex():
            out.append(f"{path}: {a!r} != {b!r}")
    elif type(a) is not type(b) or a != b:
        out.append(f"{path}: {a!r} != {b!r}")
    return out


def _one_run(todo: list[B.Case], net: Path, probe: Path, root: Path) -> tuple[dict, dict, dict]:
    """(figures, raw records, measures by case label) of one run of `todo` under `root`."""
    results = B.run_all(todo, net, probe, root, jobs=1)
    failed = {c.label: r["error"] for c, r in results.items() if "error" in r}
    assert not failed, f"cases failed under {root}: {failed}"
    assert {c.label for c in results} == {c.label for c in todo}, sorted(c.label for c in results)
    measures = {}
    for c, r in results.items():
        folder = Path(r["folder"])
        assert folder.is_relative_to(root), f"{c.label} ran in {folder}, not under {root}"
        assert ng.SPICEINIT_THREADS in (folder / ".spiceinit").read_text().splitlines(), folder
        bad = sorted(k for k, v in r["values"].items() if not math.isfinite(v))
        assert r["values"] and not bad, f"{c.label}: measures failed or missing: {bad or 'none printed'}"
        measures[c.label] = r["values"]
    fig, raw = B.figures(results, C.row_limits("vout"))
    errs = {k: v["error"] for k, v in raw.items() if "error" in v}
    assert not errs, f"post-processing failed under {root}: {errs}"
    missing = sorted(_expected_rows(todo) - set(fig))
    assert not missing, f"no figure for rows {missing} under {root}"
    unresolved = [f"{row}: {e['where']}: {e.get('suspect')}" for row, es in fig.items() for e in es
                  if e.get("suspect") or not math.isfinite(e["value"])]
    assert not unresolved, f"figures unresolved under {root}: {unresolved}"
    raw = {k: {f: x for f, x in v.items() if f not in NOT_FIGURES} for k, v in raw.items()}
    return fig, raw, measures


@pytest.mark.tools
def test_same_decks_twice_same_figures(build: Path):
    net_dir = build / "netlist"
    lvs = circuit.write(sch=net_dir / f"{circuit.NAME}.sch", outdir=net_dir)
    net = D.sim_netlist(lvs, net_dir / "joltkit_ldo_sim.spice")
    probe = D.probe_netlist(net, net_dir / "joltkit_ldo_probe.spice")
    todo = _cases()
    # two run folders at different paths (different depth and length): a figure that depends on where its
    # deck ran would differ
    # side by side, one ngspice process each (a figure that depends on what else runs would differ too)
    with ThreadPoolExecutor(2) as ex:
        first, second = ex.map(lambda root: _one_run(todo, net, probe, root),
                               (build / "run_a", build / "elsewhere" / "a_second_run_folder"))
    for name, a, b in zip(("figures", "raw records", "measures"), first, second):
        diff = differences(a, b)
        assert not diff, f"{name} differ between the two runs:\n" + "\n".join(diff[:40])
    fig = first[0]
    assert set(fig) == _expected_rows(todo) and all(len(fig[r]) for r in fig), sorted(fig)
    # the figures of every bench are there: the dc op points, the phase margin and both step extremes
    assert len(fig["vout"]) == 3 and len(fig["pm"]) == 1 and fig["undershoot"] and fig["release_overshoot"]


def test_differences_sees_one_bit():
    """The comparison can fail: one ulp, a sign of zero, a NaN, a missing key or item, a changed text."""
    x = 1.8123456789
    assert differences({"a": [x, "t"]}, {"a": [x, "t"]}) == []
    assert differences({"a": [x]}, {"a": [math.nextafter(x, 2.0)]})
    assert differences(0.0, -0.0)
    assert differences(math.nan, math.nan)
    assert differences({"a": 1.0}, {"a": 1.0, "b": 2.0})
    assert differences([1.0], [1.0, 2.0])
    assert differences({"where": "tt 27C"}, {"where": "tt 27 C"})
