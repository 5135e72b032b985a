"""Structured results of the verification wrappers."""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from pathlib import Path


@dataclass
class DrcResult:
    engine: str  # "klayout" or "magic"
    cell: str
    total: int
    per_rule: dict[str, int]
    report: Path
    seconds: float
    examples: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        return self.total == 0

    def to_dict(self) -> dict:
        d = asdict(self)
        d["report"] = str(self.report)
        d["clean"] = self.clean
        return d


@dataclass
class LvsResult:
    cell: str
    match_unique: bool
    property_errors: bool
    pin_mismatch: bool
    device_counts: tuple[int, int] | None  # (layout, schematic)
    net_counts: tuple[int, int] | None
    messages: list[str]
    report: Path
    seconds: float

    @property
    def clean(self) -> bool:
        return self.match_unique and not self.property_errors and not self.pin_mismatch

    @property
    def verdict(self) -> str:
        if self.clean:
            return "match"
        if not self.match_unique:
            return "mismatch"
        if self.property_errors:
            return "property errors"
        return "pin mismatch"

    def to_dict(self) -> dict:
        d = asdict(self)
        d["report"] = str(self.report)
        d["clean"] = self.clean
        d["verdict"] = self.verdict
        return d


def area_figure(rec: dict) -> tuple[float | None, str]:
    """(area in mm², where) that an area gate judges a layout record by: its exact `area_um2` / 1e6, never
    the rounded `area_mm2` beside it (kept for display: 5 decimals of mm² are 10 µm² steps, so a layout up to
    5 µm² over a limit would round onto it). (None, why) for a record without `area_um2` (written before it
    was recorded): a gate given None fails it as a missing value, naming why."""
    size = rec.get("size_um") or rec.get("bbox_um")
    box = f"layout bounding box {size[0]:.1f} x {size[1]:.1f} µm" if size else "layout bounding box"
    a = rec.get("area_um2")
    if a is None:
        return None, f"{box}: the layout record has no exact area (area_um2); rebuild the layout"
    return float(a) / 1e6, f"{box} = {float(a):.10g} µm²"
