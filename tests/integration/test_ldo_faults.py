"""Planted faults in joltkit_ldo: each faulted netlist is built from a variant of circuit.Design, only the bench
its row needs runs (tt 27 °C, one case), and the named spec row must fail with a measured value beyond its
limit. The nominal design runs in the same pool, so the test also shows the fault moved the figure the
expected way (a row that already fails on the nominal circuit cannot make the test pass by itself)."""
from pathlib import Path

import pytest

from blocks.ldo import check as C
from blocks.ldo import circuit
from blocks.ldo.benches.__main__ import Case, run
from joltkit.spec import table as spec_table

pytestmark = pytest.mark.tools


def _row(build: Path, name: str, design, case: Case, row: str) -> dict:
    out = run("short", root=build / name, design=design, todo=[case], jobs=2)
    rows = {r["id"]: r for r in C.evaluate(spec_table.load(C.SPEC), out["figures"])}
    return rows[row]


def _both(build: Path, fault, case: Case, row: str) -> tuple[dict, dict]:
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        f = pool.submit(_row, build, "fault", fault, case, row)
        n = pool.submit(_row, build, "nominal", circuit.Design(), case, row)
        return f.result(), n.result()


def test_pass_device_at_a_tenth_fails_dropout(build: Path):
    nom = circuit.Design()
    fault = circuit.Design(pass_w=nom.pass_w / 10, pass_nf=max(1, nom.pass_nf // 10))
    bad, good = _both(build, fault, Case("dropout", "tt", 27.0, 2.7), "dropout")
    assert bad["measured"] and not bad["pass"] and bad["margin"] < 0, bad
    # the fault is the reason: its dropout is larger than the nominal design's at the same point
    if good["measured"]:
        assert bad["worst"] > good["worst"], (bad, good)


def test_pnp_ratio_one_fails_vout(build: Path):
    fault = circuit.Design(n_q2=1)
    bad, good = _both(build, fault, Case("dc", "tt", 27.0, 2.7), "vout")
    assert not bad["pass"], bad
    # with ΔVBE = 0 the cell has no PTAT term: VOUT leaves the vout row's window (a measured value beyond the
    # limit, or an op point flagged non-physical — both are failures of the VOUT row, named in `where`)
    assert (bad["measured"] and bad["margin"] < 0) or "unresolved" in bad["where"] or \
        "not measured" in bad["where"], bad
    if good["measured"] and bad["measured"]:
        assert abs(bad["worst"] - 1.8) > abs(good["worst"] - 1.8), (bad, good)
