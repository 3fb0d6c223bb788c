noise: equivalent noise charge at 50 pF, reset open
* -----------------------------------------------------------------------------
* noise.sp  Output noise with reset open, and charge gain
* -----------------------------------------------------------------------------
.param cdet=50p
.param paref=0.46
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* channel and board
vdd   vdd  0    {vdd}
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

* controls through 1 kohm
* rstb is high (reset open), so .op, .ac and .noise see the released loop.
* The baseline is taken first from an .op with rstb pulled low.
vrst  rsts 0    dc {vdd}
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge injection
* 1 V of AC at inj puts cdet*10/3000 coulomb on the strip.
vcpf  cpf  0    {cdet*1e12}
vinj  inj  0    dc 0 ac 1
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

* DC path for the open-loop operating point
* With reset open, In is held only by the input device's gate leakage, which
* drags the operating point to a rail. 1 GH is noiseless, open above 1 kHz,
* and carries only that leakage. This deck runs no transient, because the coil
* across Cf stalls or distorts one.
lfb   out  in   1G

.control
save out vdd cpf vdd#branch

* baseline with reset held
alter vrst dc = 0
op
let base_mv = v(out)*1e3
let charge_fc = v(cpf)*1e-12*10/3000*1e15
set base_mv = "$&base_mv"
set charge_fc = "$&charge_fc"
echo "base_mv = $base_mv"

* operating point with reset open
let supply = v(vdd)
alter vrst dc = $&supply
op
let op_offset_mv = v(out)*1e3 - $base_mv
let supply_ua = -i(vdd)*1e6
echo "op_offset_mv = $&op_offset_mv"
echo "supply_ua = $&supply_ua"

* The spectrum is written only from a live operating point, so tools/enc.py
* fails on a dead or displaced one.
set live = 1
if abs(op_offset_mv) gt 5
  echo "noise: the open-loop operating point is more than 5 mV off the baseline"
  set live = 0
end
if supply_ua lt 450 or supply_ua gt 1000
  echo "noise: the supply current is outside 450 to 1000 uA"
  set live = 0
end

* charge gain in the flat band
* Between the coil's corner (a few hertz) and the loop's band (MHz) Out
* follows the injected charge as a settled step does. The gain is read at
* 100 kHz, from 1 V of AC at inj. The loop's band falls as the strip grows,
* so above 50 pF the top of the flatness window falls with it (250 kHz at
* 200 pF).
let top_hz = 1e6
if v(cpf) gt 50
  let top_hz = 5e7/v(cpf)
end
set top_hz = "$&top_hz"
ac dec 5 10k $top_hz
let band_mv_fc = mag(v(out))*1e3/$charge_fc
let gain_mv_fc = band_mv_fc[5]
let flatness_pct = (vecmax(band_mv_fc) - vecmin(band_mv_fc))/gain_mv_fc*100
echo "gain_mv_fc = $&gain_mv_fc"
echo "flatness_pct = $&flatness_pct"
if flatness_pct gt 2
  echo "noise: the charge gain is not flat from 10 kHz to $top_hz Hz"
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
