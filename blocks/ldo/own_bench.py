"""The section "In your own bench" of the LDO's pages: how to put joltkit_ldo, or its Verilog-A view, into an
ngspice bench of one's own, with snippets that tests/integration/test_own_bench_snippets.py runs as they stand.

    section(heading_level=2) -> str      # Markdown: heading, text, fenced snippets each after a marker line

Each runnable snippet follows a line `<!-- snippet: NAME -->` (MARKERS) and is fenced with its language
(`spice` or `sh`). The figures quoted in the text are the tables below, measured with these very snippets
(ngspice-45, the kit's combined library); the integration test reruns every one of them and holds the result
to the table, so a table that no longer matches the circuit fails there.
"""
from __future__ import annotations

from blocks.ldo import circuit
from blocks.ldo.benches import decks as D
from blocks.ldo.benches.decks import spice_num  # noqa: F401  (the snippets' numbers; the tests call O.spice_num)
from joltkit.sim.ngspice import si

MARKERS = ("ldo-spiceinit", "ldo-op", "ldo-start", "ldo-state", "ldo-op-state", "ldo-va-compile", "ldo-va",
           "ldo-va-params")
LANG = {"ldo-spiceinit": "sh", "ldo-op": "spice", "ldo-start": "spice", "ldo-state": "sh", "ldo-op-state": "spice",
        "ldo-va-compile": "sh", "ldo-va": "spice", "ldo-va-params": "sh"}

NETLIST = f"build/ldo/{circuit.NAME}.spice"
VA = "blocks/ldo/joltkit_ldo.va"
VA_MODULE = "joltkit_ldo_va"
VA_PORTS = ("vin", "vout", "vss", "s")
OSDI = "build/ldo/views/joltkit_ldo.osdi"
MODEL_JSON = "build/ldo/views/model.json"
LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "$PDK_ROOT/sky130A/libs.tech/combined/spinit"

# A point: (corner, °C, VIN in V, load in A).
# Plain `op` of the ldo-op snippet (no .nodeset, no .ic) at tt, 27 °C: VOUT in V.
OP_TT = {
    ("tt", 27, 2.7, 0.0): 1.807204, ("tt", 27, 2.7, 1e-6): 1.806765, ("tt", 27, 2.7, 20e-3): 1.796288,
    ("tt", 27, 3.3, 0.0): 1.807699, ("tt", 27, 3.3, 1e-6): 1.807262, ("tt", 27, 3.3, 20e-3): 1.797033,
    ("tt", 27, 5.5, 0.0): 1.810205, ("tt", 27, 5.5, 1e-6): 1.809736, ("tt", 27, 5.5, 20e-3): 1.799323,
}
# Points where the plain op lands elsewhere: VOUT in V, and a net of X1 beyond the rails (name, volts) or None.
OP_MISSED = {
    ("ss", 27, 5.5, 1e-6): (5.499989, ("rup_1", -1991.14)),
    ("ss", 125, 5.5, 1e-6): (5.499984, ("ns", 14152.3)),
    ("ff", -40, 5.5, 20e-3): (1.146193, ("rt_1", -4526.57)),
    ("ff", 125, 2.7, 20e-3): (2.656612, ("fb", -5602.81)),
    ("sf", -40, 5.5, 20e-3): (5.486165, ("rup_1", -1.39267e+15)),
    ("sf", 27, 5.5, 1e-6): (5.499989, ("rup_3", -1.42369e+15)),
    ("sf", 27, 5.5, 20e-3): (5.476504, ("fb", -5626.34)),
    ("fs", 27, 5.5, 1e-6): (5.499989, ("rup_2", 1.42369e+15)),
    ("ll", -40, 5.5, 0.0): (5.499991, ("ns", 16555.3)),
    ("ll", -40, 5.5, 20e-3): (5.489585, ("fb", -4533.57)),
    ("hh", 125, 5.5, 20e-3): (5.468965, ("fb", -5600.27)),
}
# The same op with `.nodeset v(out)=1.8` added, where it still lands elsewhere.
NODESET = ".nodeset v(out)=1.8"
NODESET_MISSED = {
    ("ll", -40, 5.5, 20e-3): (5.420938, ("fb", 3487.82)),
}
# The recipe (ldo-start, ldo-state, ldo-op-state) at the points above: VOUT of the op from the block's own
# start, V. blocks/ldo/recipe.py runs it at all 126 points of the project's corner grid (docs/ldo/recipe.md).
RECIPE = {
    ("tt", 27, 3.3, 1e-6): 1.807262,
    ("ss", 27, 5.5, 1e-6): 1.808902,
    ("ss", 125, 5.5, 1e-6): 1.811709,
    ("ff", -40, 5.5, 20e-3): 1.795089,
    ("ff", 125, 2.7, 20e-3): 1.790008,
    ("sf", -40, 5.5, 20e-3): 1.790521,
    ("sf", 27, 5.5, 1e-6): 1.805746,
    ("sf", 27, 5.5, 20e-3): 1.795778,
    ("fs", 27, 5.5, 1e-6): 1.811498,
    ("ll", -40, 5.5, 0.0): 1.801213,
    ("ll", -40, 5.5, 20e-3): 1.793717,
    ("hh", 125, 5.5, 20e-3): 1.794203,
}
STATE_IC = "joltkit_ldo_state.ic"        # every node at the end of the start run (ngspice's wrnodev)
STATE_NS = "joltkit_ldo_state.spice"     # the same as .nodeset lines, for the op bench
# s: the start run's VIN ramp, length and largest time step: the benches' own (blocks/ldo/benches/decks.py)
START_RAMP, START_END, START_STEP = D.START_RAMP, D.START_SETTLE, D.START_STEP_MAX
VA_VOUT = 1.799999
DEFAULT_POINT = ("tt", 27, 3.3, 1e-6)      # the point the ldo-op snippet is written at


