* -----------------------------------------------------------------------------
* board.sp  Filter capacitors on the board, with their bond wire
* -----------------------------------------------------------------------------
* Load line: the capacitor returns to the board's vdd, as the supply does.
* Bond wire and pad, then the part's own inductance and series resistance.
.subckt board_filter pin vdd cap=33n
lbond pin  wire 2n
rbond wire part 0.2
lpart part esr  0.5n
rpart esr  top  50m
cpart top  vdd  {cap}
.ends board_filter

* Cascode line: the same bond wire, then two parts, cap to vdd and capg to
* vss. At 33 and 3.9 nF the line follows 0.89 of a supply step, where a
* 10 mV step moves Out least over the corners: following it whole left
* -0.51 mV at cold, held to vss +1.1 to +3.7 mV (design notes, section 46).
.subckt board_split pin vdd vss cap=33n capg=3.9n
lbond pin  wire 2n
rbond wire node 0.2
lpart node esr  0.5n
rpart esr  top  50m
cpart top  vdd  {cap}
lpartg node esrg 0.5n
rpartg esrg topg 50m
cpartg topg vss {capg}
.ends board_split
