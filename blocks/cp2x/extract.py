"""Device data for the charge-pump hand analysis, from short ngspice runs of the kit models.

Decks go through `joltkit.sim.ngspice` (combined kit library at a MOS corner, `.spiceinit` beside the
deck, the hd cells' SPICE included from the kit where it lies). Conditions are unrolled in one deck per
corner (`option temp=T`, `alter`), so one library load serves a whole table.

Jobs are cached under build/cp2x/hand/<job>/result.json while their inputs are unchanged.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

from blocks.cp2x import circuit
from blocks.cp2x.design import Design
from joltkit import tools
from joltkit.pdk import sky130
from joltkit.sim import jobs
from joltkit.sim import ngspice as ng

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM2 = "sky130_fd_pr__cap_mim_m3_2"
CACHE_VERSION = 3
VGS_TABLE = (1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9)
TEMPS = (-40.0, 27.0, 125.0)
VDS_RON = 0.05


def build_root() -> Path:
    return tools.build_dir() / "cp2x" / "hand"


def quiet_openmp() -> None:
    """ngspice's OpenMP threads wait passively (joltkit.sim.jobs.quiet_openmp): two busy-waiting parallel
    runs on a 2-core machine took 4.5 min instead of 21 s."""
    jobs.quiet_openmp()


# ----------------------------------------------------------------------------- jobs

@dataclass
class Job:
    name: str
    body: str
    control: str = ""
    corner: str = "tt"
    temp: float = 27.0

    def key(self) -> str:
        return jobs.digest(CACHE_VERSION, str(sky130.paths()["spice_lib"]), str(sky130.paths()["hd_spice"]),
                           self.body, self.control, self.corner, self.temp)


@dataclass
class JobResult:
    name: str
    values: dict
    seconds: float
    cached: bool
    folder: Path


def run_job(job: Job, root: Path) -> JobResult:
    folder = root / job.name

    def compute() -> dict:
        deck = ng.write_deck(folder, job.body, job.corner, job.temp, control=job.control,
                             title=f"cp2x hand: {job.name}")
        return dict(ng.run(deck).values)

    values, dt, hit = jobs.cached(folder, job.key(), compute)
    return JobResult(job.name, values, dt, hit, folder)


def run_jobs(job_list: Sequence[Job], root: Path | None = None, workers: int | None = None,
             progress: Callable[[str], None] | None = print) -> dict[str, JobResult]:
    """Run `job_list` in parallel (ngspice processes from a thread pool); results by name."""
    root = Path(root or build_root())
    root.mkdir(parents=True, exist_ok=True)
    names = [j.name for j in job_list]
    if len(set(names)) != len(names):
        raise ValueError("job names must be unique")
    res = jobs.run_pool(job_list, lambda j: run_job(j, root), workers, progress,
                        label=lambda j, r: f"{j.name} " + ("failed" if r is None else "cached" if r.cached else "done"))
    return {r.name: r for r in res}


# ----------------------------------------------------------------------------- helpers (pure)

def hd_include() -> str:
    return f".include {sky130.paths()['hd_spice']}"


def hd_pin_order(spice_text: str, cell: str) -> list[str]:
    """Port order of `.subckt <cell>` in the kit's hd SPICE text."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", spice_text, re.M)
    if not m:
        raise ValueError(f"{cell} not found in the hd SPICE library")
    return m.group(1).split()


def hd_instance_lines(d: Design, spice_text: str) -> list[str]:
    """The block's hd-cell instances as SPICE lines (the clock path alone), from circuit.devices."""
    lines = []
    for dev in circuit.devices(d):
        if dev.kind != "hd":
            continue
        conn = {**dev.nets, **{k: v for k, v in dev.props.items() if k in circuit.HD_POWER}}
        order = hd_pin_order(spice_text, dev.cell)
        lines.append(f"{dev.name} {' '.join(conn[p] for p in order)} {dev.cell}")
    return lines


