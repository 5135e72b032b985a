"""Sign-off of one cell: write it, run both DRC engines, LVS and the guard-ring check; one record."""
from __future__ import annotations

import time
from pathlib import Path

from joltkit.primitives.base import Primitive
from joltkit.verify.drc_klayout import run_klayout_drc
from joltkit.verify.layout_checks import check_guard_rings
from joltkit.verify.layout_checks_bjt import check_bjt_guard_ring
from joltkit.verify.layout_checks_taps import check_tap_rings
from joltkit.verify.finger_check import check_fingers
from joltkit.verify.lvs import run_lvs
from joltkit.verify.magic import extract, run_magic_drc


def signoff_cell(prim: Primitive, outdir: Path) -> dict:
    """Write `prim` into outdir/<name>/ and check it; returns a JSON-ready record with a `clean` verdict."""
    folder = Path(outdir) / prim.name
    t0 = time.monotonic()
    gds, spice = prim.write(folder)
    kl = run_klayout_drc(gds, prim.name, folder / "drc")
    mg = run_magic_drc(gds, prim.name, folder / "drc")
    t_lvs = time.monotonic()
    lvs = run_lvs(gds, prim.name, spice, folder / "lvs")  # Magic extraction + netgen
    t_lvs = time.monotonic() - t_lvs
    ring = check_guard_rings(prim.cell)
    bjt_ring = check_bjt_guard_ring(prim.cell)
    taps = check_tap_rings(prim.cell)  # every tap a bar or a closed ring
    # device units and finger widths, which netgen's kit setup partly ignores (mult)
    units = check_fingers(folder / "lvs" / f"{prim.name}.ext.spice", spice, prim.name)
    t_pex = time.monotonic()
    pex = extract(gds, prim.name, folder / "pex", mode="pex", pins=prim.pins)
    elements = [ln[0] for ln in pex.read_text().splitlines() if ln[:1] in ("R", "C", "X")]
    rec = {
        "cell": prim.name,
        "params": prim.params,
        "gds": str(gds),
        "spice": str(spice),
        "klayout_drc": kl.total,
        "klayout_drc_rules": kl.per_rule,
        "magic_drc": mg.total,
        "magic_drc_rules": mg.per_rule,
        "lvs": lvs.verdict,
        "lvs_report": str(lvs.report),
        "pex": {"netlist": str(pex), "resistors": elements.count("R"), "capacitors": elements.count("C")},
        "guard_rings": "ok" if ring.clean and bjt_ring.clean and taps.clean
        else "; ".join(ring.locations + bjt_ring.locations + taps.locations),
        "device_units": "ok" if units.clean else "; ".join(units.differences),
        "seconds": {"klayout_drc": round(kl.seconds, 2), "magic_drc": round(mg.seconds, 2),
                    "lvs": round(t_lvs, 2),
                    "pex": round(time.monotonic() - t_pex, 2), "total": round(time.monotonic() - t0, 2)},
    }
    rec["clean"] = kl.clean and mg.clean and lvs.clean and ring.clean and bjt_ring.clean and taps.clean and units.clean
    return rec
