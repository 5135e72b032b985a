"""README.md's "Current figures" (joltkit.spec.current; no tools): the committed README holds what the code
writes from the committed UNMET.yaml, so the figures on the page are those of the list. A planted list shows
the worst figures and the block verdicts it is written from; a README without its markers, a form the code
does not know and a garbled list are refused, naming what is wrong.
"""
import importlib.util
import textwrap

import pytest

from joltkit.spec import current as C
from joltkit.spec import unmet

README = C.ROOT / "README.md"

SCH_DROPOUT = """\
  - block: ldo
    view: schematic
    row: dropout
    required: "≤ 200 mV at 20 mA"
    limit: "≤ 0.2 V"
    runs:
      short: {worst: 0.2469, where: "fs 125C 20 mA", commit: ede29e4, date: 2026-12-01}
      full:
        worst: 0.24696747917176598
        where: "fs 125C 20 mA; + 1 unresolved point(s): dropout hh"
        unresolved: [dropout hh]
        commit: ede29e4
        date: 2026-12-01
"""
POST_DROPOUT = """\
  - block: ldo
    view: post-layout
    row: dropout
    required: "≤ 200 mV at 20 mA"
    limit: "≤ 0.2 V"
    runs:
      short:
        worst: 0.27311755607094557
        where: "each corner on its paired extraction: fs 125C 20 mA"
        commit: ede29e4
        date: 2026-12-01
"""
VIN_RANGE = """\
  - block: ldo
    view: schematic
    row: vin
    required: VIN 2.7 to 5.5 V
    limit: 2.7 … 5.5 V
    runs:
      full:
        worst: [2.7, 5.5]
        where: "regulating points cover 2.7 … 5.5 V (120 points); + 2 unresolved point(s): dc hh"
        unresolved: [dc hh, dc hh 2]
        commit: ede29e4
        date: 2026-12-01
"""
NOT_BUILT = """\
  - block: ldo
    status: not built
    view: views
    row: lef_test
    required: "views: LEF"
    missing: no test writes or reads back a block LEF
    commit: a2cd4c1
"""


def plant(tmp_path, *entries, name="UNMET.yaml"):
    path = tmp_path / name
    path.write_text("rows:\n" + "".join(entries), encoding="utf-8")
    return path


def line_of(text, row, view_heading):
    """The table line of `row` in the table that follows `**view_heading**`."""
    part = text.split(f"**{view_heading}**", 1)[1].split("\n\n**", 1)[0].split("\n\n###", 1)[0]
    return next(x for x in part.splitlines() if x.startswith(f"| {row} "))


def test_committed_readme_holds_the_section_of_the_committed_list():
    text = README.read_text(encoding="utf-8")
    assert C.current_in(text) == C.section(unmet.UNMET), (
        "README.md's current figures differ from UNMET.yaml: run "
        "`python -m joltkit.spec.current --readme README.md`\n"
        + C.diff(C.current_in(text), C.section(unmet.UNMET)))


def test_committed_section_fits_the_width_and_names_every_entry():
    text = C.section(unmet.UNMET)
    assert max(len(x) for x in text.splitlines()) <= C.WIDTH
    for e in unmet.load(unmet.UNMET):
        assert f"| {e.row} " in text if e.built else f"`{e.view}/{e.row}`" in text


@pytest.mark.parametrize("order", ["schematic first", "post-layout first"])
def test_planted_list_gives_each_views_worst_and_the_verdicts(tmp_path, order):
    entries = (SCH_DROPOUT, POST_DROPOUT) if order == "schematic first" else (POST_DROPOUT, SCH_DROPOUT)
    text = C.section(plant(tmp_path, *entries, VIN_RANGE, NOT_BUILT))
    sch, post = line_of(text, "dropout", "schematic"), line_of(text, "dropout", "post-layout")
    assert "| ≤ 200 mV " in sch and "| 247 mV " in sch and "| short, full at ede29e4 " in sch
    assert "| 273.1 mV " in post and "| short at ede29e4 " in post
    assert "fs 125C 20 mA; + 1 unresolved |" in sch        # the run's name dropped, the unresolved count kept
    vin = line_of(text, "vin", "schematic")
    assert "| 2.7 … 5.5 V " in vin and "| [2.7, 5.5] V " in vin and "| full at ede29e4 " in vin
    assert "**schematic**: short form `python -m blocks.ldo.benches`; full form " \
           "`python -m blocks.ldo.benches --full`" in text
    assert "**post-layout**: short form `python -m blocks.ldo.postlayout`" in text
    assert "### ldo: not signed off" in text and "### cp2x: signed off" in text
    assert "- `views/lef_test`: no test writes or reads back a block LEF" in text
    assert text.index("### ldo") < text.index("### cp2x")


def test_order_of_the_list_does_not_change_the_section(tmp_path):
    a = C.section(plant(tmp_path, SCH_DROPOUT, POST_DROPOUT, VIN_RANGE, name="a.yaml"))
    b = C.section(plant(tmp_path, VIN_RANGE, POST_DROPOUT, SCH_DROPOUT, name="b.yaml"))
    assert a == b
    assert a.index("| vin ") < a.index("| dropout ")          # the spec's row order, not the list's