def mos_geometry(w: float, nf: int) -> str:
    """Junction areas and perimeters as the kit's xschem template gives them (0.29 um S/D stripes)."""
    wf = w / nf
    nd = (nf + 1) // 2  # drain stripes as the template counts them
    ns = nf // 2 + 1
    ad, pd = nd * wf * 0.29, 2 * nd * (wf + 0.29)
    as_, ps = ns * wf * 0.29, 2 * ns * (wf + 0.29)
    return f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


def suffix(kt: int, kv: int | None = None, kg: int | None = None) -> str:
    s = f"__t{kt}"
    if kv is not None:
        s += f"v{kv}"
    if kg is not None:
        s += f"g{kg}"
    return s


# ----------------------------------------------------------------------------- phase 1 decks

def switch_job(corner: str, d: Design, vdd: float, vout: float, temps: Sequence[float] = TEMPS,
               vgs: Sequence[float] = VGS_TABLE) -> Job:
    """On-resistance of the 5 V switches at the pump's bias, and the buffers' output resistance.

    MN (charge switch): source at VDD (body at 0 V: VSB = VDD), drain VDD + 50 mV, gate VDD + VGS.
    MP (output switch): source at VOUT + 0.1 V, drain 50 mV below, body at VOUT, gate source - VSG.
    buf_16 / buf_2: output resistance pulling down (input low, output at 50 mV) and up (input high,
    output at VDD - 50 mV). Also the op-point gate capacitance of each switch (on) and junction caps
    with the kit template's junction areas.
    """
    vs_p = vout + 0.1
    lines = [
        f"VSN sn 0 {vdd:g}", f"VDN dn 0 {vdd + VDS_RON:g}", f"VGN gn 0 {vdd + vgs[0]:g}",
        f"XMN dn gn sn 0 {NFET} W={d.wn:g} L={d.l:g} nf={d.nfn} {mos_geometry(d.wn, d.nfn)}",
        f"VSP sp 0 {vs_p:g}", f"VDP dp 0 {vs_p - VDS_RON:g}", f"VGP gp 0 {vs_p - vgs[0]:g}", f"VBP bp 0 {vout:g}",
        f"XMP dp gp sp bp {PFET} W={d.wp:g} L={d.l:g} nf={d.nfp} {mos_geometry(d.wp, d.nfp)}",
        f"VSA sa 0 {vdd:g}", f"VDA da 0 {vdd + VDS_RON:g}",
        f"XMA da gn sa 0 {NFET} W={d.wa:g} L={d.l:g} nf={d.nfa} {mos_geometry(d.wa, d.nfa)}",
        f"VDD vdd 0 {vdd:g}",
        f"VBL bl 0 0", f"VOL ol 0 {VDS_RON:g}", f"XBL bl 0 0 vdd vdd ol sky130_fd_sc_hd__{d.cell_plate_drv}",
        f"VBH bh 0 {vdd:g}", f"VOH oh 0 {vdd - VDS_RON:g}", f"XBH bh 0 0 vdd vdd oh sky130_fd_sc_hd__{d.cell_plate_drv}",
        f"XAL bl 0 0 vdd vdd ol2 sky130_fd_sc_hd__{d.cell_gate_drv}", f"VOL2 ol2 0 {VDS_RON:g}",
        f"XAH bh 0 0 vdd vdd oh2 sky130_fd_sc_hd__{d.cell_gate_drv}", f"VOH2 oh2 0 {vdd - VDS_RON:g}",
        hd_include(),
    ]
    mn, mp, ma = f"@m.xmn.m{NFET}", f"@m.xmp.m{PFET}", f"@m.xma.m{NFET}"
    ctl = []
    for kt, t in enumerate(temps):
        ctl.append(f"option temp={t:g}")
        for kg, v in enumerate(vgs):
            ctl += [f"alter VGN dc={vdd + v:g}", f"alter VGP dc={vs_p - v:g}", "op",
                    ng.measure_lines({"rn": f"{VDS_RON:g}/(-i(VDN))", "rp": f"{VDS_RON:g}/(-i(VSP))"},
                                     suffix=suffix(kt, kg=kg))]
        ctl.append(ng.measure_lines({
            "cgg_n": f"{mn}[cgg]", "cgg_p": f"{mp}[cgg]", "cgg_a": f"{ma}[cgg]",
            "cjs_n": f"{mn}[capbs]", "cjd_n": f"{mn}[capbd]", "cjs_p": f"{mp}[capbs]", "cjd_p": f"{mp}[capbd]",
            "cjs_a": f"{ma}[capbs]",
            "rbuf_pd": f"-{VDS_RON:g}/i(VOL)", "rbuf_pu": f"{VDS_RON:g}/i(VOH)",
            "raux_pd": f"-{VDS_RON:g}/i(VOL2)", "raux_pu": f"{VDS_RON:g}/i(VOH2)",
        }, suffix=suffix(kt)))
    return Job(f"switch_{corner}", "\n".join(lines), "\n".join(ctl), corner=corner)


