openloop: open-loop gain and its pole with reset open, 50 pF strip
* -----------------------------------------------------------------------------
* openloop.sp  Open-loop gain, pole and stack margins
* -----------------------------------------------------------------------------
.param cdet=50p probe=0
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

* controls through 1 kohm, reset open
vrst  rsts 0    {vdd}
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* strip on its divider
vinj  inj  0    dc 0 ac 1
rdiv1 inj  div  2990
rdiv2 div  0    10
cdet  div  in   {cdet}

* DC path for the open-loop operating point
* The coil carries only the input device's gate current and is open across
* the band. This deck runs no transient, which the coil would distort.
lfb   out  in   1G

* device probes
* probe=1 (make margins) prints each stack device's drain voltage against
* PSP's saturation voltage. The names exist in the schematic only.
vprb  prb  0    {probe}

.control
save out in prb

* open-loop gain and its pole
op
let probing = v(prb)
set probing = "$&probing"
ac dec 20 10k 100meg
let gain = mag(v(out)/v(in))
let a0 = gain[0]
let corner_level = a0/sqrt(2)
meas ac fp when gain=corner_level fall=1
let fp_mhz = fp*1e-6
echo "a0 = $&a0"
echo "fp_mhz = $&fp_mhz"

* shelf below 10 MHz
* A single pole gives gain*sqrt(1+(f/fp)^2) = a0. A slow doublet from the
* boosted cascode shows as a step in that product.
let frequency = real(frequency)
let product = gain*sqrt(1 + (frequency/fp)^2)/a0
let band = frequency le 10meg
let deviation = abs(product - 1)*band
let shelf_pct = vecmax(deviation)*100
echo "shelf_pct = $&shelf_pct"

if $probing > 0.5
  setplot op1
  let xm1_margin_mv = (@n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vdss])*1e3
  let xm2_margin_mv = (@n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vdss])*1e3
  let xm1_vds_mv = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vds]*1e3
  let xm2_vds_mv = @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vds]*1e3
  let gm_ms = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[gm]*1e3
  let id_ua = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[ids]*1e6
  echo "xm1_vds_mv = $&xm1_vds_mv"
  echo "xm1_margin_mv = $&xm1_margin_mv"
  echo "xm2_vds_mv = $&xm2_vds_mv"
  echo "xm2_margin_mv = $&xm2_margin_mv"
  echo "gm_ms = $&gm_ms"
  echo "id_ua = $&id_ua"

  * load and PMOS cascode, source-drain voltage over its saturation value
  let xm4_margin_mv = (abs(@n.xdut.xcore.xamp.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xamp.xm4.nsg13_lv_pmos[vdss]))*1e3
  let xm3_margin_mv = (abs(@n.xdut.xcore.xamp.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xamp.xm3.nsg13_lv_pmos[vdss]))*1e3
  echo "xm4_margin_mv = $&xm4_margin_mv"
  echo "xm3_margin_mv = $&xm3_margin_mv"
end
.endc
.end
