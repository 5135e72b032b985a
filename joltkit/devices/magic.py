"""Drive Magic's sky130 device generators in batch and read the result into klayout.db.

Each (device, parameters) pair is drawn once into build/devices/<device>_<hash>/ from a fresh folder
(a stale .mag would be loaded instead of redrawn) and moved into place only when Magic reported
success, so a folder that exists is always a finished one.
"""
from __future__ import annotations

import hashlib
import math
import json
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from joltkit import tools
from joltkit.pdk import sky130
from joltkit.verify.magic import run_magic

TCL = Path(__file__).with_name("gencell.tcl")


@dataclass(frozen=True)
class DeviceKind:
    gencell: str  # Magic generator / SPICE model name
    numeric: dict[str, tuple[float, float]]  # parameter -> (min, max) for real-valued ones
    integer: dict[str, tuple[int, int]]  # parameter -> (min, max) for counts
    flags: tuple[str, ...] = ()  # generator switches accepted as 0/1 or percentages


_MOS_FLAGS = ("guard", "glc", "grc", "gtc", "gbc", "topc", "botc", "full_metal", "viasrc", "viadrn",
              "viagate", "viagb", "viagr", "viagl", "viagt", "diffcov", "polycov", "tbcov", "rlcov",
              "poverlap", "doverlap")
_MOS = dict(numeric={"w": (0.42, 100.0), "l": (0.5, 20.0)}, integer={"nf": (1, 64), "m": (1, 64)},
            flags=_MOS_FLAGS)
_RES_FLAGS = ("dummy", "snake", "guard", "glc", "grc", "gtc", "gbc", "n_guard", "hv_guard", "vias",
              "full_metal", "viagb", "viagt", "viagl", "viagr")


def _res(width: float) -> dict:
    return dict(numeric={"w": (width, width), "l": (0.5, 500.0)},
                integer={"m": (1, 64), "nx": (1, 64)}, flags=_RES_FLAGS)


DEVICES: dict[str, DeviceKind] = {
    "pfet_g5v0d10v5": DeviceKind("sky130_fd_pr__pfet_g5v0d10v5", **_MOS),
    "nfet_g5v0d10v5": DeviceKind("sky130_fd_pr__nfet_g5v0d10v5", **_MOS),
    "pnp_05v5": DeviceKind("sky130_fd_pr__pnp_05v5_W3p40L3p40", numeric={},
                           integer={"nx": (1, 16), "ny": (1, 16)}),
    "res_xhigh_po_0p35": DeviceKind("sky130_fd_pr__res_xhigh_po_0p35", **_res(0.35)),
    "res_xhigh_po_0p69": DeviceKind("sky130_fd_pr__res_xhigh_po_0p69", **_res(0.69)),
    "res_xhigh_po_1p41": DeviceKind("sky130_fd_pr__res_xhigh_po_1p41", **_res(1.41)),
    "cap_mim_m3_1": DeviceKind("sky130_fd_pr__cap_mim_m3_1", numeric={"w": (2.0, 30.0), "l": (2.0, 30.0)},
                               integer={"nx": (1, 32), "ny": (1, 32)},
                               flags=("dummy", "square", "bconnect", "tconnect", "ccov")),
}


def validate_params(device: str, params: dict) -> dict:
    """Check a device name and its parameters; return them normalised. ValueError names the bad one."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; allowed: {', '.join(DEVICES)}")
    kind = DEVICES[device]
    out: dict[str, float | int] = {}
    for key, value in params.items():
        if key in kind.numeric:
            lo, hi = kind.numeric[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{device}: {key}={value!r} is not a number")
            if not lo <= value <= hi:
                rng = f"= {lo}" if lo == hi else f"in [{lo}, {hi}] um"
                raise ValueError(f"{device}: {key}={value} out of range; allowed {key} {rng}")
            if not math.isfinite(value) or abs(round(value / sky130.DEVICE_GRID_UM) * sky130.DEVICE_GRID_UM - value) > 1e-9:
                raise ValueError(f"{device}: {key}={value} is off the {sky130.DEVICE_GRID_UM} um device grid")
            out[key] = round(float(value), 4)
        elif key in kind.integer:
            lo, hi = kind.integer[key]
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"{device}: {key}={value!r} must be an integer in [{lo}, {hi}]")
            if not lo <= value <= hi:
                raise ValueError(f"{device}: {key}={value} out of range; allowed [{lo}, {hi}]")
            out[key] = value
        elif key in kind.flags:
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 100:
                raise ValueError(f"{device}: switch {key}={value!r} must be an integer 0..100")
            out[key] = value
        else:
            allowed = sorted([*kind.numeric, *kind.integer, *kind.flags])
            raise ValueError(f"{device}: unknown parameter {key!r}; allowed: {', '.join(allowed)}")
    return out


def _key(device: str, params: dict) -> str:
    text = json.dumps({"device": device, "params": params}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def generate_gds(device: str, params: dict | None = None, root: Path | None = None) -> Path:
    """Draw `device` with Magic; return the cached GDS path (drawn on first use)."""
    params = validate_params(device, params or {})
    root = root or tools.build_dir() / "devices"
    folder = root / f"{device}_{_key(device, params)}"
    gds = folder / "device.gds"
    if gds.is_file():
        return gds
    root.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{device}_", dir=root))
    try:
        env = {"JK_GENCELL": DEVICES[device].gencell,
               "JK_PARAMS": " ".join(f"{k} {v}" for k, v in params.items()),
               "JK_CELL": "device", "JK_GDS": str(tmp / "device.gds")}
        res = run_magic(["-dnull", "-noconsole", "-rcfile", str(sky130.paths()["magicrc"]), str(TCL)],
                        log=tmp / "magic.log", cwd=tmp, env=env, timeout=120)
        if "JK_ERROR" in res.stderr or "JK_DONE" not in res.stdout or not (tmp / "device.gds").is_file():
            msg = next((ln for ln in res.stderr.splitlines() if "JK_ERROR" in ln), "no GDS written")
            keep = root / f"failed_{folder.name}.log"
            shutil.copy(tmp / "magic.log", keep)
            raise tools.ToolError("magic", f"device {device} {params}: {msg}", keep)
        (tmp / "params.json").write_text(json.dumps({"device": device, "params": params}, sort_keys=True))
        try:
            tmp.rename(folder)
        except OSError:  # another process finished the same device first
            if not gds.is_file():
                raise
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return gds


def device_cell(layout: db.Layout, device: str, params: dict | None = None, name: str | None = None) -> db.Cell:
    """A flat klayout.db cell in `layout` holding the device drawn by Magic.

    The cell is named from the device and its parameters unless `name` is given.
    """
    norm = validate_params(device, params or {})
    gds = generate_gds(device, norm)
    name = name or f"{device}_{_key(device, norm)}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    src = db.Layout()
    src.read(str(gds))
    if abs(src.dbu - layout.dbu) > 1e-12:
        raise ValueError(f"device GDS dbu {src.dbu} differs from layout dbu {layout.dbu}")
    top = src.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    cell.flatten(True)
    # Magic's device GDS carries a prBoundary; it is ours to draw on the primitive, not per device.
    pb = layout.find_layer(*sky130.LAYERS["prboundary"])
    if pb is not None:
        cell.shapes(pb).clear()
    return cell
