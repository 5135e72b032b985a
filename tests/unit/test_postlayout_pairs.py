"""Post-layout pairs (spec.yaml's `post_layout_pairs`): the (corner, Magic extraction style) pairs each block's post-layout plan runs
are spec.yaml's `post_layout_pairs` for those corners, every case of the post-layout form is planned, and the
spec pairs no corner the form does not run. A plan with a corner on another style, a corner without a pair,
and netlists or records that carry another style are refused, naming the corner. No tools run here."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
import yaml

from blocks.cp2x import benches as cp_benches
from blocks.cp2x import check as cp_check
from blocks.cp2x import postlayout as cp_post
from blocks.ldo import check as ldo_check
from blocks.ldo import postlayout as ldo_post
from blocks.ldo.benches import __main__ as ldo_benches
from joltkit.spec import pairs
from joltkit.spec.table import SpecError
from joltkit.verify.magic import NOMINAL_STYLE, STYLE_LINE, STYLES

SPECS = {"ldo": ldo_check.SPEC, "cp2x": cp_check.SPEC}


def _plan(block: str, spec: Path | None = None):
    if block == "ldo":
        return ldo_post.plan(spec=spec or ldo_check.SPEC)
    return cp_post.plan(spec_path=spec)


def _form_cases(block: str) -> list:
    return ldo_benches.cases("short") if block == "ldo" else cp_benches.cases(cp_post.FORM)


def _spec_without(block: str, tmp_path: Path, corner: str, style: str | None = None) -> Path:
    """A copy of the block's spec.yaml with `corner`'s pair removed (style None) or given `style`."""
    data = yaml.safe_load(SPECS[block].read_text(encoding="utf-8"))
    entries = [e for e in data[pairs.KEY] if e["corner"] != corner]
    if style is not None:
        entries.append({"corner": corner, "style": style, "reason": "test: another style"})
    data[pairs.KEY] = entries
    out = tmp_path / f"{block}_spec.yaml"
    out.write_text(yaml.safe_dump(data, allow_unicode=True), encoding="utf-8")
    return out


@pytest.mark.parametrize("block", ["ldo", "cp2x"])
def test_plan_runs_the_spec_pairs(block):
    spec = pairs.load(SPECS[block])
    plan = _plan(block)
    run = {(c.corner, s) for c, s in plan}
    assert pairs.compare(((c.corner, s) for c, s in plan), spec) == []
    assert run == {(c, spec[c].style) for c, _ in run}
    # every case of the post-layout form is planned, once, in the form's order
    assert [c for c, _ in plan] == _form_cases(block)
    # the spec pairs exactly the corners the post-layout form simulates (no pair left over)
    assert {c for c, _ in run} == set(spec), (sorted(run), sorted(spec))
    # the typical corner is the nominal extraction; every pair says why
    assert spec["tt"].style == NOMINAL_STYLE
    assert all(p.reason.strip() for p in spec.values())


def test_short_form_pairs_as_decided():
    """The decision the spec file records (its reasons say why): typical nominal, the margin/dropout/Rout and
    loss corners high R high C, the high-VOUT/ripple and low-resistor corners low R low C, the no-load current's
    hot fast corner low R high C (measured: the capacitance sets it, low R raises it slightly)."""
    ldo = {c: p.style for c, p in pairs.load(SPECS["ldo"]).items()}
    cp = {c: p.style for c, p in pairs.load(SPECS["cp2x"]).items()}
    assert ldo == {"tt": "ngspice()", "sf": "ngspice(hrhc)", "fs": "ngspice(hrhc)", "ll": "ngspice(lrlc)"}
    assert cp == {"tt": "ngspice()", "sf": "ngspice(hrhc)", "fs": "ngspice(lrlc)", "ff": "ngspice(lrhc)",
                  "ss": "ngspice(hrhc)"}


def test_ci_subset_needs_only_the_nominal_extraction():
    """CI's LDO post-layout test (DC at tt 27 °C) runs the nominal pair only: no extra extraction."""
    plan = ldo_post.plan(only=("dc",), where=lambda c: c.corner == "tt" and c.temp == 27.0)
    assert {s for _, s in plan} == {NOMINAL_STYLE} and len(plan) == 2


@pytest.mark.parametrize("block", ["ldo", "cp2x"])
def test_corner_on_another_style_is_named(block):
    spec = pairs.load(SPECS[block])
    plan = [(c.corner, s) for c, s in _plan(block)]
    bad = [(c, "ngspice(lrhc)" if c == "sf" else s) for c, s in plan]
    msgs = pairs.compare(bad, spec)
    assert msgs == ["corner sf: run with ngspice(lrhc), spec.yaml pairs it with ngspice(hrhc)"], msgs
    with pytest.raises(SpecError, match=r"corner sf: run with ngspice\(lrhc\), spec.yaml pairs it with ngspice\(hrhc\)"):
        pairs.check_plan(bad, spec)
    # one corner on two styles is named too
    assert pairs.compare(plan + [("tt", "ngspice(hrhc)")], spec) == \
        ["corner tt: run with ngspice(), ngspice(hrhc), spec.yaml pairs it with ngspice()"]


@pytest.mark.parametrize("block", ["ldo", "cp2x"])
def test_corner_without_a_pair_is_named(block, tmp_path):
    spec_file = _spec_without(block, tmp_path, "sf")
    with pytest.raises(SpecError, match=r"post-layout corner 'sf' has no pair in spec.yaml's post_layout_pairs"):
        _plan(block, spec_file)
    plan = [(c.corner, s) for c, s in _plan(block)]
    msgs = pairs.compare(plan, pairs.load(spec_file))
    assert msgs == ["corner sf: run with ngspice(hrhc), but spec.yaml's post_layout_pairs has no pair for it"], msgs


