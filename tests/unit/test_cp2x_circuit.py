"""The block's device list and the bench deck templates (no tools run)."""
import re
from pathlib import Path

import pytest

from blocks.cp2x import benches, circuit
from blocks.cp2x.design import DESIGN

HD_PINS = {  # pin order of the kit's hd subckts used (A B / A B_N ... VGND VNB VPB VPWR out)
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__nor2b_2": ["A", "B_N", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__nor2_2": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__and2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__dlygate4sd3_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__clkdlybuf4s25_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__clkdlybuf4s50_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__buf_12": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def test_pins_and_unique_names():
    assert [p for p, _ in circuit.PINS] == ["VDD", "VOUT", "VSS", "CLK"]
    names = [d.name for d in circuit.devices()]
    assert len(names) == len(set(names))
    assert all(d.name.startswith("x") for d in circuit.devices() if d.kind == "hd")


def test_every_net_has_two_connections():
    # xschem fails the export on a net with one pin; a dangling net is also a wiring error here
    single = [n for n, k in circuit.nets(DESIGN).items() if k < 2]
    assert single == [], single


def test_only_kit_devices():
    for dev in circuit.devices():
        assert dev.symbol.startswith(("sky130_stdcells/", "sky130_fd_pr/")), dev.symbol
        if dev.kind == "pr":
            assert dev.cell in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
                                "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


def test_stacked_flying_capacitors():
    """C1/C2 of stacked units: each cap_mim_m3_1 with a cap_mim_m3_2 in parallel, its met5 plate (c0) on the
    bottom net, as joltkit.primitives.mim_array(stacked=True) draws them."""
    dev = {d.name: d for d in circuit.devices()}
    assert DESIGN.fly_stacked
    assert dev["C1S"].nets == {"c0": "CA", "c1": "A"} and dev["C2S"].nets == {"c0": "CB", "c1": "B"}
    assert dev["C1S"].props["MF"] == dev["C1"].props["MF"] == DESIGN.fly_units
    plain = {d.name for d in circuit.devices(DESIGN.variant(fly_stacked=False))}
    assert "C1S" not in plain and "C2S" not in plain


def test_switch_connections():
    dev = {d.name: d for d in circuit.devices()}
    assert dev["MP1"].nets == {"D": "VOUT", "G": "B", "S": "A", "B": "VOUT"}
    assert dev["MP2"].nets == {"D": "VOUT", "G": "A", "S": "B", "B": "VOUT"}
    assert dev["MN1"].nets == {"D": "VDD", "G": "GA", "S": "A", "B": "VSS"}
    assert dev["C1"].nets == {"c0": "A", "c1": "CA"} and dev["CO"].nets == {"c0": "VOUT", "c1": "VSS"}
    assert dev["C1"].props["MF"] == DESIGN.fly_units and dev["CO"].props["MF"] == DESIGN.out_units


def test_reference_subckt_lines():
    text = circuit.reference_subckt(DESIGN, lambda c: HD_PINS[c])
    assert text.startswith(".subckt joltkit_cp2x VDD VOUT VSS CLK\n")
    assert "xPH1 CLK F2 VSS VSS VDD VDD X1 sky130_fd_sc_hd__nor2b_2" in text
    assert "XMP1 VOUT B A VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=24 nf=2 m=1" in text
    assert "XMA1 VDD GB GA VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=2 m=1" in text
    assert "XC1 A CA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3" in text
    assert "XC1S CA A sky130_fd_pr__cap_mim_m3_2 W=28.265 L=29.33 m=3" in text  # stacked: met5 plate on CA


def test_forms_and_windows():
    short = benches.cases("short")
    assert len(short) == 3 * len(benches.BENCHES) + 2 + 2 + len(benches.SHORT_HOT)
    hot = [c for c in short if c.temp == 125.0]
    assert {(c.bench, c.corner, c.vdd) for c in hot} == {(b, c, v) for b, c, _, v, _ in benches.SHORT_HOT}
    assert {c.bench for c in hot} == {"noload", "startup_100u", "load_step"} and all(c.f == DESIGN.f_clk for c in hot)
    assert {(c.f) for c in short} == {DESIGN.f_min, DESIGN.f_clk, DESIGN.f_max}
    full = benches.cases("full")
    assert len(full) == (1 + 5 * 3 * 2) * len(benches.BENCHES) + 2 + 4
    # the CLK duty's ends: short form one on each extreme point, full form both on both, all at f_clk
    lo, hi = benches.SHORT[1][:3], benches.SHORT[2][:3]
    assert {(c.corner, c.temp, c.vdd, c.duty) for c in short if c.duty != benches.DUTY} == \
        {(*lo, benches.DUTY_MIN), (*hi, benches.DUTY_MAX)}
    assert {(c.corner, c.temp, c.vdd, c.duty) for c in full if c.duty != benches.DUTY} == \
        {(*p, du) for p in (lo, hi) for du in (benches.DUTY_MIN, benches.DUTY_MAX)}
    assert all(c.bench == "startup_100u" and c.f == DESIGN.f_clk for c in full + short if c.duty != benches.DUTY)
    assert len({c.folder for c in full}) == len(full) and len({c.folder for c in short}) == len(short)
    with pytest.raises(ValueError):
        benches.cases("medium")
    for f in (DESIGN.f_min, DESIGN.f_clk, DESIGN.f_max):
        n, w = benches.window_periods(f)
        assert w == pytest.approx(n / f) and w == pytest.approx(benches.WINDOW, rel=0.01)
    assert benches.clock_edge_after(1.0e-6, 20e6) == pytest.approx(1.025e-6)
    assert benches.clock_edge_after(1.025e-6, 20e6) == pytest.approx(1.025e-6)


@pytest.mark.parametrize("bench", benches.BENCHES)
def test_deck_measure_names_never_shadow_nodes(bench):
    case = benches.Case(bench, "tt", 27.0, 1.8, 20e6)
    dk = benches.deck(case, Path("/nonexistent/joltkit_cp2x.spice"))
    names = re.findall(r"^meas tran (\w+)", dk.control, re.M) + re.findall(r"^let (\w+)", dk.control, re.M)
    nodes = {"vout", "vdd", "vss", "clk", "clku"}
    assert names and not nodes & {n.lower() for n in names}
    assert "XDUT VDD VOUT VSS CLK joltkit_cp2x" in dk.body
    for expr in dk.measures.values():
        assert expr.split("/")[0].lstrip("-") in names
    with pytest.raises(ValueError):
        benches.deck(benches.Case("nosuch", "tt", 27.0, 1.8, 20e6), Path("x"))


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_clock_duty_in_the_deck(duty):
    """CLK is high for duty x period between the 50 % points of its edges; the falling-edge measures start
    at CLK's falling edge."""
    case = benches.Case("startup_100u", "tt", 27.0, 1.8, 20e6, duty)
    dk = benches.deck(case, Path("/nonexistent/joltkit_cp2x.spice"))
    m = re.search(r"^VCLK CLKU 0 PULSE\(0 1 (\S+) (\S+) (\S+) (\S+) (\S+)\)", dk.body, re.M)
    td, tr, tf, pw, per = map(float, m.groups())
    assert per == pytest.approx(50e-9) and td == pytest.approx(per / 2)
    assert (tr / 2 + pw + tf / 2) == pytest.approx(duty * per)   # high time at the 50 % points
    tw = float(re.search(r"^meas tran gap1 .* td=(\S+) rise=1 targ", dk.control, re.M).group(1))
    half = float(re.search(r"^meas tran gap2 .* td=(\S+) rise=1 targ", dk.control, re.M).group(1))
    assert half - tw == pytest.approx(duty * per)
    assert ("duty" in case.label) == (duty != benches.DUTY) and ("%" not in case.folder)


@pytest.mark.parametrize("t_stop, t_step", [(benches.T_STOP, 3.0e-6), (3.5e-6, 3.5e-6)])
def test_load_step_deck_windows(t_stop, t_step):
    """The step comes after start-up (T_STEP, or a longer deck's t_stop); each load's 0.5 us window is
    measured whole and in halves for the steady-state check."""
    case = benches.Case("load_step", "sf", -40.0, 1.71, 20e6)
    dk = benches.deck(case, Path("/nonexistent/joltkit_cp2x.spice"), t_stop=t_stop)
    assert benches.step_time(t_stop) == pytest.approx(t_step)
    win = {n: (float(a), float(b)) for n, a, b in
           re.findall(r"^meas tran (\w+) avg v\(VOUT\) from=(\S+) to=(\S+)", dk.control, re.M)}
    end = t_step + benches.T_AFTER_STEP
    assert win["vlow"] == (pytest.approx(t_step - 0.5e-6), pytest.approx(t_step))
    assert win["vlow_prev"][1] == pytest.approx(win["vlow_last"][0]) and win["vlow_last"][1] == pytest.approx(t_step)
    assert win["vhigh"] == (pytest.approx(end - 0.5e-6), pytest.approx(end))
    assert win["vhigh_prev"][0] == pytest.approx(end - 0.5e-6) and win["vhigh_last"][1] == pytest.approx(end)
    assert f"max(time - {t_step:g}, 0)" in dk.body and f"tran 0.5n {end:g} " in dk.control
    assert {"vlow_prev", "vlow_last", "vhigh_prev", "vhigh_last"} <= set(dk.measures)
