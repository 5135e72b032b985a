"""Markdown for docs/cp2x/hand_analysis.md from a finished `hand.State` (generated; never edit the output), and
the few readers that take a written page's numbers back (tests hold the page against the design and the benches)."""
from __future__ import annotations

import math
import re
from dataclasses import fields

from joltkit import provenance
from joltkit.sim.ngspice import si
from joltkit.spec import markdown

ASSUMPTIONS = {"c_wire_node", "c_wire_gate", "ring_margin", "finger_pitch", "spine_pitch",
               "route_factor"}


def _fmt(v: float, unit: str) -> str:
    if isinstance(v, float) and math.isnan(v):
        return "n/a"
    if unit == "":
        return f"{v:.4g}"
    if unit in ("%",):
        return f"{v:.1f} %"
    if unit in ("fF/µm²", "aF/µm²", "aF/µm"):
        return f"{v:.4g} {unit}"
    if unit == "m²":
        return f"{v * 1e6:.4f} mm²"
    return si(v, unit, 4)


table = markdown.table


def quantities(book, keys: list[str]) -> str:
    rows = []
    for k in keys:
        q = book.items[k]
        rows.append([f"<a id=\"{k}\"></a>`{k}`", q.label, _fmt(q.value, q.unit), q.formula or "—", q.conditions or "—"])
    return table(["key", "quantity", "value", "formula", "conditions"], rows)


def _ok(flag: bool) -> str:
    return "meets" if flag else "does NOT meet"


def findings(s) -> list[str]:
    b, d, t = s.book, s.design, s.targets
    g = lambda k: _fmt(b[k], b.items[k].unit)
    lo, hi = b["vout_band_lo"], b["vout_band_hi"]
    short = b["out_units_needed"] - d.out_units
    co_note = (f" ({short:.2f} unit short of the self-imposed {t.ripple_design * 1e3:g} mV; the specification's 50 mV keeps "
               f"{1e3 * (t.ripple_limit - b['ripple_max']):.0f} mV of margin in the hand analysis)"
               if short > 0 else "")
    i_bot = 2 * (b["c_bot_fly"] + b["c_bot_aux"]) * d.vdd * d.f_clk
    return [
        f"- Sizes checked: C_fly = {d.fly_units} units ({g('c_fly')}) against {b['fly_units_needed']:.2f} needed for "
        f"3.3 V at 100 µA; C_out = {d.out_units} units ({g('c_out')}) against {b['out_units_needed']:.2f} needed for "
        f"{t.ripple_design * 1e3:g} mV of ripple at the lowest R2{co_note}. Rout = {g('rout_tt')} at tt (SSL "
        f"{g('rout_ssl')}, FSL {g('rout_fsl_tt')}): the capacitors, not the switches, set most of the droop, so "
        f"VOUT follows VDD and the clock more than the corners.",
        f"- VOUT at 100 µA: {g('vout_tt')} typical, {g('vout_min')} … {g('vout_max')} over corners, −40…125 °C and "
        f"VDD ±{d.vdd_tol * 100:g} %: {_ok(lo <= b['vout_min'] and b['vout_max'] <= hi)} the "
        f"{lo:.2f} … {hi:.2f} V band. No load: {g('vout0_min')} … {g('vout0_max')}.",
        f"- Ripple {g('ripple_max')} worst ({_ok(b['ripple_max'] <= t.ripple_limit)} the 50 mV row; the impulse "
        f"bound is {g('ripple_bound')}).",
        f"- Efficiency: limit VOUT/(2 VDD) = {b['eta_limit_tt']:.1f} % at tt; with the clock path's "
        f"{g('iq_tt')} it is {b['eta_tt']:.1f} %, worst {b['eta_min']:.1f} % ([`eta_min`](#eta_min)). "
        f"No-load supply current worst {g('iq_max')}.",
        f"- Non-overlap: the plates are both high for {g('gap_min')} … {g('gap_max')} at each change-over, "
        f"{b['gap_over_edge']:.1f}× the slowest plate edge ({g('edge_max')}, the switches' delay); the charge "
        f"switches' gate window sits at least {g('margin_min')} inside the plate's low phase "
        f"({b['margin_over_edge']:.1f}× the boost edge). The dead time costs at most "
        f"{b['dead_fraction'] * 100:.1f} % of a half period.",
        f"- Hand against the schematic simulation at tt, 27 °C, 1.8 V: VOUT at 100 µA {g('vout_tt')} against "
        f"{g('vout_sim_tt')}; no-load current {g('iq_tt')} against {g('idd0_four_phase')}, efficiency "
        f"{b['eta_tt']:.1f} % against {b['eta_four_phase']:.1f} %. The hand figures carry the MiM bottom plates' "
        f"parasitic to substrate ({_fmt(i_bot, 'A')} of supply current at 20 MHz) and the junctions, which the "
        f"schematic netlist lacks and the extracted (post-layout) netlist will have.",
        f"- Start-up to 2 % under 100 µA: {g('t_start_max')} worst; 10 → 100 µA settling {g('t_settle_max')}.",
        f"- Area estimate {b['area_total'] * 1e6:.4f} mm², {100 * (b['area_mim_main'] + b['area_mim_aux']) / b['area_total'] * t.route_factor:.0f} % of it MiM.",
    ]


