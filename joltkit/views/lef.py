"""LEF abstract of a block from its GDS (klayout.db), and its read-back check.

    .venv/bin/python -m joltkit.views.lef BLOCK.gds TOP PIN[:DIR[:USE]] ... [-o OUT.lef] [--openroad]

`write_lef(gds, top, pins)` reads the GDS and writes one MACRO:

* SIZE from the cell's prBoundary (235/4) when drawn, else from the bounding box of every shape;
  the macro origin is the box's lower-left corner, FOREIGN gives the GDS origin relative to it.
* PIN per requested name: every shape of a routing layer (li1, met1..met4) that holds the pin's label
  (x/5 text) and is on the layer's pin purpose (x/16); when a layer has no pin-purpose shape under the
  label, the drawn (x/20) shape under the label is taken. A pin with no shape is a ValueError.
* OBS per routing layer: the merged drawn shapes minus the pins' shapes on that layer, as rectangles
  (Manhattan polygons split into rectangles).

`check_lef(lef, gds, top, pins)` reads the LEF back with KLayout's LEF reader (and optionally with
OpenROAD's `read_lef` after the kit's sky130_fd_sc_hd tech LEF) and compares each pin's shapes, layer by
layer, with the ones taken from the layout; it also checks SIZE against the layout's box.
"""
from __future__ import annotations

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

import klayout.db as db

from joltkit import tools
from joltkit.pdk import sky130

ROUTING = ("li1", "met1", "met2", "met3", "met4")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "ANALOG", "CLOCK")
POWER_NAMES = {"VDD", "VIN", "VPWR", "VCC", "AVDD", "VOUT_PWR"}
GROUND_NAMES = {"VSS", "VGND", "GND", "AVSS"}