def pins() -> list[str]:
    """The block's ports in the order of its `.subckt` line (the schematic's port order, which the xschem
    LVS export keeps)."""
    return [name for name, _ in circuit.build().ports]


def _load_text(i: float) -> str:
    return "0 A" if i == 0 else (f"{i * 1e6:g} µA" if i < 1e-3 else f"{i * 1e3:g} mA")


def _point_text(p) -> str:
    corner, temp, vin, i = p
    t = f"−{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{corner}, {t} °C, VIN {vin:g} V, {_load_text(i)}"


def op_snippet(point=DEFAULT_POINT) -> str:
    corner, temp, vin, i = point
    return "\n".join([
        "* joltkit_ldo in a bench of your own: its DC operating point",
        f".lib {LIB} {corner}",
        f".include {NETLIST}",
        f".temp {temp:g}",
        f"VIN vin 0 DC {spice_num(vin)}",
        f"X1 vin out 0 {circuit.NAME}",
        f"ILOAD out 0 DC {spice_num(i)}",
        f"COUT out co {spice_num(D.C_OUT)}",
        f"RESR co 0 {spice_num(D.ESR)}",
        ".control",
        "op",
        "print v(out)",
        ".endc",
        ".end",
    ])


def start_snippet(point=DEFAULT_POINT) -> str:
    corner, temp, vin, i = point
    return "\n".join([
        "* joltkit_ldo starts itself from 0 V at your point and settles; every node goes to a file",
        f".lib {LIB} {corner}",
        f".include {NETLIST}",
        f".temp {temp:g}",
        f"VIN vin 0 {D.ramp_pwl(vin, START_RAMP, per_line=10)}",
        f"X1 vin out 0 {circuit.NAME}",
        f"ILOAD out 0 DC {spice_num(i)}",
        f"COUT out co {spice_num(D.C_OUT)}",
        f"RESR co 0 {spice_num(D.ESR)}",
        ".control",
        f"tran 10u {spice_num(START_END)} 0 {spice_num(START_STEP)} uic",
        f"wrnodev {STATE_IC}",
        ".endc",
        ".end",
    ])


def state_snippet() -> str:
    return f"sed -e 's/^\\.ic /.nodeset /' {STATE_IC} > {STATE_NS}"


def op_state_snippet(point=DEFAULT_POINT) -> str:
    lines = op_snippet(point).splitlines()
    lines[0] = "* joltkit_ldo's DC operating point from the state it reached by itself"
    k = next(n for n, ln in enumerate(lines) if ln.startswith("X1 "))
    return "\n".join(lines[:k + 1] + [f".include {STATE_NS}"] + lines[k + 1:])


