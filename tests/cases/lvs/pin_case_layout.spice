* LVS input (layout side) for the pin-mismatch fixtures tests/fixtures/lvs/pin_*.log:
* one 5 V pfet with pins D G S B, written as Magic's extraction writes a device (kit model, w/l in um)
.subckt jk_pin_case D G S B
X0 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
.ends
