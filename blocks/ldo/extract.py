"""Device data for the LDO hand analysis, from short ngspice runs of the kit models.

Every deck is written and run through `joltkit.sim.ngspice` (combined kit library at a MOS corner,
its `.spiceinit` beside the deck). Temperatures are swept inside one deck as separate operating points
(`option temp=T` then `op`), never as a `.dc temp` sweep, so one library load serves a whole sweep.

Each job is cached under build/ldo/hand/<job>/: the result is reused while the job's inputs (deck body,
control, corner, seeds, kit library path) are unchanged.
"""
from __future__ import annotations

import hashlib
import json
import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping, Sequence

from joltkit import tools
from joltkit.pdk import sky130
from joltkit.sim import ngspice as ng

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RES = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
CACHE_VERSION = 4


def build_root() -> Path:
    return tools.build_dir() / "ldo" / "hand"


# ----------------------------------------------------------------------------- jobs

@dataclass
class Job:
    """One ngspice deck. `mc_seeds` makes it a seeded mismatch Monte Carlo (`measures` per seed)."""

    name: str
    body: str
    control: str = ""
    measures: Mapping[str, str] = field(default_factory=dict)
    corner: str = "tt"
    temp: float = 27.0
    mc_seeds: Sequence[int] = ()
    mc_analysis: str = "op"

    def key(self) -> str:
        lib = str(sky130.paths()["spice_lib"])
        text = json.dumps([CACHE_VERSION, lib, self.body, self.control, dict(self.measures), self.corner,
                           self.temp, list(self.mc_seeds), self.mc_analysis])
        return hashlib.sha256(text.encode()).hexdigest()


@dataclass
class JobResult:
    name: str
    values: dict
    seconds: float
    cached: bool
    folder: Path


def run_job(job: Job, root: Path) -> JobResult:
    folder = root / job.name
    cache = folder / "result.json"
    key = job.key()
    if cache.is_file():
        try:
            saved = json.loads(cache.read_text())
            if saved.get("key") == key:
                return JobResult(job.name, saved["values"], saved["seconds"], True, folder)
        except (ValueError, KeyError):
            pass
    t0 = time.monotonic()
    if job.mc_seeds:
        rows = ng.monte_carlo(folder, job.body, job.measures, job.mc_seeds, analysis=job.mc_analysis,
                              corner=job.corner, temp=job.temp)
        values: dict = {"samples": rows}
    else:
        deck = ng.write_deck(folder, job.body, job.corner, job.temp, control=job.control,
                             measures=job.measures, title=f"ldo hand: {job.name}")
        values = dict(ng.run(deck).values)
    dt = time.monotonic() - t0
    cache.write_text(json.dumps({"key": key, "values": values, "seconds": dt}, indent=1))
    return JobResult(job.name, values, dt, False, folder)


def run_jobs(jobs: Sequence[Job], root: Path | None = None, workers: int | None = None,
             progress: Callable[[str], None] | None = print) -> dict[str, JobResult]:
    """Run `jobs` in parallel (ngspice processes from a thread pool); results by job name."""
    root = Path(root or build_root())
    root.mkdir(parents=True, exist_ok=True)
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise ValueError(f"duplicate job names in {names}")
    lock, done = threading.Lock(), [0]

    def one(job: Job) -> JobResult:
        t0 = time.monotonic()
        status = "failed"
        try:
            res = run_job(job, root)
            status = "cached" if res.cached else "done"
            return res
        finally:
            with lock:
                done[0] += 1
                if progress:
                    progress(f"  [{done[0]}/{len(jobs)}] {job.name} {status} {time.monotonic() - t0:.1f} s")

    with ThreadPoolExecutor(max_workers=workers or ng.default_workers()) as pool:
        futures = {j.name: pool.submit(one, j) for j in jobs}
        out, first_err = {}, None
        for name, fut in futures.items():
            err = fut.exception()
            if err is None:
                out[name] = fut.result()
            first_err = first_err or err
    if first_err is not None:
        raise first_err
    return out


