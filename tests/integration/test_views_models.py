"""Verilog-A views against the transistor level: each block's model (compiled with openvaf, loaded in
ngspice with pre_osdi) runs in the same bench decks as its transistor-level netlist, with parameters
fitted by the block's model_fit script from those transistor-level runs; each compared figure must lie
within its stated tolerance (model_fit.TOL). Each block's transistor-level runs, fit and model runs happen
once per module in the module's own folder (never build/<block>/views, which `make views` writes).

A model with one parameter moved (a reference 20 mV off, a tenth of the loop gain, a third of the
pump's output capacitor) must fail the same comparison: the check can fail."""
import pytest

from blocks.cp2x import circuit as cp_circuit
from blocks.cp2x import model_fit as CP
from blocks.ldo import model_fit as LDO

pytestmark = pytest.mark.tools

LDO_FIGURES = ("vout_0", "vout_1u", "vout_20m", "dropout", "iq_1u", "iq_20m", "psrr_20m", "psrr_1u",
               "undershoot")
CP_FIGURES = ("vout_10u", "vout_100u", "ripple")


@pytest.fixture(scope="module")
def ldo(tmp_path_factory):
    root = tmp_path_factory.mktemp("ldo_views")
    tl = LDO.transistor(root)
    f = LDO.fit(tl, root, progress=None)
    m = LDO.model_figures(f["params"], root / "model")
    return {"tl": tl, "params": f["params"], "model": m, "root": root}


@pytest.fixture(scope="module")
def cp2x(tmp_path_factory):
    root = tmp_path_factory.mktemp("cp2x_views")
    tl = CP.transistor(root)
    f = CP.fit(tl, root, progress=None)
    m = CP.model_figures(f["params"], root / "model", tl_netlist=root / f"{cp_circuit.NAME}.spice")
    return {"tl": tl, "params": f["params"], "model": m, "root": root}


def _check(rows, figures):
    by = {r["figure"]: r for r in rows}
    assert set(figures) <= set(by), f"figures not compared: {set(figures) - set(by)}"
    bad = [f"{k}: transistor {by[k]['transistor']:.6g}, model {by[k]['model']:.6g}, tol {by[k]['tol']:g}"
           for k in figures if not by[k]["ok"]]
    assert not bad, "model outside tolerance: " + "; ".join(bad)


# UNMET.yaml's not-built item of the LDO's Verilog-A fit names the figures the fit misses; while it is listed,
# exactly those figures must miss (one more, or one fewer, fails this test: the list is then out of date)
LDO_FIT_ITEM = "verilog_a_fit"


def _listed_ldo_misses() -> set[str] | None:
    from joltkit.spec import unmet
    items = [e for e in unmet.not_built(unmet.load(), "ldo") if e.view == "views" and e.row == LDO_FIT_ITEM]
    if not items:
        return None
    text = items[0].missing
    return {f for f in LDO_FIGURES + tuple(LDO.TOL) if f"`{f}`" in text}


def test_ldo_model_matches_transistor_level(ldo):
    rows = LDO.compare(ldo["tl"], ldo["model"])
    print(LDO.format_compare(rows))
    assert any(not r["fitted"] for r in rows), "no prediction among the compared figures"
    # the transistor-level figures are real measurements of this circuit, not placeholders
    assert 1.5 < ldo["tl"]["vout_1u"] < 2.1 and ldo["tl"]["undershoot"] > 0
    listed = _listed_ldo_misses()
    if listed is None:
        _check(rows, LDO_FIGURES + tuple(LDO.TOL))
        return
    by = {r["figure"]: r for r in rows}
    assert set(LDO_FIGURES + tuple(LDO.TOL)) <= set(by)
    missed = {k for k in LDO_FIGURES + tuple(LDO.TOL) if not by[k]["ok"]}
    assert listed and missed == listed, (f"the fit misses {sorted(missed)}, UNMET.yaml's views/{LDO_FIT_ITEM} "
                                         f"lists {sorted(listed)}")


def test_cp2x_model_matches_transistor_level(cp2x):
    rows = CP.compare(cp2x["tl"], cp2x["model"])
    print(CP.format_compare(rows))
    _check(rows, CP_FIGURES + tuple(CP.TOL))
    assert any(not r["fitted"] for r in rows), "no prediction among the compared figures"
    assert 2.5 < cp2x["tl"]["vout_100u"] < 3.7 and cp2x["tl"]["ripple"] > 0


@pytest.mark.parametrize("change", [{"v0": 0.02}, {"a0": 0.1}])
def test_ldo_moved_parameter_fails(ldo, tmp_path, change):
    p = dict(ldo["params"])
    for k, v in change.items():
        p[k] = p[k] + v if k == "v0" else p[k] * v
    m = LDO.model_figures(p, tmp_path, light=True, skip=("dropout", "step", "psrr_1u", "psrr_20m"))
    rows = [r for r in LDO.compare(ldo["tl"], {**ldo["model"], **m}) if r["figure"] in m]
    assert not all(r["ok"] for r in rows), f"{change} still within tolerance"


def test_cp2x_moved_parameter_fails(cp2x, tmp_path):
    p = {**cp2x["params"], "cout": cp2x["params"]["cout"] / 3}
    m = CP.model_figures(p, tmp_path, light=True, tl_netlist=cp2x["root"] / f"{cp_circuit.NAME}.spice")
    by = {r["figure"]: r for r in CP.compare(cp2x["tl"], m)}
    assert not by["ripple"]["ok"]
