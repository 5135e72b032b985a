"""How Magic's extraction treats the plates of one cap_mim_m3_1 unit (docs/cp2x/README.md, "MiM plate parasitics").

Four small cells, each extracted alone with joltkit.verify.magic.extract(mode="pex") (the flow the block
signs off with), and the capacitance of every net to the substrate read from the netlist:

- `unit`:    one w x l cap_mim_m3_1 unit as Magic's generator draws it (met3 bottom plate, capm, via3/mimcc,
             met4 top plate); nets TOP (met4) and BOT (met3);
- `met3`:    a bare met3 rectangle of the unit's bottom-plate size (net BOT);
- `stack`:   the unit with its met3 removed: capm + via3 + met4 only (net TOP);
- `met4`:    a bare met4 rectangle of the unit's top-plate size (net TOP).

The expected substrate capacitance of a bare plate follows from the tech file's extract section
(`defaultareacap` aF/um^2 x area + `defaultperimeter` aF/um x perimeter); `expected()` reads both from
the kit's sky130A.tech for the style that extraction uses.

    .venv/bin/python -m blocks.cp2x.mim_pex [--w 30] [--l 30]    -> build/cp2x/mim_pex/result.json
"""
from __future__ import annotations

import argparse
import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from joltkit import tools
from joltkit.devices import device_cell
from joltkit.layout import Box, bbox_of, new_layout, pin, rect, region
from joltkit.layout.core import write_gds
from blocks.cp2x import pex_budget
from joltkit.pdk import sky130
from joltkit.verify import magic

CASES = ("unit", "met3", "stack", "met4")
# the unit again, extracted as the block's sign-off does (blocks.cp2x.layout.PLATE_NETS: no resistance
# network on a MiM plate): extresist is told to build networks only for a net the cell does not have
NO_NETWORK = "JK_NO_SUCH_NET"
SIZE_RANGE = (2.0, 30.0)  # Magic's cap_mim_m3_1 w / l limits (um)


@dataclass
class PlateCaps:
    case: str
    net: str                  # the plate's net
    c_sub: float              # F, every C between this net (any of its R-network nodes) and the substrate
    c_other: float            # F, to other non-substrate nets (not counting the device)
    devices: int              # cap_mim_m3_1 devices in the netlist
    area: float               # um^2, drawn area of the plate's layer
    perimeter: float          # um
    expected: float | None    # F, area + perimeter cap from the tech file (bare plates only)


def tech_caps(layer: str, tech: Path | None = None) -> tuple[float, float]:
    """(area aF/um^2, perimeter aF/um) of `layer` ('metal3', 'metal4') to substrate in the first extract
    style of the kit's Magic tech file (style ngspice, the default the flow uses)."""
    allowed = ("metal3", "metal4")
    if layer not in allowed:
        raise ValueError(f"layer {layer!r}: allowed {allowed}")
    tech = Path(tech) if tech else sky130.paths()["magicrc"].with_name("sky130A.tech")
    text = Path(tech).read_text()
    short = {"metal3": "allm3", "metal4": "allm4"}[layer]
    area = re.search(rf"^\s*defaultareacap\s+{short}\s+{layer}\s+([0-9.]+)", text, re.M)
    perim = re.search(rf"^\s*defaultperimeter\s+{short}\s+{layer}\s+([0-9.]+)", text, re.M)
    if not (area and perim):
        raise RuntimeError(f"no defaultareacap/defaultperimeter for {layer} in {tech}")
    return float(area.group(1)), float(perim.group(1))


def _cell(case: str, w: float, l: float):
    ly = new_layout()
    top = ly.create_cell(f"jk_mimpex_{case}")
    unit = device_cell(ly, "cap_mim_m3_1", {"w": float(w), "l": float(l)})
    m3 = bbox_of(unit, ["met3"])
    m4 = max((Box(*(v * sky130.DBU_UM for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)))
              for p in region(unit, "met4").merged().each()), key=lambda b: (b.x2 - b.x1) * (b.y2 - b.y1))
    if case == "unit":
        top.copy_shapes(unit)
        pin(top, "met4", m4, "TOP")
        lab = Box(m3.x2 - 1.0, m3.y1, m3.x2, m3.y2)  # the met3 strip right of capm (Magic's contact side)
        pin(top, "met3", lab, "BOT")
        return ly, top, "TOP", m3, m4
    if case == "met3":
        pin(top, "met3", m3, "BOT")
        return ly, top, "BOT", m3, None
    if case == "stack":
        for name in ("capm", "via3", "met4"):
            li = ly.layer(*sky130.LAYERS[name])
            top.shapes(li).insert(unit.shapes(li))
        pin(top, "met4", m4, "TOP")
        return ly, top, "TOP", None, m4
    if case == "met4":
        pin(top, "met4", m4, "TOP")
        return ly, top, "TOP", None, m4
    raise ValueError(f"case {case!r}: allowed {CASES}")