def temp_sweep(temps: Sequence[float], measures: Mapping[str, str], before: Callable[[float], str] = lambda t: "",
               analysis: str = "op") -> str:
    """Control lines: for each temperature an operating point and `measures` suffixed `__t<index>`."""
    lines = []
    for k, t in enumerate(temps):
        lines += [f"option temp={t:g}", before(t), analysis, ng.measure_lines(measures, suffix=f"__t{k}")]
    return "\n".join(x for x in lines if x)


def by_temp(values: Mapping[str, float], name: str, temps: Sequence[float]) -> list[float]:
    return [values[f"{name}__t{k}"] for k in range(len(temps))]


def _res(name: str, a: str, b: str, w: float, length: float) -> str:
    return f"X{name} {a} {b} 0 {RES} w={w:g} l={length:.4f}"


def _pnp_array(name: str, emitter: str, n: int) -> str:
    """n unit pnp_05v5 in parallel, base and collector grounded (the cell's Q2 is 8 units)."""
    return "\n".join(f"X{name}_{i} 0 0 {emitter} {PNP}" for i in range(n))


# ----------------------------------------------------------------------------- phase 1 decks

def pnp_job(temps: Sequence[float], i0: float, n: int, t0: float = 27.0) -> Job:
    """VBE of one unit and of n units at `i0` (fixed) and at a PTAT current i0*T/T0, over `temps`.

    Base and collector grounded (collector is the substrate); the unit's base current is read through
    a 0 V source for beta.
    """
    body = "\n".join([
        f"IF1 0 ef1 {i0:g}", "VB1 bf1 0 0", f"XQF1 0 bf1 ef1 {PNP}",
        f"IFN 0 efn {i0:g}", _pnp_array("QFN", "efn", n),
        f"IP1 0 ep1 {i0:g}", f"XQP1 0 0 ep1 {PNP}",
        f"IPN 0 epn {i0:g}", _pnp_array("QPN", "epn", n),
    ])
    ms = {"vbe1": "v(ef1)", "vben": "v(efn)", "ib1": "i(VB1)", "vbe1p": "v(ep1)", "vbenp": "v(epn)"}

    def ptat(t: float) -> str:
        i = i0 * (t + 273.15) / (t0 + 273.15)
        return f"alter IP1 dc={i:.6e}\nalter IPN dc={i:.6e}"
    return Job("pnp_vbe", body, temp_sweep(temps, ms, ptat))


RES_GEOMS = ((0.35, 10.0), (0.69, 10.0), (0.69, 100.0), (1.41, 10.0), (1.41, 100.0))


def res_job(temps: Sequence[float]) -> Job:
    """res_xhigh_po value for several (w, l) in um, 1 V across, over `temps` (combined library)."""
    lines, ms = [], {}
    for k, (w, length) in enumerate(RES_GEOMS):
        lines += [f"VR{k} r{k} 0 1", _res(f"R{k}", f"r{k}", "0", w, length)]
        ms[f"g{k}"] = f"-i(VR{k})"
    return Job("res_xhigh_po", "\n".join(lines), temp_sweep(temps, ms))


def pass_unit_job(corner: str, temps: Sequence[float], w: float, length: float, nf: int, vin: float,
                  vout: float, vg: float) -> Job:
    """Drain current of a pass pfet at the dropout point (VIN, VOUT = VIN - dropout, gate at vg)."""
    body = "\n".join([f"VS s 0 {vin:g}", f"VG g 0 {vg:g}", f"VD d 0 {vout:g}",
                      f"XMP d g s s {PFET} W={w:g} L={length:g} nf={nf}"])
    return Job(f"pass_unit_{corner}", body, temp_sweep(temps, {"id": "i(VD)"}), corner=corner)


SMALL_DEVICES = {  # name: (type, W, L, nf) -- the amplifier and driver device shapes the analysis assumes
    "pair": ("p", 4.0, 4.0, 1),      # error-amplifier input pair (pfet, gates on the cell nodes X, Y)
    "load": ("n", 2.0, 8.0, 1),      # error-amplifier mirror load (nfet)
    "follower": ("p", 10.0, 1.0, 1),  # gate driver: pfet source follower, body at its source
}
SMALL_CURRENTS = (40e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6)


