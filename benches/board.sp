* -----------------------------------------------------------------------------
* board.sp  Filter capacitor on the board, with its bond wire
* -----------------------------------------------------------------------------
* The capacitor returns to the board's vdd, as the supply does. Bond wire and
* pad, then the part's own inductance and series resistance.
.subckt board_filter pin vdd cap=33n
lbond pin  wire 2n
rbond wire part 0.2
lpart part esr  0.5n
rpart esr  top  50m
cpart top  vdd  {cap}
.ends board_filter
