"""Magic applies the extraction style joltkit.verify.magic.extract is given (`extract style ngspice(<variant>)`
before `extract all`): on one small nfet in its guard ring, the .ext file and the netlist's first line name the
style, the high-R high-C variant gives more capacitance and resistance than the nominal and the low-R low-C
variant less, with the same devices; a style Magic does not take is caught by the .ext check (Magic only prints
a message and keeps the style it had), and a name outside STYLES is refused before Magic runs."""
from __future__ import annotations

import re

import pytest

from joltkit import tools
from joltkit.primitives import mos_in_ring
from joltkit.verify import magic as M

pytestmark = pytest.mark.tools

_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _num(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnumk]?)F?", tok)
    assert m, tok
    return float(m.group(1)) * _SCALE[m.group(2)]


def _totals(text: str) -> tuple[float, float, list[str]]:
    """(sum of C in F, sum of R in ohm, device lines) of a Magic PEX netlist."""
    c = r = 0.0
    devs = []
    for ln in text.splitlines():
        tok = ln.split()
        if not tok:
            continue
        if tok[0][0] == "C":
            c += _num(tok[3])
        elif tok[0][0] == "R":
            r += _num(tok[3])
        elif tok[0][0] == "X":
            devs.append(" ".join(t for t in tok[5:]))  # model and geometry (node names follow the R network)
    return c, r, sorted(devs)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """One 2-finger nfet in its ring, drawn in the module's own build folder (devices cached there too)."""
    root = tmp_path_factory.mktemp("styles")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("JOLTKIT_BUILD", str(root / "build"))
        p = mos_in_ring("nfet", 5.0, 1.0, 2)
        gds, _ = p.write(root)
        yield p, gds, root


def test_styles_are_applied(cell):
    p, gds, root = cell
    got = {}
    for style in ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"):
        out = root / M.style_tag(style)
        net = M.extract(gds, p.name, out, mode="pex", pins=p.pins, style=style)
        assert M.netlist_style(net) == style
        assert set(M.ext_styles(out / "ext_pex").values()) == {style}  # Magic's own record of the style used
        got[style] = _totals(net.read_text())
    (c0, r0, d0), (ch, rh, dh), (cl, rl, dl) = got["ngspice()"], got["ngspice(hrhc)"], got["ngspice(lrlc)"]
    assert d0 == dh == dl and d0  # the same devices in every style
    # the tech's corner values: met1 area cap 20.2 / 25.78 / 35.7 aF/um^2, met1 105 / 125 / 145 mohm/sq
    assert cl < c0 < ch, (cl, c0, ch)
    assert rl < r0 < rh, (rl, r0, rh)
    assert ch > 1.1 * c0 and rh > 1.1 * r0, (ch / c0, rh / r0)


def test_lvs_extraction_takes_the_style_too(cell):
    p, gds, root = cell
    net = M.extract(gds, p.name, root / "lvs_hrhc", mode="lvs", style="ngspice(hrhc)")
    assert M.netlist_style(net) == "ngspice(hrhc)"
    assert set(M.ext_styles(root / "lvs_hrhc" / "ext_lvs").values()) == {"ngspice(hrhc)"}


def test_a_style_magic_does_not_take_is_caught(cell, monkeypatch):
    """Magic answers an unknown style with a message and extracts in the style it had: the .ext check is what
    turns that into an error (STYLES widened here so the name reaches Magic)."""
    p, gds, root = cell
    monkeypatch.setattr(M, "STYLES", M.STYLES + ("ngspice(nokit)",))
    with pytest.raises(tools.ToolError) as info:
        M.extract(gds, p.name, root / "bogus", mode="pex", pins=p.pins, style="ngspice(nokit)")
    msg = str(info.value)
    assert "asked for style ngspice(nokit), the .ext files carry" in msg and "'ngspice()'" in msg, msg


@pytest.mark.parametrize("style", ["ngspice(si)", "ngspice(orig)", "hrhc", "ngspice(nokit)"])
def test_styles_outside_the_list_are_refused(cell, style, tmp_path):
    p, gds, _ = cell
    with pytest.raises(ValueError, match=re.escape(f"extraction style {style!r}: allowed ngspice()")):
        M.extract(gds, p.name, tmp_path, mode="pex", style=style)
    assert not (tmp_path / "ext_pex").exists()  # refused before Magic ran
