"""Markdown for docs/ldo/hand_analysis.md from a finished `hand.State`. Generated; never edit the output."""
from __future__ import annotations

import math
from dataclasses import fields
from pathlib import Path

from blocks.ldo.final import vout_tolerance
from blocks.ldo.hand import PAPER, STACK_RULE
from joltkit.sim.ngspice import si
from joltkit.spec import table as spec_table
from joltkit.spec.table import format_value

SPEC = Path(__file__).resolve().parent / "spec.yaml"
STACK_TEXT = (
    "**Stack-up rule.** The benches judge the vout row at every corner, temperature, VIN and load op point, each "
    "value ± 3σ of the mismatch Monte Carlo (blocks/ldo/benches/__main__.py, `figures()`). The terms below are "
    "stacked the same way: a " + STACK_RULE + ". The systematic terms are conditions that occur together at one "
    "op point, so at the worst one their signs line up; the mismatch is added at 3σ on top. Root-sum-square "
    "would hold only for independent random terms, which line, load and temperature are not. Load, line and "
    "temperature count in full, not half: a half count needs the nominal (27 °C, the amplifier balanced) in the "
    "middle of each range, and nothing here puts it there. The amplifier's balance point is set by its devices, "
    "not by the gate voltage at mid-load, and the gate's range moves with corner and temperature, so no one "
    "centre serves every corner; VOUT(27) sits near the top of the bandgap's curvature, so VOUT moves from it by "
    "up to the whole temperature box. The added rows load_reg, line_reg and vout_tc judge the whole change, so "
    "only full counts make \"every share met\" imply \"the vout row met\". (The report up to commit dd2705c "
    "counted load, line and temperature at half.)")


def provenance_lines(prov: dict | None) -> list[str]:
    """The run that made the report: command, commit, changed sources, date, duration."""
    if not prov:
        return []
    changed = prov.get("changed") or []
    at = f"commit {prov['commit']}" + (f", the working tree differing from it in {', '.join(changed)}" if changed else "")
    took = f", {prov['seconds']:.0f} s" if prov.get("seconds") is not None else ""
    return [f"Made by `{prov['command']}` at {at}, on {prov['date']} (UTC){took}.", ""]


def allocation_section(s, q, t) -> list[str]:
    """Part A's allocation of the specification's VOUT tolerance to the added rows (final.allocate)."""
    b = s.book
    tol = b["vout_tol"]
    misses = s.loop_choice.get("alloc_misses", [])
    verdict = "does not meet" if b["vout_err_total"] > tol else "meets"
    return [
        f"### Allocation of the specification's ±{100 * tol:g} % to the added rows",
        "",
        f"The vout row's limits are the specification's, 1.8 V ±{100 * tol:g} % ({link('vout_tol')}, read from "
        "spec.yaml), and are never changed. Its tolerance is split into one share per term of the budget above, "
        "stacked by the same rule: the shares add linearly, the nominal, temperature, resistor-corner, load and "
        "line shares at one op point and the mismatch share at 3σ on top, and together they are at most the "
        f"±{100 * tol:g} %. **Rule:** each share is the final point's own term scaled by one factor, the tolerance "
        f"over the final point's worst-case sum ({link('alloc_scale')} = {100 * tol:g} % / "
        f"{100 * b['vout_err_total']:.2f} % = {b['alloc_scale']:.4f}); each added row's limit is its share rounded "
        "DOWN to a printable step (0.1 mV; 1 ppm/K for vout_tc), never up. The nominal offset's share goes into the "
        "vout_mismatch row's window with the mismatch share (the Monte Carlo mean sits at VOUT(27)); the resistor "
        "corner's share has no added row (only the vout row's ll and hh benches see it).",
        "",
        t("allocation"),
        "",
        t("allocation_rows"),
        "",
        f"**The final design point {verdict} ±{100 * tol:g} %**: its worst-case total is "
        f"{100 * b['vout_err_total']:.2f} % against {100 * tol:g} %"
        + (f", so it misses the shares of {', '.join(misses)}. Those rows fail at their limits (hand status not_met "
           "in spec.yaml); the limits are not loosened to the design." if misses else "."),
        "",
        q("vout_tol", "alloc_scale", "alloc_load_reg", "alloc_line", "alloc_tc", "alloc_mismatch", "alloc_mismatch_3s",
          "alloc_res_corner", "alloc_sum"),
        "",
    ]
CHOICE_NOTES = {  # which Design fields are choices (C) and which assumptions (A); see hand.Design
    "res_space": "A", "pass_pitch": "A", "vg_min": "A", "esr": "A", "c_wire": "A",
}


