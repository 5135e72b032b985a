"""Specification tables as data: joltkit.spec.table loads, validates and prints them."""
