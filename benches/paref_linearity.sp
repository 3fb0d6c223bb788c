paref_linearity: gain for +2 to +40 fC into a 50 pF strip, lvl mode
* -----------------------------------------------------------------------------
* paref_linearity.sp  Charge gain against positive charge
* -----------------------------------------------------------------------------
.param paref=0.46 cdet=50p
.param q1=2f  q2=5f  q3=12f q4=20f q5=30f q6=40f
.param v1={q1*300/cdet} v2={q2*300/cdet} v3={q3*300/cdet}
.param v4={q4*300/cdet} v5={q5*300/cdet} v6={q6*300/cdet}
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
* Every 5 us cycle holds reset for 3 us, injects 1 us after release and
* resets 1 us later, as the linearity testbench does.
vrst   rsts  0     pwl(0 0
+                      3u  0 3.0002u  {vdd}  5u  {vdd} 5.0002u  0
+                      8u  0 8.0002u  {vdd} 10u  {vdd} 10.0002u 0
+                     13u  0 13.0002u {vdd} 15u  {vdd} 15.0002u 0
+                     18u  0 18.0002u {vdd} 20u  {vdd} 20.0002u 0
+                     23u  0 23.0002u {vdd} 25u  {vdd} 25.0002u 0
+                     28u  0 28.0002u {vdd})
rrst   rsts  rstb  1k
rbw0   bw0   0     1k
rbw1   bw1   0     1k
vlvl   lvls  0     {vdd}
rlvl   lvls  lvl   1k
vparef paref 0     {paref}

* charge injection
* Rising steps put positive charge on the strip. The strip is brought back
* to 0 V halfway through each reset, where the closed switch absorbs it.
vcpf   cpf   0     {cdet*1e12}
vinj   inj   0     pwl(0 0
+                      4u  0 4.0001u  {v1} 5.5u  {v1} 5.5001u  0
+                      9u  0 9.0001u  {v2} 10.5u {v2} 10.5001u 0
+                     14u  0 14.0001u {v3} 15.5u {v3} 15.5001u 0
+                     19u  0 19.0001u {v4} 20.5u {v4} 20.5001u 0
+                     24u  0 24.0001u {v5} 25.5u {v5} 25.5001u 0
+                     29u  0 29.0001u {v6})
rdiv1  inj   div   2990
rdiv2  div   0     10
cdet   div   in    {cdet}

.control
save out inj cpf vdd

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
tran 1n 29.6u 0 2n
meas tran held avg v(out) from=2.9u to=2.99u
if abs(held - $vgs) gt 10m
  echo "paref_linearity: Out with reset held is more than 10 mV off Vgs"
  set valid = 0
end

* gain of each cycle
* The ramp before each injection is extrapolated to the top window.
let gain = vector(6)
let ramps = vector(6)
let k = 0
while k < 6
  let inject = 4u + k*5u
  let early_from = inject - 600n
  let early_to = inject - 401n
  let base_from = inject - 200n
  let base_to = inject - 1n
  let top_from = inject + 400n
  let top_to = inject + 590n
  meas tran early avg v(out) from=$&early_from to=$&early_to
  meas tran base  avg v(out) from=$&base_from to=$&base_to
  meas tran top   avg v(out) from=$&top_from to=$&top_to
  meas tran level avg v(inj) from=$&top_from to=$&top_to
  let charge_fc = level*v(cpf)[0]*10/3
  let ramp = (base - early)/400n
  let gain[k] = (base - top + ramp*595n)*1e3/charge_fc
  let ramps[k] = ramp*1e-3
  let gain_mv_fc = gain[k]
  let label = nint(charge_fc)
  set tag = "$&label"
  echo "gain_{$tag}fc = $&gain_mv_fc"
  let k = k + 1
end

* deviation from the 12 fC gain
let reference = gain[2]
let gain_dev_pct = vecmax(abs(gain - reference))/reference*100
if $valid = 1
  echo "gain_dev_pct = $&gain_dev_pct"
end
let ramp_mv_us = vecmax(abs(ramps))
echo "ramp_mv_us = $&ramp_mv_us"
.endc
.end
