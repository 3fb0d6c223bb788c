tran: charge gain and rise time, 12 fC into a 50 pF strip
* -----------------------------------------------------------------------------
* tran.sp  Charge gain and rise time
* -----------------------------------------------------------------------------
.param q=12f cdet=50p bw0=0 bw1=0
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
vbw0  bws0 0    {bw0*vdd}
rbw0  bws0 bw0  1k
vbw1  bws1 0    {bw1*vdd}
rbw1  bws1 bw1  1k

* charge injection
* A falling step puts negative charge on the strip, so Out rises.
vqfc  qfc  0    {q*1e15}
vinj  inj  0    pwl(0 0 3u 0 3.0001u {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out in vdd qfc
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
