recovery: reset recovery after 100 fC into a 50 pF strip
* -----------------------------------------------------------------------------
* recovery.sp  Reset recovery after a large charge
* -----------------------------------------------------------------------------
.param q=100f cdet=50p
.param vstep={q*3000/10/cdet}
.param paref=0.46
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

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
vrst  rsts 0    pwl(0 0 2u 0 2.0002u {vdd} 3u {vdd} 3.0002u 0)
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge injection
vinj  inj  0    pwl(0 0 2.5u 0 2.5001u {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out
tran 0.1n 3.6u 1.5u 1n

* baseline with reset held, before the release
meas tran base avg v(out) from=1.6u to=1.99u
meas tran top  avg v(out) from=2.9u to=2.99u
let step_mv = (top - base)*1e3
echo "step_mv = $&step_mv"

* pedestal of the reset switch at release
meas tran pre  avg v(out) from=2.4u to=2.499u
let pedestal_mv = (pre - base)*1e3
echo "pedestal_mv = $&pedestal_mv"

* recovery from the reset edge
let deviation = abs(v(out) - base)
meas tran tlast when deviation=1m fall=last from=3u
let recover_ns = (tlast - 3.0001u)*1e9
let final_error = deviation[length(deviation)-1]
if final_error > 1m
  echo "recovery: Out still off its baseline at the end of the run"
  let recover_ns = 1e6
end
echo "recover_ns = $&recover_ns"

* largest excursion below the baseline
meas tran lowest min v(out) from=3u to=3.6u
let undershoot_mv = (base - lowest)*1e3
if undershoot_mv < 0
  let undershoot_mv = 0
end
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
