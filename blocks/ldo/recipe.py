"""The designer's recipe of the LDO's page ("Operating point from the block's own start") run as written at
points of the corner grid, and its record.

    .venv/bin/python -m blocks.ldo.recipe [--points all|families|table] [--jobs N] [--out-md FILE] [--out-json FILE]

At each point (corner, °C, VIN, load) the three snippets of blocks/ldo/own_bench.py run in a folder of their
own, with only those four values changed: ldo-start (ngspice: the block starts from 0 V and settles, wrnodev),
ldo-state (bash: the `.ic` lines become `.nodeset` lines), ldo-op-state (ngspice: the op with the state
included; `wrnodev op_nodes.ic` is added before its `.endc` so every node of the op is screened). A point
passes when the op's VOUT lies in the specification's vout window, every node of the op lies within the rails
(joltkit.sim.opstate.off_rails) and the op's VOUT is within 2 mV of the state's. A run that cannot finish
(ngspice or the sed step fails, a file is missing or garbled) is a failing point naming why.

POINTS_ALL is the grid the plain op was measured on: tt ss ff sf fs ll hh × −40/27/125 °C × VIN 2.7/5.5 V ×
0, 1 µA, 20 mA (126 points). FAMILIES are the points where a plain op landed on one of the three non-physical
families (tests/cases/ldo_op) and one where it landed beyond the rails with VOUT looking regulated: CI runs them
(tests/integration/test_ldo_recipe.py); the 126 points are run by this command and recorded in docs/ldo/.

`run` and `run_point` take `lib`, a model library loaded in place of the snippets' `.lib` file (its section
kept): CI's subsets load the project's (joltkit.sim.ngspice.model_library, the kit's combined library without
its legacy discrete models, which no snippet's device uses) to spare each deck the legacy files' load; this
command runs the snippets as written.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from blocks.ldo import circuit
from blocks.ldo import own_bench as O
from blocks.ldo.benches.__main__ import _no_machine_path
from blocks.ldo.benches import decks as D
from joltkit import provenance, tools
from joltkit.pdk import sky130
from joltkit.sim import ngspice as ng
from joltkit.sim import opstate

REPO = Path(__file__).resolve().parents[2]
POINTS_ALL = [(c, t, v, i) for c, t, v, i in product(("tt", "ss", "ff", "sf", "fs", "ll", "hh"), (-40, 27, 125),
                                                          (2.7, 5.5), (0.0, 1e-6, 20e-3))]
FAMILIES = [("tt", -40, 2.7, 0.0),      # Rup string inner nets at ±1.4e15 V
            ("tt", -40, 5.5, 0.0),      # the Rs unit's node at 27.77 kV
            ("tt", 125, 5.5, 1e-6),     # divider string at −3.1 kV
            ("ss", 125, 5.5, 20e-3)]    # ns5 at 111 kV with VOUT 1.78 V (looks regulated)
STATE_TOL = 2e-3          # V: the op's VOUT against the state's
OP_NODES = "op_nodes.ic"
WINDOW = D.SPEC.row("vout").limits


def _num(log: str, name: str) -> float:
    m = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise ValueError(f"no `{name} = ...` in the ngspice output")
    return float(m.group(1))


def _ngspice(folder: Path, deck: str, timeout: float) -> str:
    """Run `deck` in `folder` by ngspice.run (one thread; a non-zero exit, an error line of
    ngspice.ERROR_PATTERNS or a time-out raises ToolError) and return its output."""
    (folder / "deck.spice").write_text(deck)
    r = ng.run(folder / "deck.spice", timeout)
    return r.log.read_text()


def judge(vin: float, vout: float, state_vout: float | None, op: dict | None) -> str | None:
    """Why the recipe's op at a point does not land, or None: a node beyond the rails (opstate.off_rails), the
    op's VOUT more than STATE_TOL from the state's (or no state VOUT), VOUT outside the vout window."""
    why = opstate.off_rails(op, vin)
    if why:
        return why
    if state_vout is None or not abs(vout - state_vout) <= STATE_TOL:
        return f"op VOUT {vout:.4f} V against the state's {state_vout} V (more than {STATE_TOL * 1e3:g} mV apart)"
    if not WINDOW["min"] <= vout <= WINDOW["max"]:
        return f"VOUT {vout:.4f} V outside the vout window {WINDOW['min']:g} … {WINDOW['max']:g} V"
    return None


def with_library(deck: str, lib: Path | None) -> str:
    """`deck` with its one `.lib FILE SECTION` line loading `lib` instead (None: `deck` as it is)."""
    if lib is None:
        return deck
    new, n = re.subn(r"^\.lib \S+ (\w+)$", lambda m: f".lib {lib} {m.group(1)}", deck, flags=re.M)
    if n != 1:
        raise ValueError(f"the deck has {n} `.lib FILE SECTION` lines, expected one")
    return new


def run_point(point, netlist: Path, folder: Path, timeout: float = 1800, lib: Path | None = None) -> dict:
    """The recipe at `point` in `folder` (netlist: the block's exported netlist; lib: the module doc). Returns
    {"point", "vout", "state_vout", "op" (summary), "why" (None when it passes), "seconds"}."""
    t0 = time.monotonic()
    corner, temp, vin, iload = point
    out: dict = {"point": list(point)}
    try:
        for f in (folder / "start", folder / "op"):
            f.mkdir(parents=True, exist_ok=True)
            (f / Path(O.NETLIST)).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(netlist, f / O.NETLIST)
            (f / ".spiceinit").write_text(sky130.paths()["spinit"].read_text())
        _ngspice(folder / "start", with_library(O.start_snippet(point), lib), timeout)
        subprocess.run(["bash", "-e", "-c", O.state_snippet()], cwd=folder / "start", check=True, timeout=60,
                       capture_output=True, text=True)
        state = folder / "start" / O.STATE_NS
        state_nodes = opstate.read(folder / "start" / O.STATE_IC)
        shutil.copyfile(state, folder / "op" / O.STATE_NS)
        deck = with_library(O.op_state_snippet(point), lib).replace(".endc", f"wrnodev {OP_NODES}\n.endc", 1)
        log = _ngspice(folder / "op", deck, timeout)
        nodes = opstate.read(folder / "op" / OP_NODES)
        s = opstate.summary(nodes, out="out")
        v = _num(log, "v(out)")
        sv = state_nodes.get("out")
        out.update(vout=v, state_vout=sv, op=s, why=judge(vin, v, sv, s))
    except (tools.ToolError, opstate.StateError, ValueError, OSError, subprocess.SubprocessError) as e:
        out["why"] = f"the recipe could not run: {type(e).__name__}: {_no_machine_path(str(e))}"[:300]
    out["seconds"] = time.monotonic() - t0
    return out


def run(points, root: Path, jobs: int = 2, netlist: Path | None = None, progress=print,
        lib: Path | None = None) -> dict:
    """The recipe at every point of `points` (one folder each under `root`), `jobs` at a time, the snippets
    loading `lib` (the module doc; None: as written); the record."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    net = netlist or circuit.write(sch=root / f"{circuit.NAME}.sch", outdir=root)
    stamp = provenance.stamp()
    results: list = [None] * len(points)
    lock, done, t_start = threading.Lock(), [0], time.monotonic()

    def one(k: int) -> None:
        p = points[k]
        r = run_point(p, net, root / re.sub(r"[^A-Za-z0-9_.-]+", "_", "_".join(map(str, p))), lib=lib)
        with lock:
            results[k] = r
            done[0] += 1
            progress(f"[{done[0]}/{len(points)}] {O._point_text(p)}: "
                     f"{'VOUT %.4f V' % r['vout'] if 'vout' in r else ''} {r['why'] or 'lands'} "
                     f"{r['seconds']:.0f} s (elapsed {time.monotonic() - t_start:.0f} s)")

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, range(len(points))))
    return {**stamp, "netlist_sha256": _sha(net), "library": "as written" if lib is None else "project",
            "points": results,
            "failed": sum(1 for r in results if r["why"]), "seconds": time.monotonic() - t_start}


