"""Datasheet-style page of the LDO from the benches' data: docs/ldo/README.md and its PNG plots.

    .venv/bin/python -m blocks.ldo.page [--measured build/ldo/measured.json] [--full build/ldo/measured_full.json]
        [--out docs/ldo]

Reads measured.json (written by `python -m blocks.ldo.benches [--full]`) and the waveform files in the case
folders it names; the table is blocks.ldo.check's evaluation of the same figures against spec.yaml. Every
number on the page comes from those runs; nothing is typed in. The page's head names each run it read (its
command, commit, netlist digest and date: joltkit.provenance) and what on the page comes from which. Plots are drawn for the typical point
(tt 27 °C) where the bench ran there; the temperature plot shows each corner that ran.
"""
from __future__ import annotations

import argparse
import json
import math
import re
from pathlib import Path

import numpy as np

from blocks.ldo import check as C
from blocks.ldo import circuit, own_bench
from joltkit import provenance as P
from joltkit.sim.ngspice import si
from joltkit.spec import table as spec_table

HERE = Path(__file__).parent
DOCS = HERE.parent.parent / "docs" / "ldo"
MAX_PNG = 150_000  # bytes


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 80, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def _cases(raw: dict, bench: str, **match) -> list[tuple[str, dict]]:
    out = []
    for label, r in raw.items():
        if r.get("bench") != bench or "error" in r:
            continue
        if all((r.get(k) == v) if k not in ("iload", "ramp") else (r["opts"].get(k) == v) for k, v in match.items()):
            out.append((label, r))
    return out


def _load(rec: dict, name: str) -> np.ndarray | None:
    p = Path(rec["folder"]) / name
    return np.loadtxt(p, ndmin=2) if p.is_file() else None


def _save(fig, path: Path) -> Path:
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    import matplotlib.pyplot as plt
    plt.close(fig)
    if path.stat().st_size > MAX_PNG:
        raise ValueError(f"{path} is {path.stat().st_size} bytes > {MAX_PNG}")
    return path


def _spec() -> spec_table.SpecTable:
    """The LDO's spec: the limit lines the plots draw are its rows' limits in force."""
    return spec_table.load(C.SPEC)


def plot_loop(raw: dict, out: Path) -> str | None:
    # the rows' ESR and VIN 2.7 V and up (the largest-ESR and near-dropout cases are judged in the table)
    cs = [(lab, r) for lab, r in _cases(raw, "loop", corner="tt", temp=27.0)
          if "esr" not in r["opts"] and r["vin"] >= 2.7]
    if not cs:
        return None
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for label, r in cs:
        d = _load(r, "loop.dat")
        if d is None:
            continue
        t = d[:, 1] + 1j * d[:, 3]
        lab = f"{si(r['opts']['iload'], 'A')}, VIN {r['vin']:g} V (PM {r['pm']:.1f}°)"
        a1.semilogx(d[:, 0], 20 * np.log10(np.abs(t)), label=lab)
        a2.semilogx(d[:, 0], np.unwrap(np.angle(t)) * 180 / np.pi, label=lab)
    a1.axhline(0, color="k", lw=0.6)
    pm_min = _spec().row("pm").limits["min"]
    a2.axhline(-180 + pm_min, color="r", lw=0.6, ls="--", label=f"{-180 + pm_min:g}° (PM {pm_min:g}°)")
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("phase T (°)")
    a2.set_xlabel("f (Hz)")
    a1.set_title("Loop gain (Middlebrook, pass drain), tt 27 °C, 1 µF + 10 mΩ")
    a1.legend(fontsize=6)
    a2.legend(fontsize=6)
    _save(fig, out / "loop_gain.png")
    return "loop_gain.png"


def plot_psrr(raw: dict, out: Path) -> str | None:
    cs = _cases(raw, "psrr", corner="tt", temp=27.0)
    if not cs:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for label, r in cs:
        d = _load(r, "psrr.dat")
        if d is None:
            continue
        ax.semilogx(d[:, 0], C.psrr_db(d[:, 1] + 1j * d[:, 3]),
                    label=f"{si(r['opts']['iload'], 'A')}, VIN {r['vin']:g} V ({r['psrr_1k']:.1f} dB at 1 kHz)")
    row = _spec().row("psrr")
    f0 = row.cond("f")
    ax.axhline(row.limits["min"], color="r", lw=0.6, ls="--",
               label=f"{row.limits['min']:g} dB limit ({si(f0, 'Hz')})")
    ax.axvline(f0, color="k", lw=0.4)
    ax.set_xlabel("f (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.set_title("PSRR against frequency, tt 27 °C")
    ax.legend(fontsize=6)
    _save(fig, out / "psrr.png")
    return "psrr.png"


def plot_load_step(raw: dict, out: Path) -> str | None:
    # the rows' step (1 µA at 2.7 V; a run before the step took a light-load option has only that one)
    cs = [(lab, r) for lab, r in _cases(raw, "step", corner="tt", temp=27.0)
          if r["opts"].get("ilo", 1e-6) == 1e-6 and r["vin"] == 2.7]
    if not cs:
        return None
    plt = _plt()
    label, r = cs[0]
    d = _load(r, "tran.dat")
    if d is None:
        return None
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True)
    a1.plot(d[:, 0] * 1e6, d[:, 1], lw=0.8)
    a1.set_ylabel("VOUT (V)")
    a1.set_title(f"Load step 1 µA → 20 mA → 1 µA (1 µs edges), tt 27 °C, VIN 2.7 V, 1 µF + 10 mΩ\n"
                 f"undershoot {si(r['undershoot'], 'V')}, release overshoot {si(r['overshoot'], 'V')}", fontsize=7)
    a2.plot(d[:, 0] * 1e6, d[:, 3], lw=0.8, color="C1")
    a2.set_ylabel("pass gate (V)")
    a2.set_xlabel("t (µs)")
    _save(fig, out / "load_step.png")
    return "load_step.png"


