held: ringing with reset held, 12 fC into a 10 pF strip
* -----------------------------------------------------------------------------
* held.sp  Reset loop ringing with a small detector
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

* controls through 1 kohm, reset held
rrst  rstb 0    1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge injection
* With reset held the loop has unity feedback through the switch, so a small
* strip gives it its highest crossover. The charge drains through the switch
* and Out returns to the baseline.
vinj  inj  0    pwl(0 0 1u 0 1.0001u {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out
tran 0.02n 1.3u 0.9u 0.02n
meas tran base avg v(out) from=0.9u to=0.99u
meas tran final avg v(out) from=1.2u to=1.29u
let deviation = v(out) - final

* first swing and the opposite swing after it
meas tran high max deviation from=1u to=1.2u
meas tran thigh max_at deviation from=1u to=1.2u
meas tran low min deviation from=1u to=1.2u
meas tran tlow min_at deviation from=1u to=1.2u
if abs(high) > abs(low)
  let first = high
  let after = thigh + 100n
  meas tran back min deviation from=$&thigh to=$&after
else
  let first = low
  let after = tlow + 100n
  meas tran back max deviation from=$&tlow to=$&after
end
let first_mv = first*1e3
let ring_pct = abs(back/first)*100
echo "first_mv = $&first_mv"
echo "ring_pct = $&ring_pct"
.endc
.end
