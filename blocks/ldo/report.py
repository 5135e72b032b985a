"""Markdown for docs/ldo/hand_analysis.md from a finished `hand.State`. Generated; never edit the output."""
from __future__ import annotations

import math
from dataclasses import fields

from joltkit.sim.ngspice import si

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


def quantities(book, keys: list[str]) -> str:
    rows = []
    for k in keys:
        if k not in book.items:
            continue
        q = book.items[k]
        rows.append([f"<a id=\"{k}\"></a>`{k}`", q.label, _fmt(q.value, q.unit), q.formula or "—", q.conditions or "—"])
    return table(["key", "quantity", "value", "formula", "conditions"], rows)


def _job_corner(r) -> str:
    deck = r.folder / "deck.spice"
    if deck.is_file():
        for line in deck.read_text().splitlines():
            if line.startswith(".lib "):
                return line.split()[-1]
    return ""


def _ok(flag: bool) -> str:
    return "meets" if flag else "does NOT meet"


def findings(s) -> list[str]:
    """Generated summary lines; every number comes from the book."""
    b, d = s.book, s.design
    c = s.loop_choice["choice"]
    g = lambda k, u, n=4: _fmt(b[k], u) if k in b.items else "n/a"
    out = [
        f"- ΔVBE of the 1 : 8 pair is within {100 * b['dvbe_err_max']:.1f} % of VT ln 8 from −40 to 125 °C "
        f"([`dvbe_err_max`](#dvbe_err_max)). R1 = {g('R1', 'Ω')}, K = (R2 + 2 Rth)/R1 = {b['K']:.2f}, "
        f"R2/R1 = {b['R2_over_R1']:.2f}; α = {b['alpha']:.1f} (paper: {b['alpha_paper']:.1f}, comparison only).",
        f"- VOUT over temperature with the ideal amplifier: {g('vout_drift_kit', 'V')} spread "
        f"({b['tc_box_kit']:.0f} ppm/K) with the signed-off combined-lib resistor; {g('vout_drift_card', 'V')} "
        f"({b['tc_box_card']:.0f} ppm/K) if the model card's tc1 applied.",
        f"- Pass device: W = {b['pass_w']:.0f} µm (L = {d.pass_l:g} µm) gives {g('dropout_worst', 'V')} dropout at 20 mA "
        f"at the worst corner; its gate capacitance is {g('cgg_light_min', 'F')} … {g('cgg_heavy_max', 'F')}.",
        f"- As briefed (every amplifier branch at 40 nA, no compensation), the phase margin at 20 mA is "
        f"{b['pm_static_heavy']:.1f}° ([`pm_static_heavy`](#pm_static_heavy)): it {_ok(b['pm_static_heavy'] >= d.pm_min)} "
        f"the {d.pm_min:g}° row (short by {d.pm_min - b['pm_static_heavy']:.0f}°); at 1 µA it is {b['pm_static_light']:.1f}°. "
        f"A 40 nA gate drive leaves an undershoot of {g('undershoot_static', 'V')} ([`undershoot_static`](#undershoot_static)), "
        f"{_ok(b['undershoot_static'] <= 0.1)} the 100 mV row (over by {_fmt(b['undershoot_static'] - 0.1, 'V')}).",
        f"- The design therefore biases the error amplifier at {g('i1_design', 'A')} per side and the gate-driver follower at "
        f"{g('i2_design', 'A')} (static, flat over load), with node-1 network {c.network()}; worst phase margin "
        f"{b['pm_design_min']:.1f}° over every load, corner, temperature and VIN ([`pm_design_min`](#pm_design_min)). "
        f"Load steps are carried by transient-only helper current of {g('i_boost', 'A')} (zero at DC): undershoot "
        f"{g('undershoot_design', 'V')}, release overshoot {g('overshoot_design', 'V')}. Iq = {g('iq_125', 'A')} at 125 °C "
        f"({_ok(b['iq_125'] <= 5e-6)} the 5 µA row).",
        f"- The phase margin caps the loop gain: DC gain VOUT → gate {b['fwd_design']:.2f}, so the load regulation is "
        f"{g('load_reg', 'V')} and the line change {g('line_reg_v', 'V')}; with the mismatch 3σ of "
        f"{100 * b['vout_3sigma_pct']:.1f} % the worst-case VOUT error is {100 * b['vout_err_total']:.1f} % "
        f"([`vout_err_total`](#vout_err_total)): the design {_ok(b['vout_err_total'] <= 0.03)} the ±3 % row. "
        f"PSRR at 1 kHz and 20 mA is {b['psrr_1k_track']:.1f} dB even with the gate following VIN "
        f"([`psrr_1k_track`](#psrr_1k_track)): {_ok(b['psrr_1k_track'] >= 40)} the 40 dB row.",
        f"- Meeting both needs about {b['gain_ratio_needed']:.0f}× more loop gain at 20 mA at the same phase margin: "
        f"either an output capacitor of about {g('cout_needed', 'F')} (ref. 000 uses 10 µF), or non-dominant poles near "
        f"{g('poles_needed', 'Hz')}, which for the cell alone means about {g('cell_current_needed', 'A')} per branch "
        f"instead of 40 nA. The mismatch term alone needs a pair of about {b['pair_wl_needed']:.0f} µm² "
        f"({g('c_pair_needed', 'F')} per input), which the loop cannot carry at 40 nA. These rows are left at the brief's figures and marked not_met in spec.yaml; the choice "
        f"between a larger C_out, a larger Iq and a relaxed accuracy/PSRR is not this analysis's to make.",
        f"- Area estimate {b['area_total'] * 1e6:.3f} mm² (brief ≤ 0.12 mm²), of which resistors "
        f"{b['area_resistors'] * 1e6:.3f} mm²; MiM {b['mim_area']:.2f} fF/µm² simulated.",
    ]
    return out


