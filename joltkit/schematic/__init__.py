"""Schematics for xschem, written from Python, and their netlists exported by xschem."""
from joltkit.schematic.xschem import Schematic, export_netlist

__all__ = ["Schematic", "export_netlist"]
