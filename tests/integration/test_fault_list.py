"""The fixed fault list (tests/faults/list.yaml) on every design it names: each fault's patch is applied to a
copy of the design's GDS or netlist in this module's own folder, the check named for it runs on the copy,
and it must give the verdict named, for its reason (tests/fault_list.py: a spec row measured past its limit
at a resolved point, an LVS property error with a unique match, a DRC rule by name, a ring finding). The
same check on the undamaged design must not give that verdict (the fault, not the design, is the reason).
A listed miss (`listed:`) must still be uncaught, and UNMET.yaml must hold its entry.

Test ids: <design>-<fault>-<check>.<verdict>. A patch that no longer finds its site raises: the test fails.
"""
from __future__ import annotations

import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

import fault_list as F

pytestmark = pytest.mark.tools

DESIGNS, FAULTS, NOT_APPLICABLE = F.load()


class Design:
    """A design's undamaged files, made once per session in its own folder: gds, ref (LVS reference), cell,
    info (a block layout's record), sch (a block's exported schematic netlist, for the spec benches)."""

    def __init__(self, name: str, root: Path, request):
        self.name, self.spec = name, DESIGNS[name]
        self.root = root / name
        self.root.mkdir(parents=True, exist_ok=True)
        self.info, self.sch = None, None
        if self.spec.kind == "gallery":
            from joltkit.gallery import GALLERY
            from joltkit.primitives import BUILDERS
            builder, size = self.spec.gallery.split()
            found = [p for p in (BUILDERS[e["builder"]](**e["params"]) for e in GALLERY
                                 if e["builder"] == builder and e.get("size") == size) if p.name == self.spec.cell]
            assert len(found) == 1, f"gallery {self.spec.gallery} has no cell {self.spec.cell}: the generator moved"
            self.cell = found[0].name
            self.gds, self.ref = found[0].write(self.root / "nominal")
        elif name == "ldo":
            from blocks.ldo import circuit
            _, self.gds, self.ref, self.info = request.getfixturevalue("ldo_layout")
            self.cell = circuit.NAME
            self.sch = circuit.write(circuit.Design(), sch=self.root / "sch" / f"{circuit.NAME}.sch",
                                     outdir=self.root / "sch")
        elif name == "cp2x":
            from blocks.cp2x import circuit, layout
            self.cell = circuit.NAME
            self.sch = circuit.export(outdir=self.root / "sch")
            self.gds = layout.build().write(self.root / "nominal")
            self.ref = layout.reference_netlist(self.sch, self.root / "nominal" / f"{self.cell}_ref.spice")
        else:
            raise AssertionError(f"design {name}: no recipe for its files in this test")
        self._baseline: dict[str, tuple] = {}   # measure()'s findings on the undamaged design

    def copy(self, fault: F.Fault) -> tuple[Path, Path, Path]:
        """(folder, gds, netlist) of a fresh copy for `fault`; the patch goes on one of the two."""
        folder = self.root / "faults" / fault.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        gds = Path(shutil.copy(self.gds, folder / Path(self.gds).name))
        src = self.sch if fault.check == "spec" else self.ref
        net = Path(shutil.copy(src, folder / Path(src).name))
        return folder, gds, net

    def baseline(self, fault: F.Fault) -> F.Verdict:
        """The fault's check on the undamaged design, judged for the fault. The check's findings are kept per
        check (and per case and row for a spec check): faults that the same check must catch share one run."""
        key = f"{fault.check}:{json.dumps(fault.expect, sort_keys=True) if fault.check == 'spec' else ''}"
        if key not in self._baseline:
            folder = self.root / "baseline" / str(len(self._baseline))
            folder.mkdir(parents=True, exist_ok=True)
            self._baseline[key] = measure(self, fault, Path(self.gds), Path(self.sch if fault.check == "spec"
                                                                             else self.ref), folder)
        return judge(fault, self._baseline[key])


def _spec_row(design: Design, fault: F.Fault, netlist: Path, folder: Path) -> dict | None:
    case = fault.expect["case"]
    row = fault.expect["row"]
    if design.name == "ldo":
        from blocks.ldo import check as C
        from blocks.ldo.benches.__main__ import Case, run
        from joltkit.spec import table as spec_table
        out = run("short", root=folder, netlist=netlist, todo=[Case(case[0], case[1], float(case[2]),
                                                                     float(case[3]))], jobs=1,
                  progress=lambda *a, **k: None)
        rows = {r["id"]: r for r in C.evaluate(spec_table.load(C.SPEC), out["figures"])}
        return rows.get(row)
    if design.name == "cp2x":
        from blocks.cp2x import benches, check
        from blocks.cp2x.design import DESIGN
        recs = benches.run_cases([benches.Case(case[0], case[1], float(case[2]), DESIGN.vdd, DESIGN.f_clk)],
                                 netlist, folder, DESIGN, workers=1, progress=None)
        derived = [check.derive(r, DESIGN) for r in recs]
        return check.evaluate_row(check.load_spec().row(row), derived)
    raise AssertionError(f"design {design.name}: no spec bench in this test")


