noise: equivalent noise charge at 50 pF, reset open
* -----------------------------------------------------------------------------
* noise.sp  Output noise with reset open, and charge gain
* -----------------------------------------------------------------------------
.param q=12f cdet=50p
.param vstep={q*3000/10/cdet}
.include cells/preamp.sp
.option method=gear reltol=1e-4

* channel and board
vdd   vdd  0    {vdd}
xdut  in   out  rstb bw0  bw1  rset vdd  0    preamp
rset  rset 0    4.22k
xcl   out  0    cap_cmim w=14.1u l=14.1u

* controls through 1 kohm, 200 ps edges
* rstb is high (reset open) at DC, so .op and .noise see the open loop. The
* transient follows the PWL and starts with reset held.
vrst  rsts 0    dc {vdd} pwl(0 0 2u 0 2.0002u {vdd})
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* charge injection
vqfc  qfc  0    {q*1e15}
vinj  inj  0    dc 0 ac 1 pwl(0 0 3u 0 3.0001u {-vstep})
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

* DC path for the open-loop operating point
* With reset open, In is held only by the input device's gate leakage, which
* drags the operating point to a rail. 1 GH is noiseless, open above 1 kHz,
* and carries only that leakage.
lfb   out  in   1G

.control
save out vdd qfc

* gain from the transient
tran 0.1n 3.6u 1.9u
meas tran base avg v(out) from=1.8u to=1.99u
meas tran pre  avg v(out) from=2.8u to=2.99u
meas tran top  avg v(out) from=3.4u to=3.59u
let gain_mv_fc = (top - pre)*1e3/abs(v(qfc)[0])
echo "gain_mv_fc = $&gain_mv_fc"

* operating point with reset open
op
let op_offset_mv = (v(out) - tran1.base)*1e3
let branch_ua = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[ids]*1e6
echo "op_offset_mv = $&op_offset_mv"
echo "branch_ua = $&branch_ua"

* The spectrum is written only from a live operating point, so tools/enc.py
* fails on a dead or displaced one.
let live = 1
if abs(op_offset_mv) gt 5
  echo "noise: the open-loop operating point is more than 5 mV off the baseline"
  let live = 0
end
if branch_ua lt 350 or branch_ua gt 900
  echo "noise: the input branch current is outside 350 to 900 uA"
  let live = 0
end

* output noise spectrum for tools/enc.py
if live
  delete all
  noise v(out) vinj dec 20 1k 1g
  setplot noise1
  wrdata onoise.txt onoise_spectrum
  echo "gain_mv_fc = $&tran1.gain_mv_fc" > gain.txt

* integrated noise of each device over the band, for tools/noise_sources.py
  noise v(out) vinj dec 20 10k 100meg 1
  setplot noise4
  print all > parts.txt
end
.endc
.end
