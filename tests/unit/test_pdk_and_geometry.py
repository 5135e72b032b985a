import klayout.db as db
import pytest

from joltkit.layout import Box, cut_array, new_layout, on_grid, pin, rect, route, via_stack, write_gds
from joltkit.pdk import sky130


def test_rule_values_are_positive_and_on_grid():
    for name, value in sky130.RULES.items():
        assert value >= 0, name
        assert on_grid(value), f"{name}={value} off grid"
    for name, cut in sky130.CUTS.items():
        assert cut.size > 0 and cut.space > 0, name
        assert on_grid(cut.size) and on_grid(cut.space), name


def test_layer_numbers_unique_and_known():
    pairs = list(sky130.LAYERS.values())
    assert len(pairs) == len(set(pairs))
    assert sky130.layer("met1") == (68, 20) and sky130.layer("met1_pin") == (68, 16)
    with pytest.raises(ValueError, match="unknown layer 'met9'"):
        sky130.layer("met9")


def test_rect_rejects_off_grid_and_empty():
    ly = new_layout()
    c = ly.create_cell("t")
    with pytest.raises(ValueError, match="0.003 um is off the 0.005 um grid"):
        rect(c, "met1", (0, 0, 0.003, 1))
    with pytest.raises(ValueError, match="non-positive"):
        rect(c, "met1", (1, 0, 0, 1))
    with pytest.raises(ValueError, match="not a finite"):
        rect(c, "met1", (0, 0, float("nan"), 1))


def test_cut_array_fills_box_with_enclosure():
    # 2 um box, via 0.15 / space 0.17, enc 0.085: n = floor((2 - 0.17 + 0.17) / 0.32) = 6
    cuts = cut_array(Box(0, 0, 2, 0.32), "via", 0.085)
    assert len(cuts) == 6
    for c in cuts:
        assert c.x1 >= 0.085 - 1e-9 and c.x2 <= 2 - 0.085 + 1e-9
        assert all(on_grid(v) for v in c)
    with pytest.raises(ValueError, match="too small for one via"):
        cut_array(Box(0, 0, 0.2, 0.2), "via", 0.085)


def test_via_stack_draws_pads_and_cuts():
    ly = new_layout()
    c = ly.create_cell("v")
    via_stack(c, "li1", "met3", Box(0, 0, 1, 1))
    for layer in ("li1", "met1", "met2", "met3", "mcon", "via", "via2"):
        assert c.shapes(ly.layer(*sky130.layer(layer))).size() > 0, layer
    with pytest.raises(ValueError, match="bottom first"):
        via_stack(c, "met2", "met1", Box(0, 0, 1, 1))


def test_route_checks_width_and_direction():
    ly = new_layout()
    c = ly.create_cell("r")
    route(c, "met2", [(0, 0), (5, 0), (5, 3)], 0.3)
    r = db.Region(c.shapes(ly.layer(*sky130.layer("met2")))).merged()
    assert r.count() == 1 and r.bbox() == db.Box(-150, -150, 5150, 3150)
    with pytest.raises(ValueError, match="below met2 minimum"):
        route(c, "met2", [(0, 0), (1, 0)], 0.1)
    with pytest.raises(ValueError, match="not horizontal or vertical"):
        route(c, "met2", [(0, 0), (1, 1)], 0.3)


def test_pin_has_label_and_pin_purpose():
    ly = new_layout()
    c = ly.create_cell("p")
    pin(c, "met2", (0, 0, 1, 1), "VOUT")
    texts = [s.text.string for s in c.shapes(ly.layer(69, 5)).each()]
    assert texts == ["VOUT"]
    assert c.shapes(ly.layer(69, 16)).size() == 1
    with pytest.raises(ValueError, match="without spaces"):
        pin(c, "met2", (0, 0, 1, 1), "V OUT")


def test_gds_output_is_byte_identical(tmp_path):
    def make(path):
        ly = new_layout()
        c = ly.create_cell("det")
        via_stack(c, "met1", "met2", Box(0, 0, 1, 1))
        pin(c, "met1", (0, 0, 1, 1), "A")
        return write_gds(ly, c, path).read_bytes()

    assert make(tmp_path / "a.gds") == make(tmp_path / "b.gds")
    assert not list(tmp_path.glob("*.gds.*")), "temporary files left behind"


def test_abut_and_align():
    from joltkit.layout import abut, cell_box, place_at

    ly = new_layout()
    top, a, b = ly.create_cell("top"), ly.create_cell("a"), ly.create_cell("b")
    rect(a, "met1", (0, 0, 2, 1))
    rect(b, "met1", (-1, -1, 0, 2))  # origin not at its lower-left corner
    pa = place_at(top, a, 10, 10, "ll")
    assert pa == Box(10, 10, 12, 11)
    pb = abut(top, b, pa, "right", gap=0.5, align="bottom")
    assert pb == Box(12.5, 10, 13.5, 13)
    pc = abut(top, b, pa, "above", align="centre")
    assert pc == Box(10.5, 11, 11.5, 14)
    assert cell_box(top) == Box(10, 10, 13.5, 14)
    with pytest.raises(ValueError, match="side 'up'"):
        abut(top, b, pa, "up")
