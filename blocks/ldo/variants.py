"""Variants of joltkit_ldo measured beside the circuit and not kept: the figures the LDO page quotes for them.

    .venv/bin/python -m blocks.ldo.variants [--jobs N] [--only NAME,...] [--out FILE]
                                             # -> build/ldo/variants/variants.json and a table on stdout
    .venv/bin/python -m blocks.ldo.variants --ramps [--jobs N]
                                             # the dropout bench's ramp time against the figure (the circuit)

Each variant is the circuit of blocks/ldo/circuit.py with some Design fields changed and, for the undershoot
helper, devices added after `build_into` (a schematic of its own, never the committed one). Every variant runs
the same cases with the benches' decks and every op from the block's own start (blocks.ldo.benches.run with
`todo`): the load step from 1 µA at 2.7 V (tt 27 °C, fs 125 °C), the loop at ff −40 °C 5.5 V and sf −40 °C
2.7 V at the four loads of the pm row, the loop at sf −40 °C 2.2 and 2.3 V at 20 mA (between the dropout point
and 2.7 V) and the dropout at ss, hh and fs 125 °C. `circuit` is the circuit itself, run beside them.

`--ramps`: the dropout deck of the benches on the circuit at RAMP_POINTS, its VIN ramp 2.7 → 1.7 V taking each
of RAMP_TIMES (the bench takes decks.DROP_T_RAMP), each from the same start state and judged by the bench's own
post-processing: how slow the ramp must be for the figure to be a DC one.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable

from blocks.ldo import check as C
from blocks.ldo import circuit
from blocks.ldo.benches import __main__ as B
from blocks.ldo.benches import decks as D
from joltkit import provenance
from joltkit.schematic import export_netlist
from joltkit.sim import ngspice as ng
from joltkit.sim import opstate

RAMP_TIMES = (5e-3, 25e-3, 50e-3, 100e-3)          # s: VIN 2.7 → 1.7 V
RAMP_POINTS = (("hh", 125.0), ("fs", 125.0), ("tt", 27.0))


def _undershoot_helper(k: circuit.Builder) -> None:
    """A VOUT fall couples through CU (2 MiM units) onto ug, biased from the 40 nA diode MU0 (4 units) through
    RU (30 units, about 11 MΩ); MU1 (0.5/16, about 1.25 nA at DC) then sources current into nr, Cz's top
    plate, so Cz is charged by the helper instead of by the amplifier."""
    v, g = "VIN", "VSS"
    k.pfet("XMU0", "ub", "ub", v, v, 2, 8, mult=4)
    k.nfet("XMU2", "ub", "nb", g, g, 2, 8)
    k.res("XRU", "ub", "ug", 30, circuit.UNIT_B)
    k.mim("XCU", "VOUT", "ug", 29, 29, 2)
    k.pfet("XMU1", "nr", "ug", v, v, 0.5, 16)


# name -> (what it changes, Design fields, extra devices or None)
VARIANTS: dict[str, tuple[str, dict, Callable | None]] = {
    "circuit": ("the circuit of blocks/ldo/circuit.py", {}, None),
    "small_cz": ("Cz 6 stacked units (≈ 20 pF), Rzs 3 units, MZ1 5 units", {"n_cz": 6, "n_rzs": 3, "n_ztri": 5},
                 None),
    "undershoot_helper": ("an undershoot helper charging Cz (CU 2 units, RU 30 units, MU1 into nr)", {},
                          _undershoot_helper),
    "no_ce2": ("no lag on the pull-down's gate (CE2 removed)", {"n_ce2": 0}, None),
    "half_pull": ("the pull-down's mirror gain halved (ME4 6 units) instead of CE2", {"n_ce2": 0, "n_pull": 6},
                  None),
}


def cases() -> list[B.Case]:
    """The cases every variant runs (see the module doc)."""
    c = B._c
    out = [c("step", corner, t, 2.7, ilo=1e-6) for corner, t in (("tt", 27), ("fs", 125))]
    out += [c("loop", corner, t, v, iload=il) for corner, t, v in (("ff", -40, 5.5), ("sf", -40, 2.7))
            for il in B.AC_LOADS]
    out += [c("loop", "sf", -40, v, iload=B.D.I_MAX) for v in (2.2, 2.3)]
    out += [c("dropout", corner, 125, B.D.VIN_MIN) for corner in ("ss", "hh", "fs")]
    return out


def netlist(name: str, root: Path) -> Path:
    """The LVS netlist of variant `name`, written under root/name (its own schematic)."""
    _, fields, extra = VARIANTS[name]
    d = dataclasses.replace(circuit.Design(), **fields)
    k = circuit.Builder()
    circuit.build_into(k, d)
    if extra is not None:
        extra(k)
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    sch = folder / f"{circuit.NAME}.sch"
    k.s.write(sch)
    return export_netlist(sch, folder)


def figures(out: dict) -> dict:
    """{case label: {pm, fc, undershoot, overshoot, dropout, error}} of one variant's run."""
    res = {}
    for label, r in out["raw"].items():
        keep = {k: r[k] for k in ("pm", "gm", "fc", "undershoot", "overshoot", "dropout") if k in r}
        if "error" in r:
            keep["error"] = str(r["error"])[:160]
        res[label] = keep
    return res


