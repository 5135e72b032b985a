"""A wrong kit name is refused with an error naming it (the made-up kit `nokit`; sky130A is the only kit on
this machine): the kit root, every kit path, the requirement check and a deck that needs the kit library."""
from __future__ import annotations

import pytest

from joltkit import tools
from joltkit.pdk import sky130
from joltkit.sim import ngspice as ng


@pytest.fixture
def nokit(tmp_path, monkeypatch):
    """A PDK_ROOT that holds sky130A (empty), with the flow asking for the kit `nokit`."""
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(sky130, "PDK_NAME", "nokit")
    return tmp_path


def test_kit_root_names_the_wrong_kit(nokit):
    msg = f"PDK not found: {nokit / 'nokit'} does not exist (PDK_ROOT={nokit})"
    with pytest.raises(RuntimeError) as err:
        sky130.pdk_root()
    assert str(err.value) == msg
    with pytest.raises(RuntimeError, match="nokit does not exist"):
        sky130.paths()
    assert msg in tools.missing_requirements()
    with pytest.raises(tools.ToolError, match="nokit does not exist"):
        tools.check_requirements()


def test_deck_refused_before_ngspice_runs(nokit, tmp_path):
    with pytest.raises(RuntimeError, match=f"PDK not found: {nokit / 'nokit'} does not exist"):
        ng.write_deck(tmp_path / "deck", "R1 a 0 1k", "tt", control="op")
    assert not (tmp_path / "deck" / "deck.spice").exists()


def test_the_right_kit_under_the_same_root_is_found(nokit, monkeypatch):
    """The counter-case: the same PDK_ROOT with the kit's own name passes (the error above is the name's)."""
    monkeypatch.setattr(sky130, "PDK_NAME", "sky130A")
    assert sky130.pdk_root() == nokit