def _fmt(v: float, unit: str) -> str:
    if isinstance(v, float) and math.isnan(v):
        return "n/a"
    if unit in ("", "V/V"):
        return f"{v:.4g}" if abs(v) >= 1e-3 or v == 0 else f"{v:.3e}"
    if unit in ("°", "dB", "ppm/K", "°C"):
        return f"{v:.1f} {unit}"
    if unit in ("1/K", "1/K²", "F/µm²", "V·µm"):
        return f"{v:.4g} {unit}"
    if unit in ("µm", "µm²", "fF/µm²", "fF/µm", "Ω/µm", "Ω/□"):
        return f"{v:,.4g} {unit}"
    if unit == "m²":
        return f"{v * 1e6:.4f} mm²"
    return si(v, unit, 4)


def table(head: list[str], rows: list[list[str]]) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c).replace("|", "\\|") for c in r) + " |" for r in rows]
    return "\n".join(out)


def quantities(book, keys: list[str], prefix: str = "") -> str:
    rows = []
    for k in keys:
        if k not in book.items:
            continue
        q = book.items[k]
        a = prefix + k
        rows.append([f"<a id=\"{a}\"></a>`{a}`", q.label, _fmt(q.value, q.unit), q.formula or "—", q.conditions or "—"])
    return table(["key", "quantity", "value", "formula", "conditions"], rows)


def link(key: str, prefix: str = "") -> str:
    return f"[`{prefix}{key}`](#{prefix}{key})"


def _job_corner(r) -> str:
    deck = r.folder / "deck.spice"
    if deck.is_file():
        for line in deck.read_text().splitlines():
            if line.startswith(".lib "):
                return line.split()[-1]
    return ""


def _ok(flag: bool) -> str:
    return "meets" if flag else "does NOT meet"


def findings_p1(s, prefix: str = "p1_") -> list[str]:
    """Generated summary lines; every number comes from the book."""
    b, d = s.book, s.design
    c = s.loop_choice["choice"]
    g = lambda k, u, n=4: _fmt(b[k], u) if k in b.items else "n/a"
    # the specification's rows as spec.yaml holds them: their limits are the specification's, never changed
    spec = spec_table.load(SPEC)
    us, iq = spec.row("undershoot").limits["max"], spec.row("iq").limits["max"]
    ps = spec.row("psrr").limits["min"]
    tol = round(vout_tolerance()[1], 12)
    out = [
        f"- ΔVBE of the 1 : 8 pair is within {100 * b['dvbe_err_max']:.1f} % of VT ln 8 from −40 to 125 °C "
        f"({link('dvbe_err_max', prefix)}). R1 = {g('R1', 'Ω')}, K = (R2 + 2 Rth)/R1 = {b['K']:.2f}, "
        f"R2/R1 = {b['R2_over_R1']:.2f}; α = {b['alpha']:.1f} (paper: {b['alpha_paper']:.1f}, comparison only).",
        f"- VOUT over temperature with the ideal amplifier: {g('vout_drift_kit', 'V')} spread "
        f"({b['tc_box_kit']:.0f} ppm/K) with the signed-off combined-lib resistor; {g('vout_drift_card', 'V')} "
        f"({b['tc_box_card']:.0f} ppm/K) if the model card's tc1 applied.",
        f"- Pass device: W = {b['pass_w']:.0f} µm (L = {d.pass_l:g} µm) gives {g('dropout_worst', 'V')} dropout at 20 mA "
        f"at the worst corner; its gate capacitance is {g('cgg_light_min', 'F')} … {g('cgg_heavy_max', 'F')}.",
        f"- As specified (every amplifier branch at 40 nA, no compensation), the phase margin at 20 mA is "
        f"{b['pm_static_heavy']:.1f}° ({link('pm_static_heavy', prefix)}): it {_ok(b['pm_static_heavy'] >= d.pm_min)} "
        f"the {d.pm_min:g}° row (short by {d.pm_min - b['pm_static_heavy']:.0f}°); at 1 µA it is {b['pm_static_light']:.1f}°. "
        f"A 40 nA gate drive leaves an undershoot of {g('undershoot_static', 'V')} ({link('undershoot_static', prefix)}), "
        f"{_ok(b['undershoot_static'] <= us)} the {si(us, 'V')} row (over by {_fmt(b['undershoot_static'] - us, 'V')}).",
        f"- The design therefore biases the error amplifier at {g('i1_design', 'A')} per side and the gate-driver follower at "
        f"{g('i2_design', 'A')} (static, flat over load), with node-1 network {c.network()}; worst phase margin "
        f"{b['pm_design_min']:.1f}° over every load, corner, temperature and VIN ({link('pm_design_min', prefix)}). "
        f"Load steps are carried by transient-only helper current of {g('i_boost', 'A')} (zero at DC): undershoot "
        f"{g('undershoot_design', 'V')}, release overshoot {g('overshoot_design', 'V')}. Iq = {g('iq_125', 'A')} at 125 °C "
        f"({_ok(b['iq_125'] <= iq)} the {si(iq, 'A', 1)} row).",
        f"- The phase margin caps the loop gain: DC gain VOUT → gate {b['fwd_design']:.2f}, so the load regulation is "
        f"{g('load_reg', 'V')} and the line change {g('line_reg_v', 'V')}; with the mismatch 3σ of "
        f"{100 * b['vout_3sigma_pct']:.1f} % the worst-case VOUT error is {100 * b['vout_err_total']:.1f} % "
        f"({link('vout_err_total', prefix)}): the design {_ok(b['vout_err_total'] <= tol)} the ±{100 * tol:g} % row. "
        f"PSRR at 1 kHz and 20 mA is {b['psrr_1k_track']:.1f} dB even with the gate following VIN "
        f"({link('psrr_1k_track', prefix)}): {_ok(b['psrr_1k_track'] >= ps)} the {ps:g} dB row.",
        f"- Meeting the load share of the ±{100 * tol:g} % ({g('load_reg_allow', 'V')}, the final point's allocation in "
        f"Part A section 7) needs about {b['gain_ratio_needed']:.0f}× more loop gain at 20 mA at the same phase margin: "
        f"either an output capacitor of about {g('cout_needed', 'F')} ({PAPER}, section IV, Table I, uses 10 µF), or "
        f"non-dominant poles near {g('poles_needed', 'Hz')}, which for the cell alone means about "
        f"{g('cell_current_needed', 'A')} per branch instead of 40 nA. "
        + (f"The mismatch share alone needs a pair of about {b['pair_wl_needed']:.0f} µm² ({g('c_pair_needed', 'F')} per "
           "input), which the loop cannot carry at 40 nA. " if math.isfinite(b['pair_wl_needed']) else
           "The cell's own mismatch already exceeds the mismatch share, whatever the pair. ")
        + "The final design point (Part A) meets the phase margin, undershoot and Iq rows; the VOUT accuracy it does "
        "not meet either.",
        f"- Area estimate {b['area_total'] * 1e6:.3f} mm² (specification ≤ 0.12 mm²), of which resistors "
        f"{b['area_resistors'] * 1e6:.3f} mm²; MiM {b['mim_area']:.2f} fF/µm² simulated.",
    ]
    return out