def small_job(devices: Mapping[str, tuple] | None = None, currents: Sequence[float] = SMALL_CURRENTS,
              vdd: float = 3.3, vds: float = 1.0, name: str = "small_devices") -> Job:
    """gm, gds, cgg of device shapes at `currents`: a diode replica sets VGS, a copy sits at |VDS| = vds."""
    devices = devices or SMALL_DEVICES
    lines, ms = [f"VDD vdd 0 {vdd:g}"], {}
    for dn, (kind, w, length, nf) in devices.items():
        model = PFET if kind == "p" else NFET
        dev = f"{model} W={w:g} L={length:g} nf={nf}"
        if kind == "p":
            lines += [f"I{dn} g{dn} 0 40n", f"XD{dn} g{dn} g{dn} vdd vdd {dev}",
                      f"V{dn} d{dn} 0 {vdd - vds:g}", f"XM{dn} d{dn} g{dn} vdd vdd {dev}"]
        else:
            lines += [f"I{dn} vdd g{dn} 40n", f"XD{dn} g{dn} g{dn} 0 0 {dev}",
                      f"V{dn} d{dn} 0 {vds:g}", f"XM{dn} d{dn} g{dn} 0 0 {dev}"]
        inst = f"@m.xm{dn}.m{model}"
        sign = "" if kind == "p" else "-"
        ms.update({f"{dn}_id": f"{sign}i(V{dn})", f"{dn}_gm": f"{inst}[gm]",
                   f"{dn}_gds": f"{inst}[gds]", f"{dn}_cgg": f"{inst}[cgg]"})
    ctl = []
    for k, i in enumerate(currents):
        ctl += [f"alter I{dn} dc={i:.6e}" for dn in devices]
        ctl += ["op", ng.measure_lines(ms, suffix=f"__i{k}")]
    return Job(name, "\n".join(lines), "\n".join(ctl))


def small_value(values: Mapping[str, float], device: str, quantity: str, k: int) -> float:
    return values[f"{device}_{quantity}__i{k}"]


def pair_mc_job(seeds: Sequence[int], i0: float, geometry: tuple[float, float] = (4.0, 4.0),
                name: str = "pair_offset_mc", vdd: float = 3.3, vds: float = 1.0) -> Job:
    """Input-referred offset of a pfet pair (W, L um) at `i0` per side: seeded mismatch MC at tt_mm."""
    w, length = geometry
    dev = f"{PFET} W={w:g} L={length:g} nf=1"
    body = "\n".join([f"VDD vdd 0 {vdd:g}", f"I0 g 0 {i0:g}", f"XM0 g g vdd vdd {dev}",
                      f"VD1 d1 0 {vdd - vds:g}", f"XM1 d1 g vdd vdd {dev}",
                      f"VD2 d2 0 {vdd - vds:g}", f"XM2 d2 g vdd vdd {dev}"])
    ms = {"vos": f"(i(VD1)-i(VD2))/@m.xm1.m{PFET}[gm]"}
    return Job(name, body, measures=ms, corner="tt", mc_seeds=list(seeds))


def stage1_mc_job(seeds: Sequence[int], i_side: float, pair: tuple[float, float], load: tuple[float, float],
                  name: str = "stage1_offset_mc", vdd: float = 3.3, vcm: float = 0.6) -> Job:
    """Input-referred offset of the whole first stage: pfet pair (W, L um) with an ideal tail of 2 i_side
    from VDD and an nfet current-mirror load (W, L um); seeded mismatch MC at tt_mm.

    An ideal servo moves the second gate until the output sits at the mirror's diode voltage (the
    balanced point the loop holds); the offset is that gate's distance from the first."""
    (wp, lp), (wn, ln) = pair, load
    pdev = f"{PFET} W={wp:g} L={lp:g} nf=1"
    ndev = f"{NFET} W={wn:g} L={ln:g} nf=1"
    body = "\n".join([
        f"VDD vdd 0 {vdd:g}", f"ITAIL vdd s {2 * i_side:g}", f"VCM g1 0 {vcm:g}",
        f"XM1 d1 g1 s s {pdev}", f"XM2 out g2 s s {pdev}",  # pair nwell tied to its source
        f"XM3 d1 d1 0 0 {ndev}", f"XM4 out d1 0 0 {ndev}",
        # servo: out above d1 means M2 carries more than the mirrored M1 current; raising g2 cuts M2 (negative feedback)
        f"BSERVO g2 0 V=max(0, min({vdd:g}, {vcm:g} + 1e3*(v(out)-v(d1))))",
        f".nodeset v(g2)={vcm:g} v(s)={vcm + 1.2:g}"])
    return Job(name, body, measures={"vos": f"v(g2)-{vcm:g}"}, corner="tt", mc_seeds=list(seeds))


