"""Magic's R+C extraction is byte-reproducible: the same layout extracted several times through the project's
PEX path (joltkit.verify.magic.extract, mode "pex", style ngspice(hrhc)), each time into a folder of another
name and depth, gives the same netlist and the same files Magic wrote (.ext, .res.ext, .sim, .nodes and its
own netlist), byte for byte.

Magic orders part of its output by memory address, so this holds only with address randomisation off
(joltkit.verify.magic.SETARCH). The layout is the gallery's small resistor array (res_array 0.35 x 5 um,
series 2 and 2), about 1 s an extraction: with Magic started without setarch, ten extractions of it in this
style gave 3 to 4 different netlists and 5 different sets of .ext files (lines in another order), and this
test failed in 5 runs of 5. Also here: every Magic run (device generation, DRC, LVS and R+C extraction) is
started under setarch, and a missing or refusing setarch, or a missing magic, is a ToolError naming it."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from joltkit import tools
from joltkit.primitives import BUILDERS
from joltkit.verify import magic as M

pytestmark = pytest.mark.tools

STYLE = "ngspice(hrhc)"
# one extraction each, into folders of different names and depths (what is written must not depend on where)
FOLDERS = ("a", "second_run", "b/deeper/still", "a_much_longer_folder_name_for_the_fourth_run", "e/f", "six_6")


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """The gallery's small resistor array, drawn in the module's own build folder (devices drawn there too)."""
    root = tmp_path_factory.mktemp("reproducible")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("JOLTKIT_BUILD", str(root / "build"))
        p = BUILDERS["res_array"](width=0.35, length=5.0, series=[2, 2])
        gds, _ = p.write(root / "cell")
        yield p, gds, root


def _files(folder: Path) -> dict[str, bytes]:
    return {f.name: f.read_bytes() for f in sorted(folder.iterdir()) if f.is_file()}


def test_pex_is_byte_identical_across_runs_and_folders(cell):
    p, gds, root = cell
    runs = []
    for name in FOLDERS:
        out = root / "runs" / name
        net = M.extract(gds, p.name, out, mode="pex", pins=p.pins, style=STYLE)
        runs.append((name, net.read_bytes(), _files(out / "ext_pex")))
    first, net0, files0 = runs[0]
    assert M.subckt_ports(net0.decode(), p.name) == p.pins
    wrote = {f"{p.name}_flat{s}" for s in (".ext", ".res.ext", ".sim", ".nodes")}
    assert wrote <= set(files0), sorted(files0)
    differ = []
    for name, net, files in runs[1:]:
        if net != net0:
            differ.append(f"{name}: netlist")
        if sorted(files) != sorted(files0):
            differ.append(f"{name}: files {sorted(files)} != {sorted(files0)}")
        differ += [f"{name}: {f}" for f in sorted(files0) if files.get(f) != files0[f]]
    assert not differ, f"not byte-identical to the extraction in {first!r}: {differ}"


def test_every_magic_run_is_started_under_setarch(cell):
    """The logs tools.run writes start with the command line: device generation, DRC, LVS and R+C extraction
    all went through setarch with randomisation off."""
    p, gds, root = cell
    want = f"$ {' '.join(M.SETARCH)} magic "
    assert M.SETARCH == ("setarch", os.uname().machine, "-R")
    device_logs = sorted((root / "build" / "devices").glob("*/magic.log"))
    assert device_logs, "the cell drew no device with Magic"
    M.run_magic_drc(gds, p.name, root / "drc")
    M.extract(gds, p.name, root / "lvs", mode="lvs")
    logs = [*device_logs, root / "drc" / f"{p.name}.magic_drc.log", root / "lvs" / f"{p.name}.magic_lvs.log",
            root / "runs" / FOLDERS[0] / f"{p.name}.magic_pex.log"]
    assert all(f.read_text().startswith(want) for f in logs), \
        {str(f): f.read_text().splitlines()[0] for f in logs if not f.read_text().startswith(want)}


def _path_with(tmp_path: Path, names: list[str]) -> str:
    """A PATH folder holding only links to the real `names`."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for n in names:
        (bin_dir / n).symlink_to(tools.shutil.which(n))
    return str(bin_dir)


@pytest.mark.parametrize("missing", ["setarch", "magic"])
def test_a_missing_launcher_or_magic_is_named(cell, tmp_path, monkeypatch, missing):
    """No fallback: without setarch on PATH Magic is not run at all (nor without magic), the error names the
    one missing and no netlist is written."""
    p, gds, _ = cell
    monkeypatch.setenv("PATH", _path_with(tmp_path, [n for n in ("magic", "setarch") if n != missing]))
    assert missing in tools.missing_requirements()
    out = tmp_path / "out"
    with pytest.raises(tools.ToolError) as err:
        M.extract(gds, p.name, out, mode="pex", pins=p.pins, style=STYLE)
    assert err.value.tool == missing and str(err.value).startswith(f"{missing}: not found on PATH"), err.value
    assert not (out / f"{p.name}_pex.spice").exists()
    assert not list((out / "ext_pex").iterdir())
    with pytest.raises(tools.ToolError) as err:
        M.run_magic_drc(gds, p.name, tmp_path / "drc")
    assert err.value.tool == missing, err.value


def test_setarch_refusing_is_named(cell, tmp_path, monkeypatch):
    """setarch that cannot switch (here: a machine name it does not know) stops with its own message, named
    as setarch's failure, not Magic's; Magic does not run."""
    p, gds, _ = cell
    monkeypatch.setattr(M, "SETARCH", ("setarch", "no_such_machine", "-R"))
    with pytest.raises(tools.ToolError) as err:
        M.run_magic_drc(gds, p.name, tmp_path / "drc")
    assert err.value.tool == "setarch" and "no_such_machine" in str(err.value), err.value
    assert err.value.log is not None and str(err.value.log) in str(err.value)
