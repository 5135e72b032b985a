"""Analog blocks built from joltkit primitives; one folder per block."""
