"""SKY130 process data for joltkit, in one place.

GDS layer/purpose numbers (from sky130A's KLayout map), the design-rule values the generators use
(from the SkyWater periphery rules, checked against the kit's KLayout deck and Magic's drc(full)), and
the paths of the kit files the flow reads where they lie under $PDK_ROOT. Generators read rules only
from RULES; no rule literal belongs inside a generator.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

PDK_NAME = "sky130A"
DBU_UM = 0.001  # database unit, um
GRID_UM = 0.005  # manufacturing grid, um
# Magic's sky130 device generators snap W, L and sizes to 10 nm: a 5 nm value would be drawn 5 nm off the
# reference (and netgen passes it within tolerance), so device sizes are refused off this grid.
DEVICE_GRID_UM = 0.01

# name -> (layer, datatype)
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm2": (97, 44),  # second MiM (cap_mim_m3_2: met4 bottom plate, met5 top through via4)
    "urpm": (79, 20),  # ultra-high-resistance poly marker (res_xhigh_po)
    "prboundary": (235, 4),
}

# Routing stack, bottom to top: (conductor, cut above it).
METAL_STACK = ["li1", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


@dataclass(frozen=True)
class CutRule:
    """A square cut between two conductors (um). enc_* are (all sides, one opposite pair) enclosures."""

    size: float
    space: float
    enc_below: tuple[float, float]
    enc_above: tuple[float, float]


# Design rules (um). Names follow the SkyWater rule ids where one exists.
RULES: dict[str, float] = {
    "grid": GRID_UM,
    # diffusion / tap (5 V class devices sit in hvi)
    "tap.ring_width": 0.29,  # width of a guard-ring tap stripe (hv difftap.14 min 0.29)
    "tap.ring_to_diff": 0.38,  # ring tap inner edge to device diffusion (hv diff-to-tap 0.37, +grid margin)
    "tap.ring_to_conductor": 0.30,  # ring tap inner edge to device poly / li1 / met1 (li1 ring 0.06 inside)
    "implant.enc_tap": 0.125,  # nsdm/psdm enclosure of tap (nsd/psd.5)
    "nwell.enc_ntap_hv": 0.33,  # nwell enclosure of n-tap in an hv well (nwell.5 / hv)
    "nwell.space_hv": 2.0,  # hv nwell to nwell spacing (nwell.2b)
    "hvi.enc_nwell": 0.0,
    "hvi.enc_ptap_ring": 0.185,  # hvi around a p-tap guard ring (as Magic's generators draw it)
    "difftap.space": 0.27,  # difftap.3: diff/tap to diff/tap spacing (LV; a p-tap ring beside a pnp array)
    "nwell.space": 1.27,  # nwell.2a: nwell to nwell spacing (LV); pnp_05v5 base wells in an array
    # PNP arrays (pnp_05v5): layout choices built on the rules above
    "pnp_array.ring_gap": 0.20,  # array edge to guard-ring tap: 0.13 unit margin + 0.20 >= difftap.3 0.27
    "pnp_array.route_width": 0.50,  # emitter / base routes on met2 and met3 (>= met3.width 0.30)
    "pnp_array.via_pad": 0.80,  # square via-stack pad on an emitter (met1 pad is 3.05 um)
    "pnp_array.strap_width": 1.00,  # met1 base straps between units and li1 collector bridges
    "pnp_array.pin_length": 0.50,  # escape wires run this far past the guard ring; the pin is that end
    # contacts
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.tap_enc": 0.12,  # licon.7: tap enclosure along one direction
    "li1.width": 0.17,
    "li1.space": 0.17,
    "li1.enc_licon": 0.08,  # li.5 one direction
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met3.width": 0.30,
    "met3.space": 0.30,
    "met4.width": 0.30,
    "met4.space": 0.30,
    "met3.hole_area": 0.20,  # m3.7: min. enclosed (hole) area, um^2
    "met4.hole_area": 0.20,  # m4.7
    "ring.met1_width": 0.29,  # met1 over a guard ring stripe
    # smallest opening of a lone guard ring: below it the implant ring breaks psdm.1 / nsdm.1 (KLayout sweep:
    # 0.60 um fails for both kinds, 0.65 um clean); largest accepted side of a lone ring
    "ring.min_opening": 0.65,
    "ring.max_opening": 2000.0,
    "ring.li1_width": 0.17,
    # resistor and MiM arrays (res_array.py, mim_array.py)
    "poly.res_space": 0.48,  # poly.9: poly resistor to poly / diff / tap spacing (units side by side, ring)
    "capm.bottom_space": 1.2,  # capm.2b / capm.2b_a: MiM bottom plate (capm + 0.14) to other bottom plate / met3
    "capm.enc_met3": 0.14,  # capm.3: met3 enclosure of capm (the bottom-plate region capm.2b measures from)
    "capm.space_met3": 0.5,  # capm.11: capm to met3 that does not overlap capm
    "met3.area": 0.24,  # m3.6: minimum met3 area (isolated via pads)
    "res_array.pin_length": 0.50,  # resistor-array pin tracks run this far past the guard ring
    # MOS arrays (mirrors, differential pairs): layout choices built on the rules above
    "mos_array.diff_gap": 0.60,  # unit-to-unit diffusion gap: hv diff spacing 0.3 + room for via pads
    "mos_array.track_pitch": 0.50,  # met2 track pitch: 0.32 via pad + 0.14 met2 space, with via2 pad clearance
    "mos_array.track_width": 0.32,  # met2 track = via pad (0.15 via + 2 x 0.085 enclosure)
    "mos_array.bus_pitch": 0.70,  # met3 bus pitch: 0.37 via2 pad + 0.30 met3 space
    "mos_array.bus_width": 0.37,  # met3 bus = via2 pad (0.2 via2 + 2 x 0.085)
    "mos_array.bus_clear": 0.60,  # ring outer edge to the nearest bus centre
    "mos_array.gate_track_gap": 0.10,  # extra room between a gate contact row and its met2 gate track
    "mos_array.bus_overhang": 1.00,  # met3 buses run this far past the top track (pins sit there)
    "pin.length": 0.40,  # length of a pin shape along its wire (ring pins, bus ends)
}

CUTS: dict[str, CutRule] = {
    # licon on tap: tap encloses 0.12 along one direction (licon.7), li1 0.08 along one direction (li.5)
    "licon": CutRule(size=0.17, space=0.17, enc_below=(0.0, 0.12), enc_above=(0.0, 0.08)),
    "mcon": CutRule(size=0.17, space=0.19, enc_below=(0.0, 0.0), enc_above=(0.03, 0.06)),
    "via": CutRule(size=0.15, space=0.17, enc_below=(0.055, 0.085), enc_above=(0.055, 0.085)),
    "via2": CutRule(size=0.20, space=0.20, enc_below=(0.04, 0.085), enc_above=(0.065, 0.065)),
    "via3": CutRule(size=0.20, space=0.20, enc_below=(0.06, 0.09), enc_above=(0.065, 0.065)),
}


def pdk_root() -> Path:
    """$PDK_ROOT, checked; raises RuntimeError naming what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    kit = Path(root) / PDK_NAME
    if not kit.is_dir():
        raise RuntimeError(f"PDK not found: {kit} does not exist (PDK_ROOT={root})")
    return Path(root)


def kit_path(*parts: str) -> Path:
    return pdk_root() / PDK_NAME / Path(*parts)


def paths() -> dict[str, Path]:
    """Kit files the flow reads, where they lie."""
    return {
        "magicrc": kit_path("libs.tech", "magic", "sky130A.magicrc"),
        "klayout_drc": kit_path("libs.tech", "klayout", "drc", "sky130A_mr.drc"),
        "netgen_setup": kit_path("libs.tech", "netgen", "sky130A_setup.tcl"),
        "spice_lib": kit_path("libs.tech", "combined", "sky130.lib.spice"),
        "spinit": kit_path("libs.tech", "combined", "spinit"),
        "xschemrc": kit_path("libs.tech", "xschem", "xschemrc"),
        "hd_spice": kit_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"),
        "hd_gds": kit_path("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"),
    }


def layer(name: str) -> tuple[int, int]:
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"unknown layer {name!r}; known: {', '.join(sorted(LAYERS))}") from None


def rule(name: str) -> float:
    try:
        return RULES[name]
    except KeyError:
        raise ValueError(f"unknown rule {name!r}") from None
