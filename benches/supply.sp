supply: charge gain at 1.08, 1.20 and 1.32 V, 12 fC into a 50 pF strip
* -----------------------------------------------------------------------------
* supply.sp  Charge gain against supply voltage
* -----------------------------------------------------------------------------
.param q=12f cdet=50p
.param vstep={q*3000/10/cdet}
.param vsupply={vdd}
.param paref=0.46
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* channel and board
* The supply is set from the control block in absolute values, so every
* level that follows it uses vsupply.
vdd   vdd  0    {vsupply}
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
vrst  rsts 0    pwl(0 0 2u 0 2.0002u {vsupply})
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge injection
vqfc  qfc  0    {q*1e15}
vinj  inj  0    pwl(0 0 3u 0 3.0001u {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out vdd qfc

* one run for each supply, in mV
let gain = vector(3)
let k = 0
foreach millivolts 1080 1200 1320
  let level = $millivolts/1000
  alterparam vsupply = $&level
  reset
  tran 1n 3.6u 1.9u 2n

  meas tran base avg v(out) from=2.8u to=2.99u
  meas tran top  avg v(out) from=3.4u to=3.59u
  meas tran feed avg v(vdd) from=3.4u to=3.59u
  let gain_mv_fc = (top - base)*1e3/abs(v(qfc)[0])
  let gain[k] = gain_mv_fc
  echo "supply_{$millivolts}mv = $&feed"
  echo "gain_{$millivolts}mv = $&gain_mv_fc"
  let k = k + 1
end

* spread over the supply range
let gain_change_pct = (vecmax(gain) - vecmin(gain))/gain[1]*100
echo "gain_change_pct = $&gain_change_pct"
.endc
.end
