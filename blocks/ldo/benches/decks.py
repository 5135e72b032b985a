"""Deck templates for the joltkit_ldo benches (see the package doc)."""
from __future__ import annotations

import re
from pathlib import Path

from joltkit.sim import ngspice as ng
from joltkit.sim.ngspice import Deck, Point
from joltkit.spec import table as spec_table

# The conditions of the decks, read from blocks/ldo/spec.yaml (its bench_conditions and the rows' `at`);
# tests/unit/test_spec_conditions.py holds every one of them, and the benches' case lists, against the spec.
SPEC = spec_table.load(Path(__file__).resolve().parents[1] / "spec.yaml")
C_OUT = SPEC.bench_condition("cout")                    # F: the external output capacitor
ESR = SPEC.bench_condition("esr")                       # Ω: its series resistance
ESR_MAX = SPEC.bench_condition("esr_max")               # Ω: the largest ESR the loop bench runs at too
VIN_MIN, VIN_MAX = (SPEC.row("vin").limits[k] for k in ("min", "max"))   # V: the supply's ends
I_LIGHT = min(SPEC.row("pm").points("iout"))            # A: the light load of the margin rows (1 µA)
I_MAX = SPEC.row("iout").limits["max"]               # A: the rated load (20 mA)
LOADS = {"0": 0.0, "1u": I_LIGHT, "20m": I_MAX}


_MOS_M = re.compile(r"^(X\S+ .*sky130_fd_pr__[np]fet_g5v0d10v5 .*) m=(\d+)\s*$")


def sim_netlist(netlist: Path, out: Path) -> Path:
    """The LVS netlist with `mult=N` beside `m=N` on every MOS line, as the kit's own simulation format writes.

    The kit's MOS models draw one mismatch sample per instance and divide its spread by sqrt(w*l*mult);
    `m=N` alone (xschem's LVS format) copies ONE sample N times, so an N-unit device simulated with N times
    one unit's mismatch instead of the average of N independent units. Nothing else changes (m still
    multiplies the current)."""
    lines = []
    n = 0
    for ln in Path(netlist).read_text().splitlines():
        m = _MOS_M.match(ln)
        if m and "mult=" not in ln:
            ln = f"{m.group(1)} m={m.group(2)} mult={m.group(2)}"
            n += 1
        lines.append(ln)
    if n == 0:
        raise ValueError(f"{netlist}: no MOS line with m=N found")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def probe_netlist(netlist: Path, out: Path) -> Path:
    """The block with the pass drain brought out as pin VOUTP (for the loop-gain probe)."""
    text = Path(netlist).read_text()
    text, n1 = re.subn(r"^\.subckt joltkit_ldo VIN VOUT VSS\s*$", ".subckt joltkit_ldo_probe VIN VOUT VSS VOUTP",
                       text, flags=re.M)
    text, n2 = re.subn(r"^(XMP )VOUT( pg )", r"\1VOUTP\2", text, flags=re.M)
    if n1 != 1 or n2 != 1:
        raise ValueError(f"{netlist}: cannot find the subckt header or the pass device XMP")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


VOUT_NOM = SPEC.row("vout").limits["typ"]   # V: the nominal output (1.8 V)


def _load(iload: float) -> str:
    """A resistor drawing `iload` at 1.8 V (an ideal current sink can pull VOUT below VSS into a false DC
    solution when the pass device is off, which no real load does); 0 means no load."""
    return f"RLOAD vout 0 {VOUT_NOM / iload:.6g}" if iload > 0 else "RLOAD vout 0 1e12"


