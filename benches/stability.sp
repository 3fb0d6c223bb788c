stability: overshoot at Out, 12 fC into a 10 pF strip
* -----------------------------------------------------------------------------
* stability.sp  Step overshoot with a small detector
* -----------------------------------------------------------------------------
.param q=12f cdet=10p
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
vrst  rsts 0    pwl(0 0 2u 0 2.0002u {vdd})
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge injection
vinj  inj  0    pwl(0 0 3u 0 3.0001u {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out
tran 0.1n 3.6u 0 0.2n

* step and settled level
meas tran base avg v(out) from=2.8u to=2.99u
meas tran top  avg v(out) from=3.4u to=3.59u
let step_v = top - base
let level90 = base + 0.9*step_v
meas tran t90 when v(out)=level90 rise=1 from=3u
let rise_ns = (t90 - 3.00005u)*1e9
echo "rise_ns = $&rise_ns"
let step_mv = step_v*1e3
echo "step_mv = $&step_mv"

* overshoot
meas tran peak max v(out) from=3u to=3.1u
meas tran tpeak max_at v(out) from=3u to=3.1u
let peak_ns = (tpeak - 3.00005u)*1e9
echo "peak_ns = $&peak_ns"
let overshoot_pct = (peak - top)/step_v*100
if overshoot_pct < 0
  let overshoot_pct = 0
end
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
