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
from joltkit.sim.ngspice import si

MARKERS = ("ldo-spiceinit", "ldo-op", "ldo-startup", "ldo-va-compile", "ldo-va", "ldo-va-params")
LANG = {"ldo-spiceinit": "sh", "ldo-op": "spice", "ldo-startup": "spice", "ldo-va-compile": "sh",
        "ldo-va": "spice", "ldo-va-params": "sh"}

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
    ("tt", 27, 2.7, 0.0): 1.804326, ("tt", 27, 2.7, 1e-6): 1.803884, ("tt", 27, 2.7, 20e-3): 1.792628,
    ("tt", 27, 3.3, 0.0): 1.804828, ("tt", 27, 3.3, 1e-6): 1.804388, ("tt", 27, 3.3, 20e-3): 1.793451,
    ("tt", 27, 5.5, 0.0): 1.807354, ("tt", 27, 5.5, 1e-6): 1.806883, ("tt", 27, 5.5, 20e-3): 1.795851,
}
# Points where the plain op lands elsewhere: VOUT in V, and a net of X1 beyond the rails (name, volts) or None.
OP_MISSED = {
    ("tt", -40, 2.7, 0.0): (2.699993, None),
    ("tt", -40, 2.7, 20e-3): (2.633198, None),
    ("tt", -40, 5.5, 0.0): (5.499990, ("ns", 27768.59)),
    ("tt", -40, 5.5, 1e-6): (5.499988, ("ns", 27768.59)),
    ("fs", -40, 5.5, 1e-6): (5.499989, None),
    ("hh", -40, 2.7, 20e-3): (2.620415, ("fb", 1325.836)),
}
# The same op with `.nodeset v(out)=1.8` added, where it still lands elsewhere.
NODESET = ".nodeset v(out)=1.8"
NODESET_MISSED = {
    ("tt", -40, 5.5, 0.0): (5.521894, ("fb", -4532.07)),
    ("hh", -40, 2.7, 20e-3): (2.620415, ("fb", 1325.836)),
}
# The ldo-startup snippet: VOUT at its end (START_T_END), V.
STARTUP = {
    ("tt", 27, 3.3, 0.0): 1.806600,
    ("tt", -40, 2.7, 0.0): 1.799851,
    ("tt", -40, 2.7, 20e-3): 1.789517,
    ("tt", -40, 5.5, 0.0): 1.801874,
    ("tt", -40, 5.5, 1e-6): 1.801496,
    ("fs", -40, 5.5, 1e-6): 1.803025,
    ("hh", -40, 2.7, 20e-3): 1.790345,
}
# The ldo-startup snippet with its load line replaced by `ILOAD out 0 DC 0` (no load from the start).
STARTUP_NO_LOAD_FIRST = {("tt", 27, 3.3, 0.0): 1.901847}
# The ldo-va snippet as written (the module's default parameters): VOUT, V.
VA_VOUT = 1.799999
START_T_END = 1.5e-3       # s: the start-up snippet's length
DEFAULT_POINT = ("tt", 27, 3.3, 1e-6)      # the point the ldo-op snippet is written at
STARTUP_POINT = ("tt", -40, 5.5, 0.0)      # the point the ldo-startup snippet is written at


def spice_num(v: float) -> str:
    """0.02 -> '20m', 1e-06 -> '1u', 3.3 -> '3.3', 0 -> '0' (ngspice's scale suffixes)."""
    if v == 0:
        return "0"
    for scale, suffix in ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(v) >= scale * 0.999999:
            return f"{v / scale:.6g}{suffix}"
    return f"{v:g}"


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


def startup_snippet(point=STARTUP_POINT) -> str:
    corner, temp, vin, i = point
    return "\n".join([
        "* joltkit_ldo started from 0 V: VIN ramps up under 20 mA, then the load falls a decade every 200 us",
        f".lib {LIB} {corner}",
        f".include {NETLIST}",
        f".temp {temp:g}",
        f"VIN vin 0 PWL(0 0 10u {spice_num(vin)})",
        f"X1 vin out 0 {circuit.NAME}",
        f"ILOAD out 0 PWL(0 20m 200u 20m 400u 2m 600u 200u 800u 20u 1m 2u 1.2m {spice_num(i)})",
        f"COUT out co {spice_num(D.C_OUT)}",
        f"RESR co 0 {spice_num(D.ESR)}",
        ".control",
        f"tran 10u {spice_num(START_T_END)} uic",
        f"meas tran vout_end find v(out) at={spice_num(START_T_END)}",
        ".endc",
        ".end",
    ])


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
    st_rows = [[_point_text(p), f"{v:.4f} V"] for p, v in STARTUP.items()]
    p0 = ("tt", 27, 3.3, 0.0)
    from blocks.ldo.model_fit import R_UNIT_P      # the divider's res_xhigh_po unit, about 20.18 kΩ
    d = circuit.Design()
    rdiv = (d.n_rt + d.n_rb) * R_UNIT_P
    parts = [
        f"{h} In your own bench",
        f"{h2} Netlist, models and pins",
        f"The block's netlist is `{NETLIST}`, the xschem LVS export of `blocks/ldo/joltkit_ldo.sch` that `make ldo` "
        f"(`python -m blocks.ldo.circuit`) writes. It holds one subcircuit of kit devices only, `{subckt}`, and "
        "simulates with the kit's combined library, the same `.lib` line the project's benches use. ngspice has "
        "to read the kit's `spinit` as `.spiceinit` in the folder it runs in (it sets `ngbehavior=hsa`): without "
        "it ngspice stops at the pass device (W 2080 µm in 208 fingers) with \"could not find a valid modelname\". "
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
        "At 20 mA ngspice may print \"Warning: singular matrix\" lines while it steps gmin on its way there; "
        "the point it prints is the one in the table.",
        "At other corners and temperatures a plain `op` can land on another solution: VOUT at or near VIN, at "
        "some points with a net on a res_xhigh_po string kilovolts outside the rails. Measured with the same "
        "snippet, the corner, `.temp`, VIN and load changed:",
        _table(miss_rows, ["point", "VOUT after a plain op"]),
        f"Adding `{NODESET}` does not cure this: with it the op still lands elsewhere at {ns_text}. So check "
        "VOUT after every `op` (and, where VOUT looks right, that no net of X1 lies outside 0 … VIN: "
        "`print all` lists them). Where the op misses, start the block from 0 V in a transient instead: VIN "
        "ramps up in 10 µs with every node at 0 V (`uic`) under a 20 mA load, then the load falls a decade "
        "every 200 µs to the one wanted (the last value of ILOAD's PWL):",
        _fence("ldo-startup", startup_snippet()),
        "VOUT at the end (`vout_end`), the corner, `.temp`, VIN and the load's last value set per point:",
        _table(st_rows, ["point", "VOUT at 1.5 ms"]),
        "Start under load and then lower it, as above: the start-up overshoots, and at light load only the "
        f"block's own feedback divider (about {rdiv / 1e6:.1f} MΩ) discharges COUT, a time constant of about "
        f"{rdiv * D.C_OUT:.0f} s. With `ILOAD out 0 DC 0` from the start, VOUT is still "
        f"{STARTUP_NO_LOAD_FIRST[p0]:.4f} V at 1.5 ms ({_point_text(p0)}), against "
        f"{OP_TT[p0]:.4f} V from the op; after the decade steps it is {STARTUP[p0]:.4f} V, "
        f"{(STARTUP[p0] - OP_TT[p0]) * 1e3:.1f} mV above.",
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
