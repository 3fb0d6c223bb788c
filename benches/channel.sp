channel: whole channel from power-up, 12 fC into 50 pF, reset and recovery
* -----------------------------------------------------------------------------
* channel.sp  Power-up, charge step, reset recovery and power
* -----------------------------------------------------------------------------
.param q=12f cdet=50p
.param vstep={q*3000/10/cdet}
.param trel=1.2m tinj={trel+1u} trst={trel+2u}
.param paref=0.46
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* tighter truncation tolerance through the start-up of the reference, where
* mismatch samples at cold stalled at vbp
.option trtol=1

* channel and board
* The supply ramps from 0 V, so the bias start-up is part of every run.
vdd   vdd  0    pwl(0 0 10u {vdd})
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
vrst  rsts 0    pwl(0 0 {trel} 0 {trel+0.2n} {vdd} {trst} {vdd} {trst+0.2n} 0)
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge injection
vqfc  qfc  0    {q*1e15}
vtim  tim  0    {trel*1e6}
vinj  inj  0    pwl(0 0 {tinj} 0 {tinj+0.1n} {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

.control
save out vdd qfc tim vdd#branch
tran 1u 1.2025m 0 100n
let release = v(tim)[0]*1e-6
let inject = release + 1u
let restore = release + 2u
let base_from = release - 50u
let base_to = release - 1n
let pre_from = inject - 200n
let pre_to = inject - 1n
let top_from = inject + 600n
let top_to = inject + 990n
let idle_from = release + 100n

* baseline with reset held, step with reset open
meas tran base avg v(out) from=$&base_from to=$&base_to
meas tran pre  avg v(out) from=$&pre_from to=$&pre_to
meas tran top  avg v(out) from=$&top_from to=$&top_to
let step_mv = (top - pre)*1e3
echo "step_mv = $&step_mv"

* pedestal of the reset switch at release
let pedestal_mv = abs(pre - base)*1e3
echo "pedestal_mv = $&pedestal_mv"
let base_mv = base*1e3
echo "base_mv = $&base_mv"

* recovery after reset
let deviation = abs(v(out) - base)
meas tran tlast when deviation=1m fall=last from=$&restore
let recover_ns = (tlast - restore)*1e9
let final_error = deviation[length(deviation)-1]
if final_error > 1m
  echo "channel: Out still off its baseline at the end of the run"
  let recover_ns = 1e6
end
echo "recover_ns = $&recover_ns"

* idle power with reset open
let supply_current = -i(vdd)
meas tran idle avg supply_current from=$&idle_from to=$&pre_to
let power_mw = idle*v(vdd)[length(v(vdd))-1]*1e3
echo "power_mw = $&power_mw"
let idd_ma = idle*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