@pytest.mark.parametrize("block", ["ldo", "cp2x"])
def test_plan_follows_the_spec_file(block, tmp_path):
    """The plan is read from the spec: a spec pairing sf otherwise gives a plan with sf otherwise, which the
    committed spec then refuses, naming sf."""
    spec_file = _spec_without(block, tmp_path, "sf", "ngspice(lrhc)")
    plan = [(c.corner, s) for c, s in _plan(block, spec_file)]
    assert {s for c, s in plan if c == "sf"} == {"ngspice(lrhc)"}
    assert pairs.compare(plan, pairs.load(SPECS[block])) == \
        ["corner sf: run with ngspice(lrhc), spec.yaml pairs it with ngspice(hrhc)"]


def _netlist(path: Path, style: str | None) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    head = f"{STYLE_LINE}{style}\n" if style else ""
    path.write_text(head + "* NGSPICE file created from joltkit_ldo_flat.ext\n.subckt joltkit_ldo VIN VOUT VSS\n.ends\n")
    return path


def test_ldo_runner_refuses_netlists_of_another_style(tmp_path):
    """The LDO post-layout column checks the style each netlist carries (its first line, written by
    joltkit.verify.magic.extract) before any case runs: a file of another style is refused, naming the corner."""
    nets = {s: (_netlist(tmp_path / f"{i}.spice", s), tmp_path / f"{i}_probe.spice", 1) for i, s in enumerate(STYLES)}
    swapped = dict(nets)
    swapped["ngspice(hrhc)"] = nets["ngspice(lrlc)"]  # the hrhc slot holds an lrlc extraction
    with pytest.raises(SpecError) as info:
        ldo_post.measure(tmp_path / "x", tmp_path / "x", tmp_path / "root", styles=swapped)
    msg = str(info.value)
    assert "corner fs: run with ngspice(lrlc), spec.yaml pairs it with ngspice(hrhc)" in msg, msg
    assert "corner sf: run with ngspice(lrlc), spec.yaml pairs it with ngspice(hrhc)" in msg, msg
    assert not re.search(r"corner (tt|ll)\b", msg), msg
    assert not (tmp_path / "root" / "cases.jsonl").exists()  # nothing ran


def test_ldo_nominal_netlist_must_say_its_style(tmp_path):
    """--pex must be the ngspice() extraction: a netlist without the style line (an older extraction) or of
    another style is refused, naming what it carries."""
    for style in (None, "ngspice(hrhc)"):
        net = _netlist(tmp_path / f"pex_{style}.spice", style)
        with pytest.raises(ValueError, match=re.escape(f"extraction style {style} (not {NOMINAL_STYLE})")):
            ldo_post.pex_netlists({NOMINAL_STYLE}, net, tmp_path / "no.gds", tmp_path / "root", progress=None)


def test_cp2x_records_of_another_style_are_named():
    recs = [{"corner": c.corner, "style": s} for c, s in cp_post.plan()]
    cp_post.check_records(recs)  # the plan itself passes
    bad = [dict(r, style="ngspice()") if r["corner"] == "fs" else r for r in recs]
    with pytest.raises(SpecError, match=r"corner fs: run with ngspice\(\), spec.yaml pairs it with ngspice\(lrlc\)"):
        cp_post.check_records(bad)
    unstyled = [{k: v for k, v in r.items() if k != "style"} if r["corner"] == "ss" else r for r in recs]
    with pytest.raises(SpecError, match=r"corner ss: run with none, spec.yaml pairs it with ngspice\(hrhc\)"):
        cp_post.check_records(unstyled)


def test_cp2x_corner_without_a_netlist_is_named(tmp_path):
    nets = {"tt": tmp_path / "a.spice"}
    assert cp_benches.netlist_for(nets, "tt") == tmp_path / "a.spice"
    with pytest.raises(ValueError, match=r"no netlist for corner 'sf' \(given for tt\)"):
        cp_benches.netlist_for(nets, "sf")


@pytest.mark.parametrize("entry, message", [
    ({"corner": "tt", "style": "ngspice(si)", "reason": "r"}, "corner 'tt': style 'ngspice(si)' not one of"),
    ({"corner": "tt", "style": "hrhc", "reason": "r"}, "corner 'tt': style 'hrhc' not one of"),
    ({"corner": "nokit", "style": "ngspice()", "reason": "r"}, "corner 'nokit' is not a library corner"),
    ({"corner": "tt", "style": "ngspice()", "reason": " "}, "corner 'tt': no reason given for style ngspice()"),
    ({"corner": "tt", "style": "ngspice()"}, "entry 1 must have exactly corner, style and reason"),
])
def test_bad_pair_entries_are_refused_by_name(entry, message):
    with pytest.raises(SpecError) as info:
        pairs.parse({pairs.KEY: [entry]}, "x.yaml")
    assert message in str(info.value), str(info.value)


def test_duplicate_and_missing_sections_are_refused():
    e = {"corner": "tt", "style": "ngspice()", "reason": "r"}
    with pytest.raises(SpecError, match="pairs corner 'tt' twice"):
        pairs.parse({pairs.KEY: [e, dict(e)]}, "x.yaml")
    with pytest.raises(SpecError, match="no 'post_layout_pairs' section"):
        pairs.parse({"block": "ldo"}, "x.yaml")
    with pytest.raises(SpecError, match="must be a non-empty list"):
        pairs.parse({pairs.KEY: []}, "x.yaml")
