baseline: Out with reset held, 50 pF strip, no charge
* -----------------------------------------------------------------------------
* baseline.sp  Untrimmed baseline with reset held
* -----------------------------------------------------------------------------
.param cdet=50p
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

* controls through 1 kohm
rrst  rstb 0    1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* strip on its divider, no injection
rdiv1 div  0    2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out vdd#branch
tran 0.5n 300n
meas tran base avg v(out) from=100n to=300n
let out_mv = base*1e3
echo "out_mv = $&out_mv"
meas tran supply avg i(vdd) from=100n to=300n
let supply_ua = -supply*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
