"""joltkit_cp2x's layout: both DRC engines at 0, netgen LVS clean with the hd cells matched against the kit's
own subcircuits, Magic R+C extraction with the schematic's pins, and a short bench on the extracted
netlist."""
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from blocks.cp2x import benches, check, circuit, layout
from blocks.cp2x.design import DESIGN
from joltkit.pdk import sky130
from joltkit.verify.lvs import subckt_pins
from joltkit.verify.result import area_figure

pytestmark = pytest.mark.tools


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    """One layout build and sign-off for the module (its own build folder)."""
    root = tmp_path_factory.mktemp("cp2x_layout")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("JOLTKIT_BUILD", str(root / "build"))
        sch = circuit.export()
        rec = layout.signoff(root / "build" / "cp2x", DESIGN, sch, drc_threads=2)
        yield rec, sch, root


def test_drc_both_engines_zero(signed):
    rec, _, _ = signed
    assert rec["klayout_drc"] == 0, rec["klayout_drc_rules"]
    assert rec["magic_drc"] == 0, rec["magic_drc_rules"]


def test_lvs_clean_with_kit_hd_cells(signed):
    rec, _, _ = signed
    assert rec["lvs_match_unique"] and not rec["lvs_property_errors"] and not rec["lvs_pin_mismatch"], rec
    n_dev = len(circuit.devices(DESIGN))
    assert rec["lvs_devices"] == [n_dev, n_dev] or rec["lvs_devices"] == (n_dev, n_dev)
    report = Path(rec["lvs_report"]).read_text()
    for cell in circuit.hd_cells(DESIGN):
        # compared as subcircuits (the kit's netlist against the extracted cell), not as black boxes
        assert f"Device classes {cell} and {cell} are equivalent." in report, cell
        assert not re.search(rf"{cell} and Circuit 2 cell {cell} are black boxes", report), cell
    ref = Path(rec["reference"]).read_text()
    for cell in circuit.hd_cells(DESIGN):
        assert re.search(rf"^\.subckt {cell}\b", ref, re.M)


def test_layout_record_checks_rings_and_units(signed):
    """The record carries every check of joltkit.verify.signoff.LAYOUT_CHECKS, `clean` follows their
    findings, the netlist digest is the schematic's, and what is not clean is listed in UNMET.yaml
    (view layout) and nothing else is."""
    from joltkit.records import netlist_sha256
    from joltkit.spec import unmet
    from joltkit.verify.signoff import LAYOUT_CHECKS, layout_findings
    rec, sch, _ = signed
    assert set(LAYOUT_CHECKS) <= set(rec)
    assert rec["findings"] == layout_findings(rec) and rec["clean"] is (not rec["findings"])
    assert rec["netlist_sha256"] == netlist_sha256(sch)
    rings = rec["guard_rings_checked"]
    assert rings["checks"] == ["mos", "bjt", "taps"] and rings["excluded_prefixes"] == ["sky130_fd_sc_hd__"]
    assert rings["excluded_instances"] >= len(circuit.hd_cells(DESIGN))  # the hd cells (and their fill/taps)
    assert rec["guard_rings"] == "ok", rec["guard_rings"]
    assert rec["device_units_checked"]["top_only"] is True
    res = check.reconcile(check.layout_rows(rec), "layout", "signoff")
    assert res.ok, res.text()


def test_gds_holds_kit_cells_and_pins(signed):
    rec, _, _ = signed
    ly = db.Layout()
    ly.read(rec["gds"])
    top = ly.cell(circuit.NAME)
    assert top is not None
    kit = db.Layout()
    kit.read(str(sky130.paths()["hd_gds"]))
    for cell in circuit.hd_cells(DESIGN):
        mine, theirs = ly.cell(cell), kit.cell(cell)
        assert mine is not None and mine.bbox() == theirs.bbox(), cell
    labels = {s.text.string for li in ly.layer_indexes() if ly.get_info(li).datatype == 5
              for s in top.shapes(li).each() if s.is_text()}
    assert {"VDD", "VOUT", "VSS", "CLK"} <= labels
    area, where = area_figure(rec)   # the exact area the gates judge, not the rounded display value
    assert area is not None and area <= check.load_spec().row("area").limits["max"], where


def test_pex_netlist(signed):
    rec, _, _ = signed
    text = Path(rec["pex"]).read_text()
    assert subckt_pins(text, circuit.NAME) == ["VDD", "VOUT", "VSS", "CLK"]
    assert rec["pex_resistors"] > 100 and rec["pex_capacitors"] > 100
    fingers = re.findall(r"^X\S+ .*sky130_fd_pr__[np]fet_g5v0d10v5 .*", text, re.M)
    assert len(fingers) == 2 * DESIGN.nfn + 2 * DESIGN.nfp + 2 * 2  # MN, MP, and the keepers (2 fingers each)
    assert len(re.findall(r"^X\S+ .*sky130_fd_pr__cap_mim_m3_1 ", text, re.M)) == \
        2 * DESIGN.fly_units + DESIGN.out_units + 2 * DESIGN.aux_units
    # C1 and C2 of stacked units: a cap_mim_m3_2 on each of their units
    assert len(re.findall(r"^X\S+ .*sky130_fd_pr__cap_mim_m3_2 ", text, re.M)) == \
        (2 * DESIGN.fly_units if DESIGN.fly_stacked else 0)
    assert re.search(r"sky130_fd_pr__nfet_01v8 ", text)  # the hd cells' transistors, flattened