MIM_SIZES = ((30.0, 30.0), (15.0, 15.0), (10.0, 10.0))


def mim_job(sizes: Sequence[tuple[float, float]] = MIM_SIZES, f: float = 1e6,
            sizes2: Sequence[tuple[float, float]] = ()) -> Job:
    """cap_mim_m3_1 capacitance of w x l um plates (c0, c1, ...) and cap_mim_m3_2 of `sizes2` (m0, m1, ...)
    from the AC current at f."""
    lines, ms = [], {}
    for k, (w, length) in enumerate(sizes):
        lines += [f"VC{k} c{k} 0 0 AC 1", f"XC{k} c{k} 0 {MIM} W={w:g} L={length:g}"]
        ms[f"c{k}"] = f"imag(-i(VC{k}))/(2*pi*{f:g})"
    for k, (w, length) in enumerate(sizes2):
        lines += [f"VM{k} m{k} 0 0 AC 1", f"XM{k} m{k} 0 {MIM2} W={w:g} L={length:g}"]
        ms[f"m{k}"] = f"imag(-i(VM{k}))/(2*pi*{f:g})"
    return Job("mim", "\n".join(lines), f"ac lin 1 {f:g} {f:g}\n" + ng.measure_lines(ms))


# ----------------------------------------------------------------------------- phase 2: the clock path

# (name, trigger net, direction, target net, direction): one stage or span of the clock path after a
# rising CLK edge at t0 (plates: A side ends its low phase, B side starts it)
CLOCK_EDGES = (
    ("ph_f", "CLK", "rise", "X1", "fall"),
    ("dly_f", "X1", "fall", "Y1", "fall"),
    ("and_f", "X1", "fall", "K1", "fall"),
    ("buf2_f", "K1", "fall", "KA", "fall"),
    ("nor_r", "Y1", "fall", "WA", "rise"),
    ("buf16_r", "WA", "rise", "CA", "rise"),
    ("fb_r", "CA", "rise", "F1", "rise"),
    ("ph_r", "F1", "rise", "X2", "rise"),
    ("nor_f", "X2", "rise", "WB", "fall"),
    ("buf16_f", "WB", "fall", "CB", "fall"),
    ("dly_r", "X2", "rise", "Y2", "rise"),
    ("and_r", "Y2", "rise", "K2", "rise"),
    ("buf2_r", "K2", "rise", "KB", "rise"),
    # spans the non-overlap is made of
    ("gap", "CA", "rise", "CB", "fall"),          # both plates high (all switches off)
    ("margin_end", "KA", "fall", "CA", "rise"),   # charge-switch gate off before its plate rises
    ("margin_start", "CB", "fall", "KB", "rise"),  # plate down before the charge-switch gate rises
)


@dataclass(frozen=True)
class Loads:
    """Lumped loads of the clock path (F): each plate node and each gate-boost node."""

    plate: float
    gate: float


