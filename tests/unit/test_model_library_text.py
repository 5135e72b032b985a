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