def va_snippet() -> str:
    return "\n".join([
        f"* joltkit_ldo as its Verilog-A view ({VA_MODULE}, ports {' '.join(VA_PORTS)})",
        "VIN vin 0 DC 3.3",
        "N1 vin out 0 s joltkit_ldo_model",
        f".model joltkit_ldo_model {VA_MODULE}",
        "ILOAD out 0 DC 1u",
        f"COUT out co {spice_num(D.C_OUT)}",
        f"RESR co 0 {spice_num(D.ESR)}",
        ".control",
        f"pre_osdi {OSDI}",
        "op",
        "print v(out)",
        ".endc",
        ".end",
    ])


def va_params_snippet() -> str:
    return ("python3 -c 'import json; p = json.load(open(\"" + MODEL_JSON + "\"))[\"params\"]; "
            "print(\".model joltkit_ldo_model " + VA_MODULE + " \" + "
            "\" \".join(f\"{k}={v:.10g}\" for k, v in p.items()))'")


def _fence(marker: str, code: str) -> str:
    return f"<!-- snippet: {marker} -->\n```{LANG[marker]}\n{code.rstrip()}\n```"


def _table(rows: list[list[str]], head: list[str]) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(out)


def _beyond(net) -> str:
    if not net:
        return ""
    name, v = net
    if abs(v) >= 1e6:
        m, e = f"{v:.1e}".split("e")
        return f"; net {name} of X1 at {m}·10^{int(e)} V"
    return f"; net {name} of X1 at {v / 1e3:.1f} kV" if abs(v) >= 1e3 else f"; net {name} of X1 at {v:.0f} V"


