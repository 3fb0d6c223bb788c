array_spread: 12 fC into every channel of the array, each channel with its own mismatch
* -----------------------------------------------------------------------------
* array_spread.sp  Gain and rise-time spread across the twelve channels
* -----------------------------------------------------------------------------
.param q=12f cdet=50p
.param vstep={q*3000/10/cdet}
.param paref=0.46
.include cells/preamp_array.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4 klu

* At cold the operating point found a singular matrix at a core's feedback
* node, and the transient fallback left the array unbiased. A 1 Tohm shunt on
* every node, as in the start-up testbench, lets source stepping converge.
.option rshunt=1e12

* strip on its divider, with the pad route
.subckt strip inj in cdet=50p
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}
xcin  in   0    cap_cmim w=4.2u  l=4.2u
.ends strip

* array and board
vdd   vdd  0    {vdd}
xdut  in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11
+     out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+     rstb bw0 bw1 lvl paref rset vbp vbpc vdd 0 preamp_array
rset  rset 0    4.42k
* filter capacitors on the board
xfbp  vbp  vdd  board_filter cap={cbp}
xfbpc vbpc vdd 0 board_split cap={cbpc} capg={cbpcg}
rlvl  lvl  0    1k
vparef paref 0   {paref}

* controls through 1 kohm, 200 ps edges
vrst  rsts 0    pwl(0 0 1u 0 1.0002u {vdd})
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* 12 fC into every channel
vqfc  qfc  0    {q*1e15}
vinj  inj  0    pwl(0 0 1.6u 0 1.6001u {-vstep})
xs0   inj  in0  strip cdet={cdet}
xs1   inj  in1  strip cdet={cdet}
xs2   inj  in2  strip cdet={cdet}
xs3   inj  in3  strip cdet={cdet}
xs4   inj  in4  strip cdet={cdet}
xs5   inj  in5  strip cdet={cdet}
xs6   inj  in6  strip cdet={cdet}
xs7   inj  in7  strip cdet={cdet}
xs8   inj  in8  strip cdet={cdet}
xs9   inj  in9  strip cdet={cdet}
xs10  inj  in10 strip cdet={cdet}
xs11  inj  in11 strip cdet={cdet}

* 300 fF on every Out
xcl0  out0  0   cap_cmim w=14.1u l=14.1u
xcl1  out1  0   cap_cmim w=14.1u l=14.1u
xcl2  out2  0   cap_cmim w=14.1u l=14.1u
xcl3  out3  0   cap_cmim w=14.1u l=14.1u
xcl4  out4  0   cap_cmim w=14.1u l=14.1u
xcl5  out5  0   cap_cmim w=14.1u l=14.1u
xcl6  out6  0   cap_cmim w=14.1u l=14.1u
xcl7  out7  0   cap_cmim w=14.1u l=14.1u
xcl8  out8  0   cap_cmim w=14.1u l=14.1u
xcl9  out9  0   cap_cmim w=14.1u l=14.1u
xcl10 out10 0   cap_cmim w=14.1u l=14.1u
xcl11 out11 0   cap_cmim w=14.1u l=14.1u

.control
save out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 qfc
tran 0.1n 2.2u 0 2n

let q_fc = abs(v(qfc)[0])
let gain_low = 1e3
let gain_high = 0
let gain_sum = 0
let rise_low = 1e3
let rise_high = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11
  * step over the leakage ramp, extrapolated from before the charge
  meas tran e_{$ch} avg v(out{$ch}) from=1.2u to=1.3u
  meas tran b_{$ch} avg v(out{$ch}) from=1.5u to=1.599u
  meas tran t_{$ch} avg v(out{$ch}) from=2.0u to=2.19u
  let ramp = (b_{$ch} - e_{$ch})/(1.5495u - 1.25u)
  let step = t_{$ch} - b_{$ch} - ramp*(2.095u - 1.5495u)
  let gain = step*1e3/q_fc
  echo "gain_{$ch}_mv_fc = $&gain"
  let gain_sum = gain_sum + gain
  if gain < gain_low
    let gain_low = gain
  end
  if gain > gain_high
    let gain_high = gain
  end

  * rise time 0 to 90 %
  let level90 = b_{$ch} + 0.9*step
  meas tran t90_{$ch} when v(out{$ch})=level90 rise=1 from=1.6u
  let rise_ns = (t90_{$ch} - 1.60005u)*1e9
  echo "rise_{$ch}_ns = $&rise_ns"
  if rise_ns < rise_low
    let rise_low = rise_ns
  end
  if rise_ns > rise_high
    let rise_high = rise_ns
  end
end

let gain_spread_pct = (gain_high - gain_low)/(gain_sum/12)*100
let rise_spread_ns = rise_high - rise_low
echo "gain_spread_pct = $&gain_spread_pct"
echo "rise_spread_ns = $&rise_spread_ns"
.endc
.end