def _sha(path: Path) -> str:
    from joltkit import records
    return records.netlist_sha256(path)


def markdown(doc: dict, command: str) -> str:
    pts = doc["points"]
    bad = [r for r in pts if r["why"]]
    vs = [r["vout"] for r in pts if not r["why"]]
    lines = [
        f"# joltkit_ldo: the operating-point recipe at {len(pts)} points",
        "",
        f"Generated by `{command}` (do not edit by hand), commit {doc.get('commit', '?')}, {doc.get('date', '?')}, "
        f"netlist {doc['netlist_sha256'][:12]}, {doc['seconds']:.0f} s.",
        "",
        "The recipe of the LDO's page (\"Operating point from the block's own start\": the snippets ldo-start, "
        "ldo-state and ldo-op-state of blocks/ldo/own_bench.py) run "
        + ("as written" if doc.get("library", "as written") == "as written" else
           "with the project's model library in place of their `.lib` file") +
        " at each point, only the corner, `.temp`, VIN and load changed (blocks/ldo/recipe.py). A point lands "
        "when the op's VOUT lies in the "
        f"specification's window {WINDOW['min']:g} … {WINDOW['max']:g} V, every node of the op within "
        f"−{opstate.MARGIN:g} … VIN + {opstate.MARGIN:g} V, and the op's VOUT within {STATE_TOL * 1e3:g} mV of "
        "the state's.",
        "",
        f"**{len(pts) - len(bad)} of {len(pts)} points land**" + (f"; VOUT {min(vs):.4f} … {max(vs):.4f} V over "
                                                                  "them." if vs else "."),
        "",
    ]
    if bad:
        lines += ["Points that do not land:", "", "| point | why |", "|---|---|"]
        lines += [f"| {O._point_text(tuple(r['point']))} | {r['why']} |" for r in bad]
        lines.append("")
    lines += ["| point | VOUT (V) | highest node | lowest node |", "|---|---|---|---|"]
    for r in pts:
        s = r.get("op") or {}
        hi = f"{s['max'][0]} {s['max'][1]:.4g} V" if s.get("max") else "—"
        lo = f"{s['min'][0]} {s['min'][1]:.4g} V" if s.get("min") else "—"
        lines.append(f"| {O._point_text(tuple(r['point']))} | "
                     f"{r['vout']:.4f}{' (' + r['why'][:60] + ')' if r['why'] else ''} | {hi} | {lo} |"
                     if "vout" in r else f"| {O._point_text(tuple(r['point']))} | {r['why']} | — | — |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--points", choices=("all", "families", "table"), default="all")
    ap.add_argument("--jobs", type=int, default=ng.default_workers())
    ap.add_argument("--root", type=Path, default=circuit.build_dir() / "recipe")
    ap.add_argument("--out-md", type=Path, default=None)
    ap.add_argument("--out-json", type=Path, default=None)
    a = ap.parse_args(argv)
    if a.jobs < 1:
        raise SystemExit(f"--jobs {a.jobs}: need at least 1")
    pts = {"all": POINTS_ALL, "families": FAMILIES, "table": list(O.RECIPE)}[a.points]
    doc = run(pts, a.root, a.jobs)
    cmd = f"python -m blocks.ldo.recipe --points {a.points} --jobs {a.jobs}" + "".join(
        f" {k} {provenance.display_path(v)}" for k, v in (("--out-md", a.out_md), ("--out-json", a.out_json)) if v)
    if a.out_json:
        a.out_json.parent.mkdir(parents=True, exist_ok=True)
        a.out_json.write_text(json.dumps({**doc, "command": cmd}, indent=1, default=float))
    if a.out_md:
        a.out_md.write_text(markdown(doc, cmd))
    print(f"{len(pts) - doc['failed']} of {len(pts)} points land ({doc['seconds']:.0f} s)")
    return 0 if doc["failed"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