def sections(s, prefix: str, used: set[str]) -> list[str]:  # noqa: C901 - one linear document
    """Sections 0-9 of one design point; anchors carry `prefix` (design point 1: "p1_")."""
    from blocks.ldo import hand
    b, d = s.book, s.design
    final = d.final

    def q(*keys: str) -> str:
        used.update(keys)
        return quantities(b, list(keys), prefix)

    def t(name: str) -> str:
        if name not in b.tables:
            return ""
        head, rows = b.tables[name]
        return table(head, rows)

    choice = s.loop_choice["choice"]
    parts = [
        "## 0. Choices and assumptions",
        "",
        table(["field", "value", "kind"],
              [[f.name, repr(getattr(d, f.name)), CHOICE_NOTES.get(f.name, "C")] for f in fields(d)
               if f.name not in ("res_spread",)]),
        "",
        "C = design choice (or the specification's figure), A = assumption to be confirmed in the layout or schematic milestone.",
        "",
        "## 1. ΔVBE of the 1 : 8 pair against VT ln 8",
        "",
        t("dvbe"),
        "",
        q("dvbe_ideal_27", "dvbe_sim_27", "dvbe_err_max", "beta_min"),
        "",
        "## 2. R1, the zero-TC ratio and the divider",
        "",
        q("R1", "K", "alpha", "alpha_paper", "paper_form_ratio", "dvbe_dt", "vref_eq", "R2", "R2_over_R1", "Rt", "Rb", "Rth",
          "vfb"),
        "",
        f"Our α is {b['alpha']:.1f} against the paper's {hand.PAPER_ALPHA} — a comparison only: α is set by the kit's "
        f"VBE at {si(d.i_branch, 'A')} ({si(b.items['vref_eq'].value - b['K'] * b['dvbe_sim_27'], 'V', 4)} at 27 °C), lower than a "
        "bipolar process's VBE at its current density, so more PTAT voltage is needed to reach the zero-TC point.",
        "",
        "### res_xhigh_po data (sheet, geometry, temperature)",
        "",
        q("res_sheet", "res_dw", "res_per_um", "res_0p35_l10", "res_tc_sim", "res_tc1_card", "res_tc2_card",
          "res_card_ratio_m40", "res_card_ratio_125", "res_spread", "len_l1", "len_l2", "len_lt", "len_lb"),
        "",
        t("res_tc"),
        "",
        "### VOUT over temperature (ideal amplifier, kit pnp and resistors)",
        "",
        t("vref_t"),
        "",
        q("vout_27_sim", "vout_drift_kit", "tc_box_kit", "vout_drift_card", "tc_box_card", "vout_shift_card_m40",
          "vout_shift_card_125", "vout_res_corner"),
        "",
        "**Resistor TC sign-off.** The design is signed off with the combined library's res_xhigh_po, the model "
        "every joltkit bench simulates with; in it the resistor does not change with temperature "
        f"(largest change {b['res_tc_sim'] * 1e6:.0f} ppm over −40…125 °C) although its model card carries "
        f"tc1 = {b['res_tc1_card']:.3g}/K. Because R1, R2 and the divider are the same material, a common TC "
        "leaves every ratio unchanged; it moves only the branch current I = ΔVBE/R1 and with it VBE by "
        "VT ln(R(25)/R(T)). The card-TC column shows the result: the VOUT spread becomes "
        f"{si(b['vout_drift_card'], 'V')} instead of {si(b['vout_drift_kit'], 'V')}. Should silicon follow the card, "
        "K must be re-centred (a trim of R2), not the architecture.",
        "",
        "## 3. Pass device",
        "",
        t("pass_unit"),
        "",
        q("pass_unit_worst", "pass_w", "pass_nf", "dropout_worst"),
        "",
        t("dropout"),
        "",
        t("pass_ops"),
        "",
        q("cgg_heavy_max", "cgg_light_min", "gm_heavy_max", "gm_light_min", "gds_heavy_max", "dvg_max"),
        "",
        "## 4. Mismatch and the error-amplifier pair",
        "",
        q("pair_sigma_ref", "pair_avt", "pair_cgg_area", "re", "h_cell_hand", "g_cell_hand", "beta_hand", "s_vos_hand",
          "s_vos_sim", "vout_mc_cell_mean", "sigma_vout_cell"),
        "",
        ("The pair, its mirror load and the currents come from the final-point search (table 'final-point search' "
         "at the top); the first stage's offset is simulated whole: pair and mirror load at I1, an ideal servo "
         "balancing the output, seeded mismatch MC." if final else
         "A larger pair lowers the offset term but loads the cell's nodes X and Y; the phase margin then allows "
         "less loop gain, and the load regulation grows. The table evaluates the best compensation (section 5) "
         "for each pair area and keeps the area with the smallest worst-case VOUT error:"),
        "",
        t("pair_tradeoff"),
        "",
        q("pair_wl", "pair_sigma_design", "sigma_vout_pair", "sigma_vout", "vout_3sigma_pct", "c_pair", "c_pair_scaled"),
        "",
        "## 5. Loop: poles, zeros, phase margin",
        "",
        f"Model (formulas.Loop): v(FB) = β v(OUT); cell (simulated AC, with the pair capacitance on X and Y); "
        "stage 1 = pfet pair gm1 into r1 ∥ c1 (∥ the node-1 network)"
        + ("; the mirror load's diode node adds a pole p_m and a zero 2 p_m to half the signal" if final else "")
        + "; gate driver = pfet source follower "
        "(gain a2, output conductance g2) into the pass gate's cgg; pass gm_p into the output node "
        f"(load/VOUT + gds_p + divider) ∥ ({si(d.c_out, 'F')} in series with ESR {si(d.esr, 'Ω')}). Every op "
        "point of section 3 (5 corners × 3 temperatures × 2 VIN × 5 loads) is evaluated.",
        "",
        q("h_cell_sim", "cell_f3db", "cell_hand_at_f3db", "g_cell_sim", "beta_sim"),
        "",
        *([] if final else [
            "### As specified: every amplifier branch at 40 nA, no compensation network",
            "",
            t("pm_static"),
            "",
            q("pm_static_light", "pm_static_heavy", "fwd_static", "pole_stage1_static", "pole_gate_static",
              "fwd_best40", "load_reg_static"),
            ""]),
        "### Design",
        "",
        (f"I1 and I2 as the final-point search chose them; node-1 network searched again (none, Rz, Rz + Cz, Cz) "
         "with the simulated cell over every op point, kept if the worst phase margin is ≥ "
         f"{d.pm_design:g}°; the largest DC gain wins. Result: {choice.label()}." if final else
         f"Search: error-amplifier current per side I1 and follower current I2 (40 nA … 1 µA), node-1 network "
         "(none, Rz, Rz + Cz, Cz), kept if the Iq total at 125 °C is within the design target and the worst phase "
         f"margin over every op point is ≥ {d.pm_design:g}°; the largest DC gain wins. Result: {choice.label()}."),
        "",
        t("pm_design"),
        "",
        t("poles"),
        "",
        q("n_candidates", "fwd_design", "i1_design", "i2_design", "rz_design", "cz_design", "pm_design_light",
          "fc_design_light", "pm_design_heavy", "fc_design_heavy", "pm_design_min"),
        "",
        "## 6. Slew, load steps, undershoot",
        "",
        "Open-loop worst case with the kit pass device: the gate starts at its op-point voltage and is moved only "
        "by a constant current, switched on t_det after the load edge (1 µA ↔ 20 mA, 1 µs edges, VIN 2.7 V). "
        "“40 nA” is what a class-A driver biased like every other branch could deliver; “helper” is the "
        f"transient-only current of the slew helpers ({PAPER}, section III.C, Figs. 5 and 6), zero at DC.",
        "",
        q("t_ramp_allowed", *[k for k in b.items if k.startswith("qg_")], "i_boost"),
        "",
        t("steps"),
        "",
        q("undershoot_static", "undershoot_design", "overshoot_static", "overshoot_design", "slew_static", "slew_helper",
          "t_gate_static", "undershoot_hand_static", "undershoot_hand_design", "overshoot_recovery", "t_charge_min"),
        "",
        "## 7. Regulation and PSRR",
        "",
        q("load_reg", "line_reg", "line_reg_v", "line_reg_v_gnd", "line_tracking_needed", "psrr_1k_gnd", "psrr_1k_track",
          "psrr_tracking_needed"),
        "",
        "Line and PSRR figures take the pass gate as following VIN (the driver referred to VIN, as a pfet "
        "follower from a VIN-referred node does); `line_reg_v_gnd` and `psrr_1k_gnd` show what a ground-referred "
        "gate would give, and the `*_tracking_needed` numbers are what the schematic's driver must hold.",
        "",
        f"### VOUT error budget against the specification's ±3 % row",
        "",
        STACK_TEXT,
        "",
        t("vout_budget"),
        "",
        q("vout_err_total"),
        "",
        *(allocation_section(s, q, t) if final else []),
        "### What the specification's accuracy and PSRR would take",
        "",
        q("load_reg_allow", "fwd_needed", "fc_needed", "poles_needed", "cell_current_needed", "cout_needed",
          "gain_ratio_needed", "pair_wl_needed", "c_pair_needed"),
        "",
        "## 8. Iq by branch",
        "",
        t("iq"),
        "",
        q("iq_27", "iq_125", "iq_static_125"),
        "",
        "## 9. Area",
        "",
        q("mim_area", "mim_perim", "mim_30", "area_resistors", "area_total"),
        "",
        t("area"),
        "",
    ]
    return parts