# Every measuring deck starts from the state the block reaches by itself: a start run (start() below: every
# node at 0 V, VIN ramps up, the block settles) writes every node with ngspice's `wrnodev`, and the deck's
# `.nodeset` is that whole state (joltkit.sim.opstate.nodeset_text), so its `op` lands on the point the
# circuit holds. A plain `op` landed on non-physical solutions of the kit's res_xhigh_po model at 13 of 126
# points (tt ss ff sf fs ll hh × −40/27/125 °C × 2.7/5.5 V × 0/1 µA/20 mA, circuit of cbc7d64), and guesses for
# every node fitted over VIN at tt 27 °C still at 6 of them. Each deck's op writes its own solution (OP_NODES)
# for the screen on every node (joltkit.sim.opstate.off_rails).
OP_NODES = "op_nodes.ic"          # every node of the deck's op (wrnodev)
START_NODES = "start_state.ic"    # every node at the end of a start run (wrnodev)
START_RAMP = 1e-3                 # s: the start run's VIN ramp (the slowest of the start-up bench's ramps)
START_SETTLE = 0.4                # s: the start run's length: at 0 A a start-up overshoot (up to 0.6 V) is
#                                   discharged by the divider and the cell alone, about 2.9 mV/ms, about 0.2 s
START_WINDOW = 20e-3              # s: VOUT's move over the run's last START_WINDOW says whether it settled
START_STEP_MAX = 2e-3             # s: the start run's largest time step (a quiet tail: a few hundred points)
START_STEP_MAX_NEAR_DROPOUT = 2e-4  # s: the same below the vin row's 2.7 V (the near-dropout loop cases' starts).
#   At sf −40 °C 20 mA the 2 ms step left VOUT ringing at the run's end (moves of 0.35 .. 9.6 mV over the last
#   20 ms at VIN 2.1, 2.2, 2.3 and 2.5 V; 10 mV p-p over the last 0.1 s at 2.2 V), while a transient from the
#   op of that end state with a 2 µs step was quiet (0.34 mV decaying within 2 ms, then flat at 1.78681 V): the
#   block is stable there and the ringing is the step's. With 0.2 ms the starts at 2.1 and 2.2 V settled
#   (0.000 mV; 1.78681 V at 2.2 V, the op's value) in about 40 s against 15 s.
START_STEP_FINE = 0.2e-3          # s: the time step of a start run again (blocks.ldo.benches.run_start)


END_NODES = "end_nodes.ic"        # every node at the end of a start-up run
RAMP_POINTS = 100                 # a VIN ramp from 0 is written as this many linear pieces (see ramp_pwl)


def spice_num(v: float) -> str:
    """0.02 -> '20m', 1e-06 -> '1u', 3.3 -> '3.3', 0 -> '0' (ngspice's scale suffixes)."""
    if v == 0:
        return "0"
    for scale, suffix in ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(v) >= scale * 0.999999:
            return f"{v / scale:.6g}{suffix}"
    return f"{v:g}"


