"""joltkit_cp2x, the cross-coupled 2x charge pump of blocks/cp2x/spec.yaml: design values (design.py), schematic
(circuit.py -> joltkit_cp2x.sch), hand analysis (hand.py, formulas.py, extract.py, report.py),
benches and the spec checker (benches.py, check.py)."""
