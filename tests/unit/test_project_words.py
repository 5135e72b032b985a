"""The project speaks in its own terms (joltkit.project_words; no tools): no tracked file (tests/fixtures/,
written by other programs, and binary files left out) uses the specification's old name, a tracker number,
a reference document's file name or number, or a machine path. Each rule is shown to find its pattern (with
the line number) and to leave clean text alone.

The bad samples below are put together from pieces, so that this file itself stays clean.
"""
import pytest

from joltkit import project_words as W

# the old name of the specification, and the pieces of the other patterns
OLD = "b" + "rief"
TRACKER = "iss" + "ue"
REF_FILE = "000" + "_5d6c7081cc52cedd"
MACHINE = "/" + "work" + "/"


def test_tracked_files_speak_the_projects_words():
    found = W.check_tree()
    assert not found, (f"{len(found)} finding(s) in {len({f.path for f in found})} file(s):\n"
                       + "\n".join(str(f) for f in found))


BAD = {
    "old name": [f"the {OLD} says so", f"{OLD.upper()}: 3 rows", f"per the {OLD.capitalize()}"],
    "tracker": [f"as {TRACKER} 7 asks", f"({TRACKER} #17)", f"{TRACKER.capitalize()} 16's benches",
                f"{TRACKER}s 7 and 16", f"Magic {TRACKER} #550"],
    "file name": [f"ref: refs/{REF_FILE}.txt", "001" + "_0123456789abcdef.txt",
                  "low-iq-ldo-wide-input-range" + ".txt", "negative-ldo-quiescent-current-reduction" + ".txt"],
    "number": ["ref" + ". 000 eq. (6)", "ref" + " 000, eq. (6)", "(ref" + ". 001 shows it)", "Ref" + ". 000"],
    "machine path": [f"layout ({MACHINE}main/build/ldo/layout/signoff.json)", f"see {MACHINE}shared/refs",
                     "copies in " + "/" + "tmp" + "/x"],
}
RULE_OF = {"old name": 0, "tracker": 1, "file name": 2, "number": 3, "machine path": 4}


@pytest.mark.parametrize("kind,sample", [(k, s) for k, v in BAD.items() for s in v])
def test_each_bad_pattern_is_found_with_its_line(kind, sample):
    text = "a clean first line\n" + sample + "\nand a clean last line"
    found = W.findings(text, "x.md")
    assert [f.line for f in found] == [2], found
    assert found[0].rule == W.RULES[RULE_OF[kind]][0] and found[0].path == "x.md"
    assert str(found[0]).startswith("x.md:2: ")


def test_clean_text_reports_nothing():
    clean = "\n".join([
        "The required figure and the specification's rows (briefly: all of them).",
        "A tissue 3 mm thick; the issue of speed; issues with the extraction.",
        "Cited as A Low-Quiescent Current Low-Dropout Regulator with Wide Input Range, section IV, Table I.",
        "RTimothyEdwards/magic#550 and https://github.com/RTimothyEdwards/magic/issues/550 (Magic's tracker).",
        "build/ldo/layout/signoff.json; build/tmp/x; ~/homework/ is not a machine path here; ref. 0003",
        "commit ede29e4, netlist sha256 3f647721bc17cd26, date 2026-12-17 12:51 UTC",
    ])
    assert W.findings(clean) == []


def test_several_findings_keep_line_order():
    text = "\n".join(["ok", f"{OLD} {TRACKER} 4", "ok", f"{MACHINE}x"])
    found = W.findings(text)
    assert [(f.line, f.rule) for f in found] == [(2, W.RULES[0][0]), (2, W.RULES[1][0]), (4, W.RULES[4][0])]


def test_binary_files_and_fixtures_are_left_out(tmp_path):
    png = tmp_path / "a.png"
    png.write_bytes(b"\x89PNG\r\n\x1a\n\0\0" + OLD.encode())
    assert W.text_of(png) is None
    latin = tmp_path / "b.dat"
    latin.write_bytes(b"\xff\xfe" + OLD.encode())
    assert W.text_of(latin) is None
    txt = tmp_path / "c.md"
    txt.write_text(f"{OLD}\n", encoding="utf-8")
    assert W.text_of(txt) == f"{OLD}\n" and W.text_of(tmp_path / "missing.md") is None
    names = W.tracked_files()
    assert names and not any(n.startswith("tests/fixtures/") for n in names)
    assert "README.md" in names


def test_a_tree_that_cannot_be_listed_is_no_pass(tmp_path):
    """Outside a git checkout the listing fails, and an empty checkout lists nothing: both raise, never []."""
    import subprocess

    with pytest.raises(subprocess.CalledProcessError):
        W.check_tree(tmp_path)
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    with pytest.raises(RuntimeError, match="no tracked file"):
        W.check_tree(tmp_path)