def ramp_pwl(vin: float, t_ramp: float, n: int = RAMP_POINTS, per_line: int | None = None) -> str:
    """A PWL from 0 to `vin` in `t_ramp`, written as n equal linear pieces: the same ramp, but each corner is a
    breakpoint, so ngspice's time step stays below t_ramp/n while the block wakes up. With the two-point PWL
    the step grew to 164 µs during a 1 ms ramp (sf −40 °C 2.7 V 1 µA) and the step at 337 µs landed on a
    non-physical solution (a Rup unit past the kit model's zero of resistance, its inner node at −3.5 MV and
    running away); the 100-piece ramp started and settled there. `per_line`: points per line, the rest on
    `+` continuation lines (for a deck a person reads)."""
    if n < 1 or t_ramp <= 0:
        raise ValueError(f"need n >= 1 and t_ramp > 0, got {n!r}, {t_ramp!r}")
    pts = [f"{spice_num(t_ramp * k / n)} {round(vin * k / n, 6):g}" for k in range(n + 1)]
    if per_line is None:
        return f"PWL({' '.join(pts)})"
    rows = [" ".join(pts[i:i + per_line]) for i in range(0, len(pts), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def op_lines(name: str = OP_NODES) -> str:
    """Control lines: the op, then every node of its solution into `name` (joltkit.sim.opstate.read)."""
    return f"op\nwrnodev {name}"


def _head(netlist: Path, vin: float, iload: float, probe: bool = False, vin_spec: str | None = None,
          state: Path | None = None, esr: float = ESR, sink: bool = False) -> str:
    """Bench lines: the block, VIN (or `vin_spec`), the load, COUT with its ESR (`esr`), and `.include state`
    (the `.nodeset` lines of a start run's state) unless `state` is None (a start run, a start-up bench).
    `sink`: the load is an ideal current sink ISINK of `iload` instead of the resistor (_load): only from a
    start state (the op lands on the state's point; from 0 V a sink can pull VOUT below VSS)."""
    if sink and (state is None or iload <= 0):
        raise ValueError("an ideal current-sink load needs a start state and a load > 0")
    if not esr > 0:
        raise ValueError(f"esr = {esr!r} Ω must be > 0")
    x = "X1 vin vout vss voutp joltkit_ldo_probe" if probe else "X1 vin vout vss joltkit_ldo"
    # no `.option rshunt`: the short form (29 cases) converges without it and its figures moved by at most
    # 0.42 mV (VOUT), 0.08° (PM), 0.24 ppm/°C (VOUT TC) when the 1 TΩ shunts were taken out (commit 011964f)
    lines = [f".include {Path(netlist).resolve()}",
             vin_spec or f"VIN vin 0 DC {vin:g}",
             "VSSM vss 0 DC 0",
             x,
             f"ISINK vout 0 DC {iload:g}" if sink else _load(iload),
             f"CO vout co {C_OUT:g}",
             f"RESR co 0 {esr:g}"]
    if state is not None:
        lines.append(f".include {Path(state).resolve()}")
    if probe:
        lines += ["VPRB vout voutp DC 0 AC 0", "IINJ 0 vout DC 0 AC 0"]
    return "\n".join(lines)


def start(netlist: Path, iload: float, t_ramp: float = START_RAMP, t_settle: float = START_SETTLE,
          step_max: float = START_STEP_MAX):
    """The block's own start at the point's VIN under the load `iload`: every node at 0 V (`uic`), VIN ramps
    from 0 in t_ramp and the run goes on to t_settle (time step at most `step_max`); every node at its end goes
    to START_NODES. Measures VOUT at the end and START_WINDOW before it (the state is settled when they agree)."""
    if not 0 < t_ramp < t_settle - START_WINDOW:
        raise ValueError(f"need 0 < t_ramp < t_settle - {START_WINDOW:g} s, got {t_ramp!r}, {t_settle!r}")

    def template(pt: Point) -> Deck:
        vin = f"VIN vin 0 {ramp_pwl(pt.supply, t_ramp)}"
        ctl = [f"tran {t_ramp / 100:g} {t_settle:g} 0 {step_max:g} uic",
               f"meas tran vo_prev find v(vout) at={t_settle - START_WINDOW:g}",
               f"wrnodev {START_NODES}",
               ng.measure_lines({"vout_end": "v(vout)[length(v(vout))-1]", "vout_prev": "vo_prev"})]
        return Deck(_head(netlist, pt.supply, iload, vin_spec=vin), "\n".join(ctl))
    return template


DC_RAMP, DC_SETTLE0, DC_SETTLE = 50e-6, 0.2e-3, 0.4e-3   # s: load ramps, settling at 0 A and at 20 mA
# (0.2 / 0.4 ms against 0.5 / 1.5 ms: VOUT at 20 mA the same to 10 µV, at 0 A within 0.2 mV, tt ss ll at 2.7 and 5.5 V)


def dc(netlist: Path, state: Path | None = None):
    """VOUT and ground current at loads 1 µA (op), 0 and 20 mA (settled transient) at the point's VIN.

    From the 1 µA op, one transient: a bench current source cancels the 1 µA resistor's current (ramp
    DC_RAMP, held DC_SETTLE0: the 0 A point, within ±10 nA), then ramps to 20 mA and is held DC_SETTLE: the 20 mA point. A fresh op at 0 A or 20 mA landed on a non-physical solution
    (VOUT near VIN, nodes at 1e5 V) at some 5.5 V points; starting from the regulated 1 µA state does not.
    `dv_0` and `dv_20m` are VOUT's change over the last 100 µs of each hold (settled when ≪ 1 mV)."""
    def template(pt: Point) -> Deck:
        r1 = VOUT_NOM / LOADS["1u"]
        i0 = -LOADS["1u"]                      # cancels the 1 µA resistor at VOUT_NOM
        i20 = LOADS["20m"] - LOADS["1u"]
        t0 = DC_RAMP + DC_SETTLE0              # end of the 0 A hold
        t20 = t0 + DC_RAMP + DC_SETTLE         # end of the 20 mA hold
        ctl = [op_lines(), ng.measure_lines({"vout_1u": "v(vout)", "iq_1u": "i(VSSM)", "vpg_1u": "v(x1.pg)",
                                             "il_1u": f"v(vout)/{r1:.6g}"})]
        ctl += [f"tran 1u {t20:g} 0 5u"]
        for key, t_end, extra in (("0", t0, f"{i0:g}"), ("20m", t20, f"{i20:g}")):
            ctl += [f"meas tran vo_{key}_a find v(vout) at={t_end - 100e-6:g}",
                    f"meas tran vo_{key} find v(vout) at={t_end:g}",
                    f"meas tran iq_{key}_t find i(VSSM) at={t_end:g}",
                    f"meas tran pg_{key}_t find v(x1.pg) at={t_end:g}",
                    ng.measure_lines({f"vout_{key}": f"vo_{key}", f"iq_{key}": f"iq_{key}_t",
                                      f"vpg_{key}": f"pg_{key}_t", f"il_{key}": f"vo_{key}/{r1:.6g} + {extra}",
                                      f"dv_{key}": f"abs(vo_{key} - vo_{key}_a)"})]
        head = _head(netlist, pt.supply, LOADS["1u"], state=state) + \
            f"\nILDC vout 0 DC 0 PWL(0 0 {DC_RAMP:g} {i0:g} {t0:g} {i0:g} {t0 + DC_RAMP:g} {i20:g})"
        return Deck(head, "\n".join(ctl))
    return template


DROP_HOLD = 50e-6  # s at 2.7 V before the dropout ramp
DROP_REF_VIN = 2.5  # V: the regulated reference point on the ramp for the −2 % dropout criterion
DROP_IOUT = SPEC.row("dropout").cond("iout")   # A: the dropout row's load (20 mA)
DROP_T_RAMP = 50e-3  # s: the ramp 2.7 → 1.7 V (0.02 V/ms; see dropout())
DROP_STEP_MAX = 20e-6  # s: the ramp's largest time step (2500 points over the ramp at least)


def dropout(netlist: Path, state: Path | None = None, iload: float = DROP_IOUT, vmin: float = 1.7, vmax: float = VIN_MIN,
            t_hold: float = DROP_HOLD, t_ramp: float = DROP_T_RAMP, sink: bool = True):
    """VOUT against VIN at 20 mA: VIN held at vmax for t_hold, then ramped down to vmin in t_ramp (a slow
    transient standing in for a DC sweep, which needed dynamic gmin stepping at every point: about 3 s of CPU
    each, 900 s time-outs under load). Dropout is a DC figure, so the ramp must be quasi-static. Node 1 carries
    the lag capacitor Cz (about 29 pF) and the hand-over from the pass-gate follower to the dropout pull-down
    needs n1 to move through it, so the ramp is slow: 50 ms (0.02 V/ms), its time step at most DROP_STEP_MAX
    (so a limit cycle on the ramp is resolved, dropout_ripple). `python -m blocks.ldo.variants --ramps` measures
    the figure against the ramp's time (5, 25, 50 and 100 ms).

    The load is an ideal 20 mA current sink (the row's load at every VIN: a 90 Ω resistor drew only about
    19.3 mA at the 2 % point and flattered the row), switched in from the start state, which is the block's
    own start under the 20 mA resistor (a start from 0 V with an ideal sink can pull VOUT below VSS); the op
    from that state lands within 0.3 mV of it (the resistor drew 19.9 mA there). `sink=False`: the resistor
    (blocks.ldo.model_fit fits its limit to the resistor's current, VOUT / 90 Ω).
    dropout.dat: t, VIN, VOUT, ground current, pass gate (each after a time column)."""
    if not 0 < vmin < vmax or t_ramp <= 0 or t_hold <= 0:
        raise ValueError(f"need 0 < vmin < vmax and positive times, got {vmin!r}, {vmax!r}, {t_hold!r}, {t_ramp!r}")

    def template(pt: Point) -> Deck:
        vin = f"VIN vin 0 PWL(0 {vmax:g} {t_hold:g} {vmax:g} {t_hold + t_ramp:g} {vmin:g})"
        ctl = [op_lines(), ng.measure_lines({"vout_op": "v(vout)"}),
               f"tran {DROP_STEP_MAX:g} {t_hold + t_ramp:g} 0 {DROP_STEP_MAX:g}",
               "wrdata dropout.dat v(vin) v(vout) i(VSSM) v(x1.pg)"]
        return Deck(_head(netlist, vmax, iload, vin_spec=vin, state=state, sink=sink), "\n".join(ctl),
                    {"vout_hold": "v(vout)[0]"})
    return template


LOOP_FSTOP = 100e6   # Hz: the top of the loop sweep (a gain margin the phase never reaches is read here, a bound)


def loop(probe: Path, state: Path | None, iload: float, fstart: float = 1.0, fstop: float = LOOP_FSTOP, ppd: int = 20,
         esr: float = ESR):
    """Middlebrook double injection at the pass drain: loop.dat holds f and the real and imaginary parts of the
    loop gain T (blocks.ldo.check.middlebrook); COUT's series resistance `esr`."""
    def template(pt: Point) -> Deck:
        ac = f"ac dec {ppd} {fstart:g} {fstop:g}"
        ctl = [op_lines(), "alter VPRB acmag=1", "alter IINJ acmag=0", ac,
               "let vo1 = v(vout)", "let vp1 = v(voutp)",
               "alter VPRB acmag=0", "alter IINJ acmag=1", ac,
               # i(VPRB) flows vout -> voutp: the current out of the pass side into the junction is -i(VPRB)
               "let ir2 = -i(VPRB)", "let if2 = 1 + ir2",
               "let tv = -ac1.vp1/ac1.vo1", "let ti = -ir2/if2",
               "let t = (tv*ti - 1)/(tv + ti + 2)",
               "let tre = real(t)", "let tim = imag(t)",
               "wrdata loop.dat tre tim",
               "op"]
        return Deck(_head(probe, pt.supply, iload, probe=True, state=state, esr=esr), "\n".join(ctl),
                    {"vout_op": "v(vout)", "iq_op": "i(VSSM)"})
    return template


TC_IOUT, TC_VIN = SPEC.row("vout_tc").cond("iout"), SPEC.row("vout_tc").cond("vin")   # 1 µA, 3.3 V


def temp_op(netlist: Path, state: Path | None = None, iload: float = TC_IOUT):
    """The op at the point's temperature from the start state at that temperature (the temp bench runs one
    such deck per temperature: a deck's `.nodeset` cannot change between ops, and no .dc temp sweep, in
    which self-biased loops can jump to a false solution)."""
    def template(pt: Point) -> Deck:
        ctl = [op_lines(), ng.measure_lines({"vout": "v(vout)", "vfb": "v(x1.fb)", "iq": "i(VSSM)"})]
        return Deck(_head(netlist, pt.supply, iload, state=state), "\n".join(ctl))
    return template


# load and line steps: edge at T_PRE, held T_HI, run to T_STOP (s). The undershoot peaks within a few µs
# (1 µF against the loop's crossover), the release overshoot within tens of µs; 100 µs holds cover both.
# EDGE: the step rows' edge (spec.yaml undershoot `at`); STEP_LOADS: the load step's light and heavy load
T_PRE, T_HI, T_STOP = 20e-6, 100e-6, 250e-6
EDGE = SPEC.row("undershoot").cond("edge")
STEP_LOADS = SPEC.row("undershoot").points("iout")      # A: (1 µA, 20 mA)
STEP_VIN = SPEC.row("undershoot").cond("vin")           # V: 2.7


def load_step(netlist: Path, state: Path | None = None, i_lo: float = STEP_LOADS[0], i_hi: float = STEP_LOADS[1], edge: float = EDGE,
              t_hi: float = T_HI, t_stop: float = T_STOP, t_pre: float = T_PRE):
    """Load step i_lo -> i_hi (edge) at t_pre, back at t_pre + t_hi; tran.dat holds VOUT and the pass gate."""
    def template(pt: Point) -> Deck:
        # the light-load resistor stays; the step is an ideal current pulse on top of it
        pulse = (f"ILOAD vout 0 PULSE(0 {i_hi - i_lo:g} {t_pre:g} {edge:g} {edge:g} {t_hi:g} 1)")
        head = _head(netlist, pt.supply, i_lo, state=state) + "\n" + pulse
        ctl = [op_lines(), f"tran 100n {t_stop:g} 0 1u", "wrdata tran.dat v(vout) v(x1.pg)"]
        return Deck(head, "\n".join(ctl), {"vout_end": "v(vout)[length(v(vout))-1]"})
    return template


def startup(netlist: Path, t_ramp: float, iload: float = 0.0, t_stop: float | None = None):
    """VIN ramps 0 -> the point's VIN in t_ramp (all nodes start at 0 V: `uic`); start.dat holds VIN, VOUT
    and the bias nodes pb (pfet bias gate) and nb (nfet bias gate) of the self-biased reference."""
    t_stop = t_stop or max(2e-3, 3 * t_ramp)

    def template(pt: Point) -> Deck:
        vin = f"VIN vin 0 {ramp_pwl(pt.supply, t_ramp)}"
        ctl = [f"tran {t_stop / 2000:g} {t_stop:g} uic",
               "wrdata start.dat v(vin) v(vout) v(x1.pb) v(x1.nb) v(x1.pg) v(x1.n1)", f"wrnodev {END_NODES}"]
        # no .nodeset: with `uic` ngspice starts the nodes at the nodeset values (seen: VOUT at 1.8 V and the
        # bias nodes running at t = 0), which is not a start from zero
        return Deck(_head(netlist, pt.supply, iload, vin_spec=vin), "\n".join(ctl),
                    {"vout_end": "v(vout)[length(v(vout))-1]"})
    return template


def psrr(netlist: Path, state: Path | None, iload: float, fstart: float = 10.0, fstop: float = 1e6, ppd: int = 20):
    """Small-signal VOUT/VIN with the loop closed (AC 1 on VIN); psrr.dat holds f, Re, Im of v(vout)."""
    def template(pt: Point) -> Deck:
        vin = f"VIN vin 0 DC {pt.supply:g} AC 1"
        ctl = [op_lines(), f"ac dec {ppd} {fstart:g} {fstop:g}", "let hre = real(v(vout))", "let him = imag(v(vout))",
               "wrdata psrr.dat hre him", "op"]
        return Deck(_head(netlist, pt.supply, iload, vin_spec=vin, state=state), "\n".join(ctl),
                    {"vout_op": "v(vout)", "iq_op": "i(VSSM)"})
    return template


LINE_VIN = SPEC.row("line_reg").points("vin")          # V: the line step's (and line_reg's) 2.7 → 5.5 V


def line_step(netlist: Path, state: Path | None, iload: float, v_lo: float = LINE_VIN[0], v_hi: float = LINE_VIN[1],
              edge: float = EDGE,
              t_pre: float = T_PRE, t_hi: float = T_HI, t_stop: float = T_STOP):
    """VIN v_lo -> v_hi at t_pre (rise `edge`), back at t_pre + edge + t_hi (fall `edge`); line.dat: VIN, VOUT."""
    if not 0 < edge < t_hi:
        raise ValueError(f"edge = {edge!r} s must be in (0, t_hi = {t_hi!r})")

    def template(pt: Point) -> Deck:
        vin = f"VIN vin 0 PULSE({v_lo:g} {v_hi:g} {t_pre:g} {edge:g} {edge:g} {t_hi:g} 1)"
        ctl = [op_lines(), f"tran 100n {t_stop:g} 0 1u", "wrdata line.dat v(vin) v(vout)"]
        return Deck(_head(netlist, v_lo, iload, vin_spec=vin, state=state), "\n".join(ctl),
                    {"vout_end": "v(vout)[length(v(vout))-1]"})
    return template


def iq_vin(netlist: Path, state: Path | None, iload: float, vmax: float = VIN_MAX, vmin: float = 1.0, t_hold: float = DROP_HOLD,
           t_ramp: float = 2e-3):
    """Ground current (into VSS) and VOUT against VIN: VIN held at vmax for t_hold, then ramped down to vmin
    in t_ramp (2.25 V/ms: the internal capacitors to VSS, about 10 pF, add about 20 nA). A DC sweep needed
    gmin stepping at every point and ran past 20 min under load. iqv.dat: t, VIN, VOUT, i(VSSM)."""
    if not 0 <= vmin < vmax or t_ramp <= 0 or t_hold <= 0:
        raise ValueError(f"need 0 <= vmin < vmax and positive times, got {vmin!r}, {vmax!r}, {t_hold!r}, {t_ramp!r}")

    def template(pt: Point) -> Deck:
        vin = f"VIN vin 0 PWL(0 {vmax:g} {t_hold:g} {vmax:g} {t_hold + t_ramp:g} {vmin:g})"
        ctl = [op_lines(), f"tran 2u {t_hold + t_ramp:g}", "wrdata iqv.dat v(vin) v(vout) i(VSSM)"]
        return Deck(_head(netlist, vmax, iload, vin_spec=vin, state=state), "\n".join(ctl),
                    {"vout_hold": "v(vout)[0]"})
    return template