# ----------------------------------------------------------------------------- the rows against the spec


def row_value(row_id: str, b, vout: float):
    """(key, low, high, text) of the hand-analysis number that checks a spec row, in the row's unit; None when
    the row is checked by a bench only (start-up, dropout ground current, input and temperature ranges)."""
    g = lambda k: b[k] if k in b.items else None
    e, sig, v27 = g("vout_err_total"), g("sigma_vout"), g("vout_27_sim")
    table_ = {
        "vout": lambda: ("vout_err_total", vout * (1 - e), vout * (1 + e), f"±{100 * e:.2f} % (worst case)") if e is not None else None,
        "iout": lambda: ("dropout_worst", None, None, f"pass W {g('pass_w'):.0f} µm carries 20 mA at the dropout point"),
        "dropout": lambda: ("dropout_worst", None, g("dropout_worst"), _fmt(g("dropout_worst"), "V")),
        "iq": lambda: ("iq_125", None, g("iq_125"), _fmt(g("iq_125"), "A") + " at 125 °C"),
        "pm": lambda: ("pm_design_min", g("pm_design_min"), None, f"{g('pm_design_min'):.1f}° worst"),
        "undershoot": lambda: ("undershoot_design", None, g("undershoot_design"), _fmt(g("undershoot_design"), "V")),
        "psrr": lambda: ("psrr_1k_track", g("psrr_1k_track"), None, f"{g('psrr_1k_track'):.1f} dB (gate tracks VIN)"),
        "area": lambda: ("area_total", None, g("area_total") * 1e6, f"{g('area_total') * 1e6:.4f} mm²"),
        "line_reg": lambda: ("line_reg_v", None, g("line_reg_v"), _fmt(g("line_reg_v"), "V")),
        "load_reg": lambda: ("load_reg", None, g("load_reg"), _fmt(g("load_reg"), "V")),
        "vout_tc": lambda: ("tc_box_kit", None, g("tc_box_kit"), f"{g('tc_box_kit'):.1f} ppm/K"),
        "vout_mismatch": lambda: ("sigma_vout", v27 - 3 * sig, v27 + 3 * sig, f"{v27:.4f} V ± {_fmt(3 * sig, 'V')}"),
        "release_overshoot": lambda: ("overshoot_design", None, g("overshoot_design"), _fmt(g("overshoot_design"), "V")),
    }
    fn = table_.get(row_id)
    return fn() if fn else None