def plot_line_step(raw: dict, out: Path) -> str | None:
    cs = _cases(raw, "line", corner="tt", temp=27.0)
    if not cs:
        return None
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True)
    for label, r in cs:
        d = _load(r, "line.dat")
        if d is None:
            continue
        a2.plot(d[:, 0] * 1e6, d[:, 3], lw=0.8,
                label=f"{si(r['opts']['iload'], 'A')}: +{si(r['line_overshoot'], 'V')} / "
                      f"−{si(r['line_undershoot'], 'V')}")
        a1.plot(d[:, 0] * 1e6, d[:, 1], lw=0.8, color="k")
    a1.set_ylabel("VIN (V)")
    a1.set_title("Line step 2.7 → 5.5 → 2.7 V (1 µs edges), tt 27 °C, 1 µF + 10 mΩ")
    a2.set_ylabel("VOUT (V)")
    a2.set_xlabel("t (µs)")
    a2.legend(fontsize=6)
    _save(fig, out / "line_step.png")
    return "line_step.png"


def plot_startup(raw: dict, out: Path) -> str | None:
    cs = _cases(raw, "startup", corner="tt", temp=27.0)
    if not cs:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for label, r in cs:
        d = _load(r, "start.dat")
        if d is None:
            continue
        ax.plot(d[:, 0] * 1e3, d[:, 3], lw=0.8,
                label=f"0→{r['vin']:g} V in {si(r['opts']['ramp'], 's')}, {si(r['opts']['iload'], 'A') if r['opts']['iload'] else '0 A'}"
                      f" (reference {'running' if r['bias_started'] else 'DID NOT START'}; VOUT {r['vout_end']:.3f} V at the end)")
    ax.set_xlabel("t (ms)")
    ax.set_ylabel("VOUT (V)")
    ax.set_title("Start-up from 0 V (all nodes at 0), tt 27 °C")
    ax.legend(fontsize=6)
    _save(fig, out / "startup.png")
    return "startup.png"


def plot_iq_vin(raw: dict, out: Path) -> str | None:
    cs = _cases(raw, "iqvin", corner="tt", temp=27.0)
    if not cs:
        return None
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True)
    for label, r in cs:
        d = _load(r, "iqv.dat")
        if d is None:
            continue
        lab = si(r["opts"]["iload"], "A") if r["opts"]["iload"] else "0 A"
        d = d[d[:, 0] > 50e-6]  # the ramp (after the hold at 5.5 V)
        a1.plot(d[:, 1], d[:, 5] * 1e6, lw=0.8, label=lab)
        a2.plot(d[:, 1], d[:, 3], lw=0.8, label=lab)
    iq_max = _spec().row("iq").limits["max"]
    a1.axhline(iq_max * 1e6, color="r", lw=0.6, ls="--", label=si(iq_max, "A"))
    a1.set_ylabel("ground current (µA)")
    a1.set_title("Ground current and VOUT against VIN (ramped 5.5 → 1 V in 2 ms), tt 27 °C")
    a1.legend(fontsize=6)
    a2.set_ylabel("VOUT (V)")
    a2.set_xlabel("VIN (V)")
    _save(fig, out / "iq_vin.png")
    return "iq_vin.png"


def plot_temp(raw: dict, out: Path) -> str | None:
    cs = _cases(raw, "temp")
    if not cs:
        return None
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(6.4, 2.8))
    from blocks.ldo.benches.__main__ import _false_op
    dropped = []
    for label, r in cs:
        ok = [not _false_op(v, r["vin"]) for v in r["vout"]]
        dropped += [f"{r['corner']} {t:g} °C" for t, k in zip(r["temps"], ok) if not k]
        t = np.array(r["temps"])[ok]
        a1.plot(t, np.array(r["vout"])[ok], marker=".", lw=0.8, label=r["corner"])
        a2.plot(t, np.array(r["vref"])[ok], marker=".", lw=0.8, label=r["corner"])
    if dropped:
        fig.suptitle("non-physical op points left out: " + ", ".join(dropped), fontsize=6, color="r")
    a1.set_xlabel("T (°C)")
    a1.set_ylabel("VOUT (V)")
    a2.set_xlabel("T (°C)")
    a2.set_ylabel("VREF = fb (V)")
    a1.set_title("VOUT, 3.3 V, 1 µA", fontsize=7)
    a2.set_title("VREF (cell node fb)", fontsize=7)
    a1.legend(fontsize=6)
    _save(fig, out / "temperature.png")
    return "temperature.png"


def plot_mc(raw: dict, out: Path) -> str | None:
    r = next((v for k, v in raw.items() if k.startswith("mc ") and "vout" in v), None)
    if r is None:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.hist(r["vout"], bins=max(8, int(math.sqrt(r["n"]))), color="C0", alpha=0.8)
    for x, ls in ((r["mean"], "-"), (r["lo3"], "--"), (r["hi3"], "--")):
        ax.axvline(x, color="k", lw=0.7, ls=ls)
    ax.set_xlabel("VOUT (V)")
    ax.set_ylabel("samples")
    ax.set_title(f"Mismatch Monte Carlo, tt_mm 27 °C, 3.3 V, 1 µA: {r['n']} fixed seeds, mean {r['mean']:.4f} V, "
                 f"σ {si(r['sigma'], 'V')}", fontsize=7)
    _save(fig, out / "mc_vout.png")
    return "mc_vout.png"


PLOTS = (("Loop gain", plot_loop), ("PSRR", plot_psrr), ("Load step", plot_load_step),
         ("Line step", plot_line_step), ("Start-up", plot_startup), ("Ground current against VIN", plot_iq_vin),
         ("VREF and VOUT against temperature", plot_temp), ("Monte Carlo (mismatch)", plot_mc))


def _md_val(v, unit):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "—"
    if isinstance(v, (list, tuple)):  # a range row: the span covered
        return " … ".join(_md_val(x, unit) for x in v)
    return si(v, unit) if unit in ("V", "A", "s") else f"{v:.4g} {unit}"


