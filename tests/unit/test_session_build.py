"""The test session's default output folder (tests/conftest.py): never the repository's build/, which the
make targets write; code called with its default folder writes into a fresh one for the session."""
from __future__ import annotations

import os
from pathlib import Path

from blocks.cp2x import circuit as cp_circuit
from blocks.ldo import circuit as ldo_circuit
from blocks.ldo import model_fit
from joltkit import tools

REPO = Path(__file__).resolve().parents[2]


def test_default_build_folder_is_the_sessions_own():
    root = tools.build_dir()
    assert os.environ["JOLTKIT_BUILD"] == str(root)
    assert root.name.startswith("joltkit-test-build-") and not root.is_relative_to(REPO), root
    # the blocks' default folders (make targets write them) follow it
    for p in (ldo_circuit.build_dir(), cp_circuit.build_dir(), model_fit.build_root()):
        assert p.is_relative_to(root) and not p.is_relative_to(REPO / "build"), p


def test_build_fixture_gives_a_test_its_own(build, tmp_path, request):
    """The `build` fixture moves a test off the session's folder into its own tmp_path."""
    session = Path(request.config._joltkit_build).resolve()
    assert tools.build_dir() == build.resolve() and build.resolve().is_relative_to(tmp_path.resolve())
    assert not build.resolve().is_relative_to(session)
