"""blocks/ldo/own_bench.section() without tools: the port order it names is the circuit's, each snippet sits
after its marker in a fence of its language, its tables agree with the specification's window where the text
says the block regulates, and it names no machine path. (tests/integration/test_own_bench_snippets.py runs the
snippets.)"""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.ldo import circuit
from blocks.ldo import own_bench as O
from blocks.ldo.benches import decks as D
from joltkit import project_words as W

REPO = Path(__file__).resolve().parents[2]
TEXT = O.section()
WINDOW = D.SPEC.row("vout").limits
_SNIPPET = re.compile(r"^<!-- snippet: ([\w-]+) -->\n```(\w*)\n(.*?)\n```$", re.M | re.S)


def _snippets(text: str) -> dict[str, tuple[str, str]]:
    return {m.group(1): (m.group(2), m.group(3)) for m in _SNIPPET.finditer(text)}


def test_port_order_is_the_circuits():
    pins = [name for name, _ in circuit.build().ports]
    assert pins == ["VIN", "VOUT", "VSS"]
    assert f"`.subckt {circuit.NAME} {' '.join(pins)}`" in TEXT
    s = _snippets(TEXT)
    for marker in ("ldo-op", "ldo-start", "ldo-op-state"):
        x1 = re.findall(rf"^X1 (.+) {circuit.NAME}$", s[marker][1], re.M)
        assert len(x1) == 1 and x1[0].split() == ["vin", "out", "0"], f"{marker}: {x1}"


def test_each_marker_once_before_its_fence():
    for marker in O.MARKERS:
        assert TEXT.count(f"<!-- snippet: {marker} -->") == 1, marker
    s = _snippets(TEXT)
    assert set(s) == set(O.MARKERS)
    assert all(s[m][0] == O.LANG[m] for m in O.MARKERS), {m: s[m][0] for m in s}
    assert TEXT.count("<!-- snippet:") == len(O.MARKERS)
    # fences open and close in pairs
    assert TEXT.count("\n```") % 2 == 0


def test_snippets_name_the_projects_files_and_kit():
    s = _snippets(TEXT)
    lib = f".lib {O.LIB} "
    for marker in ("ldo-op", "ldo-start", "ldo-op-state"):
        code = s[marker][1]
        assert lib in code and f".include {O.NETLIST}" in code, marker
        assert re.search(r"^COUT out co 1u$", code, re.M) and re.search(r"^RESR co 0 10m$", code, re.M)
    assert O.NETLIST == "build/ldo/joltkit_ldo.spice" and "python -m blocks.ldo.circuit" in TEXT
    assert f"cp {O.SPINIT} .spiceinit" == s["ldo-spiceinit"][1]
    assert f"openvaf {O.VA} -o {O.OSDI}" in s["ldo-va-compile"][1]
    assert f"pre_osdi {O.OSDI}" in s["ldo-va"][1] and "make views" in TEXT and O.MODEL_JSON in TEXT
    # the snippets load the kit's library itself (joltkit.pdk.sky130.paths()["spice_lib"]); the project's own
    # decks load its sections without the legacy models (joltkit.sim.ngspice.model_library)
    assert O.LIB.endswith("sky130A/libs.tech/combined/sky130.lib.spice")


def test_verilog_a_ports_and_module():
    va = (REPO / O.VA).read_text()
    m = re.search(r"^\s*module (\w+)\(([^)]*)\);", va, re.M)
    assert m and m.group(1) == O.VA_MODULE
    assert tuple(p.strip() for p in m.group(2).split(",")) == O.VA_PORTS
    n1 = re.search(r"^N1 (.+) joltkit_ldo_model$", _snippets(TEXT)["ldo-va"][1], re.M)
    assert n1 and len(n1.group(1).split()) == len(O.VA_PORTS)


def test_params_line_from_a_model_json(tmp_path):
    """The ldo-va-params one-liner prints `.model ... name=value ...` from model.json's "params"."""
    (tmp_path / "build" / "ldo" / "views").mkdir(parents=True)
    (tmp_path / O.MODEL_JSON).write_text(json.dumps({"params": {"v0": 1.8047, "a0": 1234.5}, "log": []}))
    code = _snippets(TEXT)["ldo-va-params"][1].replace("python3 ", f"{sys.executable} ", 1)
    out = subprocess.run(["bash", "-e", "-c", code], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert out.stdout.strip() == f".model joltkit_ldo_model {O.VA_MODULE} v0=1.8047 a0=1234.5"


def test_no_machine_paths():
    assert W.findings(TEXT, "own_bench.section()") == []
    for piece in ("/" + "opt" + "/", "/" + "home" + "/", "/" + "root" + "/", "/" + "usr" + "/"):
        assert piece not in TEXT, piece
    assert "$PDK_ROOT" in TEXT


def test_tables_agree_with_the_window():
    lo, hi = WINDOW["min"], WINDOW["max"]
    assert (lo, hi) == (1.746, 1.854)
    assert all(lo <= v <= hi for v in O.OP_TT.values())
    assert all(lo <= v <= hi for v in O.RECIPE.values())
    # the recipe is shown where the plain op (and the op with a bare .nodeset) missed
    assert set(O.OP_MISSED) | set(O.NODESET_MISSED) <= set(O.RECIPE)
    assert all(not lo <= v <= hi for v, _ in O.OP_MISSED.values())
    assert all(not lo <= v <= hi for v, _ in O.NODESET_MISSED.values())
    assert lo <= O.VA_VOUT <= hi
    # the snippets are written at points of their tables; every figure is in the text
    assert O.DEFAULT_POINT in O.OP_TT and O.DEFAULT_POINT in O.RECIPE
    for v in list(O.OP_TT.values()) + list(O.RECIPE.values()):
        assert f"{v:.4f} V" in TEXT
    for v, _ in O.OP_MISSED.values():
        assert f"{v:.4f} V" in TEXT


@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
def test_heading_levels(level):
    text = O.section(level)
    assert text.startswith("#" * level + " In your own bench\n")
    subs = re.findall(r"^(#+) ", text, re.M)
    assert subs[0] == "#" * level and all(h == "#" * (level + 1) for h in subs[1:])


@pytest.mark.parametrize("level", [0, 6, -1])
def test_bad_heading_level(level):
    with pytest.raises(ValueError):
        O.section(level)


def test_spice_num():
    assert [O.spice_num(v) for v in (0, 1e-6, 20e-3, 3.3, 2.7, 1.5e-3, 10e-6, 0.01)] == \
        ["0", "1u", "20m", "3.3", "2.7", "1.5m", "10u", "10m"]
