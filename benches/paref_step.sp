paref_step: gain, rise time and dead time for +12 fC into a 50 pF strip, lvl mode
* -----------------------------------------------------------------------------
* paref_step.sp  Positive charge step and reset dead time
* -----------------------------------------------------------------------------
.param paref=0.46 q=12f cdet=50p
.param vstep={q*3000/10/cdet}
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* channel and board
vdd    vdd   0     {vdd}
xdut   in    out   rstb bw0  bw1  lvl  paref rset vbp  vbpc vdd  0    preamp
rset   rset  0     4.42k
* filter capacitors on the board
xfbp  vbp  vdd  board_filter cap={cbp}
xfbpc vbpc vdd 0 board_split cap={cbpc} capg={cbpcg}
xcl    out   0     cap_cmim w=14.1u l=14.1u
* pad route
xcin   in    0     cap_cmim w=4.2u  l=4.2u

* controls through 1 kohm, 200 ps edges
* Released at 2 us, reset again 600 ns after the charge and held for 1 us.
vrst   rsts  0     pwl(0 0 2u 0 2.0002u {vdd} 3.6u {vdd} 3.6002u 0 4.6u 0 4.6002u {vdd})
rrst   rsts  rstb  1k
rbw0   bw0   0     1k
rbw1   bw1   0     1k
vlvl   lvls  0     {vdd}
rlvl   lvls  lvl   1k
vparef paref 0     {paref}

* charge injection
* A rising step puts positive charge on the strip, so Out falls.
vqfc   qfc   0     {q*1e15}
vinj   inj   0     pwl(0 0 3u 0 3.0001u {vstep})
rdiv1  inj   div   2990
rdiv2  div   0     10
cdet   div   in    {cdet}

.control
save out qfc vdd

* reset level with lvl low
* With lvl high the operating point at cold can settle with In and Out near
* 0.39 V, about 40 mV under Vgs (design notes, section 41). With reset held
* both modes sit at Vgs, so each transient's held level is checked against
* this. 10 mV catches that state and leaves smaller shifts to the rows.
alter vlvl dc = 0
op
let vgs = v(out)
let supply = v(vdd)
let held_mv = vgs*1e3
echo "held_mv = $&held_mv"
set vgs = "$&vgs"
alter vlvl dc = $&supply
set valid = 1
tran 0.1n 5.6u 1.9u 1n
meas tran held avg v(out) from=1.95u to=1.99u
if abs(held - $vgs) gt 10m
  echo "paref_step: Out with reset held is more than 10 mV off Vgs"
  set valid = 0
end

* leakage ramp before the charge
meas tran early avg v(out) from=2.5u to=2.6u
meas tran base  avg v(out) from=2.9u to=2.999u
let ramp = (base - early)/(2.9495u - 2.55u)
let ramp_mv_us = ramp*1e-3
echo "ramp_mv_us = $&ramp_mv_us"

* charge gain
meas tran top avg v(out) from=3.4u to=3.59u
let step_v = top - base - ramp*(3.495u - 2.9495u)
let gain_mv_fc = abs(step_v)*1e3/v(qfc)[0]
if $valid = 1
  echo "gain_mv_fc = $&gain_mv_fc"
end

* rise time from the injection edge
let start = base + ramp*(3.00005u - 2.9495u)
let level90 = start + 0.9*step_v
meas tran t90 when v(out)=level90 fall=1 from=3u to=3.6u
let rise_ns = (t90 - 3.00005u)*1e9
if $valid = 1
  echo "rise_ns = $&rise_ns"
end

* dead time after the second reset
* The baseline is the level that Out settles to after this release, carried
* back along the ramp measured before the charge.
meas tran settled avg v(out) from=5.4u to=5.599u
let drift = settled + ramp*(time - 5.4995u)
let deviation = abs(v(out) - drift)
meas tran tlast when deviation=1m fall=last from=4.6u
let dead_ns = (tlast - 4.6001u)*1e9
meas tran tail max deviation from=5.3u to=5.6u
if tail > 1m
  echo "paref_step: Out still off its baseline at the end of the run"
  let dead_ns = 1e6
end
if $valid = 1
  echo "dead_ns = $&dead_ns"
end
.endc
.end