def clock_job(corner: str, d: Design, loads: Loads, vdds: Sequence[float], temps: Sequence[float] = TEMPS,
              periods: int = 3) -> Job:
    """The block's hd cells alone, each plate (CA, CB) and boost bottom plate (KA, KB) loaded by the
    charge it moves in the pump (`loads`), clocked at f_clk: stage delays, non-overlap spans, 10-90 %
    plate edge, and the supply current (the pump's no-load current, since the switches then move no
    net charge)."""
    text = Path(sky130.paths()["hd_spice"]).read_text()
    period = 1.0 / d.f_clk
    # VDD ramps from 0 V in every run (a trivial operating point: the latch has no unique DC state);
    # CLK is a 0/1 pulse scaled by VDD, with 50 ohm of source resistance
    body = [hd_include(), f"VDD VDD 0 PWL(0 0 2n {vdds[0]:g})", "VSS VSS 0 0",
            f"VCLK CLKU 0 PULSE(0 1 {period / 2:g} 50p 50p {period / 2 - 50e-12:g} {period:g})",
            "BCLK CLKS 0 V=v(VDD)*v(CLKU)", "RCLK CLKS CLK 50",
            *hd_instance_lines(d, text),
            f"CLA CA 0 {loads.plate:.4g}", f"CLB CB 0 {loads.plate:.4g}",
            f"CKA KA 0 {loads.gate:.4g}", f"CKB KB 0 {loads.gate:.4g}"]
    t0 = (periods - 1) * period + period / 2  # a rising CLK edge after the start-up periods
    ctl = ["option method=gear"]  # trapezoidal integration stalled at a clock edge (tt, 125 C, 1.71 V)
    for kt, t in enumerate(temps):
        for kv, v in enumerate(vdds):
            ctl += [f"option temp={t:g}", f"alter @VDD[pwl] = [ 0 0 2e-09 {v:g} ]", f"tran 20p {t0 + period:g}"]
            names = {}
            for name, a, da, b, db in CLOCK_EDGES:
                vn = f"{name}_{kt}_{kv}"
                ctl.append(f"meas tran {vn} trig v({a}) val={v / 2:g} td={t0 - 0.1e-9:g} {da}=1 "
                           f"targ v({b}) val={v / 2:g} td={t0 - 0.1e-9:g} {db}=1")
                names[name] = vn
            ctl += [f"meas tran edge_{kt}_{kv} trig v(CA) val={0.1 * v:g} td={t0 - 0.1e-9:g} rise=1 "
                    f"targ v(CA) val={0.9 * v:g} td={t0 - 0.1e-9:g} rise=1",
                    f"meas tran edgek_{kt}_{kv} trig v(KA) val={0.9 * v:g} td={t0 - 0.1e-9:g} fall=1 "
                    f"targ v(KA) val={0.1 * v:g} td={t0 - 0.1e-9:g} fall=1",
                    f"meas tran kwin_{kt}_{kv} trig v(K2) val={v / 2:g} td={t0 - 0.1e-9:g} rise=1 "
                    f"targ v(K2) val={v / 2:g} td={t0 - 0.1e-9:g} fall=1",
                    f"meas tran idd_{kt}_{kv} avg i(VDD) from={t0 - 2 * period:g} to={t0:g}"]
            ms = {n: vn for n, vn in names.items()}
            ms.update({"edge": f"edge_{kt}_{kv}", "edge_k": f"edgek_{kt}_{kv}", "kwin": f"kwin_{kt}_{kv}", "idd": f"-idd_{kt}_{kv}"})
            ctl.append(ng.measure_lines(ms, suffix=suffix(kt, kv)))
    return Job(f"clock_{corner}", "\n".join(body), "\n".join(ctl), corner=corner)


def by_condition(values: Mapping[str, float], name: str, kt: int, kv: int | None = None,
                 kg: int | None = None) -> float:
    return values[f"{name}{suffix(kt, kv, kg)}"]


# ----------------------------------------------------------------------------- topology comparison

def _tran_harness(d: Design, dut: str, i_load: float, vdd: float, t_stop: float, window: float) -> tuple[str, str]:
    """Supply ramp, clock, load and measures around `dut` lines (which use VDD VSS CLK VOUT)."""
    period = 1.0 / d.f_clk
    body = "\n".join([
        hd_include(), f"VDD VDD 0 PWL(0 0 100n {vdd:g})", "VSS VSS 0 0",
        f"VCLK CLKU 0 PULSE(0 1 {period / 2:g} 100p 100p {period / 2 - 100e-12:g} {period:g})",
        "BCLK CLK 0 V=v(VDD)*v(CLKU)", dut,
        f"BIL VOUT 0 I={i_load:g}*min(1, max(v(VOUT), 0)/0.2)",
    ])
    ctl = "\n".join(["option method=gear", f"tran 0.5n {t_stop:g} 0 0.25n",
                     f"meas tran vout avg v(VOUT) from={t_stop - window:g} to={t_stop:g}",
                     f"meas tran idd avg i(VDD) from={t_stop - window:g} to={t_stop:g}",
                     ng.measure_lines({"vout": "vout", "idd": "-idd"})])
    return body, ctl