def freq_sentence(s) -> str:
    rows = {round(f): (nf, no, a, iq, eta) for f, nf, no, a, iq, eta in s.freq}
    f0 = round(s.design.f_clk)
    if f0 not in rows:
        return ""
    out = [f"At the chosen {si(f0, 'Hz')}: MiM {rows[f0][2] * 1e6:.4f} mm², η {rows[f0][4] * 100:.1f} %."]
    for f, (nf, no, a, iq, eta) in sorted(rows.items()):
        if f != f0:
            out.append(f"{si(f, 'Hz')}: {a / rows[f0][2]:.2f}× the MiM area, η {100 * (eta - rows[f0][4]):+.1f} points.")
    return " ".join(out) + (" The hd cells' dead time is a fixed time, so its share of the half period grows "
                            "with f as well.")


def header(s) -> str:
    """The page's head: the command of the run that made every number here, its commit and its date
    (joltkit.provenance; 'not recorded' where the run did not say)."""
    run = getattr(s, "run", None) or {}
    return (f"Generated by {provenance.run_command(run, 'python -m blocks.cp2x.hand')} from short ngspice runs "
            "of the SKY130 kit models (combined library, `.spiceinit` beside each deck; hd cells from the kit's "
            f"SPICE); run: {provenance.run_name(run, netlist=False)} ({s.seconds:.0f} s; cached runs are reused). "
            "**Do not edit this file**: change `blocks/cp2x/hand.py`, `formulas.py`, `extract.py` or the sizes in "
            "`design.py` and regenerate. Every number is an ngspice result, kit data, a choice or assumption of "
            "section 0, or a formula of those (named beside it). The `key` column is the anchor spec rows point to.")


