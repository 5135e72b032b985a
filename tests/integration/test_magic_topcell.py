"""Magic refuses a top cell that the GDS does not hold, naming it and the GDS.

`load NAME` on a name the GDS does not hold makes an empty cell, and Magic's DRC of it reports 0 (its
extraction an empty netlist). The wrappers (joltkit.verify.magic: magic_drc.tcl, magic_extract.tcl) check the
cell list after `gds read` and raise ToolError. The right name still gives the count of a GDS with a known
spacing error; the same script without the check (its guard cut out) gives 0 on the wrong name: the check
is what makes the wrong case fail."""
import re

import klayout.db as kdb
import pytest

from joltkit import tools
from joltkit.pdk import sky130
from joltkit.verify import magic as M

pytestmark = pytest.mark.tools

TOP = "jk_met1_gap"


@pytest.fixture
def gds(tmp_path):
    """Two met1 (68/20) bars 0.10 µm apart (met1.2 asks for 0.14), pins A and B, in cell TOP inside a parent."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    m1 = ly.layer(68, 20)
    pin, lab = ly.layer(68, 16), ly.layer(68, 5)
    for name, x in (("A", 0), ("B", 1100)):
        bar = kdb.Box(x, 0, x + 1000, 3000)
        top.shapes(m1).insert(bar)
        top.shapes(pin).insert(bar)
        top.shapes(lab).insert(kdb.Text(name, kdb.Trans(bar.center().x, bar.center().y)))
    parent = ly.create_cell("jk_parent")
    parent.insert(kdb.CellInstArray(top.cell_index(), kdb.Trans()))
    path = tmp_path / "gap.gds"
    ly.write(str(path))
    return path


def test_drc_right_name_counts(gds, tmp_path):
    r = M.run_magic_drc(gds, TOP, tmp_path / "drc")
    assert r.total > 0, r
    assert any("met1.2" in k for k in r.per_rule), r.per_rule


@pytest.mark.parametrize("wrong", ["jk_met1_gapx", "JK_MET1_GAP", "nokit_top"])
def test_drc_wrong_name_refused(gds, tmp_path, wrong):
    with pytest.raises(tools.ToolError) as info:
        M.run_magic_drc(gds, wrong, tmp_path / "drc")
    msg = str(info.value)
    assert f"top cell '{wrong}' is not in {gds}" in msg, msg
    assert TOP in msg and "jk_parent" in msg, msg   # what the GDS does hold


def test_extract_right_name_and_wrong_name(gds, tmp_path):
    net = M.extract(gds, TOP, tmp_path / "ext")
    assert M.subckt_ports(net.read_text(), TOP) == ["A", "B"], net.read_text()
    for mode in ("lvs", "pex"):
        with pytest.raises(tools.ToolError, match=rf"top cell 'missing_cell' is not in {re.escape(str(gds))}"):
            M.extract(gds, "missing_cell", tmp_path / f"ext_{mode}", mode=mode)


def test_without_the_check_the_wrong_name_reads_clean(gds, tmp_path):
    """The hole the check closes: magic_drc.tcl with its guard cut out reports 0 for a cell the GDS lacks."""
    script = (M.HERE / "magic_drc.tcl").read_text()
    unguarded, n = re.subn(r"\nset jk_cells .*?\n}\n", "\n", script, flags=re.S)
    assert n == 1 and "JK_NO_TOP" not in unguarded
    f = tmp_path / "unguarded.tcl"
    f.write_text(unguarded)
    res = tools.run("magic", ["-dnull", "-noconsole", "-rcfile", str(sky130.paths()["magicrc"]), str(f)],
                    log=tmp_path / "unguarded.log", cwd=tmp_path, env={"JK_GDS": str(gds), "JK_TOP": "nokit_top"})
    assert M.parse_magic_drc(res.stdout) == {}, res.stdout