def nfet_pair_mc_job(seeds: Sequence[int], i0: float, geometry: tuple[float, float], name: str = "nfet_offset_ref",
                     vdd: float = 3.3, vds: float = 1.0) -> Job:
    """Offset (delta I / gm) of an nfet pair (W, L um) at `i0` each: seeded mismatch MC at tt_mm."""
    w, length = geometry
    dev = f"{NFET} W={w:g} L={length:g} nf=1"
    body = "\n".join([f"VDD vdd 0 {vdd:g}", f"I0 vdd g {i0:g}", f"XM0 g g 0 0 {dev}",
                      f"VD1 d1 0 {vds:g}", f"XM1 d1 g 0 0 {dev}", f"VD2 d2 0 {vds:g}", f"XM2 d2 g 0 0 {dev}"])
    ms = {"vos": f"(i(VD1)-i(VD2))/@m.xm1.m{NFET}[gm]"}
    return Job(name, body, measures=ms, corner="tt", mc_seeds=list(seeds))


def mim_job(sizes: Sequence[tuple[float, float]] = ((30.0, 30.0), (10.0, 10.0)), f: float = 1e6) -> Job:
    """cap_mim_m3_1 capacitance of square plates (w, l um), from the AC current at f."""
    lines, ms = [], {}
    for k, (w, length) in enumerate(sizes):
        lines += [f"VC{k} c{k} 0 0 AC 1", f"XC{k} c{k} 0 {MIM} W={w:g} L={length:g}"]
        ms[f"c{k}"] = f"imag(-i(VC{k}))/(2*pi*{f:g})"
    return Job("mim", "\n".join(lines), f"ac lin 1 {f:g} {f:g}\n" + ng.measure_lines(ms))


# ----------------------------------------------------------------------------- phase 2 decks

@dataclass(frozen=True)
class Resistors:
    """Bandgap and divider resistor lengths (um) at width w (um), res_xhigh_po."""

    w: float
    l1: float
    l2: float
    lt: float
    lb: float


def bandgap_body(res: Resistors | None, values: Mapping[str, float] | None, n: int, gain: float = 1e5,
                 tc_model: tuple[float, float, float] | None = None) -> str:
    """The bandgap-in-the-loop core with an ideal amplifier.

    FB -R2- X -Q1 (1 unit);  FB -R2- Y -R1- Q2 (n units); bases and collectors at ground.
    The ideal amplifier drives OUT = gain*(V(X)+vos - V(Y)), clamped to 0.5..5 V; OUT -Rt- FB -Rb- ground.
    Kit resistors when `res` is given; otherwise ideal resistors `values` (ohm at 25 C) with the
    temperature coefficients `tc_model` = (tc1, tc2, tnom).
    """
    if res is not None:
        rl = [_res("RT", "out", "fb", res.w, res.lt), _res("RB", "fb", "0", res.w, res.lb),
              _res("R2A", "fb", "x", res.w, res.l2), _res("R2B", "fb", "y", res.w, res.l2),
              _res("R1", "y", "yq", res.w, res.l1)]
    else:
        tc1, tc2, tnom = tc_model or (0.0, 0.0, 25.0)
        v = values or {}
        rl = [f".model rtc r tc1={tc1:.6g} tc2={tc2:.6g} tnom={tnom:g}",
              f"RRT out fb rtc r={v['rt']:.6g}", f"RRB fb 0 rtc r={v['rb']:.6g}",
              f"RR2A fb x rtc r={v['r2']:.6g}", f"RR2B fb y rtc r={v['r2']:.6g}",
              f"RR1 y yq rtc r={v['r1']:.6g}"]
    return "\n".join(rl + [
        "VQ1 x xe 0", f"XQ1 0 0 xe {PNP}", "VQ2 yq yqe 0", _pnp_array("Q2", "yqe", n),
        "VOS xs x 0",
        # clamped ideal amplifier: the lower clamp removes the zero-current solution (start-up). At 0.5 V the
        # pnp pair at -40 °C carries too little current to pull out of it (seen at 300 nA branches), at 1 V it
        # does at every temperature; VOUT regulates at 1.8 V, above the clamp.
        f"BAMP out 0 V=max(1.0, min(5, {gain:g}*(v(xs)-v(y))))", ".nodeset v(out)=1.8 v(fb)=1.2 v(x)=0.6 v(y)=0.6"])