def plain_doubler_job(d: Design, dead_time: bool, i_load: float, vdd: float | None = None,
                      t_stop: float = 2e-6, window: float = 0.5e-6) -> Job:
    """The plain cross-coupled doubler (both switch pairs gated by the opposite pump node) with the same
    capacitors, switches and plate drivers, its plates driven by a NOR latch: with `dead_time` the latch is
    fed back from the plates through the delay gate (both plates LOW between phases, the usual
    non-overlap), without it the two phases are only an inverter apart. VDD ramps from 0 V, the load (a
    current sink that fades out below 0.2 V) is on throughout, averages over the last `window`."""
    cu, cf = "sky130_fd_sc_hd__", d.cell_feedback
    f1, f2 = ("F1", "F2") if dead_time else ("VSS", "VSS")
    c_unit = f"{MIM} W={d.unit_main:g} L={d.unit_main:g}"
    dut = "\n".join([
        f"XI CLK VSS VSS VDD VDD CLKB {cu}inv_1",
        f"XN1 CLK {f2} VSS VSS VDD VDD X1 {cu}nor2_1", f"XN2 CLKB {f1} VSS VSS VDD VDD X2 {cu}nor2_1",
        f"XB1 X1 VSS VSS VDD VDD CA {cu}{d.cell_plate_drv}", f"XB2 X2 VSS VSS VDD VDD CB {cu}{d.cell_plate_drv}",
        f"XF1 CA VSS VSS VDD VDD F1 {cu}{cf}", f"XF2 CB VSS VSS VDD VDD F2 {cu}{cf}",
        f"XC1 A CA {c_unit} m={d.fly_units}", f"XC2 B CB {c_unit} m={d.fly_units}",
        *([f"XC1S CA A {MIM2} W={d.fly2_w:g} L={d.fly2_l:g} m={d.fly_units}",
           f"XC2S CB B {MIM2} W={d.fly2_w:g} L={d.fly2_l:g} m={d.fly_units}"] if d.fly_stacked else []),
        f"XCO VOUT VSS {c_unit} m={d.out_units}",
        f"XMN1 VDD B A VSS {NFET} W={d.wn:g} L={d.l:g} nf={d.nfn}",
        f"XMN2 VDD A B VSS {NFET} W={d.wn:g} L={d.l:g} nf={d.nfn}",
        f"XMP1 VOUT B A VOUT {PFET} W={d.wp:g} L={d.l:g} nf={d.nfp}",
        f"XMP2 VOUT A B VOUT {PFET} W={d.wp:g} L={d.l:g} nf={d.nfp}",
    ])
    body, ctl = _tran_harness(d, dut, i_load, vdd or d.vdd, t_stop, window)
    tag = ("dead" if dead_time else "nodead") + ("_load" if i_load > 0 else "_noload")
    return Job(f"plain_{tag}", body, ctl)


def block_job(d: Design, i_load: float, vdd: float | None = None, t_stop: float = 2e-6,
              window: float = 0.5e-6) -> Job:
    """The block itself (its subckt written from circuit.devices, identical to the xschem export) in the
    same harness as plain_doubler_job."""
    text = Path(sky130.paths()["hd_spice"]).read_text()
    sub = circuit.reference_subckt(d, lambda c: hd_pin_order(text, c))
    dut = sub + f"XDUT VDD VOUT VSS CLK {circuit.NAME}"
    body, ctl = _tran_harness(d, dut, i_load, vdd or d.vdd, t_stop, window)
    return Job("four_phase_" + ("load" if i_load > 0 else "noload"), body, ctl)
