startup: supply ramps of 1 us and 100 us with reset held, 50 pF strip
* -----------------------------------------------------------------------------
* startup.sp  Power-up time and start-up check
* -----------------------------------------------------------------------------
.param cdet=50p ramp=1u
.param paref=0.46
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* While the board capacitor still holds vbp at the supply, n1 has no
* conducting path and the MOS models stop with a too-small timestep. A 1 Tohm
* shunt on every node gives it one and moves no result.
.option rshunt=1e12

* The reference turns on regeneratively partway up the ramp, and with the
* default truncation tolerance some mismatch samples at cold stalled there
* with a too-small timestep at vbp.
.option trtol=1

* channel and board
* The ramp has no DC value, because the transient would start from it.
* The live operating point takes the final supply from vfin instead.
vdd   vdd  0    pwl(0 0 {ramp} {vdd})
vfin  fin  0    {vdd}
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

* controls through 1 kohm, all low
rrst  rstb 0    1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* strip on its divider, no injection
rdiv1 div  0    2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out fin vdd#branch
set span_us = 2000

* live operating point
* A start-up that fails leaves the reference at zero current while reset
* still holds In and Out at a steady level, so each ramp must end at this
* point. The first op only reads the final supply back from vfin.
op
let final_supply = v(fin)
alter vdd dc = $&final_supply
op
let live_out = v(out)
let live_current = -i(vdd)
let live_out_mv = live_out*1e3
let live_current_ma = live_current*1e3
echo "live_out_mv = $&live_out_mv"
echo "live_current_ma = $&live_current_ma"
set live_out = "$&live_out"
set live_current = "$&live_current"
set live_ok = 1

* The channel draws 0.6 to 0.8 mA, and a dead reference leaves it near zero.
if live_current < 100u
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

  * final state against the live point
  let last = length(v(out)) - 1
  let final_out = v(out)[last]
  let final_current = -i(vdd)[last]
  let final_out_mv = final_out*1e3
  let final_current_ma = final_current*1e3
  echo "final_out_{$ramp_us}us_ramp_mv = $&final_out_mv"
  echo "final_current_{$ramp_us}us_ramp_ma = $&final_current_ma"
  let out_error = abs(final_out - $live_out)
  let current_error = abs(final_current - $live_current)/$live_current
  set started = $live_ok
  if out_error > 5m
    echo "reason: Out after the $ramp_us us ramp is more than 5 mV from the live point"
    set started = 0
  end
  if current_error > 0.1
    echo "reason: supply current after the $ramp_us us ramp is more than 10 % from the live point"
    set started = 0
  end

  * settling to within 1 mV of the final level
  if $started = 1
    let deviation = abs(v(out) - final_out)
    meas tran settled when deviation=1m cross=last
    let ready = settled*1e6
  else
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