def render(s) -> str:
    b, d, t = s.book, s.design, s.targets
    q = lambda *keys: quantities(b, list(keys))
    tb = lambda name: table(*b.tables[name])
    parts = [
        "# joltkit_cp2x hand analysis (generated)",
        "",
        header(s),
        "",
        "Topology (blocks/cp2x/circuit.py): two flying capacitors in anti-phase; output switches MP1/MP2 "
        "cross-coupled to the pump nodes; charge switches MN1/MN2 gated by small boost nodes GA/GB (VDD ↔ 2 VDD) "
        "so that their turn-on and turn-off can be timed apart from the plates; a four-phase clock of hd cells "
        "from the CLK pin. Why not the plain cross-coupled pair (both pairs gated by the opposite pump node) "
        "with the usual both-low dead time: while the delivering node falls, its output PMOS is still gated by "
        "the other node sitting at VDD, so it conducts VOUT back into the falling node; and a both-high dead "
        "time would instead turn the falling node's NMOS on and dump its charge into VDD. Here the two plates "
        "are both HIGH during the dead time while the NMOS gates, driven separately, already sit at VDD: the "
        "PMOS gates are high (off), the NMOS are off, and nothing conducts while the nodes change over. "
        "Simulated with the same capacitors, switches and plate drivers (tt, 27 °C, 1.8 V):",
        "",
        tb("topology"),
        "",
        f"The dead time makes the plain doubler worse ({b['eta_plain_dead']:.1f} % against "
        f"{b['eta_plain_nodead']:.1f} % without it); this block reaches {b['eta_four_phase']:.1f} % with a real "
        f"non-overlap, and its no-load current is {_fmt(b['idd0_four_phase'], 'A')} against "
        f"{_fmt(b['idd0_plain_dead'], 'A')}.",
        "",
        "## Findings",
        "",
        *findings(s),
        "",
        "## 0. Sizes, choices and assumptions",
        "",
        table(["Design field (blocks/cp2x/design.py)", "value"],
              [[f.name, repr(getattr(d, f.name))] for f in fields(d)]),
        "",
        table(["Targets field", "value", "kind"],
              [[f.name, repr(getattr(t, f.name)), "A" if f.name in ASSUMPTIONS else "C"] for f in fields(t)]),
        "",
        "C = choice, A = assumption to be confirmed by the layout (PEX). The schematic netlist carries no "
        "junction areas (the kit's LVS format), so the schematic benches see less node capacitance than "
        "assumed here; the post-layout benches see the real one.",
        "",
        "## 1. Device data",
        "",
        f"On-resistance at |VDS| = 50 mV, MN (W = {d.wn:g} µm, nf = {d.nfn}) with its source at VDD = 1.8 V and body at 0 V "
        f"(VSB = 1.8 V: the body effect the charge switch works against), MP (W = {d.wp:g} µm, nf = {d.nfp}) with its source "
        "at 3.4 V and body at 3.3 V; the plate driver's output resistance 50 mV from either rail.",
        "",
        tb("ron"),
        "",
        q("c_unit", *[k for k in ("c_unit2", "c_unit_fly") if k in b.items], "c_unit_aux", "mim_density",
          "mim_density_10", "c_fly", "c_out", "c_aux", "cgg_mp", "cgg_mn", "c_node", "c_gnode", "k_fly", "k_gate",
          "met3_areacap", "met3_perimcap", "c_bot_fly", "c_bot_aux", "load_plate", "load_gate"),
        "",
        "## 2. Output resistance, droop and the flying capacitors",
        "",
        "Each flying capacitor charges through R1 for t1 and delivers through R2 for t2 (formulas.py): "
        "Rout = (1 − ab)/(2 f C (1 − a)(1 − b)), a = e^(−t1/R1C), b = e^(−t2/R2C); VOUT = VDD (1 + k_fly) − I Rout.",
        "",
        q("r1_tt", "r2_tt", "t1_tt", "t2_tt", "rout_ssl", "rout_fsl_tt", "rout_tt", "vout0_tt", "vout_tt",
          "rout_needed", "c_fly_needed", "fly_units_needed", "vout_min", "vout_max", "vout_band_lo", "vout_band_hi",
          "vout0_min", "vout0_max", "rout_max", "rout_min"),
        "",
        "## 3. Ripple and the output capacitor",
        "",
        "The delivering node drives C_out through R2 with a current that decays with τ = R2 · C_fly C_out/(C_fly + C_out); "
        "VOUT rises while that current exceeds I and sags for the rest of the half period.",
        "",
        q("ripple_max", "ripple_bound", "c_out_needed", "out_units_needed"),
        "",
        "## 4. Efficiency and the no-load current",
        "",
        "An ideal doubler draws 2 I for I out, so η ≤ VOUT/(2 VDD). The rest is the clock path: the hd cells and "
        "the charge each plate driver moves into its floating top node (the switches move no net charge at no "
        "load). That current is taken from a run of the block's own hd cells with the plate and boost loads of "
        "section 1 (extract.clock_job).",
        "",
        q("eta_limit_tt", "iq_tt", "eta_tt", "eta_min", "iq_max", "q_cycle"),
        "",
        "## 5. Non-overlap against the switches' delay",
        "",
        "The switches are gated by the pump nodes (MP) and the boost nodes (MN), which follow their plates, so "
        "a switch turns over within its plate's edge. Sequence after CLK rises: K1 falls (MN1 off), then one "
        "delay gate later CA rises (A up, MP2 off), then — fed back from CA itself through a delay gate — "
        "CB falls (B down, MP1 on), then one delay gate later K2 rises (MN2 on). Spans from the clock-path run:",
        "",
        q("gap_min", "gap_max", "edge_max", "edge_k_max", "margin_min", "gap_over_edge", "margin_over_edge",
          "dead_fraction"),
        "",
        "Stage delays of the clock path (ps, at VDD/2; `edge` is the plate CA's 10–90 % rise, `edge_k` the "
        "boost plate KA's 90–10 % fall), each hd cell loaded as in the block, plates and boost plates by "
        "`load_plate` / `load_gate`. Names: `<stage>_<r|f>` is the output edge; `gap`, `margin_end`, "
        "`margin_start` are the spans above.",
        "",
        tb("delays"),
        "",
        "## 6. Start-up and load step",
        "",
        q("t_start_max", "t_settle_max"),
        "",
        "## 7. Area",
        "",
        q("area_mim_main", "area_mim_aux", "area_mos", "area_hd", "area_total"),
        "",
        tb("hd"),
        "",
        "## 8. Every corner",
        "",
        f"Corners × temperatures × VDD (the full bench set): VGS of MN = k_gate · VDD, VSG of MP = k_fly · VDD − droop/2.",
        "",
        tb("corners"),
        "",
        "## 9. Clock frequency",
        "",
        "At tt, 27 °C, VDD 1.8 V, holding VOUT = 3.3 V at 100 µA and the design ripple: the capacitors shrink "
        "as 1/f while the clock path's current grows as f. " + freq_sentence(s),
        "",
        tb("freq"),
        "",
        *slow_section(s),
        *pex_section(s),
        *reached_section(s),
        f"Extraction and analysis took {s.seconds:.0f} s (cached runs are reused).",
        "",
    ]
    return "\n".join(parts)


