"""Specification tables as data (see joltkit.spec.table)."""
from joltkit.spec.table import Row, SpecError, SpecTable, check_refs, format_table, load

__all__ = ["Row", "SpecError", "SpecTable", "check_refs", "format_table", "load"]
