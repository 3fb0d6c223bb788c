paref_tracking: baseline after release against paref, lvl mode
* -----------------------------------------------------------------------------
* paref_tracking.sp  Baseline slope against the reset reference
* -----------------------------------------------------------------------------
.param paref=0.46 cdet=50p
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
vrst   rsts  0     pwl(0 0 2u 0 2.0002u {vdd})
rrst   rsts  rstb  1k
rbw0   bw0   0     1k
rbw1   bw1   0     1k
vlvl   lvls  0     {vdd}
rlvl   lvls  lvl   1k
vparef paref 0     {paref}

* strip, no charge
cdet   in    0     {cdet}

.control
save out paref vdd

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
let center = v(paref)
set valid = 1

* two references 50 mV apart
* Out ramps with the leakage on In once reset opens, so each baseline is
* extrapolated back to the release from two windows after it has settled.
let low = center - 25m
let high = center + 25m
set low = "$&low"
set high = "$&high"

alter vparef dc = $low
tran 0.1n 3u 1.9u 1n
meas tran held avg v(out) from=1.95u to=1.99u
if abs(held - $vgs) gt 10m
  echo "paref_tracking: Out with reset held is more than 10 mV off Vgs"
  set valid = 0
end
meas tran early avg v(out) from=2.5u to=2.6u
meas tran late  avg v(out) from=2.9u to=2.999u
let base = late - (late - early)*(2.9495u - 2.0001u)/(2.9495u - 2.55u)
set base_low = "$&base"

alter vparef dc = $high
tran 0.1n 3u 1.9u 1n
meas tran held avg v(out) from=1.95u to=1.99u
if abs(held - $vgs) gt 10m
  echo "paref_tracking: Out with reset held is more than 10 mV off Vgs"
  set valid = 0
end
meas tran early avg v(out) from=2.5u to=2.6u
meas tran late  avg v(out) from=2.9u to=2.999u
let base = late - (late - early)*(2.9495u - 2.0001u)/(2.9495u - 2.55u)
set base_high = "$&base"

let base_low_mv = $base_low*1e3
let base_high_mv = $base_high*1e3
let tracking_v_v = ($base_high - $base_low)/($high - $low)
echo "base_low_mv = $&base_low_mv"
echo "base_high_mv = $&base_high_mv"
if $valid = 1
  echo "tracking_v_v = $&tracking_v_v"
end
.endc
.end
