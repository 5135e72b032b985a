* LVS input (reference side): the same pfet, and a pin EN that the layout does not have (a pin left
* unlabelled in the layout): netgen matches the netlists uniquely and then fails the top cell's pins
.subckt jk_pin_case D G S B EN
X0 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
.ends