def run(names, jobs: int | None, root: Path, progress=print) -> dict:
    todo = cases()
    data = {"date": provenance.now(), "circuit_rev": B._rev(), "cases": [x.label for x in todo], "variants": {}}
    for name in names:
        t0 = time.monotonic()
        net = netlist(name, root)
        out = B.run("short", jobs=jobs, root=root / name, todo=todo, netlist=net, progress=lambda s: None)
        data["variants"][name] = {"what": VARIANTS[name][0], "netlist_sha256": out["netlist_sha256"],
                                  "figures": figures(out), "seconds": time.monotonic() - t0}
        progress(f"{name}: {time.monotonic() - t0:.0f} s")
    return data


def table(data: dict) -> str:
    """The variants side by side: one line per case, one column per variant."""
    names = list(data["variants"])
    lines = ["case".ljust(44) + "".join(n[:18].rjust(20) for n in names)]
    for lab in data["cases"]:
        cells = []
        for n in names:
            f = data["variants"][n]["figures"].get(lab, {})
            if "pm" in f:
                cells.append(f"{f['pm']:.1f}° {f['fc'] / 1e3:.1f}k")
            elif "undershoot" in f:
                cells.append(f"{f['undershoot'] * 1e3:.0f}/{f['overshoot'] * 1e3:.0f} mV")
            elif "dropout" in f and not math.isnan(f["dropout"]):
                cells.append(f"{f['dropout'] * 1e3:.0f} mV")
            else:
                cells.append("failed" if f.get("error") else "—")
        lines.append(lab[:43].ljust(44) + "".join(x.rjust(20) for x in cells))
    return "\n".join(lines)


def ramp_study(root: Path, jobs: int | None, progress=print) -> dict:
    """The dropout figure of the circuit at RAMP_POINTS for each ramp time of RAMP_TIMES (see the module doc)."""
    root.mkdir(parents=True, exist_ok=True)
    lvs = circuit.write(None, sch=root / f"{circuit.NAME}.sch", outdir=root)
    net = D.sim_netlist(lvs, root / "joltkit_ldo_sim.spice")
    starts = {}

    def start(pt):
        key = B.StateKey(pt[0], pt[1], D.VIN_MIN, D.DROP_IOUT)
        starts[pt] = B.run_start(key, net, root / "start" / key.folder)

    with ThreadPoolExecutor(max_workers=jobs or ng.default_workers()) as pool:
        list(pool.map(start, RAMP_POINTS))
    out: dict = {}

    def one(job):
        (corner, temp), t_ramp = job
        label = f"{corner} {temp:g}C ramp {t_ramp * 1e3:g} ms"
        st = starts[(corner, temp)]
        if "state" not in st:
            out[label] = {"error": st.get("error", "start failed")}
            return
        folder = root / "ramps" / label.replace(" ", "_")
        mos = corner if corner in B.MOS else "tt"
        d = D.dropout(net, Path(st["state"]), t_ramp=t_ramp)(ng.Point(mos, temp, D.VIN_MIN))
        deck = ng.write_deck(folder, d.body, mos, temp, d.supplies, d.control, d.measures, title=label)
        B._lib_section(deck, corner)
        r = ng.run(deck, 3600, allow_failed=True, expect=list(d.measures))
        res = {"values": r.values, "folder": str(folder),
               "op": {**opstate.summary(opstate.read(folder / D.OP_NODES)), "state_vout": st["vout"]}}
        fig: dict = {}
        rec = B._case_figures(B._c("dropout", corner, temp, D.VIN_MIN), res, fig, {}, *C.row_limits("vout"))
        out[label] = {"t_ramp": t_ramp, "dropout": rec["dropout"], "vout_2p7": rec["vout_2p7"],
                      "suspect": fig["dropout"][0].get("suspect")}
        progress(f"{label}: dropout {rec['dropout'] * 1e3:.1f} mV ({r.seconds:.0f} s)")

    with ThreadPoolExecutor(max_workers=jobs or ng.default_workers()) as pool:
        list(pool.map(one, [(p, t) for p in RAMP_POINTS for t in RAMP_TIMES]))
    return {"date": provenance.now(), "circuit_rev": B._rev(), "bench_ramp": D.DROP_T_RAMP,
            "ramps": dict(sorted(out.items()))}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--only", default=",".join(VARIANTS))
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--ramps", action="store_true", help="the dropout ramp-time study instead of the variants")
    a = ap.parse_args(argv)
    if a.ramps:
        data = ramp_study(circuit.build_dir() / "variants" / "ramps", a.jobs)
        path = a.out or circuit.build_dir() / "variants" / "ramps.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, ensure_ascii=False, default=B._json_default))
        for k, v in data["ramps"].items():
            print(f"{k:30s} " + (f"{v['dropout'] * 1e3:7.1f} mV" if "dropout" in v else v["error"]))
        print(f"wrote {path}")
        return 0
    names = [x.strip() for x in a.only.split(",") if x.strip()]
    bad = [x for x in names if x not in VARIANTS]
    if bad:
        raise SystemExit(f"unknown variant(s) {bad}; known: {', '.join(VARIANTS)}")
    root = circuit.build_dir() / "variants"
    data = run(names, a.jobs, root)
    path = a.out or root / "variants.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, ensure_ascii=False, default=B._json_default))
    print(table(data))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
