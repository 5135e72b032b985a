"""Magic's generators draw each of the five main devices; the result reads into klayout.db."""
import os
import stat

import pytest

from joltkit import tools
from joltkit.devices import device_cell, generate_gds
from joltkit.layout import bbox_of, new_layout

pytestmark = pytest.mark.tools

FIVE = [
    ("pfet_g5v0d10v5", {"w": 2.0, "l": 0.5, "nf": 2}, ["diff", "poly", "nwell"]),
    ("nfet_g5v0d10v5", {"w": 2.0, "l": 0.5, "nf": 1}, ["diff", "poly"]),
    ("pnp_05v5", {"nx": 1, "ny": 1}, ["diff", "tap"]),
    ("res_xhigh_po_0p35", {"l": 10.0}, ["poly"]),
    ("res_xhigh_po_0p69", {"l": 5.0}, ["poly"]),
    ("res_xhigh_po_1p41", {"l": 5.0}, ["poly"]),
    ("cap_mim_m3_1", {"w": 10.0, "l": 10.0}, ["capm", "met3"]),
]


@pytest.mark.parametrize("device, params, layers", FIVE)
def test_device_draws(device, params, layers, build):
    ly = new_layout()
    cell = device_cell(ly, device, params)
    for layer in layers:
        b = bbox_of(cell, [layer])
        assert b.w > 0 and b.h > 0
    assert cell.child_cells() == 0, "device cell is flattened"


def test_cache_by_parameters(build):
    a = generate_gds("nfet_g5v0d10v5", {"w": 1.0, "l": 0.5})
    mtime = a.stat().st_mtime_ns
    assert generate_gds("nfet_g5v0d10v5", {"w": 1.0, "l": 0.5}) == a
    assert a.stat().st_mtime_ns == mtime, "second request redrew the device"
    b = generate_gds("nfet_g5v0d10v5", {"w": 1.5, "l": 0.5})
    assert b != a and b.parent.parent == a.parent.parent


def test_failing_magic_leaves_nothing_that_looks_finished(build, tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\necho 'segfault' >&2\nexit 139\n")
    (fake / "magic").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(tools.ToolError, match="magic: exited with 139") as err:
        generate_gds("pfet_g5v0d10v5", {"w": 3.0, "l": 0.5})
    assert err.value.log is not None
    assert not list((build / "devices").glob("pfet_g5v0d10v5_*/device.gds"))
    assert not list((build / "devices").glob(".pfet*")), "temporary folder left behind"


def test_missing_tool_is_named(build, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert "magic" in tools.missing_requirements()
    with pytest.raises(tools.ToolError, match="magic: not found on PATH"):
        generate_gds("pfet_g5v0d10v5", {"w": 3.5, "l": 0.5})
    with pytest.raises(tools.ToolError, match="setup: missing: magic, netgen|missing: magic"):
        tools.check_requirements()


def test_missing_pdk_is_named(build, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/pdk")
    with pytest.raises(RuntimeError, match="PDK not found: /nonexistent/pdk/sky130A does not exist"):
        generate_gds("pfet_g5v0d10v5", {"w": 3.5, "l": 0.5})


def test_failed_gallery_run_leaves_no_summary(build, monkeypatch):
    """A tool that crashes mid-run surfaces as ToolError and no summary.json claims a verdict."""
    from joltkit.gallery import build_gallery

    out = build / "primitives"
    out.mkdir(parents=True)
    (out / "summary.json").write_text('{"cells": []}')
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(tools.ToolError):
        build_gallery(out, jobs=1, only="guard_ring")
    assert not (out / "summary.json").exists()
