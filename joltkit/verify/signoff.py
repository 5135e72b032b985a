"""One sign-off path for a primitive and a block alike: both DRC engines, LVS, the device-unit check and the
guard-ring checks on one GDS against one reference netlist (`check_layout`), and PEX for a primitive
(`signoff_cell`). The blocks call `check_layout` from their own layout flows, so a check added here reaches
every cell.
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as db

from joltkit.primitives.base import Primitive
from joltkit.verify.drc_klayout import run_klayout_drc
from joltkit.verify.layout_checks import check_guard_rings
from joltkit.verify.layout_checks_bjt import check_bjt_guard_ring
from joltkit.verify.layout_checks_taps import check_tap_rings
from joltkit.verify.finger_check import check_fingers
from joltkit.verify.lvs import run_lvs
from joltkit.verify.magic import extract, run_magic_drc

# the layout record's checks, each "ok" or its findings; a record without one of them is not signed off
LAYOUT_CHECKS = ("klayout_drc", "magic_drc", "lvs", "device_units", "guard_rings")


def ring_checks(gds: Path, top: str, exclude: tuple[str, ...] = ()) -> dict:
    """MOS, PNP and tap-ring checks of `top` in `gds`. `exclude`: cell-name prefixes whose instances in the
    top cell are left out (kit standard cells, which rely on their row's tap cells, not on rings); how many
    were left out is part of the result, so the record says what the check covered."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top!r} for the guard-ring check")
    left_out = 0
    if exclude:
        for inst in list(cell.each_inst()):
            if inst.cell.name.startswith(exclude):
                inst.delete()
                left_out += 1
    ring, bjt, taps = check_guard_rings(cell), check_bjt_guard_ring(cell), check_tap_rings(cell)
    clean = ring.clean and bjt.clean and taps.clean
    return {"verdict": "ok" if clean else "; ".join(ring.locations + bjt.locations + taps.locations),
            "clean": clean, "checks": ["mos", "bjt", "taps"], "pnp_emitters": bjt.emitters,
            "taps": taps.taps, "excluded_prefixes": list(exclude), "excluded_instances": left_out}


def check_layout(gds: Path, top: str, ref_spice: Path, folder: Path, *, ring_exclude: tuple[str, ...] = (),
                 units_top_only: bool = False, drc_threads: int | None = None) -> dict:
    """KLayout full deck, Magic drc(full), Magic extraction + netgen LVS, the device-unit check (units and
    finger widths, which netgen's kit setup does not compare) and the ring checks; a JSON-ready record whose
    `layout_clean` needs every one of LAYOUT_CHECKS clean. `units_top_only`: compare only the devices drawn
    in `top` itself (a block whose kit standard cells netgen matches against the kit's netlists)."""
    folder = Path(folder)
    t = {}
    t0 = time.monotonic()
    kl = run_klayout_drc(gds, top, folder / "drc", threads=drc_threads)
    t["klayout_drc"] = round(time.monotonic() - t0, 2)
    t0 = time.monotonic()
    mg = run_magic_drc(gds, top, folder / "drc")
    t["magic_drc"] = round(time.monotonic() - t0, 2)
    t0 = time.monotonic()
    lvs = run_lvs(gds, top, ref_spice, folder / "lvs")
    t["lvs"] = round(time.monotonic() - t0, 2)
    units = check_fingers(folder / "lvs" / f"{top}.ext.spice", ref_spice, top, top_only=units_top_only)
    rings = ring_checks(gds, top, ring_exclude)
    rec = {"klayout_drc": kl.total, "klayout_drc_rules": kl.per_rule,
           "magic_drc": mg.total, "magic_drc_rules": mg.per_rule,
           "lvs": lvs.verdict, "lvs_clean": lvs.clean, "lvs_report": str(lvs.report),
           "lvs_match_unique": lvs.match_unique, "lvs_property_errors": lvs.property_errors,
           "lvs_pin_mismatch": lvs.pin_mismatch, "lvs_devices": lvs.device_counts, "lvs_nets": lvs.net_counts,
           "device_units": "ok" if units.clean else "; ".join(units.differences),
           "device_units_differences": list(units.differences),
           "device_units_checked": {"layout": units.layout, "reference": units.reference, "top_only": units_top_only},
           "guard_rings": rings["verdict"], "guard_rings_checked": rings,
           "seconds": t}
    rec["layout_clean"] = layout_clean(rec)
    return rec