def meets(lim: dict, lo, hi) -> bool | None:
    if lo is None and hi is None:
        return None
    ok = True
    if lim.get("min") is not None:
        ok &= lo is not None and lo >= lim["min"] - 1e-15
    if lim.get("max") is not None:
        ok &= hi is not None and hi <= lim["max"] + 1e-15
    return ok


def decision(s2) -> list[str]:
    """One line per spec row: the required figure, the row's limits (the specification's; an added row's from the
    allocation), design point 1 and the final point against them, and the status spec.yaml gives. A status that
    the numbers contradict is flagged with ⚠."""
    t = spec_table.load(SPEC)
    b, b1, d = s2.book, s2.p1.book, s2.design
    rows = []
    word = lambda m: "—" if m is None else ("meets" if m else "does not meet")
    for r in t.rows:
        v1, v2 = row_value(r.id, b1, d.vout), row_value(r.id, b, d.vout)
        m2 = meets(r.limits, *v2[1:3]) if v2 else None
        m1 = meets(r.limits, *v1[1:3]) if v1 else None
        status = r.hand_status or ""
        flag = ""
        if status == "met" and m2 is False:
            flag = " ⚠ met, but the number does not meet the limit"
        if status == "not_met" and m2 is True:
            flag = " ⚠ not_met, but the number meets the limit"
        lim = " … ".join(x for x in (format_value(r.limits["min"], r.unit), format_value(r.limits["max"], r.unit)) if x)
        rows.append([r.id, r.required or "(added)", lim,
                     (f"{v1[3]} — {word(m1)}" if m1 is not None else v1[3]) if v1 else "—",
                     f"{link(v2[0])}: {v2[3]}" if v2 else "bench only", word(m2), status + flag])
    return [table(["row", "required", "limits", "design point 1 (vs the limits)", "final point",
                   "final point vs the limits", "spec.yaml hand status"], rows)]


