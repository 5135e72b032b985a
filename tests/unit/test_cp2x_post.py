"""Post-layout column of the charge pump's spec.json and the switch lookup in extracted netlists (no tools)."""
from pathlib import Path

import pytest

from blocks.cp2x import benches, check
from blocks.cp2x.design import DESIGN


def _row(i, ok, worst=1.0):
    return {"id": i, "parameter": i, "unit": "V", "required": "b", "limit": {"min": None, "max": 2.0},
            "worst": worst, "where": "tt", "margin": 2.0 - worst, "pass": ok}


def test_merge_needs_both_columns_and_a_clean_layout():
    sch = [_row("a", True), _row("b", True)]
    post = [_row("a", True), _row("b", False, 3.0)]
    doc = check.merge_post_layout(sch, post, {"clean": True})
    assert doc["pass_schematic"] and not doc["pass_post_layout"] and not doc["pass"]
    assert doc["rows"][1]["post_layout"] == {"worst": 3.0, "where": "tt", "margin": -1.0, "pass": False}
    assert check.merge_post_layout(sch, [_row("a", True), _row("b", True)], {"clean": True})["pass"]
    assert not check.merge_post_layout(sch, [_row("a", True), _row("b", True)], {"clean": False})["pass"]
    assert not check.merge_post_layout(sch, [], {"clean": True})["pass"]  # no post-layout run: not a pass
    assert check.merge_post_layout(sch, [_row("a", True)], {"clean": True})["rows"][1]["post_layout"] is None


def test_switch_vectors_schematic_and_extracted(tmp_path: Path):
    sch = tmp_path / "s.spice"
    sch.write_text(".subckt joltkit_cp2x VDD VOUT VSS CLK\nXMN1 VDD GA A VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 m=1\n.ends\n")
    assert benches.switch_vectors(sch)[0] == "@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]"
    lines = [".subckt joltkit_cp2x VDD VOUT VSS CLK"]
    k = 0
    for kind, w, n in (("nfet", 10, 4), ("pfet", 10, 4), ("nfet", 1, 4)):
        for _ in range(n):
            lines.append(f"X{k} a b c d sky130_fd_pr__{kind}_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w={w} l=0.5")
            k += 1
    pex = tmp_path / "p.spice"
    pex.write_text("\n".join(lines + [".ends"]))
    vecs = benches.switch_vectors(pex, DESIGN)
    assert len(vecs) == 8 and vecs[0] == "@m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5[id]"
    assert all("x8." not in v and "x11." not in v for v in vecs)  # the narrow keepers are left out
    pex.write_text("\n".join(lines[:3] + [".ends"]))
    with pytest.raises(ValueError, match="switch fingers"):
        benches.switch_vectors(pex, DESIGN)


def test_a_deck_that_ends_before_vout_settles_fails_its_rows():
    from blocks.cp2x.design import DESIGN as D
    table = check.load_spec()
    m = dict(vout=3.3, vprev=3.25, vlast=3.30, vmax=3.31, vmin=3.29, idd=210e-6, tcross=0.5e-6, gap1=0.7e-9, gap2=0.6e-9,
             mrg1=0.5e-9, mrg2=0.45e-9, mrg3=0.5e-9, mrg4=0.46e-9)
    rec = {"bench": "startup_100u", "corner": "sf", "temp": -40.0, "vdd": 1.71, "f": D.f_clk, "measures": m}
    derived = [check.derive(rec)]
    assert derived[0]["drift"] == pytest.approx(0.05)
    row = check.evaluate_row(table.row("vout_100u"), derived)
    assert not row["pass"] and row["where"].startswith("not settled: VOUT moved 50.0 mV")
    settled = [check.derive({**rec, "measures": {**m, "vprev": 3.299}})]
    assert check.evaluate_row(table.row("vout_100u"), settled)["pass"]


def test_simulated_digest_ignores_rc_order_only(tmp_path: Path):
    """The post-layout records' digest of the extracted netlist: Magic writes coupling capacitors in another
    order (and numbering) from one extraction to the next; a changed value, node or device changes it."""
    head = [".subckt joltkit_cp2x VDD VOUT VSS CLK", "X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5"]
    body = ["C0 A B 0.5f", "C1 VDD CA 4.1f", "R0 A A.n1 12.5"]
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text("\n".join(head + body + [".ends"]))
    b.write_text("\n".join(head + ["C7 CA VDD 4.1f", "R3 A A.n1 12.5", "C9 B A 0.5f", ".ends"]))
    assert benches.simulated_sha256(a) == benches.simulated_sha256(b)
    for changed in ("C9 B A 0.6f", "C9 B VOUT 0.5f"):
        b.write_text("\n".join(head + ["C7 CA VDD 4.1f", "R3 A A.n1 12.5", changed, ".ends"]))
        assert benches.simulated_sha256(a) != benches.simulated_sha256(b), changed
    b.write_text("\n".join([head[0], head[1].replace("w=8", "w=9")] + body + [".ends"]))
    assert benches.simulated_sha256(a) != benches.simulated_sha256(b)