def layout_findings(rec: dict) -> dict[str, str]:
    """{check: what is wrong} over LAYOUT_CHECKS of a layout record; a check the record lacks is a finding
    ("not run"), so a record from a flow that skipped a check never passes."""
    out = {}
    for k in LAYOUT_CHECKS:
        v = rec.get(k)
        if v is None:
            out[k] = "not run"
        elif k in ("klayout_drc", "magic_drc"):
            if v != 0:
                out[k] = f"{v} errors {rec.get(k + '_rules') or ''}".strip()
        elif k == "lvs":
            if not (v == "match" and rec.get("lvs_clean") is True):
                out[k] = str(v)
        elif k == "guard_rings" and not rec.get("guard_rings_checked"):
            out[k] = "no ring check recorded"
        elif v != "ok":
            out[k] = str(v)
    return out


def layout_clean(rec: dict) -> bool:
    return not layout_findings(rec)


def signoff_cell(prim: Primitive, outdir: Path) -> dict:
    """Write `prim` into outdir/<name>/ and check it; returns a JSON-ready record with a `clean` verdict."""
    folder = Path(outdir) / prim.name
    t0 = time.monotonic()
    gds, spice = prim.write(folder)
    rec = check_layout(gds, prim.name, spice, folder)
    t_pex = time.monotonic()
    pex = extract(gds, prim.name, folder / "pex", mode="pex", pins=prim.pins)
    elements = [ln[0] for ln in pex.read_text().splitlines() if ln[:1] in ("R", "C", "X")]
    seconds = rec.pop("seconds")
    rec = {"cell": prim.name, "params": prim.params, "gds": str(gds), "spice": str(spice), **rec,
           "pex": {"netlist": str(pex), "resistors": elements.count("R"), "capacitors": elements.count("C")},
           "seconds": {**seconds, "pex": round(time.monotonic() - t_pex, 2),
                       "total": round(time.monotonic() - t0, 2)}}
    rec["clean"] = rec["layout_clean"]
    return rec


def exact_area_um2(cell: db.Cell) -> float:
    """Bounding-box area of `cell` in µm², exact: from the integer DBU box, w_dbu * h_dbu * dbu², computed as
    w_dbu * h_dbu / (1/dbu)² with 1/dbu a whole number (1000 for sky130's 1 nm), so the only rounding is the
    float's last bit (no rounding to a display resolution)."""
    dbu = cell.layout().dbu
    per_um = round(1 / dbu)
    if abs(per_um * dbu - 1) > 1e-9:
        raise ValueError(f"database unit {dbu!r} um: 1/dbu is not a whole number, the exact area needs one")
    b = cell.bbox()
    return b.width() * b.height() / per_um ** 2


def layout_differences(rec: dict, key: str, finding: str) -> list[str]:
    """A failing layout check's findings, one text per difference (UNMET.yaml lists them one by one): per DRC
    rule its count, each LVS fault, each device-unit difference, each ring finding."""
    if finding == "not run" or rec.get(key) is None:
        return ["not run"]
    if key in ("klayout_drc", "magic_drc"):
        rules = rec.get(f"{key}_rules") or {}
        if isinstance(rules, dict) and rules:
            return [f"{rule}: {n}" for rule, n in sorted(rules.items())]
        return [f"{rec.get(key)} errors (no per-rule counts in the record)"]
    if key == "lvs":
        out = [f"verdict {rec.get('lvs')}"]
        if rec.get("lvs_match_unique") is False:
            out.append("match not unique")
        for k, lab in (("lvs_property_errors", "property error"), ("lvs_pin_mismatch", "pin mismatch")):
            v = rec.get(k)
            if isinstance(v, (list, tuple)):
                out += [f"{lab}: {x}" for x in v]
            elif v:
                out.append(f"{lab}: {v}")
        return out
    if key == "device_units" and isinstance(rec.get("device_units_differences"), list):
        return [str(x) for x in rec["device_units_differences"]]
    return [x for x in str(finding).split("; ") if x]


def layout_rows(rec: dict, where: str = "") -> list[dict]:
    """The layout checks of a record as result rows {id, pass, worst, where, differences} (id: one of
    LAYOUT_CHECKS), for holding a layout against the list of unmet figures (joltkit.spec.unmet, view
    `layout`): a failing check's figure is its list of differences, `worst` their count."""
    f = layout_findings(rec)
    out = []
    for k in LAYOUT_CHECKS:
        bad = f.get(k)
        diffs = [] if bad is None else layout_differences(rec, k, bad)
        worst = rec.get(k) if bad is None else (len(diffs) if k == "device_units" else rec.get(k, "not run"))
        out.append({"id": k, "pass": bad is None, "worst": worst, "differences": diffs,
                    "where": (where + ": " if where else "") + (bad or "ok")})
    return out
