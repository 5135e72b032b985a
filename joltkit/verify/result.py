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