BG_MEASURES = {"vout": "v(out)", "vfb": "v(fb)", "vx": "v(x)", "vy": "v(y)", "vyq": "v(yq)",
               "iq1": "i(VQ1)", "iq2": "i(VQ2)"}


def bandgap_job(name: str, temps: Sequence[float], res: Resistors | None, n: int,
                values: Mapping[str, float] | None = None, tc_model=None, vos_step: float = 1e-3) -> Job:
    body = bandgap_body(res, values, n, tc_model=tc_model)
    ctl = temp_sweep(temps, BG_MEASURES)
    # sensitivity of VOUT to an amplifier input offset, at the last temperature point then at 27 C
    ctl += "\n" + "\n".join(["option temp=27", f"alter VOS dc={vos_step:g}", "op",
                             ng.measure_lines({"vout_vos": "v(out)"}), "alter VOS dc=0", "op",
                             ng.measure_lines({"vout_27": "v(out)"})])
    return Job(name, body, ctl)


def bandgap_mc_job(res: Resistors, n: int, seeds: Sequence[int]) -> Job:
    return Job("bandgap_mc", bandgap_body(res, None, n), measures={"vout": "v(out)", "vfb": "v(fb)"},
               corner="tt", mc_seeds=list(seeds))


def cell_ac_job(res: Resistors, n: int, vfb: float, c_in: float, freqs_per_decade: int = 10, fmin: float = 1.0,
                fmax: float = 1e9) -> tuple[Job, list[float]]:
    """Small-signal transfer V(Y)-V(X) per V(FB), and the cell's input conductance, at 27 C.

    `c_in` (F) on X and on Y stands for the error-amplifier input gates."""
    body = "\n".join([f"VFB fb 0 DC {vfb:.6f} AC 1", _res("R2A", "fb", "x", res.w, res.l2),
                      _res("R2B", "fb", "y", res.w, res.l2), _res("R1", "y", "yq", res.w, res.l1),
                      f"XQ1 0 0 x {PNP}", _pnp_array("Q2", "yq", n), f"CX x 0 {c_in:.6g}", f"CY y 0 {c_in:.6g}"])
    decades = round(math.log10(fmax / fmin))
    npts = decades * freqs_per_decade + 1
    freqs = [fmin * 10 ** (k / freqs_per_decade) for k in range(npts)]
    ms = {}
    for k in range(npts):
        ms[f"hre_{k}"] = f"real(v(y)-v(x))[{k}]"
        ms[f"him_{k}"] = f"imag(v(y)-v(x))[{k}]"
    ms["gin"] = "real(-i(VFB))[0]"
    ctl = f"ac dec {freqs_per_decade} {fmin:g} {fmax:g}\n" + ng.measure_lines(ms)
    return Job("cell_ac", body, ctl), freqs


PASS_LOADS = (1e-6, 1e-5, 1e-4, 1e-3, 20e-3)
PASS_VINS = (2.7, 5.5)