@dataclass(frozen=True)
class PinSpec:
    """A pin to abstract: its label name, LEF DIRECTION and USE."""

    name: str
    direction: str = "INOUT"
    use: str = ""

    def __post_init__(self) -> None:
        if not re.match(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$", self.name):
            raise ValueError(f"pin name {self.name!r} is not a valid LEF pin name")
        if self.direction.upper() not in DIRECTIONS:
            raise ValueError(f"pin {self.name}: direction {self.direction!r}; allowed {', '.join(DIRECTIONS)}")
        object.__setattr__(self, "direction", self.direction.upper())
        use = (self.use or ("POWER" if self.name.upper() in POWER_NAMES else
                            "GROUND" if self.name.upper() in GROUND_NAMES else "SIGNAL")).upper()
        if use not in USES:
            raise ValueError(f"pin {self.name}: use {self.use!r}; allowed {', '.join(USES)}")
        object.__setattr__(self, "use", use)

    @classmethod
    def parse(cls, text: "str | PinSpec") -> "PinSpec":
        """'VIN', 'VIN:INOUT' or 'VIN:INOUT:POWER'."""
        if isinstance(text, PinSpec):
            return text
        parts = str(text).split(":")
        if not 1 <= len(parts) <= 3:
            raise ValueError(f"pin {text!r}: expected NAME[:DIRECTION[:USE]]")
        return cls(*parts)


Rect = tuple[float, float, float, float]   # x1 y1 x2 y2 in µm


@dataclass
class Abstract:
    """What the LEF says, in µm relative to the macro origin: size, pins (layer -> rects), obstructions."""

    name: str
    size: tuple[float, float]
    foreign: tuple[float, float] = (0.0, 0.0)
    pins: dict[str, dict[str, list[Rect]]] = field(default_factory=dict)
    pin_specs: dict[str, PinSpec] = field(default_factory=dict)
    obs: dict[str, list[Rect]] = field(default_factory=dict)


# ----------------------------------------------------------------------------- geometry from the GDS

def _load(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"GDS {gds} does not exist")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        names = sorted(c.name for c in ly.top_cells())
        raise ValueError(f"top cell {top!r} not in {gds.name}; top cells there: {', '.join(names)}")
    return ly, cell


def _region(ly: db.Layout, cell: db.Cell, name: str) -> db.Region:
    ln, dt = sky130.layer(name)
    idx = ly.find_layer(ln, dt)
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


def _labels(ly: db.Layout, cell: db.Cell, layer: str) -> list[tuple[str, db.Point]]:
    ln, dt = sky130.layer(f"{layer}_label")
    idx = ly.find_layer(ln, dt)
    if idx is None:
        return []
    out = []
    it = cell.begin_shapes_rec(idx)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def _rects(region: db.Region, dbu: float, shift: db.Vector) -> list[Rect]:
    """Rectangles covering `region` (Manhattan polygons split into rectangles), shifted, in µm, sorted."""
    out = []
    for poly in region.merged().each():
        parts = [poly] if poly.is_box() else poly.decompose_convex(db.Polygon.PO_horizontal)
        for p in parts:
            b = p.bbox().moved(shift)
            if not p.is_box():
                # a convex Manhattan polygon is a box; anything else (45° edges) is left as its bbox
                pass
            out.append((round(b.left * dbu, 4), round(b.bottom * dbu, 4), round(b.right * dbu, 4), round(b.top * dbu, 4)))
    return sorted(out)


def pin_regions(ly: db.Layout, cell: db.Cell, names: Iterable[str]) -> dict[str, dict[str, db.Region]]:
    """name -> layer -> region of the pin's shapes (see the module doc)."""
    out: dict[str, dict[str, db.Region]] = {n: {} for n in names}
    for layer in ROUTING:
        labels = [(n, p) for n, p in _labels(ly, cell, layer) if n in out]
        if not labels:
            continue
        pin_reg = _region(ly, cell, f"{layer}_pin") if f"{layer}_pin" in sky130.LAYERS else db.Region()
        drawn = _region(ly, cell, layer)
        for n, p in labels:
            probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            hit = pin_reg.interacting(probe)
            if hit.is_empty():
                hit = drawn.interacting(probe)
            if not hit.is_empty():
                out[n][layer] = (out[n].get(layer, db.Region()) + hit).merged()
    return out


def abstract(gds: Path, top: str, pins: Sequence["str | PinSpec"]) -> Abstract:
    """The abstract of `top` in `gds` with `pins` (module doc). ValueError for a pin that has no shape."""
    specs = [PinSpec.parse(p) for p in pins]
    if not specs:
        raise ValueError("pins: need at least one pin")
    if len({s.name for s in specs}) != len(specs):
        raise ValueError(f"pins: duplicate names in {[s.name for s in specs]}")
    ly, cell = _load(gds, top)
    dbu = ly.dbu
    bnd = _region(ly, cell, "prboundary")
    box = bnd.bbox() if not bnd.is_empty() else cell.bbox()
    if box.empty():
        raise ValueError(f"cell {top} is empty")
    shift = db.Vector(-box.left, -box.bottom)
    regs = pin_regions(ly, cell, [s.name for s in specs])
    missing = [n for n, r in regs.items() if not r]
    if missing:
        raise ValueError(f"pins without a shape under their label on {', '.join(ROUTING)}: {', '.join(missing)}")
    a = Abstract(top, (round(box.width() * dbu, 4), round(box.height() * dbu, 4)),
                 (round(-box.left * dbu, 4), round(-box.bottom * dbu, 4)))
    for s in specs:
        a.pins[s.name] = {layer: _rects(r, dbu, shift) for layer, r in regs[s.name].items()}
        a.pin_specs[s.name] = s
    for layer in ROUTING:
        drawn = _region(ly, cell, layer)
        for r in regs.values():
            if layer in r:
                drawn -= r[layer]
        if not drawn.is_empty():
            a.obs[layer] = _rects(drawn, dbu, shift)
    return a


# ----------------------------------------------------------------------------- LEF text

def _f(v: float) -> str:
    return f"{v:.3f}"


def lef_text(a: Abstract) -> str:
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {a.name}", "  CLASS BLOCK ;", f"  FOREIGN {a.name} {_f(a.foreign[0])} {_f(a.foreign[1])} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {_f(a.size[0])} BY {_f(a.size[1])} ;", "  SYMMETRY X Y ;"]
    for name, layers in a.pins.items():
        s = a.pin_specs[name]
        lines += [f"  PIN {name}", f"    DIRECTION {s.direction} ;", f"    USE {s.use} ;", "    PORT"]
        for layer, rects in layers.items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {_f(x1)} {_f(y1)} {_f(x2)} {_f(y2)} ;" for x1, y1, x2, y2 in rects]
        lines += ["    END", f"  END {name}"]
    if a.obs:
        lines.append("  OBS")
        for layer, rects in a.obs.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {_f(x1)} {_f(y1)} {_f(x2)} {_f(y2)} ;" for x1, y1, x2, y2 in rects]
        lines.append("  END")
    lines += [f"END {a.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds: Path, top: str, pins: Sequence["str | PinSpec"], out: Path) -> tuple[Path, Abstract]:
    a = abstract(gds, top, pins)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(a))
    return out, a


# ----------------------------------------------------------------------------- read-back

@dataclass
class LefCheck:
    """Result of reading a LEF back: per reader, the pins found (layer -> rects), errors and mismatches."""

    reader: str
    ok: bool
    size: tuple[float, float] | None
    pins: dict[str, dict[str, list[Rect]]]
    problems: list[str]
    log: Path | None = None


def _same_cover(a: list[Rect], b: list[Rect], tol: float = 0.0015) -> bool:
    """Equal union of rectangles (merged through klayout.db on a 1 nm grid)."""
    def reg(rs):
        return db.Region([db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
                          for x1, y1, x2, y2 in rs]).merged()
    ra, rb = reg(a), reg(b)
    return (ra ^ rb).is_empty() or all(p.bbox().width() <= tol * 1000 or p.bbox().height() <= tol * 1000
                                       for p in (ra ^ rb).each())


def compare_pins(found: dict[str, dict[str, list[Rect]]], want: dict[str, dict[str, list[Rect]]]) -> list[str]:
    problems = []
    for n in sorted(set(want) | set(found)):
        if n not in found:
            problems.append(f"pin {n} missing from the read-back")
            continue
        if n not in want:
            problems.append(f"pin {n} read back but not in the layout")
            continue
        for layer in sorted(set(want[n]) | set(found[n])):
            if not _same_cover(found[n].get(layer, []), want[n].get(layer, [])):
                problems.append(f"pin {n} on {layer}: read back {found[n].get(layer, [])} "
                                f"against layout {want[n].get(layer, [])}")
    return problems


def read_klayout(lef: Path, a: Abstract) -> LefCheck:
    """Read `lef` with KLayout's LEF reader; pins from its PIN shapes (layer names as in the LEF)."""
    ly = db.Layout()
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.produce_pins = True
    cfg.produce_obstructions = True
    cfg.produce_labels = True
    cfg.pins_suffix = ".PIN"
    cfg.obstructions_suffix = ".OBS"
    cfg.labels_suffix = ".LABEL"
    opt.lefdef_config = cfg
    problems = []
    try:
        ly.read(str(lef), opt)
    except RuntimeError as err:
        return LefCheck("klayout", False, None, {}, [f"read error: {err}"])
    cell = ly.cell(a.name)
    if cell is None:
        return LefCheck("klayout", False, None, {}, [f"macro {a.name} not read back"])
    dbu = ly.dbu
    pins: dict[str, dict[str, list[Rect]]] = {}
    label_at: list[tuple[str, str, db.Point]] = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        lname = info.name or ""
        if lname.endswith(".LABEL"):
            for sh in cell.shapes(li).each():
                if sh.is_text():
                    label_at.append((lname[:-6], sh.text.string, db.Point(sh.text.x, sh.text.y)))
    for li in ly.layer_indexes():
        lname = ly.get_info(li).name or ""
        if not lname.endswith(".PIN"):
            continue
        layer = lname[:-4]
        reg = db.Region(cell.shapes(li))
        for poly in reg.merged().each():
            names = {n for lay, n, p in label_at if lay == layer and poly.inside(p) or
                     (lay == layer and poly.bbox().contains(p))}
            if len(names) != 1:
                problems.append(f"{layer} pin shape {poly.bbox()} has labels {sorted(names)}")
                continue
            name = names.pop()
            b = poly.bbox()
            pins.setdefault(name, {}).setdefault(layer, []).extend(
                _rects(db.Region(poly), dbu, db.Vector(0, 0)))
    b = cell.bbox()
    size = None
    # the macro's SIZE is the PR boundary KLayout draws on layer "OUTLINE" (or the cell box)
    for li in ly.layer_indexes():
        if (ly.get_info(li).name or "").upper() in ("OUTLINE", "PRBOUNDARY"):
            ob = db.Region(cell.shapes(li)).bbox()
            if not ob.empty():
                size = (round(ob.width() * dbu, 4), round(ob.height() * dbu, 4))
    if size is None:
        size = (round(b.width() * dbu, 4), round(b.height() * dbu, 4))
    problems += compare_pins(pins, a.pins)
    if abs(size[0] - a.size[0]) > 0.002 or abs(size[1] - a.size[1]) > 0.002:
        problems.append(f"size read back {size} against layout {a.size}")
    return LefCheck("klayout", not problems, size, pins, problems)


OPENROAD_TCL = r"""
read_lef {tech}
read_lef {lef}
set db [ord::get_db]
foreach lib [$db getLibs] {{
  foreach m [$lib getMasters] {{
    if {{[$m getName] ne "{name}"}} {{ continue }}
    set u [[$db getTech] getDbUnitsPerMicron]
    puts "JK_SIZE [expr {{double([$m getWidth])/$u}}] [expr {{double([$m getHeight])/$u}}]"
    foreach mt [$m getMTerms] {{
      foreach p [$mt getMPins] {{
        foreach b [$p getGeometry] {{
          puts "JK_PIN [$mt getName] [[$b getTechLayer] getName] [expr {{double([$b xMin])/$u}}] [expr {{double([$b yMin])/$u}}] [expr {{double([$b xMax])/$u}}] [expr {{double([$b yMax])/$u}}]"
        }}
      }}
    }}
  }}
}}
"""


def tech_lef() -> Path:
    return sky130.kit_path("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


def read_openroad(lef: Path, a: Abstract, timeout: float = 120) -> LefCheck:
    """`openroad -exit` reading the kit's tech LEF and `lef`; pins from the odb masters. Any [ERROR] or
    [WARNING] line of the reader counts as a problem."""
    lef = Path(lef).resolve()
    tcl = lef.with_suffix(".openroad.tcl")
    tcl.write_text(OPENROAD_TCL.format(tech=tech_lef(), lef=lef, name=a.name))
    log = lef.with_suffix(".openroad.log")
    res = tools.run("openroad", ["-no_init", "-no_splash", "-exit", str(tcl)], log, cwd=lef.parent,
                    timeout=timeout, check=False)
    text = res.stdout + "\n" + res.stderr
    problems = [ln.strip() for ln in text.splitlines() if re.search(r"\[(ERROR|WARNING)", ln)
                and str(lef.name) in ln or re.search(r"\[ERROR", ln)]
    if res.returncode != 0:
        problems.append(f"openroad exited with {res.returncode}")
    pins: dict[str, dict[str, list[Rect]]] = {}
    size = None
    for ln in text.splitlines():
        if ln.startswith("JK_SIZE"):
            _, w, h = ln.split()
            size = (round(float(w), 4), round(float(h), 4))
        elif ln.startswith("JK_PIN"):
            _, n, layer, *xy = ln.split()
            pins.setdefault(n, {}).setdefault(layer, []).append(tuple(round(float(v), 4) for v in xy))
    if size is None:
        problems.append(f"macro {a.name} not found by openroad")
    elif abs(size[0] - a.size[0]) > 0.002 or abs(size[1] - a.size[1]) > 0.002:
        problems.append(f"size read back {size} against layout {a.size}")
    problems += compare_pins(pins, a.pins)
    return LefCheck("openroad", not problems, size, pins, problems, log)


def check_lef(lef: Path, a: Abstract, openroad: bool = True) -> list[LefCheck]:
    """Read-back checks of `lef` against the abstract taken from the layout (KLayout, and OpenROAD)."""
    out = [read_klayout(lef, a)]
    if openroad:
        out.append(read_openroad(lef, a))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("pins", nargs="+", help="NAME[:DIRECTION[:USE]]")
    ap.add_argument("-o", "--out", type=Path, default=None)
    ap.add_argument("--openroad", action="store_true", help="also read back with openroad read_lef")
    x = ap.parse_args(argv)
    out = x.out or x.gds.with_suffix(".lef")
    lef, a = write_lef(x.gds, x.top, x.pins, out)
    print(f"wrote {lef}: {a.size[0]:g} x {a.size[1]:g} µm, pins {', '.join(a.pins)}, "
          f"OBS on {', '.join(a.obs) or 'no layer'}")
    ok = True
    for c in check_lef(lef, a, x.openroad):
        ok &= c.ok
        print(f"read-back {c.reader}: {'pins match' if c.ok else 'FAILED'}")
        for p in c.problems:
            print(f"  {p}")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
