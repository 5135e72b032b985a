"""What every primitive returns: the layout cell and its reference netlist, made from one set of values."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from joltkit.layout import write_gds


@dataclass
class Primitive:
    """A drawn primitive: `cell` in `layout`, its pins (label names, in subckt order) and its netlist."""

    name: str
    layout: db.Layout
    cell: db.Cell
    pins: list[str]
    devices: list[str]  # SPICE instance lines of the reference netlist, without the subckt wrapper
    params: dict = field(default_factory=dict)

    @property
    def netlist(self) -> str:
        body = "\n".join(self.devices)
        return f"* joltkit reference netlist for {self.name}\n.subckt {self.name} {' '.join(self.pins)}\n" \
               f"{body}\n.ends {self.name}\n"

    def write(self, folder: Path) -> tuple[Path, Path]:
        """Write <folder>/<name>.gds and <name>.spice; returns both paths."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds = write_gds(self.layout, self.cell, folder / f"{self.name}.gds")
        spice = folder / f"{self.name}.spice"
        tmp = spice.with_suffix(".spice.tmp")
        tmp.write_text(self.netlist)
        tmp.replace(spice)
        return gds, spice


def check_size(name: str, value: object, lo: float, hi: float, grid: float, what: str = "") -> float:
    """`value` as a float if it is a finite number in [lo, hi] on `grid`; else ValueError naming `name`."""
    import math
    where = f" ({what})" if what else ""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}={value!r}: must be a finite number of um in [{lo}, {hi}]{where}")
    if not lo <= value <= hi:
        raise ValueError(f"{name}={value} um out of range; allowed {name} in [{lo}, {hi}] um{where}")
    if abs(round(value / grid) * grid - value) > 1e-9:
        raise ValueError(f"{name}={value} um is off the {grid} um grid{where}")
    return float(value)


def fmt(value: float) -> str:
    """A number as it appears in a cell name: 1.5 -> '1p5', 10 -> '10'."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")