def test_empty_list_signs_both_blocks_off(tmp_path):
    path = tmp_path / "UNMET.yaml"
    path.write_text("rows: []\n", encoding="utf-8")
    text = C.section(path)
    assert "### ldo: signed off" in text and "### cp2x: signed off" in text
    assert "not signed off" not in text


@pytest.mark.parametrize("value,unit,shown", [
    (0.0012, "s", "1.2 ms"), (4.698474e-06, "A", "4.698 µA"), (3539.7, "Ω", "3.54 kΩ"),
    (0.99996, "V", "1 V"), (0.0, "A", "0 A"), (23.25873243554004, "ppm/K", "23.26 ppm/K"),
    ([0.0, 0.02], "A", "[0, 20] mA"), ([-40.0, 125.0], "°C", "[-40, 125] °C"), (None, "V", "not measured"),
])
def test_worst_is_shown_to_four_digits_with_its_unit(value, unit, shown):
    assert C.format_value(value, unit) == shown


def test_a_limit_in_another_unit_than_the_rows_is_refused():
    assert C.format_limit("≤ 5e-06 A", "A") == "≤ 5 µA"
    with pytest.raises(C.CurrentError, match=r"'≤ 0.2 mV'.*row's unit is 'V'"):
        C.format_limit("≤ 0.2 mV", "V", "limit")


def test_a_worst_that_is_no_pair_is_refused():
    with pytest.raises(C.CurrentError, match=r"\[1, 2, 3\]"):
        C.format_value([1, 2, 3], "V")


def test_readme_without_a_marker_is_refused():
    text = README.read_text(encoding="utf-8")
    for marker in (C.BEGIN, C.END):
        broken = text.replace(marker + "\n", "")
        with pytest.raises(C.CurrentError, match="marker line.*0 times"):
            C.current_in(broken)
        with pytest.raises(C.CurrentError, match="marker"):
            C.replaced(broken, "x\n")


def test_readme_replaced_only_between_the_markers():
    text = f"# t\n\nbefore\n{C.BEGIN}\nold\nlines\n{C.END}\nafter\n"
    out = C.replaced(text, "new\n")
    assert out == f"# t\n\nbefore\n{C.BEGIN}\nnew\n{C.END}\nafter\n"
    assert C.current_in(out) == "new\n"


def test_check_command_fails_with_a_diff_on_a_stale_readme(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text(f"top\n{C.BEGIN}\nstale figures\n{C.END}\nrest\n", encoding="utf-8")
    assert C.main(["--check", str(readme)]) == 1
    out = capsys.readouterr().out
    assert "-stale figures" in out and "+## Current figures" in out
    assert C.main(["--readme", str(readme)]) == 0
    assert C.main(["--check", str(readme)]) == 0
    assert readme.read_text(encoding="utf-8").startswith(f"top\n{C.BEGIN}\n## Current figures\n")
    assert readme.read_text(encoding="utf-8").endswith(f"{C.END}\nrest\n")


def test_check_command_without_markers_exits_2_naming_the_marker(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n", encoding="utf-8")
    assert C.main(["--check", str(readme)]) == 2
    assert "current figures: generated by" in capsys.readouterr().err


def test_unknown_form_is_refused_naming_it(tmp_path):
    path = plant(tmp_path, SCH_DROPOUT.replace("      short: {", "      nightly: {"))
    with pytest.raises(C.CurrentError, match=r"ldo/schematic/dropout: form 'nightly' of view schematic is unknown"):
        C.section(path)


def test_unknown_block_and_row_are_refused_naming_them(tmp_path):
    with pytest.raises(C.CurrentError, match=r"block 'bgr'"):
        C.section(plant(tmp_path, POST_DROPOUT.replace("block: ldo", "block: bgr"), name="a.yaml"))
    with pytest.raises(C.CurrentError, match=r"row 'dropout_max'"):
        C.section(plant(tmp_path, POST_DROPOUT.replace("row: dropout", "row: dropout_max"), name="b.yaml"))


@pytest.mark.parametrize("text,named", [
    ("rows:\n  - block: ldo\n    view: [schematic\n", "not valid YAML"),
    ("rows: 3\n", "list 'rows'"),
    (textwrap.dedent("""\
        rows:
          - block: ldo
            view: schematic
            row: dropout
            form: short
        """), "lacks required, limit, runs"),
    ("rows:\n" + POST_DROPOUT.replace("view: post-layout", "view: postlayout"), "view 'postlayout'"),
    ("rows:\n" + POST_DROPOUT.replace("worst: 0.27311755607094557", "worst: {lo: 1}"), "{'lo': 1}"),
    ("rows:\n" + POST_DROPOUT.replace("        date: 2026-12-01\n", ""), "runs.short lacks date"),
])
def test_garbled_list_is_refused_naming_the_bad_value(tmp_path, text, named):
    path = tmp_path / "UNMET.yaml"
    path.write_text(text, encoding="utf-8")
    with pytest.raises((unmet.UnmetError, C.CurrentError)) as err:
        C.section(path)
    assert named in str(err.value)


def test_every_command_names_a_module_of_the_project():
    for block, commands in C.COMMANDS.items():
        for (view, form), cmd in commands.items():
            assert view in unmet.VIEWS, (block, view)
            words = cmd.split()
            assert words[:2] == ["python", "-m"], cmd
            assert importlib.util.find_spec(words[2]) is not None, cmd
