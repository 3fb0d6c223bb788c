core: rise time of the core and its bias, 12 fC into a 50 pF strip
* -----------------------------------------------------------------------------
* core.sp  Rise time and gain of the core with its bias
* -----------------------------------------------------------------------------
.param q=12f cdet=50p
.param vstep={q*3000/10/cdet}
.param paref=0.46
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
* KLU, because in the extracted core each rppd segment's body is a node of
* its own, held by 1e15 ohm. With the default solver the cold transient had
* not passed 0.5 us after 10 minutes. With KLU the whole run takes 4 minutes.
.option method=gear reltol=1e-4 klu

* core, bias and board
vdd   vdd  0    {vdd}
xcore in   out  rstb lvl  paref vbp  vbpc vbnc vdd  0    preamp_core
xbias rset vbp  vbpc vbnc vdd  0    preamp_bias
rset  rset 0    4.42k
* filter capacitors on the board
xfbp  vbp  vdd  board_filter cap={cbp}
xfbpc vbpc vdd 0 board_split cap={cbpc} capg={cbpcg}
rlvl  lvl  0    1k
vparef paref 0   {paref}
xcl   out  0    cap_cmim w=14.1u l=14.1u

* reset through 1 kohm, 200 ps edge
vrst  rsts 0    pwl(0 0 2u 0 2.0002u {vdd})
rrst  rsts rstb 1k

* charge injection
* A falling step puts negative charge on the strip, so Out rises.
vqfc  qfc  0    {q*1e15}
vinj  inj  0    pwl(0 0 3u 0 3.0001u {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out qfc
tran 0.1n 3.6u 1.9u
meas tran base avg v(out) from=2.8u to=2.99u
meas tran top  avg v(out) from=3.4u to=3.59u
let step_v = top - base
let gain_mv_fc = step_v*1e3/abs(v(qfc)[0])
let level90 = base + 0.9*step_v
meas tran t90 when v(out)=level90 rise=1 from=3u
let rise_ns = (t90 - 3.00005u)*1e9
echo "gain_mv_fc = $&gain_mv_fc"
echo "rise_ns = $&rise_ns"
.endc
.end