def section(heading_level: int = 2) -> str:
    """The Markdown section "In your own bench" (heading at `heading_level`, its parts one level below)."""
    if not 1 <= heading_level <= 5:
        raise ValueError(f"heading_level = {heading_level!r}: allowed 1 .. 5")
    h, h2 = "#" * heading_level, "#" * (heading_level + 1)
    subckt = f".subckt {circuit.NAME} {' '.join(pins())}"
    lo = D.SPEC.row("vout").limits
    vins = sorted({p[2] for p in OP_TT})
    loads = sorted({p[3] for p in OP_TT})
    op_rows = [[f"{v:g} V"] + [f"{OP_TT[('tt', 27, v, i)]:.4f} V" for i in loads] for v in vins]
    miss_rows = [[_point_text(p), f"{v:.4f} V{_beyond(net)}"] for p, (v, net) in OP_MISSED.items()]
    ns_text = " and ".join(_point_text(p) for p in NODESET_MISSED)
    rc_rows = [[_point_text(p), f"{v:.4f} V"] for p, v in RECIPE.items()]
    p0 = ("tt", 27, 3.3, 0.0)
    from blocks.ldo.model_fit import R_UNIT_P      # the divider's res_xhigh_po unit, about 20.18 kΩ
    d = circuit.Design()
    rdiv = (d.n_rt + d.n_rb) * R_UNIT_P
    parts = [
        f"{h} In your own bench",
        f"{h2} Netlist, models and pins",
        f"The block's netlist is `{NETLIST}`, the xschem LVS export of `blocks/ldo/joltkit_ldo.sch` that `make ldo` "
        f"(`python -m blocks.ldo.circuit`) writes. It holds one subcircuit of kit devices only, `{subckt}`, and "
        "simulates with the kit's combined library (the project's benches load the same file's sections with its "
        "legacy discrete models left out: SRAM, SONOS and RF cells, none of them in the block). ngspice has "
        "to read the kit's `spinit` as `.spiceinit` in the folder it runs in (it sets `ngbehavior=hsa`): without "
        f"it ngspice stops at the pass device (W {d.pass_w:g} µm in {d.pass_nf} fingers) with \"could not find a "
        "valid modelname\". "
        "Run the decks below from the repository's root folder, where the paths point (`$PDK_ROOT` is the folder "
        "holding sky130A):",
        _fence("ldo-spiceinit", f"cp {SPINIT} .spiceinit"),
        f"{h2} Operating point",
        f"A bench with the output capacitor of the project's benches ({si(D.C_OUT, 'F', 1)}, "
        f"{si(D.ESR, 'Ω', 1)} ESR) and a load current:",
        _fence("ldo-op", op_snippet()),
        "At tt, 27 °C the plain `op` above, with no `.nodeset` and no `.ic`, lands on the regulating point at "
        f"every VIN and load measured (VOUT; the specification's window is {lo['min']:g} … {lo['max']:g} V):",
        _table(op_rows, ["VIN"] + [_load_text(i) for i in loads]),
        "At 20 mA, and at VIN 5.5 V with no load, ngspice may print \"Warning: singular matrix\" lines while it "
        "steps gmin on its way there; the point it prints is the one in the table.",
        "At other corners and temperatures a plain `op` can land on another solution: VOUT near VIN or below "
        "the window, with a net on a res_xhigh_po string kilovolts, at some points some 10^15 V, outside the "
        "rails. Measured with the same snippet, the corner, `.temp`, VIN and load changed, over the project's "
        "grid (tt ss ff sf fs ll hh, −40, 27 and 125 °C, VIN 2.7 and 5.5 V, 0, 1 µA and 20 mA: 126 points), it "
        f"landed elsewhere at {len(OP_MISSED)} of them:",
        _table(miss_rows, ["point", "VOUT after a plain op"]),
        f"Adding `{NODESET}` does not cure this: with it the op still lands elsewhere at {ns_text}. So check "
        "VOUT after every `op`, and that no node of X1 lies outside 0 … VIN (`print all` lists them).",
        f"{h2} Operating point from the block's own start",
        "What lands every time is the state the block reaches by itself. First let it start from 0 V at your "
        f"point (corner, `.temp`, VIN, load): every node at 0 V (`uic`), VIN ramps up in {si(START_RAMP, 's', 1)}, "
        f"and the run goes on to {START_END * 1e3:g} ms, long enough for the start-up overshoot to be discharged "
        f"at light load (only the block's own feedback divider, about {rdiv / 1e6:.1f} MΩ, and its cell draw from "
        f"COUT then); `wrnodev` writes every node at the end to `{STATE_IC}`. The ramp is written as "
        f"{D.RAMP_POINTS} linear pieces: each corner is a breakpoint, which keeps ngspice's time step below "
        f"{si(START_RAMP / D.RAMP_POINTS, 's', 1)} while the block wakes up (with a two-point ramp ngspice's "
        "steps grew to 82 µs during the ramp at sf, −40 °C, VIN 2.7 V, 1 µA; a step that long is where a start "
        "run can land on a solution of the kit's res_xhigh_po model beyond the rails):",
        _fence("ldo-start", start_snippet()),
        f"Then turn its `.ic` lines into `.nodeset` lines (`{STATE_NS}`), in the same folder:",
        _fence("ldo-state", state_snippet()),
        "and take the op with that state included, every other line as in your bench (the instance must keep "
        "the name X1: the node names in the file carry it):",
        _fence("ldo-op-state", op_state_snippet()),
        "Its op starts from the block's own state and stays there. VOUT at the points where the plain op "
        "missed, the corner, `.temp`, VIN and load changed in both decks:",
        _table(rc_rows, ["point", "VOUT from its own start"]),
        "The same recipe at every corner (tt ss ff sf fs ll hh), −40, 27 and 125 °C, VIN 2.7 and 5.5 V and 0, "
        "1 µA and 20 mA is recorded in docs/ldo/recipe.md: VOUT inside the specification's window and every "
        "node within the rails at each of the 126 points, or the point named. The project's benches take "
        "every operating point the same way (blocks/ldo/benches).",
        f"{h2} Verilog-A view",
        f"`{VA}` is the block's behavioural model, module `{VA_MODULE}` with ports "
        f"{', '.join(VA_PORTS)}. The fourth port, s, is the model's loop state (the error integrator's "
        "output), not a pin of the block: give it a node of its own. Compile it with openvaf to OSDI, as "
        "`make views` does (joltkit/views/osdi.py):",
        _fence("ldo-va-compile", f"mkdir -p build/ldo/views\nopenvaf {VA} -o {OSDI}"),
        "and load it in ngspice with `pre_osdi` in the control block, which ngspice runs before it reads the "
        "circuit (in a `.spiceinit` the command is `osdi`, without `pre_`); the model needs no kit library:",
        _fence("ldo-va", va_snippet()),
        "As written, the `.model` line takes the module's default parameters, placeholders that regulate at "
        f"v0 = 1.8 V: VOUT {VA_VOUT:.4f} V here, reached by source stepping (ngspice reports that gmin stepping "
        "failed first). The fitted parameters come from `make views`: blocks/ldo/model_fit.py fits them to "
        f"transistor-level runs and writes them to `{MODEL_JSON}` under \"params\" (beside the model's "
        "comparison with the transistor level, compare.json). This prints the `.model` line with them, to "
        "replace the one above:",
        _fence("ldo-va-params", va_params_snippet()),
    ]
    return "\n\n".join(parts) + "\n"