def render(s) -> str:  # noqa: C901 - one linear document
    from blocks.ldo import hand
    b, d = s.book, s.design
    used: set[str] = set()

    def q(*keys: str) -> str:
        used.update(keys)
        return quantities(b, list(keys))

    def t(name: str) -> str:
        head, rows = b.tables[name]
        return table(head, rows)

    choice = s.loop_choice["choice"]
    parts = [
        "# LDO hand analysis (generated)",
        "",
        "Generated by `.venv/bin/python -m blocks.ldo.hand` from short ngspice runs of the SKY130 kit models "
        "(combined library, `.spiceinit` beside each deck). **Do not edit this file**: change "
        "`blocks/ldo/hand.py`, `formulas.py` or `extract.py` and regenerate. Every number below is an ngspice "
        "result, kit data read from the kit's files, a choice or assumption listed in section 0, or a formula "
        "of those (named beside it). The `key` column is the anchor spec revisions point to.",
        "",
        "Architecture: ref. 000 (Yang et al., *A Low-Quiescent Current Low-Dropout Regulator with Wide Input "
        "Range*): the bandgap's 1 : 8 pair inside the loop, settling where its branch currents are equal. "
        "SKY130's pnp_05v5 has its collector in the substrate, so the paper's collector-sensed cell cannot "
        "be copied: here the pair's bases and collectors are grounded, both arms hang from the feedback node "
        "FB (FB −R2− X −Q1; FB −R2− Y −R1− Q2 of 8 units) and the error amplifier compares V(X) with V(Y), "
        "which are equal exactly when the arm currents are. The divider's own Thevenin resistance carries the "
        "cell's 2 I, so it adds to the PTAT term: VOUT = G [VBE + (R2 + 2 Rth)/R1 · ΔVBE].",
        "",
        "## Findings",
        "",
        *findings(s),
        "",
        "## 0. Choices and assumptions",
        "",
        table(["field", "value", "kind"],
              [[f.name, repr(getattr(d, f.name)), CHOICE_NOTES.get(f.name, "C")] for f in fields(d)
               if f.name not in ("res_spread",)]),
        "",
        "C = design choice (or the brief's figure), A = assumption to be confirmed in the layout or schematic milestone.",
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
        f"VBE at 40 nA ({si(b.items['vref_eq'].value - b['K'] * b['dvbe_sim_27'], 'V', 4)} at 27 °C), lower than a "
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
        "A larger pair lowers the offset term but loads the cell's nodes X and Y; the phase margin then allows "
        "less loop gain, and the load regulation grows. The table evaluates the best compensation (section 5) "
        "for each pair area and keeps the area with the smallest worst-case VOUT error:",
        "",
        t("pair_tradeoff"),
        "",
        q("pair_wl", "pair_sigma_design", "sigma_vout_pair", "sigma_vout", "vout_3sigma_pct", "c_pair", "c_pair_scaled"),
        "",
        "## 5. Loop: poles, zeros, phase margin",
        "",
        f"Model (formulas.Loop): v(FB) = β v(OUT); cell (simulated AC, with the pair capacitance on X and Y); "
        "stage 1 = pfet pair gm1 into r1 ∥ c1 (∥ the node-1 network); gate driver = pfet source follower "
        "(gain a2, output conductance g2) into the pass gate's cgg; pass gm_p into the output node "
        f"(load/VOUT + gds_p + divider) ∥ ({si(d.c_out, 'F')} in series with ESR {si(d.esr, 'Ω')}). Every op "
        "point of section 3 (5 corners × 3 temperatures × 2 VIN × 5 loads) is evaluated.",
        "",
        q("h_cell_sim", "cell_f3db", "cell_hand_at_f3db", "g_cell_sim", "beta_sim"),
        "",
        "### As briefed: every amplifier branch at 40 nA, no compensation network",
        "",
        t("pm_static"),
        "",
        q("pm_static_light", "pm_static_heavy", "fwd_static", "pole_stage1_static", "pole_gate_static",
          "fwd_best40", "load_reg_static"),
        "",
        "### Design",
        "",
        f"Search: error-amplifier current per side I1 and follower current I2 (40 nA … 1 µA), node-1 network "
        "(none, Rz, Rz + Cz, Cz), kept if the Iq total at 125 °C is within the design target and the worst phase "
        f"margin over every op point is ≥ {d.pm_design:g}°; the largest DC gain wins. Result: {choice.label()}.",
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
        "transient-only current of the slew helpers (ref. 000 Figs. 5 and 6), zero at DC.",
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
        q("load_reg", "line_reg", "line_reg_v", "psrr_1k_gnd", "psrr_1k_track", "psrr_tracking_needed"),
        "",
        "### VOUT error budget against the ±3 % row",
        "",
        t("vout_budget"),
        "",
        q("vout_err_total"),
        "",
        "### What the brief's accuracy and PSRR would take",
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
    rest = [k for k in b.items if k not in used]
    if rest:
        parts += ["## Other quantities", "", quantities(b, rest), ""]
    runs = s.loop_choice.get("runs", {})
    parts += ["## Runs", "", "Each job's deck, log and cached result are in build/ldo/hand/<job>/ after a run.", "",
              table(["job", "kind", "corner"], [[n, "mismatch MC" if "samples" in r.values else "deck",
                                                 _job_corner(r)] for n, r in runs.items()]), ""]
    return "\n".join(parts)