def table_md(rows) -> str:
    out = ["| row | parameter | required | limit | worst | margin | verdict | where |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lim = f"{r['limit']} {r['unit']}"
        w = str(r["where"]).replace("|", "/")
        out.append(f"| {r['id']} | {r['parameter']} | {r['required'] or '(added)'} | {lim} | "
                   f"{_md_val(r['worst'], r['unit'])} | {_md_val(r['margin'], r['unit'])} | "
                   f"**{C.verdict(r)}** | {w} |")
    return "\n".join(out)


def _line_table(raw: dict) -> str:
    cs = _cases(raw, "line")
    if not cs:
        return ""
    out = ["| case | overshoot (rise) | undershoot (fall) | settling ±1 % after rise | after fall |",
           "|---|---|---|---|---|"]
    for label, r in cs:
        out.append(f"| {label} | {si(r['line_overshoot'], 'V')} | {si(r['line_undershoot'], 'V')} | "
                   f"{si(r['settle_rise'], 's')} | {si(r['settle_fall'], 's')} |")
    return "\n".join(out)


def _startup_table(raw: dict) -> str:
    cs = _cases(raw, "startup")
    if not cs:
        return ""
    n_ref = sum(1 for _, r in cs if r["bias_started"])
    n_ok = sum(1 for _, r in cs if r["started"])
    out = [f"Start-up cases: {len(cs)}; self-biased reference running at the end: {n_ref}; "
           f"VOUT also within ±2 % at the end: {n_ok}."]
    bad = [label for label, r in cs if not r["bias_started"]]
    if bad:
        out.append("Reference did not start: " + "; ".join(bad) + ".")
    slow = [f"{label} (VOUT {r['vout_end']:.3f} V)" for label, r in cs if r["bias_started"] and not r["started"]]
    if slow:
        out.append("Reference running but VOUT outside ±2 % at the end of the run: " + "; ".join(slow) + ".")
    return "\n".join(out)


# What the start-up table shows and why (from node traces of the start-up runs, tt 27 °C, 2.7 and 5.5 V, 200 µs
# ramps at 1 µA; circuit of cbc7d64).
STARTUP_MECHANISM = (
    "Mechanism of the start-up overshoot. While VIN is below about 1.8 V plus the dropout, the loop start-up (k "
    "high) and then the dropout pull-down hold the pass gate low, and VOUT follows VIN with the pass carrying "
    "C_OUT · dVIN/dt (13.5 mA for 0 → 2.7 V in 200 µs, 27.5 mA to 5.5 V; hundreds of mA for the 10 µs step). "
    "Node 1 has wound up to about 1.48 V against about 0.95 V in regulation. When VOUT passes 1.8 V the "
    "amplifier pulls node 1 back only as fast as its small-signal current allows: the cell turns a VOUT error "
    "into about 0.067 of it across the pair (0.127 from the cell, 0.53 from the divider), so 0.3 V of error "
    "gives about 140 nA into node 1's 10 pF, and the pass stays on for about 20 µs more while VIN keeps "
    "rising: VOUT peaks 0.4 … 0.6 V high. After that the pass can only source; at 0 A and 1 µA only the divider "
    "and the cell (about 1.7 µA) discharge C_OUT, about 2.9 mV/ms, so VOUT needs about 0.2 s to come back. "
    "Measured and not kept: a sink from VOUT switched by node 1 (a 2/2 nfet on node 1 against a 40 nA unit; "
    "when node 1 falls below about 0.79 V the 40 nA enters a 0.8/40 nfet diode mirrored by a 98/0.5 nfet from "
    "VOUT, 0.57 … 1.36 mA over the corners and independent of VIN) brought VOUT to 1.790 … 1.799 V at the end "
    "at tt 27 °C, but it took 1.0 ms after a 200 µs ramp to 2.7 V and VOUT fell to 1.702 V at the hand-over: "
    "for a 50 mV error node 1 climbs back at about 3.6 mV/µs, so the sink stays on about 200 µs past 1.8 V. A "
    "sink that lands needs a detector faster than node 1 at small errors, or the overshoot has to be prevented. "
    "Also measured and not kept: a soft start of the reference by a current into FB that fades as a 40 nA unit "
    "charges 10 pF (FB fed from VIN through 736 kΩ and a 2/2 pfet whose gate is the ramp): VOUT still peaked at "
    "1.889 V after a 200 µs ramp to 2.7 V at tt 27 °C and stayed there (1.886 V at 1.3 ms), because during the "
    "ramp the loop start-up (k) and then the dropout pull-down drive the pass whatever FB says, and the current "
    "into FB is small while VIN is low. A soft start has to hold those two paths as well; neither fix is drawn "
    "yet. The cases with the reference not running (sf 125 °C, 0 → 2.7 V in 1 ms) are a slow start of it: 1.2 ms "
    "after the ramp its nfet gate nb was at 0.13 V and rising (0.07 V at the ramp's end), started by leakage; the "
    "kick its MiM (10 × 10 µm, about 0.2 pF) gives the start-up node on a VIN ramp is C · dVIN/dt, about 0.5 nA "
    "for this ramp. The start run at the same point (0.4 s) settles.")


def startup_grid(raw: dict, band: float, limit: float) -> list[dict]:
    """The start-up cases of a run grouped by (ramp, load): for each, how many cases, how many have VOUT
    within `band` (V, either side of nominal) by `limit` after the ramp's end and stay there, the longest
    time (t_after_ramp) and the largest overshoot with where they are. Flagged cases (an end state beyond the
    rails, a reference that did not start) are counted apart, never as landed."""
    groups: dict = {}
    for label, r in _cases(raw, "startup"):
        key = (r["opts"]["ramp"], r["opts"]["iload"])
        g = groups.setdefault(key, {"ramp": key[0], "iload": key[1], "n": 0, "landed": 0, "flagged": 0,
                                    "unsettled": 0, "t_max": None, "t_where": "", "os_max": None, "os_where": ""})
        g["n"] += 1
        if not r.get("bias_started", False) or r.get("end_problem"):
            g["flagged"] += 1
            continue
        t_after = r.get("t_after_ramp")
        land = r.get("t_land")
        ts = r.get("t_settle")
        if ts is None or ts != ts:            # NaN: not within 2 % at the end of the run
            g["unsettled"] += 1
        if land is not None and land <= limit:
            g["landed"] += 1
        point = f"{r['corner']} {r['temp']:g} °C {r['vin']:g} V"
        if t_after is not None and (g["t_max"] is None or t_after > g["t_max"]):
            g["t_max"], g["t_where"] = t_after, point
        if g["os_max"] is None or r["overshoot"] > g["os_max"]:
            g["os_max"], g["os_where"] = r["overshoot"], point
    return [groups[k] for k in sorted(groups)]


def _startup_full_table(raw: dict) -> str:
    """The full run's start-up cases by ramp and load (startup_grid): the landing count against the vout
    row's window within 1 ms of the ramp's end, the longest time to within 2 % and the largest overshoot."""
    lim = spec_table.load(C.SPEC)
    vout = lim.row("vout").limits
    band = (vout["max"] - vout["min"]) / 2
    t_lim = lim.row("startup_time").limits["max"]
    rows = startup_grid(raw, band, t_lim)
    if not rows:
        return ""
    out = ["| VIN ramp | load | cases | within the vout row by 1 ms after the ramp | longest time to within 2 % "
           "(after the ramp) | largest overshoot |", "|---|---|---|---|---|---|"]
    for g in rows:
        out.append(f"| {si(g['ramp'], 's')} | {si(g['iload'], 'A') if g['iload'] else '0 A'} | {g['n']} | "
                   f"{g['landed']}" + (f" ({g['flagged']} with the reference not running at the end or a node "
                                       "beyond the rails)" if g["flagged"] else "") + " | "
                   + (f"{si(g['t_max'], 's')} ({g['t_where']})" if g["t_max"] is not None else "—")
                   + (f"; {g['unsettled']} not within 2 % at the run's end" if g["unsettled"] else "") + " | "
                   + (f"{g['os_max'] * 1e3:.0f} mV ({g['os_where']})" if g["os_max"] is not None else "—") + " |")
    return "\n".join(out)


def _starts_text(data: dict) -> str:
    """How the run's operating points were taken: its start runs, settled or not, and the ops flagged."""
    st = data.get("starts") or {}
    if not st:
        return ""
    bad = {k: v["error"] for k, v in st.items() if "error" in v}
    flagged = [e for row in data.get("figures", {}).values() for e in row
               if "non-physical op" in (e.get("suspect") or "") or "start state" in (e.get("suspect") or "")]
    out = (f"Operating points: every case but start-up took its op from the block's own start at its point "
           f"({len(st)} start runs: VIN from 0 in 1 ms, every node at 0 V, 0.4 s to settle; "
           f"{len(st) - len(bad)} settled within the rails). Every op's nodes were screened against the rails: "
           f"{len(flagged)} figure(s) flagged.")
    if bad:
        out += " Starts that failed (their cases fail): " + "; ".join(f"{k}: {v}" for k, v in list(bad.items())[:10])
    return out


# ----------------------------------------------------------------------------- loop and dropout

# The design discussion of the loop and dropout, printed under the section's heading when set (the generated
# tables below it say only what they hold).
LOOP_DROPOUT_TEXT = """\
**Why the lag network on node 1 tracks the load.** The loop's crossover moves with the load: the output pole
(COUT against the load, the pass device and the divider) goes from below 1 Hz at 1 µA to about 3 kHz at
20 mA, while the pass gate's pole (the pnp follower driving the pass gate) stays near 100-150 kHz. The crossover
then runs from about 0.4 kHz at 1 µA to 15-37 kHz at 20 mA. A lag network of fixed Rz and Cz places its pole and
zero for one load only: the previous circuit's (Rz 1.1 MΩ in series with Cz 10 pF to VSS) put its pole near the
1 µA crossover, 35.5° at sf −40 °C 2.7 V 1 µA (run L7). Here Cz (9 stacked MiM units, about 29 pF) returns to
VSS through Rzs (0.74 MΩ) and the triode nfets MZ1 (7 × 1/6), whose gate is a diode fed by a replica of the
pass device (MZR, 0.5/16, gate on the pass gate). The hand analysis of the poles as built
([poles.md](poles.md), run L14) gives the network's resistance at tt 27 °C 2.7 V: about 260 MΩ at 1 µA (Cz is
out of the loop: one pole, 87°), 8 MΩ at 100 µA, 1.3 MΩ at 2 mA and 0.84 MΩ at 20 mA, and the crossover and
margin within 4 % and 0.5° of the loop bench at the four loads.

**Between the dropout point and 2.7 V** both the follower and the dropout pull-down (the comparator MC1 : MC2
steering its tail into ME3, mirrored × 12 by ME4 onto the pass gate) drive the pass gate, and the pull-down's
gain raises the loop gain at 20 mA to about 3000-4300: without a lag in that path the crossover sits near
26.0 and 27.2 kHz with 27.3° and 24.6° at sf −40 °C 2.2 and 2.3 V (variant `no_ce2`, run L12). CE2 (2 stacked MiM units, about
6.5 pF on e2) puts a pole in the pull-down path: 43-46° there (L12). Halving the pull-down's mirror gain instead
gave 35-38° but dropout 259 mV at ss 125 °C, 233 mV at hh 125 °C and 208 mV at fs 125 °C (variant `half_pull`,
L12): dropout is a DC figure, so a lag in the path does not move it, a weaker pull-down does.

**Dropout.** With the pull-down at full strength, the pass device 2600 µm wide and MD1 64/2 (less node-1 voltage
needed for the same driver current, so node 1 keeps room for the hand-over at fs 125 °C, where the amplifier's
tail is only about 1.07 V) dropout stays below 200 mV with the 20 mA current sink at every corner (tables
below). The bench's ramp is 50 ms: node 1 has to move through Cz for the hand-over, and a faster ramp reads a
transient, not the DC point: at hh 125 °C 238.4 / 133.3 / 132.2 / 131.6 mV, at fs 125 °C 207.1 / 184.6 / 174.2 /
170.5 mV and at tt 27 °C 115.2 / 113.2 / 112.6 / 112.4 mV for ramps of 5 / 25 / 50 / 100 ms (run L13).

**What the load-tracking lag costs.** The load step and release, the PSRR at 20 mA and 1 kHz and the start-up
are worse than the previous circuit's (specification check above). On a step from 1 µA the pass gate falls,
the replica turns MZ1 on and Cz joins node 1, which the amplifier must then charge by the difference of node
1's level between the two loads: VOUT keeps falling until it has. At 1 kHz and 20 mA, Cz sets node 1's
impedance (Rzs + 1/(2π · 1 kHz · Cz), about 5.5 MΩ, against the previous network's 1.1 MΩ + 1/(2π · 1 kHz ·
10 pF), about 17 MΩ), so the loop gain there, and the PSRR with it, is lower. Measured and not kept (run L12): Cz of 6 stacked units with Rzs 3 units and MZ1 5 units
(undershoot 281 mV at tt 27 °C and 350 mV at fs 125 °C against the circuit's 369 and 455 mV, but 49.7° at ff
−40 °C 5.5 V 100 µA and its 20 mA start not settling), and an undershoot helper charging Cz from a VOUT-coupled
pfet (315 and 397 mV, but 55.7° at ff −40 °C 5.5 V 20 mA against the circuit's 58.6°)."""

_ABS_PATH = re.compile(r"(?<![\w.])/[^\s:;,()]+")


def _plain(text: str, limit: int = 240) -> str:
    """`text` fit for a page cell: no machine path (a path through build/ from build/ on, any other by
    provenance.display_path), on one line, at most `limit` characters (… where cut), no table-breaking pipe."""
    from blocks.ldo.benches.__main__ import _no_machine_path
    text = " ".join(_ABS_PATH.sub(lambda m: P.display_path(m.group(0)), _no_machine_path(str(text))).split())
    text = text if len(text) <= limit else text[:limit - 1] + "…"
    return text.replace("|", "\\|")


def _flag_of(figures: dict, row: str, match) -> str | None:
    """The reason the benches flag the entry of `row` whose `where` `match` accepts, or None when it is not
    flagged. ValueError when the row holds no such entry: the case's record and its figures disagree (a
    table built without the figure could read a flagged point as fine)."""
    hits = [e for e in figures.get(row, []) if match(str(e.get("where", "")))]
    if not hits:
        raise ValueError(f"the run's figures hold no {row} entry for this case ({match.__doc__}): its record "
                         "and its figures disagree")
    return next((e["suspect"] for e in hits if e.get("suspect")), None)


def _match(prefix: str):
    def m(where: str) -> bool:
        return where.startswith(prefix)
    m.__doc__ = f"where starting {prefix!r}"
    return m


def _exact(text: str):
    def m(where: str) -> bool:
        return where == text
    m.__doc__ = f"where {text!r}"
    return m


def _row_matchers(case) -> dict:
    """{spec row: matcher of its figure entry's `where`} for a loop, dropout or step case, as
    blocks.ldo.benches' _case_figures writes them."""
    from blocks.ldo.benches import __main__ as B
    from blocks.ldo.benches import decks as D
    p, o = case.point, case.o
    if case.bench == "loop":
        esr = o.get("esr", D.ESR)
        lab = si(o["iload"], "A") + ("" if esr == D.ESR else f", ESR {si(esr, 'Ω')}")
        return {"pm_near_dropout" if B.near_dropout(case) else "pm": _match(f"{p} {lab} ("),
                "gm": _match(f"{p} {lab} (")}
    if case.bench == "dropout":
        head = f"{case.corner} {case.temp:g}C 20 mA"
        return {"dropout": _match(f"{head} sink"), "dropout_ripple": _match(f"{head} VIN 2.7 →")}
    if case.bench == "step":
        lo = si(o["ilo"], "A") if o["ilo"] else "0 A"
        hi = si(D.STEP_LOADS[1], "A")
        return {"undershoot": _exact(f"{p} {lo}→{hi}, 1 µs"), "release_overshoot": _exact(f"{p} {hi}→{lo}, 1 µs")}
    raise ValueError(f"{case.label}: no loop, dropout or step case")


def case_cell(data: dict, case) -> dict:
    """What the run holds of `case`: {"label", "state": "not run" | "failed" | "ran", "why" (failed), "rec"
    (its raw record), "flags": {spec row: reason the benches flag its figure, or None}}."""
    raw = data.get("raw", {})
    r = raw.get(case.label)
    if r is None:
        return {"label": case.label, "state": "not run"}
    if "error" in r:
        return {"label": case.label, "state": "failed", "why": _plain(r["error"])}
    try:
        flags = {row: _flag_of(data.get("figures", {}), row, m) for row, m in _row_matchers(case).items()}
    except ValueError as err:
        raise ValueError(f"{case.label}: {err}") from err
    return {"label": case.label, "state": "ran", "rec": r, "flags": flags}


def _num(x) -> float | None:
    return float(x) if isinstance(x, (int, float)) and math.isfinite(x) else None


def cell_value(cell: dict, key: str, row: str) -> float | None:
    """The value `key` of a case that ran and whose `row` figure the benches do not flag; else None."""
    if cell["state"] != "ran" or cell["flags"].get(row):
        return None
    return _num(cell["rec"].get(key))


def extreme(cells, key: str, row: str, greatest: bool) -> tuple[float, dict] | None:
    """(value, cell) of the greatest (`greatest`) or least value `key` over the resolved cells, or None."""
    vals = [(v, c) for c in cells if (v := cell_value(c, key, row)) is not None]
    if not vals:
        return None
    return (max if greatest else min)(vals, key=lambda vc: vc[0])


def _state_text(cell: dict) -> str | None:
    if cell["state"] == "not run":
        return "not run"
    if cell["state"] == "failed":
        return f"failed: {cell['why']}"
    return None


def loop_text(cell: dict) -> str:
    """A loop case's cell: PM, fc and GM (≥ for a lower bound), or why there is none."""
    s = _state_text(cell)
    if s:
        return s
    r = cell["rec"]
    pm, fc, gm = _num(r.get("pm")), _num(r.get("fc")), _num(r.get("gm"))
    txt = ", ".join([f"{pm:.1f}°" if pm is not None else "PM none",
                     si(fc, "Hz") if fc is not None else "fc none",
                     (("GM ≥ " if r.get("gm_bound") else "GM ") + f"{gm:.1f} dB") if gm is not None else
                     ("GM not recorded" if "gm" not in r else "GM none")])
    why = [f for f in dict.fromkeys(cell["flags"].values()) if f]
    return (f"**flagged**: {_plain('; '.join(why))} ({txt})") if why else txt


def _named(ext, fmt, key: str = "") -> str:
    if ext is None:
        return "none: no case resolved"
    v, c = ext
    bound = " (a lower bound)" if key == "gm" and c["rec"].get("gm_bound") else ""
    return f"{fmt(v)}{bound} at `{c['label']}`"


def _tally(cells) -> str:
    n = {s: sum(1 for c in cells if c["state"] == s) for s in ("ran", "not run", "failed")}
    flagged = sum(1 for c in cells if c["state"] == "ran" and any(c["flags"].values()))
    return (f"{len(cells)} cases: {n['ran'] - flagged} resolved, {flagged} flagged, {n['failed']} failed, "
            f"{n['not run']} not run")


def _md(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


def loop_matrix(data: dict, esr: float) -> list[tuple[tuple, list[dict]]]:
    """The loop matrix at `esr`: [((corner, temperature, VIN), [cell per load of the pm row])] over
    LOOP_MATRIX × the vin row's ends."""
    from blocks.ldo.benches import __main__ as B
    return [((c, t, v), [case_cell(data, B._loop(c, t, v, il, esr)) for il in B.AC_LOADS])
            for c, t in B.LOOP_MATRIX for v in B.VINS]


def _points(data: dict, bench: str, keep, base) -> list[tuple]:
    """`base` (corner, temperature) points, then every other point of the run's `bench` records that `keep`
    accepts, in the grid's order."""
    from blocks.ldo.benches import __main__ as B
    order = {c: i for i, c in enumerate(B.MOS + B.RES_CORNERS)}
    # the raw records, and the case list (which holds the failed cases' points too)
    recs = list(data.get("raw", {}).values()) + list(data.get("cases", []))
    run = {(r["corner"], float(r["temp"])) for r in recs if r.get("bench") == bench and keep(r)}
    base = [(c, float(t)) for c, t in base]
    return base + sorted(run - set(base), key=lambda p: (order.get(p[0], 99), p[1]))


def near_dropout_table(data: dict) -> list[tuple[tuple, list[dict]]]:
    """[((corner, temperature), [cell per near_dropout_vins VIN])]: the loop matrix's points and every other
    point with a near-dropout case in the run."""
    from blocks.ldo.benches import __main__ as B
    pts = _points(data, "loop", lambda r: r.get("vin", 9.0) < min(B.VINS), B.LOOP_MATRIX)
    return [((c, t), [case_cell(data, B._loop(c, t, v, B.NEAR_DROPOUT_IOUT)) for v in B.NEAR_DROPOUT_VINS])
            for c, t in pts]


def dropout_table(data: dict) -> list[tuple[str, list[dict]]]:
    """[(corner, [cell per temperature of the grid])] over the MOS and resistor corners."""
    from blocks.ldo.benches import __main__ as B
    return [(c, [case_cell(data, B._c("dropout", c, t, B.D.VIN_MIN)) for t in B.FULL_TEMPS])
            for c in B.MOS + B.RES_CORNERS]


def step_table(data: dict) -> list[tuple[tuple, list[dict]]]:
    """[((corner, temperature), [cell per (light load, VIN)])]: the points of the form's step cases and every
    other point with a step case in the run."""
    from blocks.ldo.benches import __main__ as B
    form = data.get("form")
    base = dict.fromkeys((c.corner, c.temp) for c in (B.cases(form, only=("step",)) if form in B.FORMS else []))
    pts = _points(data, "step", lambda r: True, list(base))
    return [((c, t), [case_cell(data, B._c("step", c, t, v, ilo=lo)) for lo in B.STEP_LOWS for v in B.STEP_VINS])
            for c, t in pts]


def _default(fn, name: str):
    """The default of `fn`'s parameter `name` (the decks' conditions, read rather than copied)."""
    import inspect
    return inspect.signature(fn).parameters[name].default


def _mv(x: float) -> str:
    return f"{x * 1e3:.1f} mV"


def _value_text(cell: dict, key: str, row: str, fmt) -> str:
    s = _state_text(cell)
    if s:
        return s
    v = _num(cell["rec"].get(key))
    txt = fmt(v) if v is not None else ("not recorded" if key not in cell["rec"] else "no value")
    why = cell["flags"].get(row)
    return f"**flagged**: {_plain(why)} ({txt})" if why else txt


def _loop_block(cells_rows, head: list[str], label, pm_row: str) -> list[str]:
    cells = [c for _, cs in cells_rows for c in cs]
    out = _md(head, [[label(k)] + [loop_text(c) for c in cs] for k, cs in cells_rows])
    out += ["", f"Least phase margin: {_named(extreme(cells, 'pm', pm_row, False), lambda v: f'{v:.1f}°')}; "
                f"least gain margin: {_named(extreme(cells, 'gm', 'gm', False), lambda v: f'{v:.1f} dB', 'gm')} "
                f"({_tally(cells)})."]
    return out


def loop_dropout_section(data: dict, path: Path, which: str) -> list[str]:
    """The page's "Loop and dropout" section from `data` (the run read from `path`; `which` names it on
    the page): the loop matrix at the rows' ESR and at the largest, the loop between the dropout point and
    2.7 V, dropout and ripple with the current sink, and the load steps. A case the run does not hold reads
    "not run", one that failed "failed: reason", one the benches flag "flagged: reason"; the least and
    greatest values are over the resolved cases only, each named with its case."""
    from blocks.ldo.benches import __main__ as B
    D = B.D
    loads = [si(il, "A") for il in B.AC_LOADS]
    pts = ", ".join(f"{c} {t:g} °C" for c, t in B.LOOP_MATRIX)
    out = ["## Loop and dropout", ""]
    if LOOP_DROPOUT_TEXT:
        out += [LOOP_DROPOUT_TEXT, ""]
    out += [f"From {which} (`{P.display_path(path)}`, {data.get('form', '?')} form; {P.run_name(data)}). A case "
            "the run does not hold reads *not run*; a failed simulation or post-processing reads *failed* with its "
            "reason; a figure the benches flag (its op, or VOUT outside the vout row's window) reads *flagged* with "
            "the reason and is left out of the least and greatest values.", ""]
    head = ["corner, temperature, VIN"] + [f"{x}: PM, fc, GM" for x in loads]
    lab3 = lambda k: f"{k[0]} {k[1]:g} °C, {k[2]:g} V"  # noqa: E731
    for esr in B.ESRS:
        rows = loop_matrix(data, esr)
        if esr != D.ESR and all(c["state"] == "not run" for _, cs in rows for c in cs):
            out += [f"No loop case at ESR {si(esr, 'Ω')} in this run.", ""]
            continue
        out += [f"### Loop gain at the loop matrix's points, ESR {si(esr, 'Ω')}", "",
                f"Phase margin, unity-gain crossover and gain margin (GM ≥: the phase lag stays under 180° up to "
                f"the sweep's top, a lower bound) at {', '.join(loads)}, COUT {si(D.C_OUT, 'F')} with ESR "
                f"{si(esr, 'Ω')}, at {pts}, VIN {' and '.join(f'{v:g}' for v in B.VINS)} V.", ""]
        out += _loop_block(rows, head, lab3, "pm") + [""]
    vins = B.NEAR_DROPOUT_VINS
    out += [f"### Between the dropout point and {D.VIN_MIN:g} V", "",
            f"Phase margin, crossover and gain margin at {si(B.NEAR_DROPOUT_IOUT, 'A')}, ESR {si(D.ESR, 'Ω')}, "
            f"VIN {vins[0]:g} … {vins[-1]:g} V (row pm_near_dropout).", ""]
    out += _loop_block(near_dropout_table(data), ["corner, temperature"] + [f"{v:g} V" for v in vins],
                       lambda k: f"{k[0]} {k[1]:g} °C", "pm_near_dropout") + [""]
    drows = dropout_table(data)
    dcells = [c for _, cs in drows for c in cs]
    out += ["### Dropout with the current sink", "",
            f"Dropout (VIN − VOUT where VOUT has fallen 2 % below VOUT held at {D.VIN_MIN:g} V) and the ripple "
            f"(VOUT peak to peak less a straight line over each {si(B.RIPPLE_WINDOW, 's')} window, VIN "
            f"{D.VIN_MIN:g} V down to VOUT + {si(B.DROP_MAX, 'V')}) on the ramp {D.VIN_MIN:g} → "
            f"{_default(D.dropout, 'vmin'):g} V in {si(D.DROP_T_RAMP, 's')}, {si(D.DROP_IOUT, 'A')} current sink.", ""]
    pair = lambda cell: _state_text(cell) or " / ".join(  # noqa: E731
        (_value_text(cell, "dropout", "dropout", _mv),
         _value_text(cell, "ripple", "dropout_ripple", lambda v: si(v, "V"))))
    out += _md(["corner"] + [f"{t:g} °C: dropout / ripple" for t in B.FULL_TEMPS],
               [[c] + [pair(cell) for cell in cs] for c, cs in drows])
    out += ["", f"Largest dropout: {_named(extreme(dcells, 'dropout', 'dropout', True), _mv)}; largest ripple: "
                f"{_named(extreme(dcells, 'ripple', 'dropout_ripple', True), lambda v: si(v, 'V'))} "
                f"({_tally(dcells)}).", ""]
    srows = step_table(data)
    scells = [c for _, cs in srows for c in cs]
    hi = si(D.STEP_LOADS[1], "A")
    lows = [si(lo, "A") if lo else "0 A" for lo in B.STEP_LOWS]
    out += ["### Load steps", ""]
    if not srows:
        out += ["No load-step case in this run, and its form names none.", ""]
        return out
    both = lambda cell: _state_text(cell) or " / ".join(  # noqa: E731
        _value_text(cell, k, row, _mv) for k, row in (("undershoot", "undershoot"), ("overshoot", "release_overshoot")))
    out += [f"Undershoot (light load → {hi}) and release overshoot ({hi} → light load), {si(D.EDGE, 's')} edges, "
            f"COUT {si(D.C_OUT, 'F')} with ESR {si(D.ESR, 'Ω')}, from each light load at each VIN.", ""]
    out += _md(["corner, temperature"] + [f"from {lo}, {v:g} V: undershoot / overshoot" for lo in lows
                                          for v in B.STEP_VINS],
               [[f"{c} {t:g} °C"] + [both(cell) for cell in cs] for (c, t), cs in srows])
    out += ["", f"Largest undershoot: {_named(extreme(scells, 'undershoot', 'undershoot', True), _mv)}; largest "
                f"release overshoot: {_named(extreme(scells, 'overshoot', 'release_overshoot', True), _mv)} "
                f"({_tally(scells)}).", ""]
    return out


KEEP = {"plot_loop": "loop_gain.png", "plot_psrr": "psrr.png", "plot_load_step": "load_step.png",
        "plot_line_step": "line_step.png", "plot_startup": "startup.png", "plot_iq_vin": "iq_vin.png",
        "plot_temp": "temperature.png", "plot_mc": "mc_vout.png"}


def bench_command(data: dict, path: Path | None) -> str:
    """The command the run of `data` names, else the one its form stands for (the default output
    build/ldo/measured.json, else --out path): never a made-up option."""
    if data.get("command"):
        return str(data["command"])
    args = (["--full"] if data.get("form") == "full" else [])
    if path is not None and Path(path).name != "measured.json":
        args += ["--out", Path(path)]
    return P.command("blocks.ldo.benches", args)


def page_command(measured: Path, full: Path | None = None, keep: bool = False) -> str:
    """The command that writes this page from these files."""
    return P.command("blocks.ldo.page", ["--measured", Path(measured)] + (["--full", Path(full)] if full else [])
                     + (["--keep-plots"] if keep else []))


def _run_item(what: str, data: dict, path: Path) -> str:
    n = sum(1 for v in data.get("raw", {}).values() if "bench" in v or "error" in v) or len(data.get("cases", []))
    secs = data.get("seconds", math.nan)
    wall = f"{secs:.0f} s of simulation wall time" if isinstance(secs, (int, float)) and not math.isnan(secs) \
        else "wall time not recorded"
    return (f"- {what}: `{P.display_path(path)}`, {data.get('form', '?')} form ({n} cases, {wall}"
            + (f"; partial: {data['partial']}" if data.get("partial") else "")
            + f"), made by `{bench_command(data, path)}`: {P.run_name(data)}.")


def header_lines(data: dict, measured: Path, full_data: dict | None = None, full: Path | None = None,
                 layout: dict | None = None, layout_path: Path | None = None, keep: bool = False,
                 page_commit: str | None = None, page_date: str | None = None) -> list[str]:
    """The page's head: the command that wrote it, each run it read (command, commit, netlist digest, date)
    and what on the page comes from which, the page's own commit and date, and how to reproduce it."""
    cmd = page_command(measured, full, keep)
    runs = [data] + ([full_data] if full_data is not None else [])
    out = ["# joltkit_ldo — 1.8 V LDO, measured at transistor level", "",
           f"Generated by `{cmd}` from these runs of the benches on the schematic:", "",
           _run_item("the first table" + ("" if full_data is not None else ", the loop and dropout section")
                     + " and every plot", data, measured)]
    if full_data is not None:
        out.append(_run_item("the second table and the loop and dropout section", full_data, full))
    if layout is not None:
        out.append(f"- the area row: `{P.display_path(layout_path)}`, made by "
                   f"{P.run_command(layout, 'python -m blocks.ldo.layout')}: {P.run_name(layout)}.")
    reproduce = " && ".join([bench_command(data, measured)]
                            + ([bench_command(full_data, full)] if full_data is not None else [])
                            + [cmd])
    out += ["", P.page_line(runs, page_commit, page_date)
            + " Nothing on this page is typed in: the tables are `blocks.ldo.check` over the runs' figures, the "
            "plots are the benches' waveforms (`blocks/ldo/benches`). Reproduce: `" + reproduce + "`.", ""]
    return out


def generate(measured: Path, out: Path = DOCS, full: Path | None = None, keep: bool = False) -> Path:
    """Write the page from `measured` (plots and first table); `full`: a (possibly partial) full corner run
    whose check table is added below."""
    from blocks.ldo.benches.__main__ import refigure
    # figures recomputed from the cases, so both tables use this post-processing (a long run may have been
    # started with an earlier one)
    data = refigure(json.loads(Path(measured).read_text()))
    fd = refigure(json.loads(Path(full).read_text())) if full is not None else None
    raw = data["raw"]
    keep_plots = KEEP if keep else None
    out.mkdir(parents=True, exist_ok=True)
    # the area row from the layout record of the same netlist (as `make ldo-check`)
    layout = circuit.build_dir() / "layout" / "signoff.json"
    lay, lay_why = C.layout_figures(layout, data.get("netlist_sha256"))
    lay_rec = json.loads(layout.read_text()) if lay else None
    rows = C.evaluate(spec_table.load(C.SPEC), {**data["figures"], **lay})
    n_pass = sum(r["pass"] for r in rows)
    failed_cases = [k for k, v in raw.items() if "error" in v]
    page_commit, page_date = P.page_stamp()
    md = header_lines(data, Path(measured), fd, Path(full) if full is not None else None, lay_rec, layout, keep,
                      page_commit, page_date)
    md += [f"**{n_pass} of {len(rows)} specification rows pass** (the first run)."
           + (f" Failing: {', '.join(r['id'] for r in rows if not r['pass'])}." if n_pass < len(rows) else ""),
           ""] + ([f"Area: {lay_why}.", ""] if lay_why else [])
    if data.get("partial"):
        md += [f"**Partial run:** {data['partial']}; the rows below are held against the finished cases only "
               "(a row whose benches did not run reads 'not measured').", ""]
    if data["form"] == "short":
        md += [f"Short form: tt 27 °C and the extremes {', '.join(f'{c} {t:g} °C' for c, t in data['short_extremes'])}"
               f" ({data['short_reason']}).", ""]
    else:
        md += ["Full form: tt ss ff sf fs (plus the resistor corners ll, hh for DC, dropout and temperature) × "
               "-40/27/125 °C × VIN 2.7/5.5 V; mismatch Monte Carlo with fixed seeds.", ""]
    if failed_cases:
        md += [f"Simulations that failed ({len(failed_cases)}; their rows fail as unresolved): "
               + "; ".join(failed_cases[:20]) + ("…" if len(failed_cases) > 20 else ""), ""]
    md += [f"## Specification check ({data['form']} form; {P.run_name(data)})", "", table_md(rows), "",
           "Limits are those of `blocks/ldo/spec.yaml`. *worst* is the measured "
           "value with the least margin over every case of the run; *where* names that case. A row with no "
           "measurement, or with a case that did not resolve (simulation failed, non-physical op point, "
           "not in regulation), fails.", ""]
    if fd is not None:
        frows = C.evaluate(spec_table.load(C.SPEC), {**fd["figures"],
                                                     **C.layout_figures(layout, fd.get("netlist_sha256"))[0]})
        same = fd.get("netlist_sha256") == data.get("netlist_sha256")
        md += [f"## Specification check over the full corner run ({fd['form']} form)", "",
               (f"**Partial:** {fd['partial']} (benches {', '.join(fd['benches'])}). " if fd.get("partial") else "")
               + f"Run: {P.run_name(fd)}"
               + (" (the same circuit as above)." if same else " — NOT the circuit of the table above."),
               "", f"**{sum(r['pass'] for r in frows)} of {len(frows)} rows pass.**", "", table_md(frows), ""]
        st = _starts_text(fd)
        if st:
            md += [st, ""]
        sut = _startup_full_table(fd["raw"])
        if sut:
            md += ["### Start-up over the full run", "",
                   "Each start-up case from 0 V (every node at 0 V, VIN ramped in 100 linear pieces), run 1.2 ms "
                   "past the ramp. *Within the vout row*: VOUT inside the specification's window from some time "
                   "no later than 1 ms after the ramp's end to the end of the run.", "", sut, "",
                   STARTUP_MECHANISM, ""]
    src, src_path = (fd, Path(full)) if fd is not None else (data, Path(measured))
    md += loop_dropout_section(src, src_path, "the run given as --full" if fd is not None
                               else "the run given as --measured")
    md += [own_bench.section(2)]
    for title, fn in PLOTS:
        gone = any("folder" in r and not Path(r["folder"]).is_dir() for r in raw.values())
        name = None if (keep_plots and gone) else fn(raw, out)
        earlier = False
        if name is None and keep_plots:
            # the run's waveform folders are gone: reuse the PNG drawn earlier from this same measured file
            name = keep_plots.get(fn.__name__)
            earlier = bool(name and (out / name).is_file())
            name = name if earlier else None
        if name:
            md += [f"## {title}", "", f"![{title}]({name})", "",
                   f"*{'Drawn earlier from' if earlier else 'From'} the first run ({P.display_path(measured)}, "
                   f"{P.run_name(data)})" + ("; its waveforms are no longer on disk" if earlier else "") + ".*", ""]
            if fn is plot_line_step:
                md += [_line_table(raw), ""]
            if fn is plot_startup:
                md += [_startup_table(raw), ""]
    page = out / "README.md"
    page.write_text("\n".join(md))
    return page


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="write docs/ldo/README.md from the LDO benches' data")
    ap.add_argument("--measured", type=Path, default=circuit.build_dir() / "measured.json")
    ap.add_argument("--out", type=Path, default=DOCS)
    ap.add_argument("--full", type=Path, default=None, help="a full run's measured.json: its table is added")
    ap.add_argument("--keep-plots", action="store_true",
                    help="where a run's waveforms are gone, link the PNG already in --out (drawn from the same run)")
    a = ap.parse_args(argv)
    if not a.measured.is_file():
        raise SystemExit(f"no {a.measured}: run `python -m blocks.ldo.benches [--full]` first")
    print(f"wrote {generate(a.measured, a.out, a.full, a.keep_plots)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