# ----------------------------------------------------------------------------- the final point's findings

def findings_final(s2) -> list[str]:
    b, b1, d, d1 = s2.book, s2.p1.book, s2.design, s2.p1.design
    tol = b["vout_tol"]
    misses = s2.loop_choice.get("alloc_misses", [])
    c = s2.loop_choice["choice"]
    g = lambda k, u: _fmt(b[k], u) if k in b.items else "n/a"
    (pw, pl), (lw, ll), (fw, fl) = s2.pair, d.load_shape, d.follower_shape
    sr = s2.loop_choice["search"]
    lim = sr["best"]["limit"]
    return [
        f"- **Final design point.** Bandgap cell {_fmt(d.i_branch, 'A')} per arm, divider "
        f"{_fmt(d.i_div, 'A')}, error amplifier {_fmt(c.i1, 'A')} per side with a pfet_g5v0d10v5 pair W/L = {pw:g}/{pl:g} µm "
        f"and an nfet_g5v0d10v5 mirror {lw:g}/{ll:g} µm, gate-driver follower {_fmt(c.i2, 'A')} (pfet {fw:g}/{fl:g} µm), "
        f"node-1 network {c.network()} (a lag network: full stage-1 gain at DC, Rz at the crossover), transient-only "
        f"helpers of {g('i_boost', 'A')}; bias generator and helper detectors stay at 40 nA. "
        f"Iq {g('iq_27', 'A')} at 27 °C and {g('iq_125', 'A')} at 125 °C ({link('iq_125')}), flat over load; "
        f"1 µF output capacitor as specified.",
        f"- **Rows at that point** (same kit-model methods as design point 1, every deck rerun at these currents and "
        f"sizes): phase margin {b['pm_design_min']:.1f}° worst over 5 corners × 3 temperatures × 2 VIN × 5 loads "
        f"({link('pm_design_min')}); undershoot {g('undershoot_design', 'V')} and release overshoot "
        f"{g('overshoot_design', 'V')}; DC gain VOUT → gate {b['fwd_design']:.1f} (design point 1: "
        f"{b1['fwd_design']:.2f}), so load regulation {g('load_reg', 'V')} ({link('load_reg')}) and line change "
        f"{g('line_reg_v', 'V')}; PSRR at 1 kHz {b['psrr_1k_track']:.1f} dB with the gate following VIN "
        f"({link('psrr_1k_track')}); mismatch 3σ ±{100 * b['vout_3sigma_pct']:.2f} % of VOUT (cell + whole first "
        f"stage, seeded MC); worst-case VOUT error {100 * b['vout_err_total']:.2f} % ({link('vout_err_total')}); "
        f"dropout {g('dropout_worst', 'V')}; area {b['area_total'] * 1e6:.4f} mm².",
        f"- **The final design point does not meet the specification's VOUT ±{100 * tol:g} %**: its worst-case total is "
        f"{100 * b['vout_err_total']:.2f} % against {100 * tol:g} % ({link('vout_err_total')}), stacked as the benches "
        f"judge the vout row (every op point ± 3σ: a worst-case linear sum, section 7). The limits stay the "
        f"specification's, 1.746 … 1.854 V; spec.yaml's vout row carries hand status not_met. "
        f"{'It' if b['vout_err_total'] > tol else 'Yet it'} is the best the search found: with Iq ≤ 5 µA and 1 µF the loop gain is capped by the phase margin at 20 mA "
        f"(the output pole is dominant, so the crossover is the DC gain × gm_p/2πC), and the input pair's offset, "
        f"multiplied by {b['s_vos_sim']:.1f} on its way to VOUT ({link('s_vos_sim')}), can only be cut by a larger "
        f"pair whose gate capacitance lowers the cell's pole and with it the gain the margin allows. The search over "
        f"cell current, divider ratio, pair and load size, I1, I2, follower and node-1 network found no point within "
        f"the specification's 5 µA under {100 * lim.err:.2f} % (search model, {link('search_err_limit')}); the final point, "
        f"analysed in full, gives {100 * b['vout_err_total']:.2f} %. An idealised floor that spends every spare "
        f"microampere on the cell, none on the amplifier or driver, and lets the cell pole use the whole phase budget "
        f"is {100 * b['vout_err_floor']:.2f} % ({link('vout_err_floor')}): "
        + (f"below ±{100 * tol:g} %, but no circuit of this architecture reaches it, since the first stage, the driver "
           "and their phase are not free." if b['vout_err_floor'] <= tol else
           f"above ±{100 * tol:g} % even so: this architecture at 5 µA and 1 µF cannot meet the row."),
        f"- **The added rows take their limits from the ±{100 * tol:g} % allocated** ({link('alloc_scale')}): each term's "
        f"share is the final point's own term × {b['alloc_scale']:.4f} (= {100 * tol:g} % / {100 * b['vout_err_total']:.2f} %), "
        f"rounded down: load_reg ≤ {g('alloc_load_reg', 'V')}, line_reg ≤ {g('alloc_line', 'V')}, vout_tc ≤ "
        f"{b['alloc_tc']:g} ppm/K, vout_mismatch within 1.8 V ± {g('alloc_mismatch', 'V')}; together "
        f"{100 * b['alloc_sum']:.2f} % ≤ {100 * tol:g} %. The final point misses the shares of "
        f"{', '.join(misses) if misses else 'none'} (table 'Allocation', section 7 of Part A): those rows are not_met "
        f"in spec.yaml.",
        f"- **Every other required row meets its limit at the final point**: PM, undershoot, Iq, dropout, area; PSRR "
        f"meets 40 dB in the model but only if the driver holds the pass gate to VIN within "
        f"{100 * (1 - b['psrr_tracking_needed']):.1f} % at 1 kHz ({link('psrr_tracking_needed')}), a requirement on "
        f"the schematic, hence at_risk.",
        f"- **The 40 nA reading** (design point 1, Part B) stays documented: as specified the phase margin at 20 mA is "
        f"{b1['pm_static_heavy']:.1f}° ({link('pm_static_heavy', 'p1_')}) and a 40 nA gate drive undershoots by "
        f"{_fmt(b1['undershoot_static'], 'V')} ({link('undershoot_static', 'p1_')}). The table below lists the branches "
        f"that leave 40 nA at the final point, by how much and why.",
        f"- Reference at {_fmt(d.i_branch, 'A')} per arm: ΔVBE within {100 * b['dvbe_err_max']:.1f} % of VT ln 8, "
        f"K = {b['K']:.2f}, α = {b['alpha']:.1f} (paper {b['alpha_paper']:.1f}, comparison only), VOUT spread over "
        f"temperature {g('vout_drift_kit', 'V')} ({b['tc_box_kit']:.0f} ppm/K) with the combined-lib resistor, "
        f"{g('vout_drift_card', 'V')} with the model card's TC.",
    ]


