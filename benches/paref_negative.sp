negative_range: largest negative charge within 3 % of the -12 fC gain, lvl mode
* -----------------------------------------------------------------------------
* paref_negative.sp  Charge gain against negative charge
* -----------------------------------------------------------------------------
.param paref=0.46 cdet=50p
.param q1=12f   q2=-2f   q3=-5f   q4=-12f  q5=-20f
.param q6=-30f  q7=-40f  q8=-50f  q9=-60f  q10=-70f
.param q11=-80f q12=-90f q13=-100f q14=-120f q15=-150f
.param q16=-200f
.param v1={q1*300/cdet}   v2={q2*300/cdet}   v3={q3*300/cdet}   v4={q4*300/cdet}
.param v5={q5*300/cdet}   v6={q6*300/cdet}   v7={q7*300/cdet}   v8={q8*300/cdet}
.param v9={q9*300/cdet}   v10={q10*300/cdet} v11={q11*300/cdet} v12={q12*300/cdet}
.param v13={q13*300/cdet} v14={q14*300/cdet} v15={q15*300/cdet} v16={q16*300/cdet}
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
* 5 us cycles as in the linearity testbench
vrst   rsts  0     pwl(0 0
+                    3u 0 3.0002u   {vdd}   5u {vdd} 5.0002u   0
+                    8u 0 8.0002u   {vdd}  10u {vdd} 10.0002u  0
+                   13u 0 13.0002u  {vdd}  15u {vdd} 15.0002u  0
+                   18u 0 18.0002u  {vdd}  20u {vdd} 20.0002u  0
+                   23u 0 23.0002u  {vdd}  25u {vdd} 25.0002u  0
+                   28u 0 28.0002u  {vdd}  30u {vdd} 30.0002u  0
+                   33u 0 33.0002u  {vdd}  35u {vdd} 35.0002u  0
+                   38u 0 38.0002u  {vdd}  40u {vdd} 40.0002u  0
+                   43u 0 43.0002u  {vdd}  45u {vdd} 45.0002u  0
+                   48u 0 48.0002u  {vdd}  50u {vdd} 50.0002u  0
+                   53u 0 53.0002u  {vdd}  55u {vdd} 55.0002u  0
+                   58u 0 58.0002u  {vdd}  60u {vdd} 60.0002u  0
+                   63u 0 63.0002u  {vdd}  65u {vdd} 65.0002u  0
+                   68u 0 68.0002u  {vdd}  70u {vdd} 70.0002u  0
+                   73u 0 73.0002u  {vdd}  75u {vdd} 75.0002u  0
+                   78u 0 78.0002u  {vdd})
rrst   rsts  rstb  1k
rbw0   bw0   0     1k
rbw1   bw1   0     1k
vlvl   lvls  0     {vdd}
rlvl   lvls  lvl   1k
vparef paref 0     {paref}

* charge injection
* A +12 fC cycle comes first, then negative charge (falling steps) up to
* 200 fC, well beyond the upper clip of Out.
vcpf   cpf   0     {cdet*1e12}
vinj   inj   0     pwl(0 0
+                    4u 0 4.0001u   {v1}   5.5u {v1}  5.5001u   0
+                    9u 0 9.0001u   {v2}  10.5u {v2}  10.5001u  0
+                   14u 0 14.0001u  {v3}  15.5u {v3}  15.5001u  0
+                   19u 0 19.0001u  {v4}  20.5u {v4}  20.5001u  0
+                   24u 0 24.0001u  {v5}  25.5u {v5}  25.5001u  0
+                   29u 0 29.0001u  {v6}  30.5u {v6}  30.5001u  0
+                   34u 0 34.0001u  {v7}  35.5u {v7}  35.5001u  0
+                   39u 0 39.0001u  {v8}  40.5u {v8}  40.5001u  0
+                   44u 0 44.0001u  {v9}  45.5u {v9}  45.5001u  0
+                   49u 0 49.0001u  {v10} 50.5u {v10} 50.5001u  0
+                   54u 0 54.0001u  {v11} 55.5u {v11} 55.5001u  0
+                   59u 0 59.0001u  {v12} 60.5u {v12} 60.5001u  0
+                   64u 0 64.0001u  {v13} 65.5u {v13} 65.5001u  0
+                   69u 0 69.0001u  {v14} 70.5u {v14} 70.5001u  0
+                   74u 0 74.0001u  {v15} 75.5u {v15} 75.5001u  0
+                   79u 0 79.0001u  {v16})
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
tran 1n 79.6u 0 2n
meas tran held avg v(out) from=2.9u to=2.99u
if abs(held - $vgs) gt 10m
  echo "paref_negative: Out with reset held is more than 10 mV off Vgs"
  set valid = 0
end

* gain of each cycle, ramp removed
let cycles = 16
let charges = vector(cycles)
let gain = vector(cycles)
let k = 0
while k < cycles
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
  let charges[k] = level*v(cpf)[0]*10/3
  let ramp = (base - early)/400n
  let gain[k] = (base - top + ramp*595n)*1e3/charges[k]
  let gain_mv_fc = gain[k]
  let label = nint(abs(charges[k]))
  set tag = "$&label"
  if k = 0
    echo "gain_{$tag}fc = $&gain_mv_fc"
  else
    echo "gain_n{$tag}fc = $&gain_mv_fc"
  end
  let k = k + 1
end

* negative range
* The reference is the -12 fC gain, as the linearity row takes the 12 fC
* gain of its own polarity. The range ends at the first charge past 3 %,
* interpolated back to the crossing. The figure against the +12 fC gain is
* printed too.
let deviation = vector(cycles)
let limits = vector(2)
let references = vector(2)
let references[0] = gain[3]
let references[1] = gain[0]
let r = 0
while r < 2
  let deviation = abs(gain - references[r])/references[r]*100
  let limits[r] = abs(charges[cycles-1])
  let k = 1
  while k < cycles
    if deviation[k] > 3
      if k = 1
        let limits[r] = 0
      else
        let fraction = (3 - deviation[k-1])/(deviation[k] - deviation[k-1])
        let limits[r] = abs(charges[k-1] + fraction*(charges[k] - charges[k-1]))
      end
      break
    end
    let k = k + 1
  end
  if k = cycles
    echo "paref_negative: the gain stays within 3 % up to the last charge"
  end
  let r = r + 1
end
let range_fc = limits[0]
let range_plus_fc = limits[1]
if $valid = 1
  echo "range_fc = $&range_fc"
end
echo "range_plus_fc = $&range_plus_fc"
.endc
.end
