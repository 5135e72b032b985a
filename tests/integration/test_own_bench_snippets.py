"""The "In your own bench" snippets run as they are written (blocks/ldo/own_bench.py), on the page text itself.

The snippets are taken from `own_bench.section()` and from the committed pages that carry the section
(docs/ldo/README.md, docs/ldo/datasheet.md): each page must hold section()'s text exactly (at some heading
level), and its snippets are run like section()'s. Each snippet is written into a run folder of this module's
own with the netlist it names (build/ldo/joltkit_ldo.spice, exported here by blocks.ldo.circuit.write), the
`.spiceinit` the ldo-spiceinit snippet copies, plus `set num_threads=1`, and ngspice runs it in batch mode. A
point of a table in the text is run by changing only the snippet's corner, `.temp`, VIN and the load's (last)
value; every figure must come back as the table gives it (1 mV), and VOUT inside the specification's window
where the text says the block regulates, outside it where the text says the op lands elsewhere. The Verilog-A
snippets are compiled with openvaf and run; so is the charge pump's include block of docs/cp2x/README.md (its
`.lib`, `.include` and `XDUT` lines with a supply, a clock and 100 µA for 1.5 µs).

The model library: the snippets' `.lib` line names the kit's combined library, whose legacy discrete models
(SRAM, SONOS, RF cells: no device of the snippets) take most of each deck's run time here. The LDO's decks run
with the project's model library in its place (joltkit.sim.ngspice.model_library: the same file without those
includes; blocks.ldo.recipe.with_library changes that line alone, its section kept), except the ldo-op snippet
at its written point, which runs as written, kit library and all, and must print the same VOUT, every digit,
as with the project's library. The legacy-free library's devices are held equal to the kit's at four corners
by tests/integration/test_model_library.py. The charge pump's include block runs as written.

Identical decks run once, and so do the recipe's points (the pages' snippets are section()'s when the pages
are current, which each check asserts before it runs).
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blocks.cp2x import circuit as cp_circuit
from blocks.ldo import circuit
from blocks.ldo import own_bench as O
from blocks.ldo import recipe as R
from joltkit import tools
from joltkit.sim import ngspice as ng
from joltkit.spec import table as spec_table
from joltkit.verify.lvs import subckt_pins

pytestmark = pytest.mark.tools

REPO = Path(__file__).resolve().parents[2]
PAGES = {"README": REPO / "docs" / "ldo" / "README.md", "datasheet": REPO / "docs" / "ldo" / "datasheet.md"}
CP2X_PAGE = REPO / "docs" / "cp2x" / "README.md"
LDO_SPEC = spec_table.load(REPO / "blocks" / "ldo" / "spec.yaml").row("vout").limits
CP2X_SPEC = spec_table.load(REPO / "blocks" / "cp2x" / "spec.yaml").row("vout_100u").limits
TOL = 1e-3            # V: a figure against the table in the text
WORKERS = 2           # ngspice processes at a time, one thread each
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's gmin stepping prints "Warning: singular matrix" on the resistor strings on its way to a solution
# (the text says so); every other error pattern of the project's runs fails the run
HARD_ERRORS = tuple(p for p in ng.ERROR_PATTERNS if "singular" not in p)

_SNIPPET = re.compile(r"^<!-- snippet: ([\w-]+) -->\n```(\w*)\n(.*?)\n```$", re.M | re.S)


def snippets(text: str) -> dict[str, tuple[str, str]]:
    """{marker: (language, code)} of every marked fenced block in `text` (a marker used twice fails)."""
    out: dict[str, tuple[str, str]] = {}
    for m in _SNIPPET.finditer(text):
        assert m.group(1) not in out, f"snippet marker {m.group(1)!r} used twice"
        out[m.group(1)] = (m.group(2), m.group(3) + "\n")
    return out


def _sub(code: str, pattern: str, repl: str) -> str:
    new, n = re.subn(pattern, repl, code, flags=re.M)
    assert n == 1, f"the snippet has {n} lines matching {pattern!r}, expected one:\n{code}"
    return new


def at(code: str, point) -> str:
    """The snippet at `point` = (corner, °C, VIN, load): only those four values changed."""
    corner, temp, vin, iload = point
    code = _sub(code, r"^(\.lib \S+ )\w+$", rf"\g<1>{corner}")
    code = _sub(code, r"^\.temp \S+$", f".temp {temp:g}")
    code = _sub(code, r"^(VIN vin 0 (?:DC |PWL\(.* ))[^\s)]+(\)?)$", rf"\g<1>{O.spice_num(vin)}\g<2>")
    return _sub(code, r"^(ILOAD out 0 (?:DC |PWL\(.* ))[^\s)]+(\)?)$", rf"\g<1>{O.spice_num(iload)}\g<2>")


def with_prints(code: str, nets) -> str:
    """The deck with `print v(x1.<net>)` for each net before its `.endc`."""
    lines = "".join(f"print v(x1.{n})\n" for n in nets)
    return _sub(code, r"^\.endc$", lines + ".endc")


def value(log: str, name: str) -> float:
    m = re.search(rf"^{re.escape(name)}\s*=\s*({_NUM})", log, re.M)
    assert m, f"no {name} in the ngspice output:\n{log[-3000:]}"
    return float(m.group(1))


class Runner:
    """ngspice runs in folders under one root, each deck (with its .spiceinit and files) once; a deck's `.lib`
    line loads `lib` in its place unless the run is `as_written` (lib None: every deck as written)."""

    def __init__(self, root: Path, lib: Path | None = None):
        self.root = root
        self.lib = lib
        self.cache: dict[str, str] = {}
        self.lock = threading.Lock()
        self.n = 0

    def _folder(self) -> Path:
        with self.lock:
            self.n += 1
            return self.root / f"run{self.n:03d}"

    def run(self, deck: str, spiceinit: str, files: dict[str, Path], must_fail: bool = False,
            as_written: bool = False) -> str:
        """ngspice -b on `deck` in a fresh folder holding `files` (relative path -> source); its output.
        The run must succeed, or with `must_fail` end in an error."""
        if self.lib is not None and not as_written and re.search(r"^\.lib ", deck, re.M):
            deck = R.with_library(deck, self.lib)
        key = hashlib.sha256(json.dumps([deck, spiceinit, sorted((k, str(v)) for k, v in files.items()),
                                         must_fail]).encode()).hexdigest()
        with self.lock:
            if key in self.cache:
                return self.cache[key]
        folder = self._folder()
        for rel, src in files.items():
            (folder / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, folder / rel)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit)
        ng.one_thread(folder)
        (folder / "deck.spice").write_text(deck)
        # the timeout only guards against a hung ngspice; nothing is judged on time
        res = tools.run("ngspice", ["-b", "deck.spice"], folder / "deck.log", cwd=folder, timeout=1800,
                        env=ng.RUN_ENV, check=False)
        text = res.stdout + "\n" + res.stderr
        errors = [ln.strip() for ln in text.splitlines() if any(re.match(p, ln, re.I) for p in HARD_ERRORS)]
        if must_fail:
            assert res.returncode != 0 or errors, f"ngspice ran {folder / 'deck.spice'} without an error"
        else:
            assert res.returncode == 0 and not errors, \
                f"ngspice exit {res.returncode} on {folder / 'deck.spice'}: {errors[:3]}\n{deck}"
        with self.lock:
            self.cache[key] = text
        return text

    def run_many(self, decks: list[str], spiceinit: str, files: dict[str, Path]) -> list[str]:
        with ThreadPoolExecutor(WORKERS) as ex:
            return list(ex.map(lambda d: self.run(d, spiceinit, files), decks))


def sh(code: str, cwd: Path) -> str:
    """A sh snippet run by bash in `cwd` (PDK_ROOT as set; python3 the project's)."""
    env = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    r = subprocess.run(["bash", "-e", "-c", code], cwd=cwd, env=env, capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, f"sh snippet failed (exit {r.returncode}):\n{code}\n{r.stdout}\n{r.stderr}"
    return r.stdout


# ----------------------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def env(tmp_path_factory):
    """The LDO netlist exported into this module's folder, the runner, and the folder's root."""
    root = tmp_path_factory.mktemp("own_bench")
    net = circuit.write(sch=root / "sch" / f"{circuit.NAME}.sch", outdir=root / "build" / "ldo")
    return {"root": root, "netlist": net, "runner": Runner(root / "runs", lib=ng.model_library())}


def _spiceinit(snips, env) -> str:
    """The .spiceinit the ldo-spiceinit snippet writes (run in a folder of its own)."""
    lang, code = snips["ldo-spiceinit"]
    assert lang == "sh"
    folder = env["root"] / f"spiceinit_{hashlib.sha256(code.encode()).hexdigest()[:8]}"
    folder.mkdir(exist_ok=True)
    sh(code, folder)
    text = (folder / ".spiceinit").read_text()
    assert "ngbehavior=hsa" in text
    return text


def _spice(snips, marker) -> str:
    lang, code = snips[marker]
    assert lang == "spice", f"{marker}: fenced as {lang!r}"
    return code


def _ldo_files(code: str, env) -> dict[str, Path]:
    m = re.search(r"^\.include (\S+)$", code, re.M)
    assert m and m.group(1) == O.NETLIST, f"the snippet includes {m and m.group(1)!r}, not {O.NETLIST}"
    return {O.NETLIST: env["netlist"]}


# ----------------------------------------------------------------------------- the checks

def check_port_order(snips, env) -> None:
    pins = subckt_pins(env["netlist"].read_text(), circuit.NAME)
    for marker in ("ldo-op", "ldo-start", "ldo-op-state"):
        x1 = re.search(rf"^X1 (.+) {circuit.NAME}$", _spice(snips, marker), re.M)
        assert x1 and len(x1.group(1).split()) == len(pins), f"{marker}: X1 line does not match {pins}"


def check_needs_spinit(snips, env) -> None:
    """Without the kit's spinit ngspice stops at the pass device, as the text says."""
    code = _spice(snips, "ldo-op")
    log = env["runner"].run(code, "", _ldo_files(code, env), must_fail=True)
    assert "could not find a valid modelname" in log and "x1.xmp" in log.lower(), log[-2000:]


def check_op_tt(snips, env) -> None:
    code = _spice(snips, "ldo-op")
    points = list(O.OP_TT)
    assert O.DEFAULT_POINT in points and at(code, O.DEFAULT_POINT) == code, \
        "the ldo-op snippet is not written at one of the table's points"
    logs = env["runner"].run_many([at(code, p) for p in points], _spiceinit(snips, env), _ldo_files(code, env))
    # the snippet as written (the kit's library) prints what the project's library gave at that point
    assert re.search(rf"^\.lib {re.escape(O.LIB)} \w+$", code, re.M), \
        "the ldo-op snippet does not load the kit's library"
    written = env["runner"].run(code, _spiceinit(snips, env), _ldo_files(code, env), as_written=True)
    at_written = logs[points.index(O.DEFAULT_POINT)]
    got = re.search(rf"^v\(out\)\s*=\s*({_NUM})", written, re.M)
    want = re.search(rf"^v\(out\)\s*=\s*({_NUM})", at_written, re.M)
    assert got and want and got.group(1) == want.group(1), \
        f"as written VOUT {got and got.group(1)}, with the project's library {want and want.group(1)}"
    bad = []
    for p, log in zip(points, logs):
        v = value(log, "v(out)")
        if not (LDO_SPEC["min"] <= v <= LDO_SPEC["max"] and abs(v - O.OP_TT[p]) <= TOL):
            bad.append(f"{p}: VOUT {v:.6f} V, the text {O.OP_TT[p]:.6f} V")
    assert not bad, "plain op at tt 27 °C:\n" + "\n".join(bad)


def _check_missed(code: str, table: dict, snips, env, what: str) -> None:
    points = list(table)
    decks = [with_prints(at(code, p), [net[0]] if net else []) for p, (_, net) in table.items()]
    logs = env["runner"].run_many(decks, _spiceinit(snips, env), _ldo_files(code, env))
    bad = []
    for p, log in zip(points, logs):
        want, net = table[p]
        v = value(log, "v(out)")
        if LDO_SPEC["min"] <= v <= LDO_SPEC["max"] or abs(v - want) > TOL:
            bad.append(f"{p}: VOUT {v:.6f} V, the text {want:.6f} V (lands elsewhere)")
        if net:
            vn = value(log, f"v(x1.{net[0]})")
            if abs(vn) < 1e3 or not math.isclose(vn, net[1], rel_tol=1e-3):
                bad.append(f"{p}: net {net[0]} at {vn:.6g} V, the text {net[1]:.6g} V")
    assert not bad, f"{what}:\n" + "\n".join(bad)


def check_op_missed(snips, env) -> None:
    _check_missed(_spice(snips, "ldo-op"), O.OP_MISSED, snips, env, "plain op where the text says it misses")


def check_nodeset_missed(snips, env) -> None:
    code = _sub(_spice(snips, "ldo-op"), r"^(X1 .*)$", rf"\g<1>\n{O.NODESET}")
    _check_missed(code, O.NODESET_MISSED, snips, env, f"op with {O.NODESET} where the text says it misses")


def check_recipe(snips, env) -> None:
    """The recipe (ldo-start, ldo-state, ldo-op-state) as the text writes it, then at each point of its table
    (blocks.ldo.recipe.run_point: the same snippets with only corner, .temp, VIN and load changed): VOUT as the
    table gives it (1 mV), inside the window, every node of the op within the rails."""
    assert _spice(snips, "ldo-start") == O.start_snippet() + "\n"
    assert snips["ldo-state"] == ("sh", O.state_snippet() + "\n")
    assert _spice(snips, "ldo-op-state") == O.op_state_snippet() + "\n"
    assert O.DEFAULT_POINT in O.RECIPE
    points = list(O.RECIPE)
    # the snippets are the code's (asserted above), so a page's recipe runs the same decks as section()'s:
    # they run once per module (as the runner's identical decks do), kept in env
    key = ("recipe", tuple(points))
    if key not in env:
        with ThreadPoolExecutor(WORKERS) as ex:
            env[key] = list(ex.map(lambda k: R.run_point(points[k], env["netlist"], env["root"] / "recipe" / f"p{k}",
                                                         lib=env["runner"].lib), range(len(points))))
    res = env[key]
    bad = []
    for p, r in zip(points, res):
        if r["why"] or abs(r["vout"] - O.RECIPE[p]) > TOL:
            bad.append(f"{p}: {r.get('vout')} V, the text {O.RECIPE[p]:.6f} V: {r['why'] or 'differs'}")
    assert not bad, "recipe:\n" + "\n".join(bad)


def _va_defaults() -> dict[str, float]:
    text = (REPO / O.VA).read_text()
    return {m.group(1): float(m.group(2))
            for m in re.finditer(rf"^\s*parameter real (\w+) = ({_NUM})", text, re.M)}


def check_va(snips, env) -> None:
    lang, compile_code = snips["ldo-va-compile"]
    assert lang == "sh"
    code = _spice(snips, "ldo-va")
    ports = re.search(r"^\s*module (\w+)\(([^)]*)\);", (REPO / O.VA).read_text(), re.M)
    assert ports and ports.group(1) in code, f"the snippet does not name module {ports and ports.group(1)}"
    n1 = re.search(r"^N1 (.+) (\S+)$", code, re.M)
    assert n1 and len(n1.group(1).split()) == len(ports.group(2).split(",")), "N1 line against the module's ports"
    folder = env["root"] / f"va_{hashlib.sha256((compile_code + code).encode()).hexdigest()[:8]}"
    (folder / "blocks" / "ldo").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(REPO / O.VA, folder / O.VA)
    sh(compile_code, folder)
    osdi = folder / O.OSDI
    assert osdi.is_file(), f"the compile snippet wrote no {O.OSDI}"
    files = {O.OSDI: osdi}
    runner = env["runner"]
    # as written: the module's defaults, reached by source stepping
    log = runner.run(code, "", files)
    v = value(log, "v(out)")
    assert LDO_SPEC["min"] <= v <= LDO_SPEC["max"] and abs(v - O.VA_VOUT) <= TOL, f"model VOUT {v:.6f} V"
    assert "source stepping completed" in log.lower()
    # `osdi` in a .spiceinit instead of pre_osdi in the control block
    pre = re.search(r"^pre_osdi (\S+)$", code, re.M)
    assert pre and pre.group(1) == O.OSDI
    log2 = runner.run(_sub(code, r"^pre_osdi \S+\n", ""), f"osdi {O.OSDI}\n", files)
    assert abs(value(log2, "v(out)") - v) <= 1e-6
    # the .model line printed from a model.json with the module's parameters (v0 moved to 1.79 V)
    lang, params_code = snips["ldo-va-params"]
    assert lang == "sh"
    params = {**_va_defaults(), "v0": 1.79}
    (folder / O.MODEL_JSON).write_text(json.dumps({"params": params}))
    model_line = sh(params_code, folder).strip()
    assert model_line.startswith(".model ") and len(model_line.split()) == 3 + len(params), model_line
    log3 = runner.run(_sub(code, r"^\.model .*$", model_line), "", files)
    assert abs(value(log3, "v(out)") - 1.79) <= 2e-3, "the fitted .model line did not take effect"


CHECKS = (check_port_order, check_needs_spinit, check_op_tt, check_op_missed, check_nodeset_missed, check_recipe,
          check_va)


# ----------------------------------------------------------------------------- tests on section()'s snippets

@pytest.fixture(scope="module")
def section_snips():
    s = snippets(O.section())
    assert set(s) == set(O.MARKERS), f"section() has snippets {sorted(s)}, expected {sorted(O.MARKERS)}"
    return s


def test_netlist_port_order_is_the_sections(section_snips, env):
    pins = subckt_pins(env["netlist"].read_text(), circuit.NAME)
    assert f".subckt {circuit.NAME} {' '.join(pins)}" in O.section()
    check_port_order(section_snips, env)


def test_without_the_kit_spinit_ngspice_stops(section_snips, env):
    check_needs_spinit(section_snips, env)


def test_plain_op_lands_at_tt_27(section_snips, env):
    check_op_tt(section_snips, env)


def test_plain_op_misses_where_the_text_says(section_snips, env):
    check_op_missed(section_snips, env)


def test_nodeset_misses_where_the_text_says(section_snips, env):
    check_nodeset_missed(section_snips, env)


def test_recipe_lands_where_the_text_says(section_snips, env):
    check_recipe(section_snips, env)


def test_verilog_a_view(section_snips, env):
    check_va(section_snips, env)


# ----------------------------------------------------------------------------- the pages

def _holds_section(text: str) -> bool:
    return any(O.section(level) in text for level in range(1, 6))


@pytest.mark.parametrize("page", sorted(PAGES))
def test_page_holds_the_section(page):
    path = PAGES[page]
    assert path.is_file(), f"{path.relative_to(REPO)} is missing"
    held = _holds_section(path.read_text())
    assert held, (f"{path.relative_to(REPO)} does not hold blocks/ldo/own_bench.section()'s text exactly "
                  "(at any heading level): regenerate the page")


@pytest.mark.parametrize("page", sorted(PAGES))
def test_page_snippets_run(page, env):
    path = PAGES[page]
    s = snippets(path.read_text()) if path.is_file() else {}
    missing = [m for m in O.MARKERS if m not in s]
    assert not missing, f"{path.relative_to(REPO)} lacks the snippets {missing}"
    for check in CHECKS:
        check(s, env)


# ----------------------------------------------------------------------------- the charge pump's snippet

def test_cp2x_include_snippet(tmp_path):
    s = snippets(CP2X_PAGE.read_text())
    assert "cp2x-include" in s, "docs/cp2x/README.md has no <!-- snippet: cp2x-include --> block"
    code = s["cp2x-include"][1]
    inc = re.findall(r"^\.include (\S+)$", code, re.M)
    net_rel = f"build/cp2x/{cp_circuit.NAME}.spice"
    assert net_rel in inc, f"the snippet includes {inc}, not {net_rel}"
    assert re.search(rf"^XDUT VDD VOUT VSS CLK {cp_circuit.NAME}$", code, re.M)
    net = cp_circuit.export(outdir=tmp_path / "build" / "cp2x")
    assert subckt_pins(net.read_text(), cp_circuit.NAME) == ["VDD", "VOUT", "VSS", "CLK"]
    deck = "\n".join(["* the cp2x include block of docs/cp2x/README.md", code.strip(),
                      "VDD VDD 0 PWL(0 0 100n 1.8)", "VSS VSS 0 0",
                      "VCLK CLK 0 PULSE(0 1.8 25n 100p 100p 24.9n 50n)", "ILOAD VOUT 0 DC 100u",
                      ".control", "option method=gear", "tran 0.5n 1.5u",
                      "meas tran vout_avg avg v(VOUT) from=1.3u to=1.5u", ".endc", ".end", ""])
    log = Runner(tmp_path / "runs").run(deck, "", {net_rel: net})
    v = value(log, "vout_avg")
    assert CP2X_SPEC["min"] <= v <= CP2X_SPEC["max"], f"cp2x VOUT {v:.4f} V at 100 µA, tt 27 °C, 1.8 V, 20 MHz"