def pass_op_job(corner: str, temps: Sequence[float], w: float, length: float, nf: int, vout: float,
                vin_dropout: float, vg_min: float, i_dropout: float,
                loads: Sequence[float] = PASS_LOADS, vins: Sequence[float] = PASS_VINS) -> Job:
    """Pass pfet operating points with VOUT held at `vout` by an ideal gate servo.

    For each temperature, VIN in `vins` and load in `loads`: |VGS|, gm, gds, cgg, cgd. A second
    copy checks the dropout: VIN = vin_dropout, gate at vg_min, i_dropout drawn -> VIN - VOUT.
    """
    dev = f"{PFET} W={w:g} L={length:g} nf={nf}"
    body = "\n".join([
        f"VIN in 0 {vins[0]:g}",
        # gate servo, clamped between ground and VIN so Newton cannot wander off
        f"BG g 0 V=max(0, min(v(in), v(in) + 1e4*(v(out)-{vout:g})))",
        f"XMP out g in in {dev}", f"IL out 0 {loads[0]:g}",
        f"VIN2 in2 0 {vin_dropout:g}", f"VG2 g2 0 {vg_min:g}", f"XMD d2 g2 in2 in2 {dev}",
        f"ID2 d2 0 {i_dropout:g}", f".nodeset v(out)={vout:g} v(d2)={vout:g}"])
    inst = f"@m.xmp.m{PFET}"
    ms = {"vsg": "v(in)-v(g)", "vg": "v(g)", "gm": f"{inst}[gm]", "gds": f"{inst}[gds]",
          "cgg": f"{inst}[cgg]", "cgd": f"{inst}[cgd]", "vout": "v(out)"}
    lines = []
    for kt, t in enumerate(temps):
        lines += [f"option temp={t:g}", "op", ng.measure_lines({"vdrop": "v(in2)-v(d2)"}, suffix=f"__t{kt}")]
        for kv, vin in enumerate(vins):
            for kl, il in enumerate(loads):
                lines += [f"alter VIN dc={vin:g}", f"alter IL dc={il:g}", "op",
                          ng.measure_lines(ms, suffix=f"__t{kt}v{kv}l{kl}")]
    return Job(f"pass_op_{corner}", body, "\n".join(lines), corner=corner)


# ----------------------------------------------------------------------------- phase 3 decks

def load_step_job(name: str, corner: str, w: float, length: float, nf: int, vin: float, vout: float,
                  c_out: float, esr: float, i_from: float, i_to: float, vg0: float, i_gate: float,
                  t_det: float, t_edge: float = 1e-6, t_stop: float = 200e-6, temp: float = 27.0) -> Job:
    """Open-loop worst case of a load step: the pass gate, starting at vg0, is moved only by a constant
    current i_gate switched on t_det after the step (down for a load increase, up for a release).
    The result is the extreme of VOUT: undershoot (increase) or overshoot (release)."""
    dev = f"{PFET} W={w:g} L={length:g} nf={nf}"
    t_step = 5e-6
    up = i_to < i_from
    gate_src = (f"IGATE in g PULSE(0 {i_gate:g} {t_step + t_det:g} 10n 10n 1 2)" if up
                else f"IGATE g 0 PULSE(0 {i_gate:g} {t_step + t_det:g} 10n 10n 1 2)")
    # The gate is held at vg0 through 10 Gohm (0.1 nA per volt of later swing): that fixes the initial
    # operating point without `uic` and leaves the gate to the switched current afterwards.
    body = "\n".join([
        f"VIN in 0 {vin:g}", f"XMP out g in in {dev}", f"CO out oe {c_out:g}", f"RESR oe 0 {esr:g}",
        f"IL out 0 PULSE({i_from:g} {i_to:g} {t_step:g} {t_edge:g} {t_edge:g} 1 2)", gate_src,
        f"VG0 gh 0 {vg0:.6f}", "RHOLD gh g 10G"])
    meas = "min" if not up else "max"
    ctl = "\n".join([f"tran 20n {t_stop:g}", f"meas tran v0 find v(out) at={t_step / 2:g}", f"meas tran vext {meas} v(out) from={t_step:g} to={t_stop:g}",
                     f"meas tran vgend find v(g) at={t_stop:g}"])
    dev_ms = {"dv": "v0-vext" if not up else "vext-v0", "v0": "v0", "vgend": "vgend"}
    return Job(name, body, ctl, dev_ms, corner=corner, temp=temp)