def slow_section(s) -> list[str]:
    """Section 10: what sets Rout at the slow points, and the trade of Rout against no-load current."""
    b, d = s.book, s.design
    g = lambda k: _fmt(b[k], b.items[k].unit)
    return [
        "## 10. Rout at the slow points, and what lowering it costs at no load",
        "",
        "Rout = 1/(2 f C_fly) · (1 − ab)/((1 − a)(1 − b)): the first factor is the flying capacitors' alone (the "
        "slow-switching limit), the second the switches': a = e^(−t1/R1C) for the charge path over the gate "
        "window, b = e^(−t2/R2C) for the delivery path over t2, the half period less the dead time (whose share "
        "is the column below). At the points with the highest Rout (VDD at its low end):",
        "",
        table(*b.tables["slow"]),
        "",
        f"At the slowest point Rout is {g('rout_slow')}, {b['rout_slow_over_ssl']:.2f}× the capacitors' "
        f"{g('rout_ssl')}. The second factor is mostly b: MP delivers with its gate at the other pump node "
        "(VDD) and its source falling from 2 VDD towards VOUT, so its VSG is about VDD less half the droop, "
        "just above the 5 V pfet's threshold at the slow corners, and the plate driver's pull-up is in "
        "series. The dead time takes a few per cent of t2 only. The Ron table is taken at |VDS| = 50 mV; "
        "in the delivery phase |VDS| reaches the droop (0.3 V), which raises MP's resistance at a small "
        "overdrive: the benches' Rout at sf, −40 °C is a few per cent above this table's.",
        "",
        "The trade: Rout at the slow points for other MP widths (MP's on-resistance scaled by width), other "
        "CG sizes (k_gate, hence MN's VGS) and flying-capacitor sizes, against the supply current the change "
        "adds at no load (its switched capacitance, C·VDD·f: MP's gate and junction on each pump node, the "
        "bottom plates of C1/C2 and CG1/CG2; the wiring of a larger device is not in it):",
        "",
        table(*b.tables["trade"]),
        "",
        f"Each flying capacitor's met3 bottom plate is charged from VDD every period: {g('i_bot_fly')} at "
        f"1.89 V for both on the nominal extraction's capacitance (about 30 % more on the high-capacitance "
        "one). It grows with C_fly unit for unit, so more flying capacitance buys Rout with no-load current "
        "at a fixed rate; a wider MP buys the same Rout for less until b is small.",
        "",
    ]


def reached_section(s) -> list[str]:
    """Section 12: the rows the trade moves, as the published run measured them."""
    head = ["## 12. What the published run reached", ""]
    if s.reached_other:
        view, theirs, ours = s.reached_other
        return head + [f"Not on this page: the published run in docs/cp2x/records is of another netlist ({view} "
                       f"records: sha256 {theirs}; this design's: {ours}).", ""]
    if not s.reached:
        return head + ["Not on this page: no published run in docs/cp2x/records (`make publish` after `make "
                       "signoff` and `make views`).", ""]
    runs = "; ".join(f"{view}: {provenance.run_name(r)}, {r['decks']} decks" for view, r in s.reached.items())
    return head + [
        f"From docs/cp2x/records (the published run; {runs}), each row's worst case and where, evaluated by "
        "blocks/cp2x/check.py from the records:",
        "",
        table(*s.book.tables["reached"]),
        "",
        "The design's targets were Rout ≤ 3.2 kΩ and no-load current ≤ 36 µA at the worst extracted pair, "
        "efficiency ≥ 77 %. Section 10's trade and section 11's budget say what moves them: every step along "
        "the trade (MP width, CG units, plate drivers, flying capacitance) moves Rout and the no-load current "
        "against each other at a few µA per kΩ, and the flying capacitors' bottom plates, a quarter of the "
        "extracted no-load current with one MiM layer, are what the stacked units halve.",
        "",
    ]


