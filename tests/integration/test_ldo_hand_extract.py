"""LDO hand-analysis extraction on the real kit models (ngspice): a short subset of the report's runs.

Two rounds of parallel decks (about 10 ngspice runs of ~5 s on 2 cores): pnp VBE(T), res_xhigh_po,
the pass unit at the dropout point, then the bandgap core designed from those numbers, checked over
temperature, a load step and a short mismatch MC of the whole first stage; plus the job cache.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from blocks.ldo import extract as ex
from blocks.ldo import formulas as F

pytestmark = pytest.mark.tools
TEMPS = (-40.0, 27.0, 125.0)


@pytest.fixture(scope="module")
def round1(tmp_path_factory) -> tuple[Path, dict]:
    root = tmp_path_factory.mktemp("ldo_hand")
    jobs = [ex.pnp_job(TEMPS, 40e-9, 8), ex.res_job(TEMPS),
            ex.pass_unit_job("sf", TEMPS, 100.0, 0.5, 10, 2.0, 1.8, 0.1), ex.mim_job()]
    return root, ex.run_jobs(jobs, root, workers=2, progress=None)


def test_delta_vbe_tracks_vt_ln8(round1) -> None:
    _, r = round1
    v = r["pnp_vbe"].values
    for k, t in enumerate(TEMPS):
        dv = v[f"vbe1__t{k}"] - v[f"vben__t{k}"]
        assert dv == pytest.approx(F.delta_vbe_ideal(t, 8), rel=0.04), t
        assert 5 < (40e-9 - v[f"ib1__t{k}"]) / v[f"ib1__t{k}"] < 30  # beta, low at 40 nA
    vbe = [v[f"vbe1__t{k}"] for k in range(3)]
    assert vbe[0] > vbe[1] > vbe[2]  # CTAT
    assert 0.55 < vbe[1] < 0.65


def test_resistor_is_flat_in_the_combined_lib(round1) -> None:
    _, r = round1
    v = r["res_xhigh_po"].values
    for i, (w, length) in enumerate(ex.RES_GEOMS):
        vals = [1 / v[f"g{i}__t{k}"] for k in range(3)]
        assert max(vals) / min(vals) - 1 < 0.005, (w, length)  # far from the card's -25 %..+17 %
    r035 = 1 / v["g0__t1"]
    assert r035 == pytest.approx(73.5e3, rel=0.02)


def test_pass_unit_falls_with_temperature(round1) -> None:
    _, r = round1
    ids = ex.by_temp(r["pass_unit_sf"].values, "id", TEMPS)
    assert ids[0] > ids[1] > ids[2] > 0.5e-3
    assert r["mim"].values["c0"] == pytest.approx(1.8e-12, rel=0.05)


def test_bandgap_designed_from_extracted_data_hits_vout_and_is_flat(round1) -> None:
    root, r = round1
    v, g = r["pnp_vbe"].values, r["res_xhigh_po"].values
    vbe = [v[f"vbe1p__t{k}"] for k in range(3)]
    dv = [v[f"vbe1p__t{k}"] - v[f"vbenp__t{k}"] for k in range(3)]
    k = F.zero_tc_k(vbe[0], vbe[2], dv[0], dv[2])
    r1 = F.r1_for_current(dv[1], 40e-9)
    div = F.design_divider(1.8, vbe[1], dv[1], r1, k, 100e-9)
    per_um = (1 / g["g2__t1"] - 1 / g["g1__t1"]) / 90.0  # w = 0.69, L = 100 and 10
    fixed = 1 / g["g1__t1"] - 10 * per_um
    L = lambda x: F.res_length(x, per_um, fixed)
    res = ex.Resistors(0.69, L(div.r1), L(div.r2), L(div.rt), L(div.rb))
    out = ex.run_jobs([ex.bandgap_job("bandgap", TEMPS, res, 8),
                       ex.load_step_job("step", "tt", 2080, 0.5, 208, 2.7, 1.8, 1e-6, 0.01, 1e-6, 20e-3,
                                        2.0627, 500e-9, 1e-6, t_stop=60e-6),
                       ex.stage1_mc_job(range(1, 13), 500e-9, (64.0, 4.0), (10.0, 20.0), name="stage1")],
                      root, workers=2, progress=None)
    b = out["bandgap"].values
    vout = ex.by_temp(b, "vout", TEMPS)
    assert vout[1] == pytest.approx(1.8, abs=0.01)
    assert max(vout) - min(vout) < 0.012  # zero-TC design: ends equal, small curvature
    assert abs(vout[0] - vout[2]) < 0.004
    assert ex.by_temp(b, "iq1", TEMPS)[1] == pytest.approx(40e-9, rel=0.05)
    s_vos = (b["vout_vos"] - b["vout_27"]) / 1e-3
    re = F.thermal_voltage(27) / 40e-9
    hand = 1 / (F.feedback_ratio(div.rt, div.rb, F.cell_input_conductance(div.r1, div.r2, re)) *
                F.cell_gain(div.r1, div.r2, re))
    assert s_vos == pytest.approx(hand, rel=0.1)  # offset gain: simulation against the closed form
    step = out["step"].values
    assert 0.0 < step["dv"] < 0.3 and step["v0"] == pytest.approx(1.8, abs=0.01)
    # whole first stage (pair + mirror load), servo-balanced: offsets of the order Pelgrom gives for a
    # 256 um^2 pfet pair and a 200 um^2 nfet load (about 1.2 mV), small mean, every seed distinct
    vos = [x["vos"] for x in out["stage1"].values["samples"]]
    m, sd = F.sample_sigma(vos)
    assert len(set(vos)) == len(vos) and 0.4e-3 < sd < 3e-3 and abs(m) < 2 * sd


def test_job_cache(tmp_path: Path) -> None:
    job = ex.mim_job(((10.0, 10.0),))
    first = ex.run_job(job, tmp_path)
    second = ex.run_job(job, tmp_path)
    assert not first.cached and second.cached and second.values == first.values
    assert first.values["c0"] == pytest.approx(0.2e-12, rel=0.1)
    changed = ex.run_job(ex.mim_job(((12.0, 12.0),)), tmp_path)  # same name, new inputs: rerun
    assert not changed.cached and changed.values["c0"] > first.values["c0"]
    assert math.isfinite(changed.seconds)
