array: twelve channels on one bias: 12 fC into each, 260 fC into channel 5, then a 10 mV supply step
* -----------------------------------------------------------------------------
* array.sp  Function, crosstalk and supply step of the twelve-channel array
* -----------------------------------------------------------------------------
* Events, each with reset open from about 1 us before:
*   3 us    12 fC into every channel: step and rise time of each
*   4 us    reset for 1 us
*   6 us    260 fC into channel 5: every other channel's largest excursion
*           until the next reset at 11 us
*   12 us   reset opens again
*   13.6 us 10 mV step on vdd: every channel's Out 200 ns later
.param q=12f qhit=260f cdet=50p dvdd=10m
.param vstep={q*3000/10/cdet} vhit={qhit*3000/10/cdet}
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
vdd   vdd  0    pwl(0 {vdd} 13.6u {vdd} 13.601u {vdd+dvdd})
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
vrst  rsts 0    pwl(0 0 2u 0 2.0002u {vdd} 4u {vdd} 4.0002u 0 5u 0 5.0002u {vdd}
+               11u {vdd} 11.0002u 0 12u 0 12.0002u {vdd})
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge: 12 fC into every channel at 3 us, and 260 fC more into channel 5
* at 6 us. A falling step puts negative charge on the strip, so Out rises.
vqfc  qfc  0    {q*1e15}
vdvd  dvd  0    {dvdd*1e3}
vinj  inj  0    pwl(0 0 3u 0 3.0001u {-vstep})
vinj5 inj5 0    pwl(0 0 3u 0 3.0001u {-vstep} 6u {-vstep} 6.0001u {-vstep-vhit})
xs0   inj  in0  strip cdet={cdet}
xs1   inj  in1  strip cdet={cdet}
xs2   inj  in2  strip cdet={cdet}
xs3   inj  in3  strip cdet={cdet}
xs4   inj  in4  strip cdet={cdet}
xs5   inj5 in5  strip cdet={cdet}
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
save out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 vdd#branch vdd qfc dvd
* Every event is a corner of a source, so the solver restarts there with a
* fine step and its error control holds it through each rise. Between events
* it may take up to 50 ns. Against a 5 ns cap the figures moved by less than
* 0.2 % and the run took 37 s instead of 60 s at typ.
tran 1n 14u 0 50n

* idle power with reset open, before the first charge
let supply_current = -i(vdd)
meas tran idle avg supply_current from=2.5u to=2.99u
let power_per_channel_mw = idle*v(vdd)[0]*1e3/12
echo "power_per_channel_mw = $&power_per_channel_mw"

let q_fc = abs(v(qfc)[0])
* extremes start beyond any channel's value; the worst step starts at the
* window's centre, so the first channel off it replaces it
let step_low = 1e6
let step_high = -1e6
let step_worst = 24
let rise_low = 1e6
let rise_high = -1e6
let xtalk = 0
let supply_worst = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11
  * 12 fC: step over the leakage ramp, extrapolated from before the charge
  meas tran e1_{$ch} avg v(out{$ch}) from=2.5u to=2.6u
  meas tran b1_{$ch} avg v(out{$ch}) from=2.9u to=2.999u
  meas tran t1_{$ch} avg v(out{$ch}) from=3.4u to=3.59u
  let ramp = (b1_{$ch} - e1_{$ch})/(2.9495u - 2.55u)
  let step = t1_{$ch} - b1_{$ch} - ramp*(3.495u - 2.9495u)
  let step_mv = step*1e3
  let gain = step_mv/q_fc
  echo "step_{$ch}_mv = $&step_mv"
  if step_mv < step_low
    let step_low = step_mv
  end
  if step_mv > step_high
    let step_high = step_mv
  end
  if abs(step_mv - 24) > abs(step_worst - 24)
    let step_worst = step_mv
  end
  * rise time 0 to 90 %
  let level90 = b1_{$ch} + 0.9*step
  meas tran t90_{$ch} when v(out{$ch})=level90 rise=1 from=3u
  let rise_ns = (t90_{$ch} - 3.00005u)*1e9
  echo "rise_{$ch}_ns = $&rise_ns"
  if rise_ns < rise_low
    let rise_low = rise_ns
  end
  if rise_ns > rise_high
    let rise_high = rise_ns
  end

  * 260 fC into channel 5: the largest excursion of each other channel
  * from its baseline and leakage ramp, until the next reset
  meas tran e2_{$ch} avg v(out{$ch}) from=5.5u to=5.6u
  meas tran b2_{$ch} avg v(out{$ch}) from=5.9u to=5.999u
  let ramp = (b2_{$ch} - e2_{$ch})/(5.9495u - 5.55u)
  let excursion = abs(v(out{$ch}) - b2_{$ch} - ramp*(time - 5.9495u))
  meas tran x_{$ch} max excursion from=6u to=10.99u
  let xtalk_fc = x_{$ch}*1e3/gain
  if $ch = 5
    echo "hit_5_fc = $&xtalk_fc"
  else
    echo "xtalk_{$ch}_fc = $&xtalk_fc"
    if xtalk_fc > xtalk
      let xtalk = xtalk_fc
    end
  end

  * supply step, as in the channel's supply bench
  meas tran e3_{$ch} avg v(out{$ch}) from=13.0u to=13.1u
  meas tran b3_{$ch} avg v(out{$ch}) from=13.5u to=13.599u
  meas tran a3_{$ch} avg v(out{$ch}) from=13.795u to=13.805u
  let ramp = (b3_{$ch} - e3_{$ch})/(13.5495u - 13.05u)
  let supply_mv = (a3_{$ch} - b3_{$ch} - ramp*(13.8u - 13.5495u))*1e3
  let supply_fc = abs(supply_mv/gain)*10/v(dvd)[0]
  echo "supply_{$ch}_fc = $&supply_fc"
  if supply_fc > supply_worst
    let supply_worst = supply_fc
  end
end

echo "step_low_mv = $&step_low"
echo "step_high_mv = $&step_high"
echo "step_worst_mv = $&step_worst"
let rise_spread_ns = rise_high - rise_low
echo "rise_spread_ns = $&rise_spread_ns"
echo "crosstalk_fc = $&xtalk"
echo "supply_fc = $&supply_worst"
.endc
.end