def parse_caps(text: str, net: str) -> tuple[float, float, int]:
    """(C to substrate, C to other nets, MiM devices) of `net` in a Magic PEX netlist. A node belongs to
    `net` when it is `net` or one of its R-network nodes `net.N`. The substrate is VSUBS / 0 / VSS, or
    Magic's own name for it in a cell without a substrate port (`w_<x>_<y>#`, from the .ext `substrate`)."""
    is_sub = lambda n: n in ("VSUBS", "0", "VSS") or re.fullmatch(r"w_n?\d+_n?\d+#", n) is not None  # noqa: E731
    c_sub = c_other = 0.0
    mims = 0
    mine = lambda n: n == net or n.startswith(net + ".")  # noqa: E731
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].upper().startswith("X") and any("cap_mim_m3_1" in t for t in tok):
            mims += 1
            continue
        if tok[0][0] in "Cc" and len(tok) >= 4:
            a, b = tok[1], tok[2]
            v = pex_budget.value(tok[3])
            if mine(a) or mine(b):
                other = b if mine(a) else a
                if is_sub(other):
                    c_sub += v
                elif not mine(other):
                    c_other += v
    return c_sub, c_other, mims


def run(w: float = 30.0, l: float = 30.0, out: Path | None = None) -> list[PlateCaps]:
    for v, what in ((w, "w"), (l, "l")):
        if not SIZE_RANGE[0] <= v <= SIZE_RANGE[1]:
            raise ValueError(f"MiM {what} {v!r} um: allowed {SIZE_RANGE[0]} to {SIZE_RANGE[1]}")
    out = Path(out or tools.build_dir() / "cp2x" / "mim_pex")
    results = []
    for case in CASES:
        ly, top, net, m3, m4 = _cell(case, w, l)
        d = out / case
        gds = write_gds(ly, top, d / f"{top.name}.gds")
        spice = magic.extract(gds, top.name, d, mode="pex")
        c_sub, c_other, mims = parse_caps(spice.read_text(), net)
        plate = m3 if net == "BOT" else m4
        area = (plate.x2 - plate.x1) * (plate.y2 - plate.y1)
        perim = 2 * ((plate.x2 - plate.x1) + (plate.y2 - plate.y1))
        exp = None
        if case in ("met3", "met4"):
            ca, cp = tech_caps("metal3" if case == "met3" else "metal4")
            exp = (ca * area + cp * perim) * 1e-18
        results.append(PlateCaps(case, net, c_sub, c_other, mims, round(area, 3), round(perim, 3), exp))
        if case == "unit":  # the unit's other plate too, and both plates without a resistance network
            a3, p3 = round((m3.x2 - m3.x1) * (m3.y2 - m3.y1), 3), round(2 * ((m3.x2 - m3.x1) + (m3.y2 - m3.y1)), 3)
            c2, o2, _ = parse_caps(spice.read_text(), "BOT")
            results.append(PlateCaps("unit", "BOT", c2, o2, mims, a3, p3, None))
            plain = magic.extract(gds, top.name, d / "plain", mode="pex", pex=magic.pex_env(nets=[NO_NETWORK]))
            text = plain.read_text()
            for n, a, p in (("TOP", area, perim), ("BOT", a3, p3)):
                cs, co, mm = parse_caps(text, n)
                results.append(PlateCaps("unit_plain", n, cs, co, mm, a, p, None))
    (out / "result.json").write_text(json.dumps([asdict(r) for r in results], indent=1))
    return results


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--w", type=float, default=30.0)
    ap.add_argument("--l", type=float, default=30.0)
    a = ap.parse_args(argv)
    for r in run(a.w, a.l):
        exp = f"{r.expected * 1e15:7.2f} fF" if r.expected is not None else "      -   "
        print(f"{r.case:6s} {r.net:4s} C_sub {r.c_sub * 1e15:7.2f} fF  C_other {r.c_other * 1e15:7.2f} fF  "
              f"MiM {r.devices}  area {r.area:8.1f} um2  perim {r.perimeter:6.1f} um  tech {exp}")


if __name__ == "__main__":
    main()
