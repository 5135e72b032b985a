* LVS input (reference side): the same pfet, its source pin named SRC where the layout has S (a pin
* label of another name): netgen matches the netlists uniquely and then fails the top cell's pins
.subckt jk_pin_case D G SRC B
X0 D G SRC B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
.ends
