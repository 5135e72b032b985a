"""Reproducible builds: every gallery cell built twice from scratch (separate build folders, so Magic draws
every device twice) gives byte-identical GDS, the same reference netlist and the same extracted netlist."""
from __future__ import annotations

import hashlib
import os

import pytest

from joltkit.gallery import GALLERY
from joltkit.primitives import BUILDERS
from joltkit.verify.magic import extract

pytestmark = pytest.mark.tools

IDS = [f"{e['builder']}-{e['size']}-{i}" for i, e in enumerate(GALLERY)]


def _build_all(root) -> dict[str, tuple[str, str, str]]:
    """cell -> (GDS sha256, reference netlist, extracted netlist), built under `root` from an empty cache."""
    old = os.environ.get("JOLTKIT_BUILD")
    os.environ["JOLTKIT_BUILD"] = str(root / "build")
    try:
        out = {}
        for i, e in enumerate(GALLERY):
            prim = BUILDERS[e["builder"]](**e["params"])
            gds, spice = prim.write(root / "cells" / prim.name)
            ext = extract(gds, prim.name, root / "cells" / prim.name / "ext")
            out[IDS[i]] = (hashlib.sha256(gds.read_bytes()).hexdigest(), spice.read_text(), ext.read_text())
        return out
    finally:
        if old is None:
            os.environ.pop("JOLTKIT_BUILD", None)
        else:
            os.environ["JOLTKIT_BUILD"] = old


@pytest.fixture(scope="module")
def two_builds(tmp_path_factory):
    a, b = tmp_path_factory.mktemp("build_a"), tmp_path_factory.mktemp("build_b")
    first, second = _build_all(a), _build_all(b)
    # both started from nothing: each drew its own devices with Magic
    assert any((a / "build" / "devices").iterdir()) and any((b / "build" / "devices").iterdir())
    return first, second


@pytest.mark.parametrize("cell", IDS)
def test_same_sources_same_layout_and_netlists(cell, two_builds):
    first, second = two_builds
    gds_a, ref_a, ext_a = first[cell]
    gds_b, ref_b, ext_b = second[cell]
    assert gds_a == gds_b, f"{cell}: GDS differs between two builds"
    assert ref_a == ref_b, f"{cell}: reference netlist differs"
    assert ext_a == ext_b, f"{cell}: extracted netlist differs"
    assert ".subckt" in ref_a and ".subckt" in ext_a  # both are real netlists, not empty files


def test_builds_differ_when_sources_differ(tmp_path):
    """The comparison can fail: a one-grid change of a parameter changes the GDS bytes."""
    from joltkit.primitives import guard_ring

    a = guard_ring("p", 5.0, 5.0).write(tmp_path / "a")[0].read_bytes()
    b = guard_ring("p", 5.0, 5.005).write(tmp_path / "b")[0].read_bytes()
    assert a != b
