"""joltkit.sim.ngspice.model_library_text on small libraries written here (no ngspice): the legacy includes
(corners/...) are left out of every section and named in a comment, every other include points at the
library's own folder, every other line stays as it is; a library it cannot read that way is refused with
its name."""
from __future__ import annotations

from pathlib import Path

import pytest

from joltkit.sim import ngspice as ng

LIB = """* a kit library
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.include corners/tt.spice
.include "corners/tt/specialized_cells.spice"
.include rescap/res_typical.spice
.endl tt

.lib mc
.param MC_PR_SWITCH=1
.include continuous/models_fet.spice
.endl mc
"""


def _lib(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "kit" / "sky130.lib.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def test_legacy_lines_left_out_the_rest_kept(tmp_path):
    lib = _lib(tmp_path, LIB)
    out = ng.model_library_text(lib).splitlines()
    kit = lib.parent
    assert out[2:] == ["* a kit library", ".lib tt", ".param MC_MM_SWITCH=0",
                       f".include {kit / 'continuous/models_fet.spice'}",
                       "* left out: .include corners/tt.spice",
                       '* left out: .include "corners/tt/specialized_cells.spice"',
                       f".include {kit / 'rescap/res_typical.spice'}", ".endl tt", "",
                       ".lib mc", ".param MC_PR_SWITCH=1", f".include {kit / 'continuous/models_fet.spice'}",
                       ".endl mc"]
    assert str(lib) in out[0]


@pytest.mark.parametrize("text, words", [
    ("", "no .lib section"),
    ("* only a comment\n.include corners/tt.spice\n", "outside any .lib section"),
    (".lib tt\n.include continuous/a.spice\n.endl tt\n", "no corners/ include"),
    (".lib tt\n.include corners/tt.spice\n.include continuous/a.spice\n", "section tt has no .endl"),
    (".endl tt\n", ".endl without a .lib section"),
    (".lib tt\n.include corners/tt.spice\n.include /abs/a.spice\n.endl tt\n", "absolute include"),
])
def test_a_library_not_laid_out_so_is_refused(tmp_path, text, words):
    lib = _lib(tmp_path, text)
    with pytest.raises(ValueError, match=words) as e:
        ng.model_library_text(lib)
    assert str(lib) in str(e.value)


def test_missing_library_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        ng.model_library_text(tmp_path / "nokit" / "sky130.lib.spice")


def test_written_whole_and_rewritten_when_stale(tmp_path, monkeypatch):
    lib = _lib(tmp_path, LIB)
    monkeypatch.setattr(ng.sky130, "paths", lambda: {"spice_lib": lib})
    path = ng.model_library(tmp_path / "build")
    assert path == tmp_path / "build" / "pdk" / ng.MODEL_LIBRARY_NAME
    assert path.read_text() == ng.model_library_text(lib)
    path.write_text("* stale\n")
    assert ng.model_library(tmp_path / "build").read_text() == ng.model_library_text(lib)
    assert sorted(p.name for p in path.parent.iterdir()) == [ng.MODEL_LIBRARY_NAME]   # no temporary left


# ----------------------------------------------------------------------------- the MOS file narrowed to a deck

FET = """* a MOS file
.subckt sky130_fd_pr__nfet_a d g s b
Xd b d sky130_fd_pr__diode_x area=1
M1 d g s b nmodel
.ends sky130_fd_pr__nfet_a
* between
.subckt sky130_fd_pr__nfet_b d g s b
X1 d g s b sky130_fd_pr__nfet_b_base
.ends sky130_fd_pr__nfet_b
.subckt sky130_fd_pr__nfet_b_base d g s b
M1 d g s b nmodel
.ends
.subckt sky130_fd_pr__pfet_c d g s b
M1 d g s b pmodel
.ends sky130_fd_pr__pfet_c
"""


def _subckts(text: str) -> list[str]:
    return [ln.split()[1] for ln in text.splitlines() if ln.startswith(".subckt")]


def test_fet_subset_keeps_what_the_deck_uses_and_what_that_uses():
    text, kept = ng.fet_subset_text(FET, {"SKY130_FD_PR__NFET_B", "sky130_fd_pr__res_xhigh_po_0p35"})
    assert kept == ["sky130_fd_pr__nfet_b", "sky130_fd_pr__nfet_b_base"]   # the base it instantiates too
    assert _subckts(text) == kept
    assert "* a MOS file" in text and "* between" in text                  # lines outside subcircuits kept
    # every kept line as it was, in its order: the text is FET's lines with whole subcircuits taken out
    assert text == FET.replace(FET[FET.index(".subckt sky130_fd_pr__nfet_a"):FET.index("* between")], "") \
        .replace(FET[FET.index(".subckt sky130_fd_pr__pfet_c"):], "")
    text, kept = ng.fet_subset_text(FET, {"sky130_fd_pr__nfet_a", "sky130_fd_pr__pfet_c"})
    assert kept == ["sky130_fd_pr__nfet_a", "sky130_fd_pr__pfet_c"] and "Xd b d sky130_fd_pr__diode_x" in text
    text, kept = ng.fet_subset_text(FET, set())
    assert kept == [] and _subckts(text) == []


@pytest.mark.parametrize("text, words", [
    (".subckt sky130_fd_pr__nfet_a d\nM1 d d d d n\n", "sky130_fd_pr__nfet_a has no .ends"),
    ("M1 d d d d n\n.ends\n", r"\.ends outside a subcircuit \(line 2\)"),
    (".subckt a d\n.subckt b d\n.ends\n.ends\n", r"\.subckt b inside \.subckt a \(line 2\)"),
])
def test_fet_subset_refuses_a_garbled_file(text, words):
    with pytest.raises(ValueError, match=words) as e:
        ng.fet_subset_text(text, {"a"}, "kit/models_fet.spice")
    assert "kit/models_fet.spice" in str(e.value)


def test_deck_devices_reads_the_included_files(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text(".subckt cell a b\nX1 a b sky130_fd_pr__pfet_c w=1\n.ends\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(f'.include "{inner}"\nXR a b sky130_fd_pr__res_xhigh_po_0p35 L=1\n')
    body = f".include {outer}\nXM1 d g 0 0 SKY130_fd_pr__nfet_a W=1\n"
    assert ng.deck_devices(body) == {"sky130_fd_pr__nfet_a", "sky130_fd_pr__res_xhigh_po_0p35",
                                     "sky130_fd_pr__pfet_c"}
    # an include loop ends: each file is read once
    inner.write_text(f".include {outer}\nX1 a b sky130_fd_pr__pfet_c w=1\n")
    assert ng.deck_devices(body) == {"sky130_fd_pr__nfet_a", "sky130_fd_pr__res_xhigh_po_0p35",
                                     "sky130_fd_pr__pfet_c"}
    # an include that cannot be read, or a library of the body's own: the whole library
    assert ng.deck_devices(f".include {tmp_path / 'nofile.spice'}\n") is None
    assert ng.deck_devices(".lib /some/lib.spice tt\nXM1 d g 0 0 sky130_fd_pr__nfet_a\n") is None


def test_narrowed_library_names_its_own_mos_file(tmp_path, monkeypatch):
    lib = _lib(tmp_path, LIB)
    (lib.parent / "continuous").mkdir()
    (lib.parent / "continuous" / "models_fet.spice").write_text(FET)
    monkeypatch.setattr(ng.sky130, "paths", lambda: {"spice_lib": lib})
    whole = ng.model_library(tmp_path / "build")
    # every MOS subcircuit used: the whole library
    assert ng.model_library(tmp_path / "build", devices={"sky130_fd_pr__nfet_a", "sky130_fd_pr__nfet_b",
                                                           "sky130_fd_pr__pfet_c"}) == whole
    narrow = ng.model_library(tmp_path / "build", devices={"sky130_fd_pr__pfet_c"})
    assert narrow != whole and narrow.parent == whole.parent
    fet = [ln.split()[-1] for ln in narrow.read_text().splitlines() if "models_fet" in ln and
           ln.startswith(".include")]
    assert len(fet) == 2 and len(set(fet)) == 1 and Path(fet[0]).parent == whole.parent   # both sections
    assert _subckts(Path(fet[0]).read_text()) == ["sky130_fd_pr__pfet_c"]
    # the rest of the library line for line as the whole one
    assert [ln for ln in narrow.read_text().splitlines() if "models_fet" not in ln] == \
        [ln for ln in whole.read_text().splitlines() if "models_fet" not in ln]
    # the same devices, the same files
    assert ng.model_library(tmp_path / "build", devices={"SKY130_FD_PR__PFET_C"}) == narrow


def test_a_kit_without_its_mos_file_gets_the_whole_library(tmp_path, monkeypatch):
    lib = _lib(tmp_path, LIB)   # names continuous/models_fet.spice, which is not there
    monkeypatch.setattr(ng.sky130, "paths", lambda: {"spice_lib": lib})
    assert ng.model_library(tmp_path / "build", devices={"sky130_fd_pr__pfet_c"}) == \
        ng.model_library(tmp_path / "build")
