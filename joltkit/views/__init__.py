"""Hand-over views of a block: LEF abstract (lef.py), Verilog-A models compiled to OSDI (osdi.py)."""
