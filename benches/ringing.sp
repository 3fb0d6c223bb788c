ringing: bias lines on their bond wires, Out with no charge
* -----------------------------------------------------------------------------
* ringing.sp  Bias lines on the bond wire, no charge
* -----------------------------------------------------------------------------
.param paref=0.46
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n

* Trapezoidal integration adds no damping. Gear at the step caps of the other
* testbenches damps a 5.5 GHz mode faster than it can grow, and hides it. A
* 10 ps cap gives 18 steps to a period at 5.5 GHz.
.option method=trap reltol=1e-4

* channel and board
vdd   vdd  0    {vdd}
xdut  in   out  rstb bw0  bw1  lvl  paref rset vbp  vbpc vdd  0    preamp
rset  rset 0    4.42k
* filter capacitors on the board
xfbp  vbp  vdd  board_filter cap={cbp}
xfbpc vbpc vdd 0 board_split cap={cbpc} capg={cbpcg}
rlvl  lvl  0    1k
vparef paref 0   {paref}
xcl   out  0    cap_cmim w=14.1u l=14.1u
* pad route
xcin  in   0    cap_cmim w=4.2u  l=4.2u

* controls through 1 kohm, 200 ps edges
* Reset opens at 20 ns and is held again at 170 ns.
vrst  rsts 0    pwl(0 0 20n 0 20.2n {vdd} 170n {vdd} 170.2n 0)
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* detector, no charge
rdiv2 div  0    10
cdet  div  in   50p

.control
save out vbp vbpc
tran 10p 320n 0 10p

* settled windows after release and after reset
meas tran open_max max v(out) from=70n to=170n
meas tran open_min min v(out) from=70n to=170n
meas tran held_max max v(out) from=220n to=320n
meas tran held_min min v(out) from=220n to=320n
meas tran vbpc_max max v(vbpc) from=70n to=320n
meas tran vbpc_min min v(vbpc) from=70n to=320n
meas tran vbp_max max v(vbp) from=70n to=320n
meas tran vbp_min min v(vbp) from=70n to=320n
let open_pp_mv = (open_max - open_min)*1e3
let held_pp_mv = (held_max - held_min)*1e3
let vbpc_pp_mv = (vbpc_max - vbpc_min)*1e3
let vbp_pp_mv = (vbp_max - vbp_min)*1e3
echo "open_pp_mv = $&open_pp_mv"
echo "held_pp_mv = $&held_pp_mv"
echo "vbpc_pp_mv = $&vbpc_pp_mv"
echo "vbp_pp_mv = $&vbp_pp_mv"
.endc
.end
