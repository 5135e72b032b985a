import pytest

from joltkit.devices import validate_params
from joltkit.primitives import guard_ring, mos_in_ring


@pytest.mark.parametrize("device, params, message", [
    ("nfet_1v8", {}, "unknown device 'nfet_1v8'; allowed: pfet_g5v0d10v5"),
    ("pfet_g5v0d10v5", {"w": -1.0}, "w=-1.0 out of range; allowed w in \\[0.42, 100.0\\] um"),
    ("pfet_g5v0d10v5", {"l": 0.3}, "l=0.3 out of range"),
    ("pfet_g5v0d10v5", {"w": 1.001}, "w=1.001 is off the 0.01 um device grid"),
    ("pfet_g5v0d10v5", {"w": 2.005}, "w=2.005 is off the 0.01 um device grid"),
    ("nfet_g5v0d10v5", {"nf": 2.5}, "nf=2.5 must be an integer"),
    ("nfet_g5v0d10v5", {"wdith": 2}, "unknown parameter 'wdith'"),
    ("res_xhigh_po_0p69", {"w": 0.35}, "allowed w = 0.69"),
    ("cap_mim_m3_1", {"w": 40.0}, "w=40.0 out of range"),
    ("pnp_05v5", {"nx": 0}, "nx=0 out of range"),
])
def test_device_params_rejected(device, params, message):
    with pytest.raises(ValueError, match=message):
        validate_params(device, params)


def test_device_params_normalised():
    assert validate_params("pfet_g5v0d10v5", {"w": 5, "l": 1.0, "nf": 2}) == {"w": 5.0, "l": 1.0, "nf": 2}


@pytest.mark.parametrize("kwargs, message", [
    (dict(kind="x"), "kind 'x'"),
    (dict(width=0), "width=0 um out of range; allowed width in .0.65, 2000.0. um"),
    (dict(height=-2.0), "height=-2.0 um out of range"),
    (dict(width=3.001), "width=3.001 um is off the 0.005 um grid"),
    (dict(width=0.3), "allowed width in .0.65, 2000.0. um"),
    (dict(width=0.6), "width=0.6 um out of range"),
    (dict(width=float("nan")), "width=nan: must be a finite number"),
    (dict(height=1e9), "height=1000000000.0 um out of range"),
])
def test_guard_ring_rejects(kwargs, message):
    with pytest.raises(ValueError, match=message):
        guard_ring(**kwargs)


@pytest.mark.parametrize("kwargs, message", [
    (dict(mos="bjt"), "mos='bjt'"),
    (dict(nf=0), "nf=0 must be an integer >= 1"),
    (dict(w=0.5), "w=0.5 um out of range; allowed w in .0.8,"),
    (dict(w=0.4, nf=1), "w=0.4 um out of range; allowed w in .0.42,"),
    (dict(w=2.005), "w=2.005 um is off the 0.01 um grid"),
    (dict(l="1"), "l='1': must be a finite number"),
])
def test_mos_in_ring_rejects(kwargs, message, tmp_path, monkeypatch):
    monkeypatch.setenv("JOLTKIT_BUILD", str(tmp_path))
    with pytest.raises(ValueError, match=message):
        mos_in_ring(**kwargs)
    assert not (tmp_path / "devices").exists() or not any((tmp_path / "devices").iterdir())