def pex_section(s) -> list[str]:
    """Section 11: the extracted wiring's share of the no-load current."""
    b, d = s.book, s.design
    head = [
        "## 11. The no-load current after extraction",
        "",
        "The schematic's netlist has neither wiring nor junction areas; the extracted one has both. Every "
        "capacitor of an extraction summed per pair of nets (blocks/cp2x/pex_budget.py): to a static net "
        "(VDD, VSS, VOUT) it is charged once a period, C·VDD·f; between nets that move together (a MiM's two "
        "plates) nothing moves; between anti-phase nets its voltage swings 2 VDD at both edges, 4·C·VDD·f. "
        "The pump and boost nodes swing k·VDD: taking VDD is an upper estimate by a few per cent.",
        "",
    ]
    if not s.pex:
        return head + ["Not computed for this page: no extraction was given (`python -m blocks.cp2x` writes "
                       "them to build/cp2x; then `python -m blocks.cp2x.hand`).", ""]
    from joltkit.provenance import display_path
    read = "; ".join(f"{style}: {display_path(p)}" for style, p in s.pex.items())
    totals = ", ".join(f"{_fmt(v, 'A')} ({style})" for style, v in s.pex_totals.items())
    return head + [
        f"Extractions read: {read} (the layout of `python -m blocks.cp2x`, this page's design).",
        "",
        table(*b.tables["pex"]),
        "",
        f"The wiring draws {totals} at 1.89 V, 20 MHz, on top of what the schematic's devices draw. The MiM "
        "bottom plates of C1/C2 are the largest share and are physical (met3 over the substrate, 12.37 aF/µm² "
        "and 40.99 aF/µm nominal, about 30 % more in the high-capacitance style); the pump nodes carry the top "
        "plates' fringe, MP's and MN's wiring and the tracks to the switches; the boost nodes CG1/CG2's bottom "
        "plates and the tracks to the far end of the bottom tier; the clock path the hd cells' own wiring. "
        "The bottom plates grow with the flying capacitance, unit for unit: "
        + ("each flying capacitor is built of stacked units (a cap_mim_m3_2 on every cap_mim_m3_1, in "
           "parallel; joltkit.primitives.mim_array(stacked=True)), which carry 1.9 times the capacitance on the "
           "same met3 bottom plate." if d.fly_stacked else
           "with one layer of cap_mim_m3_1 every farad of flying capacitance brings its bottom plate; stacked "
           "units (mim_array(stacked=True)) would carry about half that charge per farad."),
        "",
    ]


# ============================================================================ reading a written page back

_SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "µ": 1e-6, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}


def read_quantity(page: str, key: str, unit: str) -> float:
    """The value of quantity `key` on a written page, in SI units of `unit` ('2.913 kΩ' -> 2913.0); ValueError
    naming the key when it is missing, written twice, or not a number in that unit."""
    rows = [ln for ln in page.splitlines() if ln.startswith(f'| <a id="{key}"></a>`{key}`')]
    if len(rows) != 1:
        raise ValueError(f"quantity {key!r}: {len(rows)} rows on the page (one expected)")
    cell = rows[0].split("|")[3].strip()
    m = re.fullmatch(rf"([-+]?[0-9.]+(?:[eE][-+]?\d+)?) ?([fpnµumkMG]?){re.escape(unit)}", cell)
    if not m:
        raise ValueError(f"quantity {key!r}: value {cell!r} is not a number in {unit}")
    return float(m.group(1)) * _SI[m.group(2)]


def read_design(page: str) -> dict[str, str]:
    """Section 0's Design table of a written page: field -> repr of its value; ValueError when absent."""
    head = "| Design field (blocks/cp2x/design.py) | value |"
    lines = page.splitlines()
    if head not in lines:
        raise ValueError("the page has no Design table (section 0)")
    out = {}
    for ln in lines[lines.index(head) + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip("|").split("|")]
        out[cells[0]] = cells[1]
    return out


def design_differences(page: str, d) -> list[str]:
    """Fields whose value on the page is not `d`'s (the page was generated from other sizes), as text."""
    got = read_design(page)
    want = {f.name: repr(getattr(d, f.name)) for f in fields(d)}
    return [f"{k}: page {got.get(k, 'missing')}, design {v}" for k, v in want.items() if got.get(k) != v] + \
           [f"{k}: on the page only" for k in got if k not in want]