def search_section(s2, used: set[str]) -> list[str]:
    b = s2.book
    sr = s2.loop_choice["search"]
    from blocks.ldo import final as FN
    keys = ["search_a_n", "search_sigma_cell_hi", "search_sigma_pnp", "search_c_extra", "search_n_eval",
            "search_err_target", "search_psrr_target", "search_iq_target", "search_err_limit", "search_psrr_limit",
            "search_iq_limit", "floor_i_cell", "floor_r_y", "floor_c_area", "floor_pair_wl", "floor_e_pair",
            "vout_err_floor"]
    used.update(keys)
    tgt = sr["best"]["target"]
    return [
        "## Final-point search",
        "",
        "Built on design point 1's device data (Part B) plus three more runs: the pair, load and follower shapes "
        f"at {', '.join(_fmt(i, 'A') for i in FN.SEARCH_CURRENTS)}; the nfet load's offset coefficient; the cell's "
        f"mismatch at {_fmt(FN.CELL_MC_HI, 'A')} per branch (to split pnp from resistor mismatch). Each candidate is "
        "scored with the loop model of section 5 over every corner, VIN and load at −40 and 125 °C, with the cell in "
        "closed form (its extra pole capacitance fitted to design point 1's simulated cell). A candidate must hold "
        f"{s2.design.pm_design:g}° everywhere; among those within the Iq limit, one that meets the PSRR row wins over "
        "one that does not, then the smallest worst-case VOUT error. Cell currents: "
        f"{', '.join(_fmt(i, 'A') for i in FN.CELL_CURRENTS)}; I_div/I_c: {', '.join(f'{x:g}' for x in FN.DIV_RATIOS)}; "
        f"pairs W/L: {', '.join(f'{w:g}/{l:g}' for w, l in FN.PAIR_SHAPES)} µm; loads: "
        f"{', '.join(f'{w:g}/{l:g}' for w, l in FN.LOAD_SHAPES)} µm; followers: "
        f"{', '.join(f'{w:g}/{l:g}' for w, l in FN.FOLLOWER_SHAPES)} µm; node-1 networks as section 5.",
        "",
        table(*b.tables["search_ic"]),
        "",
        f"Chosen (Iq ≤ {_fmt(s2.design.iq_design, 'A')}): {tgt.label()}. The search model scores it at "
        f"{100 * tgt.err:.2f} %; the full analysis of Part A, with the simulated cell, the whole first stage's MC "
        f"and every op point, at {100 * b['vout_err_total']:.2f} %.",
        "",
        quantities(b, keys),
        "",
        "### Where the final point leaves the specification's 40 nA",
        "",
        table(*b.tables["deviation"]),
        "",
    ]


