paref_noise: equivalent noise charge at 50 pF, reset open, lvl mode
* -----------------------------------------------------------------------------
* paref_noise.sp  Output noise at the reference baseline, and charge gain
* -----------------------------------------------------------------------------
.param paref=0.46 cdet=50p
.param open=0 shift=0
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

* controls through 1 kohm
* The deck is built twice. The first build runs the release transient that
* gives the settled Out - In. The second (open=1) holds rstb high for .op,
* .ac and .noise and adds the DC path below.
.if (open == 1)
vrst   rsts  0     dc {vdd}
.else
vrst   rsts  0     pwl(0 0 2u 0 2.0002u {vdd})
.endif
rrst   rsts  rstb  1k
rbw0   bw0   0     1k
rbw1   bw1   0     1k
vlvl   lvls  0     {vdd}
rlvl   lvls  lvl   1k
vparef paref 0     {paref}

* charge injection
* 1 V of AC at inj puts cdet*10/3000 coulomb on the strip.
vcpf   cpf   0     {cdet*1e12}
vinj   inj   0     dc 0 ac 1
rdiv1  inj   div   2990
rdiv2  div   0     10
cdet   div   in    {cdet}

* DC path for the open-loop operating point
* A coil alone would put Out at In, the reset level, whatever paref is. The
* noiseless source holds Out at the settled Out - In above In. Neither element
* exists in the transient, because the coil stalls or distorts one.
.if (open == 1)
lfb    out   shl   1G
vshl   shl   in    dc {shift}
.endif

.control
save out in vdd cpf vdd#branch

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

* settled Out - In after release
set live = 1
tran 0.1n 3u 1.9u 1n
meas tran held avg v(out) from=1.95u to=1.99u
if abs(held - $vgs) gt 10m
  echo "paref_noise: Out with reset held is more than 10 mV off Vgs"
  set live = 0
end
meas tran early avg v(out) from=2.5u to=2.6u
meas tran late  avg v(out) from=2.9u to=2.999u
let difference = v(out) - v(in)
meas tran split avg difference from=2.9u to=2.999u
let base_mv = late*1e3
let shift_mv = split*1e3
let charge_fc = v(cpf)[0]*1e-12*10/3000*1e15
let drift_mv_us = (late - early)/(2.9495u - 2.55u)*1e-3
set base_mv = "$&base_mv"
set shift = "$&split"
set charge_fc = "$&charge_fc"
echo "base_mv = $base_mv"
echo "shift_mv = $&shift_mv"
echo "drift_mv_us = $&drift_mv_us"

* operating point with reset open
alterparam open = 1
alterparam shift = $shift
reset
op
let op_offset_mv = v(out)*1e3 - $base_mv
let supply_ua = -i(vdd)*1e6
echo "op_offset_mv = $&op_offset_mv"
echo "supply_ua = $&supply_ua"

* The spectrum is written only from a live operating point at the
* transient's baseline, so tools/enc.py fails on a dead or displaced one.
if abs(op_offset_mv) gt 5
  echo "paref_noise: the open-loop operating point is more than 5 mV off the baseline"
  set live = 0
end
if supply_ua lt 450 or supply_ua gt 1000
  echo "paref_noise: the supply current is outside 450 to 1000 uA"
  set live = 0
end

* charge gain in the flat band, read at 100 kHz
ac dec 5 10k 1meg
let band_mv_fc = mag(v(out))*1e3/$charge_fc
let gain_mv_fc = band_mv_fc[5]
let flatness_pct = (vecmax(band_mv_fc) - vecmin(band_mv_fc))/gain_mv_fc*100
echo "gain_mv_fc = $&gain_mv_fc"
echo "flatness_pct = $&flatness_pct"
if flatness_pct gt 2
  echo "paref_noise: the charge gain is not flat from 10 kHz to 1 MHz"
  set live = 0
end
echo "gain_mv_fc = $&gain_mv_fc" > gain.txt

* output noise spectrum for tools/enc.py
if $live = 1
  delete all
  noise v(out) vinj dec 20 1k 1g
  setplot previous
  wrdata onoise.txt onoise_spectrum

* integrated noise of each device over the band, for tools/noise_sources.py
  noise v(out) vinj dec 20 10k 100meg 1
  print all > parts.txt
end
.endc
.end
