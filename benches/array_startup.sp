array_startup: supply ramps of 1 us and 100 us with reset held, twelve channels on one bias
* -----------------------------------------------------------------------------
* array_startup.sp  Power-up time of the twelve-channel array
* -----------------------------------------------------------------------------
.param cdet=50p ramp=1u
.param paref=0.46
.include cells/preamp_array.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4 klu

* Until the bias lines come down from the supply, n1 has no conducting path
* and the MOS models stop with a too-small timestep. A 1 Tohm shunt on every
* node gives it one and moves no result.
.option rshunt=1e12
.option trtol=1

* strip on its divider, no injection, with the pad route
.subckt strip in cdet=50p
rdiv1 div  0    2990
rdiv2 div  0    10
cdet  div  in   {cdet}
xcin  in   0    cap_cmim w=4.2u  l=4.2u
.ends strip

* array and board
* The ramp has no DC value, because the transient would start from it.
* The live operating point takes the final supply from vfin instead.
vdd   vdd  0    pwl(0 0 {ramp} {vdd})
vfin  fin  0    {vdd}
xdut  in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11
+     out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+     rstb bw0 bw1 lvl paref rset vbp vbpc vdd 0 preamp_array
rset  rset 0    4.42k
* filter capacitors on the board
xfbp  vbp  vdd  board_filter cap={cbp}
xfbpc vbpc vdd 0 board_split cap={cbpc} capg={cbpcg}
rlvl  lvl  0    1k
vparef paref 0   {paref}

* controls through 1 kohm, all low
rrst  rstb 0    1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

xs0   in0  strip cdet={cdet}
xs1   in1  strip cdet={cdet}
xs2   in2  strip cdet={cdet}
xs3   in3  strip cdet={cdet}
xs4   in4  strip cdet={cdet}
xs5   in5  strip cdet={cdet}
xs6   in6  strip cdet={cdet}
xs7   in7  strip cdet={cdet}
xs8   in8  strip cdet={cdet}
xs9   in9  strip cdet={cdet}
xs10  in10 strip cdet={cdet}
xs11  in11 strip cdet={cdet}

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
save out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 fin vdd#branch
* The run ends just past the specification's 1 ms, because a later start
* fails the row either way.
set span_us = 1100

* live operating point
* A start-up that fails leaves the reference at zero current while reset
* still holds In and Out at a steady level, so each ramp must end at this
* point. The first op only reads the final supply back from vfin.
op
let final_supply = v(fin)
alter vdd dc = $&final_supply
op
let live_current = -i(vdd)
let live_current_ma = live_current*1e3
echo "live_current_ma = $&live_current_ma"
set live_current = "$&live_current"
set live_outs = ( )
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11
  let live = v(out{$ch})
  set live_outs = ( $live_outs "$&live" )
end
set live_ok = 1

* The array draws 7 to 10 mA, and a dead reference leaves it near zero.
if live_current < 1m
  echo "reason: the operating point at the final supply has no bias current"
  set live_ok = 0
end

* supply ramps
set worst = 0
foreach ramp_us 1 100
  let rise = $ramp_us*1e-6
  alterparam ramp = $&rise
  reset

  * The step is held to 0.2 us, because a longer one jumps over the start-up
  * kick and stalls at n1 in some mismatch samples at the cold corner.
  tran 1u {$span_us}u 0 0.2u

  let last = length(v(fin)) - 1
  let final_current = -i(vdd)[last]
  let final_current_ma = final_current*1e3
  echo "final_current_{$ramp_us}us_ramp_ma = $&final_current_ma"
  set started = $live_ok
  let current_error = abs(final_current - $live_current)/$live_current
  if current_error > 0.1
    echo "reason: supply current after the $ramp_us us ramp is more than 10 % from the live point"
    set started = 0
  end

  * every channel within 1 mV of its final level, and its final level at
  * the live point
  let ready = 0
  foreach ch 0 1 2 3 4 5 6 7 8 9 10 11
    let final_out = v(out{$ch})[last]
    let position = $ch + 1
    set position = "$&position"
    if abs(final_out - $live_outs[$position]) > 5m
      echo "reason: Out of channel $ch after the $ramp_us us ramp is more than 5 mV from the live point"
      set started = 0
    end
    if $started = 1
      let deviation = abs(v(out{$ch}) - final_out)
      let settled = vecmax(time*(deviation gt 1m))
      if settled*1e6 > ready
        let ready = settled*1e6
      end
    end
  end
  if $started = 0
    let ready = $span_us + 1
  end
  echo "ready_{$ramp_us}us_ramp_us = $&ready"
  if ready > $worst
    set worst = "$&ready"
  end
end

echo "ready_us = $worst"
.endc
.end