def render(s2, prov: dict | None = None) -> str:
    used: set[str] = set()
    used1: set[str] = set()
    p1 = s2.p1
    parts = [
        "# LDO hand analysis (generated)",
        "",
        "Generated by `.venv/bin/python -m blocks.ldo.hand` from short ngspice runs of the SKY130 kit models "
        "(combined library, `.spiceinit` beside each deck). **Do not edit this file**: change "
        "`blocks/ldo/hand.py`, `final.py`, `formulas.py` or `extract.py` and regenerate. Every number below is an "
        "ngspice result, kit data read from the kit's files, a choice or assumption listed in a section 0, or a "
        "formula of those (named beside it). The `key` column is the anchor spec.yaml's `hand.ref` entries point "
        "to; design point 1's keys carry the prefix `p1_`.",
        "",
        *provenance_lines(prov),
        f"Architecture after *{PAPER}*, sections II (the structure: the bandgap reference inside the loop) and "
        "III.A (the bandgap reference, eqs. (1)–(7)): the bandgap's 1 : 8 pair inside the loop, settling where its "
        "branch currents are equal. "
        "SKY130's pnp_05v5 has its collector in the substrate, so the paper's collector-sensed cell cannot "
        "be copied: here the pair's bases and collectors are grounded, both arms hang from the feedback node "
        "FB (FB −R2− X −Q1; FB −R2− Y −R1− Q2 of 8 units) and the error amplifier compares V(X) with V(Y), "
        "which are equal exactly when the arm currents are. The divider's own Thevenin resistance carries the "
        "cell's 2 I, so it adds to the PTAT term: VOUT = G [VBE + (R2 + 2 Rth)/R1 · ΔVBE].",
        "",
        "Two design points are analysed with the same methods. **Part A** is the final design point, chosen by "
        "the search below; **Part B** is design point 1, the specification's reading of 40 nA per reference and "
        "amplifier branch, kept as the evidence of what that bias can and cannot do.",
        "",
        "## Findings",
        "",
        *findings_final(s2),
        "",
        "## The specification rows at both points",
        "",
        *decision(s2),
        "",
        *search_section(s2, used),
        "# Part A — the final design point",
        "",
        *sections(s2, "", used),
        "# Part B — design point 1: the specification's 40 nA reading",
        "",
        "### Findings at design point 1",
        "",
        *findings_p1(p1),
        "",
        *sections(p1, "p1_", used1),
    ]
    for s, u, pre, title in ((s2, used, "", "Part A"), (p1, used1, "p1_", "Part B")):
        rest = [k for k in s.book.items if k not in u]
        if rest:
            parts += [f"## Other quantities ({title})", "", quantities(s.book, rest, pre), ""]
    for s, title, where in ((s2, "Part A", "build/ldo/hand/final/<job>/"), (p1, "Part B", "build/ldo/hand/<job>/")):
        runs = s.loop_choice.get("runs", {})
        parts += [f"## Runs ({title})", "", f"Each job's deck, log and cached result are in {where} after a run.", "",
                  table(["job", "kind", "corner"], [[n, "mismatch MC" if "samples" in r.values else "deck",
                                                     _job_corner(r)] for n, r in runs.items()]), ""]
    sr = p1.loop_choice.get("search_runs", {})
    if sr:
        parts += ["## Runs (final-point search)", "", table(["job", "kind", "corner"], [
            [n, "mismatch MC" if "samples" in r.values else "deck", _job_corner(r)] for n, r in sr.items()]), ""]
    return "\n".join(parts)
