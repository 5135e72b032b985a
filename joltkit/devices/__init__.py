"""Devices drawn by Magic's sky130 generators (see magic.py)."""
from joltkit.devices.magic import DEVICES, device_cell, generate_gds, validate_params

__all__ = ["DEVICES", "device_cell", "generate_gds", "validate_params"]
