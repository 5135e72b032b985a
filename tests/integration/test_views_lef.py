"""LEF abstracts of gallery primitives: written from the GDS, read back by KLayout's LEF reader and by
OpenROAD (`read_lef` after the kit's tech LEF) with every pin's shapes equal to the layout's; a LEF with
a moved pin, a missing pin or a wrong size is caught by both readers."""
import re

import pytest

from joltkit import tools
from joltkit.gallery import load_gallery
from joltkit.primitives import BUILDERS
from joltkit.views import lef as L

pytestmark = pytest.mark.tools

# one entry per primitive kind (the gallery's small or typical size)
KINDS = ("guard_ring", "mos_in_ring", "current_mirror", "diff_pair", "pnp_array", "res_array", "mim_array")
ENTRIES = [next(e for e in load_gallery() if e["builder"] == k) for k in KINDS]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = {}
    folder = tmp_path_factory.mktemp("lef")
    for e in ENTRIES:
        p = BUILDERS[e["builder"]](**e["params"])
        gds, _ = p.write(folder)
        lef, a = L.write_lef(gds, p.name, p.pins, folder / f"{p.name}.lef")
        out[e["builder"]] = (p, gds, lef, a)
    return out


@pytest.mark.parametrize("kind", KINDS)
def test_lef_reads_back_with_layout_pins(drawn, kind, monkeypatch):
    runs: list[str] = []
    real_run = tools.run
    monkeypatch.setattr(tools, "run", lambda tool, *args, **kw: runs.append(tool) or real_run(tool, *args, **kw))
    p, gds, lef, a = drawn[kind]
    assert list(a.pins) == p.pins
    cell = p.cell
    box = cell.bbox()
    assert a.size == pytest.approx((box.width() * p.layout.dbu, box.height() * p.layout.dbu), abs=1e-3)
    assert a.obs, "a primitive has metal besides its pins: OBS must not be empty"
    checks = L.check_lef(lef, a, openroad=True)
    assert [c.reader for c in checks] == ["klayout", "openroad"]
    for c in checks:
        assert c.ok, f"{c.reader}: {c.problems}"
        assert set(c.pins) == set(p.pins)
        assert c.size == pytest.approx(a.size, abs=1e-3)
    # the cost of a read-back as a count, not a time: KLayout reads in this process, OpenROAD runs once
    assert runs == ["openroad"], runs
    text = lef.read_text()
    for layer in a.obs:
        assert re.search(rf"OBS\n(.*\n)*?    LAYER {layer} ;", text)


def _mutants(text: str, a) -> dict[str, str]:
    first = next(iter(a.pins))
    layer, rects = next(iter(a.pins[first].items()))
    x1, y1, x2, y2 = rects[0]
    old = f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"
    assert old in text
    moved = f"RECT {x1 + 0.5:.3f} {y1:.3f} {x2 + 0.5:.3f} {y2:.3f} ;"
    gone = re.sub(rf"  PIN {first}\n(.*\n)*?  END {first}\n", "", text)
    size = re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {float(m.group(1)) + 1:.3f} BY", text)
    return {"moved": text.replace(old, moved, 1), "missing": gone, "size": size}


@pytest.mark.parametrize("mutant", ["moved", "missing", "size"])
def test_mutated_lef_is_caught(drawn, tmp_path, mutant):
    p, gds, lef, a = drawn["mos_in_ring"]
    bad = tmp_path / f"{mutant}.lef"
    bad.write_text(_mutants(lef.read_text(), a)[mutant])
    for c in L.check_lef(bad, a, openroad=True):
        assert not c.ok, f"{c.reader} passed a LEF with a {mutant} pin/size"


def test_pin_without_shape_is_refused(drawn):
    p, gds, lef, a = drawn["mos_in_ring"]
    with pytest.raises(ValueError, match="NOPE"):
        L.abstract(gds, p.name, p.pins + ["NOPE"])
    with pytest.raises(ValueError, match="top cell"):
        L.abstract(gds, "no_such_cell", p.pins)