def test_post_layout_short_bench(signed):
    """startup_100u at the typical point on the extracted netlist (CI's post-layout form,
    blocks.cp2x.postlayout.CI_FORM): the deck runs, every measure exists, the specification's VOUT and ripple
    rows pass post-layout, and every row this deck judges is held against UNMET.yaml in that form."""
    rec, _, root = signed
    case = benches.Case("startup_100u", "tt", 27.0, DESIGN.vdd, DESIGN.f_clk)
    recs = benches.run_cases([case], Path(rec["pex"]), root / "post", DESIGN)
    m = recs[0]["measures"]
    assert all(m.get(k) is not None for k in ("vout", "vmax", "vmin", "idd", "tcross", "gap1", "gap2"))
    table = check.load_spec()
    derived = [check.derive(r, DESIGN) for r in recs]
    for row in ("vout_100u", "ripple"):
        r = check.evaluate_row(table.row(row), derived)
        assert r["pass"], r
    from blocks.cp2x.postlayout import CI_FORM, CI_ROWS
    rows = [check.evaluate_row(table.row(x), derived) for x in CI_ROWS]
    rc = check.reconcile(rows, "post-layout", CI_FORM)
    print(rc.text())
    assert rc.ok, rc.text()
    (root / "post" / "tt.json").write_text(json.dumps(recs))


def test_pex_budget_bottom_plates_against_simulation(signed, tmp_path):
    """The hand analysis's largest share of the extracted no-load current (blocks/cp2x/pex_budget.py: C1/C2's
    bottom plates, C·VDD·f) against the simulation: `noload` at tt, 27 °C, 1.8 V on the extracted netlist and on
    a copy without the capacitors of CA and CB to the static nets. Within ±30 %: a factor of 2 fails, and so
    does counting an in-phase or anti-phase coupling as if it were to ground (the MiM's own 0.5 pF plate to
    plate)."""
    from blocks.cp2x import pex_budget
    rec, _, _ = signed
    pex = Path(rec["pex"])
    text = pex.read_text()
    share = next(s for s in pex_budget.budget(pex_budget.pair_caps(text), DESIGN.vdd, DESIGN.f_clk)
                 if s.group == "bottom plates")
    kept, removed = [], 0
    for ln in text.splitlines():
        f = ln.split()
        if ln.startswith("C") and len(f) >= 4 and \
                {pex_budget.net_of(f[1]), pex_budget.net_of(f[2])} & {"CA", "CB"} and \
                {pex_budget.net_of(f[1]), pex_budget.net_of(f[2])} & set(pex_budget.STATIC):
            removed += 1
            continue
        kept.append(ln)
    assert removed > 0
    copy = tmp_path / "no_bottom_plates.spice"
    copy.write_text("\n".join(kept) + "\n")
    from concurrent.futures import ThreadPoolExecutor
    case = benches.Case("noload", "tt", 27.0, DESIGN.vdd, DESIGN.f_clk)

    def one(item):
        name, net = item
        r = check.derive(benches.run_cases([case], net, tmp_path / name, DESIGN, workers=1, t_stop=3e-6)[0], DESIGN)
        assert check.settled(r), check.unsettled_text(r)
        return name, r["idd"]
    with ThreadPoolExecutor(2) as ex:   # one ngspice each, side by side
        idd = dict(ex.map(one, (("as_extracted", pex), ("without", copy))))
    simulated = idd["as_extracted"] - idd["without"]
    print(f"bottom plates: budget {share.current * 1e6:.3f} µA, simulated {simulated * 1e6:.3f} µA")
    assert 0.7 <= share.current / simulated <= 1.3, (share.current, simulated, idd)


@pytest.mark.parametrize("field, delta", [("fly2_w", 0.005), ("fly2_w", -0.005), ("fly2_l", 0.005)])
def test_stacked_plate_other_than_drawn_is_refused(field, delta):
    """The design's cap_mim_m3_2 plate (Design.fly2_w, fly2_l, which the schematic writes) must be the one the
    stacked unit draws: the smallest step off it, either way, stops the layout naming both."""
    d = DESIGN.variant(**{field: round(getattr(DESIGN, field) + delta, 4)})
    with pytest.raises(ValueError, match="Design.fly2_w"):
        layout.build(d)
