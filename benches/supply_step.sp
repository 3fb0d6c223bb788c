supply_step: a 10 mV supply step with reset open, in fC of input charge
* -----------------------------------------------------------------------------
* supply_step.sp  Supply step referred to the input
* -----------------------------------------------------------------------------
.param q=12f cdet=50p dvdd=10m
.param vstep={q*3000/10/cdet}
.param paref=0.46
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* channel and board
vdd   vdd  0    pwl(0 {vdd} 3.6u {vdd} 3.601u {vdd+dvdd})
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
vrst  rsts 0    pwl(0 0 2u 0 2.0002u {vdd})
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge injection, long after the supply step
vqfc  qfc  0    {q*1e15}
vdvd  dvd  0    {dvdd*1e3}
vinj  inj  0    pwl(0 0 5u 0 5.0001u {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out qfc dvd
tran 1n 5.6u 2.5u 2n

* supply step
* In floats once reset opens, so Out ramps with the leakage on In. The ramp
* before the step is extrapolated to the reading 200 ns after it.
meas tran early avg v(out) from=3.0u to=3.1u
meas tran pre   avg v(out) from=3.5u to=3.599u
meas tran after avg v(out) from=3.795u to=3.805u
let ramp = (pre - early)/(3.5495u - 3.05u)
let step_mv = (after - pre - ramp*(3.8u - 3.5495u))*1e3
echo "step_mv = $&step_mv"
let ramp_mv_us = ramp*1e-3
echo "ramp_mv_us = $&ramp_mv_us"

* charge gain of the same run, detrended the same way
meas tran early2 avg v(out) from=4.4u to=4.5u
meas tran base   avg v(out) from=4.9u to=4.999u
meas tran top    avg v(out) from=5.4u to=5.59u
let ramp2 = (base - early2)/(4.9495u - 4.45u)
let gain_mv_fc = (top - base - ramp2*(5.495u - 4.9495u))*1e3/abs(v(qfc)[0])
echo "gain_mv_fc = $&gain_mv_fc"

* referred to the input, per 10 mV of supply
let supply_fc = abs(step_mv/gain_mv_fc)*10/v(dvd)[0]
echo "supply_fc = $&supply_fc"
.endc
.end
