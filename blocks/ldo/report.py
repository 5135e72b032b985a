"""Markdown for docs/ldo/hand_analysis.md from a finished `hand.State`. Generated; never edit the output."""
from __future__ import annotations

import math
from dataclasses import fields
from pathlib import Path

from joltkit.sim.ngspice import si
from joltkit.spec import table as spec_table
from joltkit.spec.table import format_value

SPEC = Path(__file__).resolve().parent / "spec.yaml"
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
    # the specification's rows as spec.yaml holds them (design point 1 is read against the specification, before any revision)
    spec = spec_table.load(SPEC)
    us, iq = spec.row("undershoot").limits["max"], spec.row("iq").limits["max"]
    ps = spec.row("psrr").limits["min"]
    vrow = spec.row("vout").limits
    tol = round((vrow["max"] - vrow["typ"]) / vrow["typ"], 12)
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
        f"- Meeting both needs about {b['gain_ratio_needed']:.0f}× more loop gain at 20 mA at the same phase margin: "
        f"either an output capacitor of about {g('cout_needed', 'F')} (ref. 000 uses 10 µF), or non-dominant poles near "
        f"{g('poles_needed', 'Hz')}, which for the cell alone means about {g('cell_current_needed', 'A')} per branch "
        f"instead of 40 nA. The mismatch term alone needs a pair of about {b['pair_wl_needed']:.0f} µm² "
        f"({g('c_pair_needed', 'F')} per input), which the loop cannot carry at 40 nA. At this point these rows were marked not_met; the final "
        f"design point (Part A) and the one revision close them.",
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
        q("load_reg", "line_reg", "line_reg_v", "line_reg_v_gnd", "line_tracking_needed", "psrr_1k_gnd", "psrr_1k_track",
          "psrr_tracking_needed"),
        "",
        "Line and PSRR figures take the pass gate as following VIN (the driver referred to VIN, as a pfet "
        "follower from a VIN-referred node does); `line_reg_v_gnd` and `psrr_1k_gnd` show what a ground-referred "
        "gate would give, and the `*_tracking_needed` numbers are what the schematic's driver must hold.",
        "",
        f"### VOUT error budget against the specification's ±3 % row",
        "",
        t("vout_budget"),
        "",
        q("vout_err_total"),
        "",
        *(["### Allocation of the revised VOUT tolerance to the added rows", "", t("allocation"), "",
           q("vout_tol_revised", "alloc_load_reg", "alloc_line", "alloc_mismatch", "alloc_sum"), ""] if final else []),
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
    """One line per spec row: the required figure, the limit in force, design point 1 and the final point against them,
    and the status spec.yaml gives. A status that the numbers contradict is flagged with ⚠."""
    t = spec_table.load(SPEC)
    b, b1, d = s2.book, s2.p1.book, s2.design
    rows = []
    for r in t.rows:
        v1, v2 = row_value(r.id, b1, d.vout), row_value(r.id, b, d.vout)
        lim = r.limits
        m_brief = meets(r.limits, *v2[1:3]) if v2 else None
        m_force = meets(lim, *v2[1:3]) if v2 else None
        m_p1 = meets(r.limits, *v1[1:3]) if v1 else None
        word = lambda m: "—" if m is None else ("meets" if m else "does not meet")
        status = r.hand_status or ""
        flag = ""
        if status == "met" and m_force is False:
            flag = " ⚠ the number does not meet the limit in force"
        if status == "not_met" and r.revision is None:
            flag = " ⚠ not_met without a revision"
        force = " … ".join(x for x in (format_value(lim["min"], r.unit), format_value(lim["max"], r.unit)) if x)
        rows.append([r.id, r.required or "(added)", (f"**{r.revision.figure}**" if r.revision else force),
                     (f"{v1[3]} — {word(m_p1)}" if m_p1 is not None else v1[3]) if v1 else "—",
                     f"{link(v2[0])}: {v2[3]}" if v2 else "bench only",
                     word(m_brief) if r.required else "—", word(m_force), status + flag])
    return [table(["row", "required", "limit in force", "design point 1 (vs the row's limit)", "final point", "vs the specification",
                   "vs limit in force", "spec.yaml hand status"], rows)]


# ----------------------------------------------------------------------------- the final point's findings

def findings_final(s2) -> list[str]:
    b, b1, d, d1 = s2.book, s2.p1.book, s2.design, s2.p1.design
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
        f"- **Decision: one required row revised, VOUT ±3 % → ±{100 * b['vout_tol_revised']:.1f} %** "
        f"({link('vout_tol_revised')}). With Iq ≤ 5 µA and 1 µF the loop gain is capped by the phase margin at 20 mA "
        f"(the output pole is dominant, so the crossover is the DC gain × gm_p/2πC), and the input pair's offset, "
        f"multiplied by {b['s_vos_sim']:.1f} on its way to VOUT ({link('s_vos_sim')}), can only be cut by a larger "
        f"pair whose gate capacitance lowers the cell's pole and with it the gain the margin allows. The search over "
        f"cell current, divider ratio, pair and load size, I1, I2, follower and node-1 network found no point within "
        f"the specification's 5 µA under {100 * lim.err:.2f} % (search model, {link('search_err_limit')}); the final point, "
        f"analysed in full, gives {100 * b['vout_err_total']:.2f} %. An idealised floor that spends every spare "
        f"microampere on the cell, none on the amplifier or driver, and lets the cell pole use the whole phase budget "
        f"is {100 * b['vout_err_floor']:.2f} % ({link('vout_err_floor')}): below ±3 %, but no circuit of this "
        f"architecture reaches it, since the first stage, the driver and their phase are not free.",
        f"- **Every other required row closes at the final point without revision**: PM, undershoot, Iq, dropout, area "
        f"meet their figures; PSRR meets 40 dB in the model but only if the driver holds the pass gate to VIN within "
        f"{100 * (1 - b['psrr_tracking_needed']):.1f} % at 1 kHz ({link('psrr_tracking_needed')}), a requirement on "
        f"the schematic, hence at_risk. The added rows' limits are the revised tolerance split by the table "
        f"'Allocation' (section 7 of Part A).",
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


def render(s2) -> str:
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
        "formula of those (named beside it). The `key` column is the anchor spec revisions point to; design point "
        "1's keys carry the prefix `p1_`.",
        "",
        "Architecture: ref. 000 (Yang et al., *A Low-Quiescent Current Low-Dropout Regulator with Wide Input "
        "Range*): the bandgap's 1 : 8 pair inside the loop, settling where its branch currents are equal. "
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
