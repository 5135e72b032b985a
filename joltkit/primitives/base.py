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


def fmt(value: float) -> str:
    """A number as it appears in a cell name: 1.5 -> '1p5', 10 -> '10'."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")