def measure(design: Design, fault: F.Fault, gds: Path, netlist: Path, folder: Path) -> tuple:
    """The findings of the check named for `fault` on (gds, netlist), for `judge`. A tool that fails raises."""
    if fault.check == "lvs":
        from joltkit.verify.lvs import run_lvs
        return ("lvs", run_lvs(gds, design.cell, netlist, folder / "lvs").to_dict())
    if fault.check == "drc":
        from joltkit.verify.drc_klayout import run_klayout_drc
        from joltkit.verify.magic import run_magic_drc
        with ThreadPoolExecutor(2) as pool:
            kl = pool.submit(run_klayout_drc, gds, design.cell, folder / "drc", 1)
            mg = pool.submit(run_magic_drc, gds, design.cell, folder / "drc")
            kl, mg = kl.result(), mg.result()
        return ("drc", kl.per_rule, mg.total)
    if fault.check in ("rings", "tap_rings"):
        from joltkit.verify.layout_checks import check_guard_rings
        from joltkit.verify.layout_checks_taps import check_tap_rings
        ly = db.Layout()
        ly.read(str(gds))
        cell = ly.cell(design.cell)
        assert cell is not None, f"{gds}: no cell {design.cell}"
        if fault.check == "rings":
            r = check_guard_rings(cell)
            return ("rings", r.nmos_outside, r.pmos_outside)
        return ("tap_rings", check_tap_rings(cell).open_rings)
    if fault.check == "spec":
        return ("spec", _spec_row(design, fault, netlist, folder / "spec"))
    raise AssertionError(f"check {fault.check}: not run by this test")


def judge(fault: F.Fault, found: tuple) -> F.Verdict:
    """`measure`'s findings judged for `fault` by tests/fault_list.py."""
    check, *f = found
    assert check == fault.check, f"findings of {check} judged for a {fault.check} fault"
    if check == "lvs":
        return F.judge_lvs(fault.expect, f[0])
    if check == "drc":
        return F.judge_drc(fault.expect["rule"], f[0], f[1])
    if check == "rings":
        return F.judge_rings(fault.expect, f[0], f[1])
    if check == "tap_rings":
        return F.judge_tap_rings(f[0])
    return F.judge_spec(f[0], fault.expect["row"])


def run_check(design: Design, fault: F.Fault, gds: Path, netlist: Path, folder: Path) -> F.Verdict:
    """The check named for `fault` on (gds, netlist), judged by tests/fault_list.py. A tool that fails raises."""
    return judge(fault, measure(design, fault, gds, netlist, folder))


@pytest.fixture(scope="module")
def designs(tmp_path_factory, request):
    root = tmp_path_factory.mktemp("fault_list")
    made: dict[str, Design] = {}

    def get(name: str) -> Design:
        if name not in made:
            made[name] = Design(name, root, request)
        return made[name]
    return get


@pytest.mark.parametrize("fault", FAULTS, ids=[f.id for f in FAULTS])
def test_fault_caught_by_its_check(fault: F.Fault, designs):
    design = designs(fault.design)
    folder, gds, net = design.copy(fault)
    target = gds if fault.target == "gds" else net
    before = target.read_bytes()
    what = F.apply(fault, target, design.info)
    assert target.read_bytes() != before, f"{fault.patch} changed nothing: {what}"
    with ThreadPoolExecutor(2) as pool:  # the fault and the undamaged design (where not run yet), side by side
        got = pool.submit(run_check, design, fault, gds, net, folder)
        base = pool.submit(design.baseline, fault)
        got, base = got.result(), base.result()
    print(f"{fault.id}: {what}\n  fault: {got.text}\n  undamaged: {base.text}")
    assert base.decided and not base.caught, f"the undamaged {fault.design} already gives the verdict: {base.text}"
    assert got.decided, f"{fault.id}: the check could not decide: {got.text}"
    if fault.listed:
        from joltkit.spec import unmet
        block, view, row = fault.listed.split("/")
        listed = [e for e in unmet.not_built(unmet.load(unmet.UNMET))
                  if e.block == block and e.view == view and e.row == row]
        assert listed, f"{fault.id} is a listed miss, but UNMET.yaml holds no not-built {fault.listed}"
        assert not got.caught, (f"{fault.id} is caught now ({got.text}): take {fault.listed} off UNMET.yaml "
                                f"and `listed:` off tests/faults/list.yaml together")
    else:
        assert got.caught, f"{fault.id}: not caught for its reason: {got.text} ({what})"
