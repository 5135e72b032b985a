"""The LDO core block: specification (spec.yaml), hand analysis (hand.py, extract.py, report.py)."""
