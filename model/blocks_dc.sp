blocks_dc: open-loop DC transfer and reset conductance of the channel
* -----------------------------------------------------------------------------
* blocks_dc.sp  DC block simulations for the model
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include base.spice
.include board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.param paref=0.46

vdd   vdd  0    {vdd}
rlvl  lvl  0    1k
vparef paref 0   {paref}

* transfer: In forced, Out free, reset open
xta   ina  outa rsta bwa0 bwa1 lvl  paref rseta vbpa vbpca vdd 0 preamp
rseta rseta 0   4.42k
xfbpa vbpa vdd board_filter cap={cbp}
xfbpca vbpca vdd 0 board_split cap={cbpc} capg={cbpcg}
vrsta rsta 0    {vdd}
rbwa0 bwa0 0    1k
rbwa1 bwa1 0    1k
vina  ina  0    {base}

* reset switch: Out forced 5 mV above and below In
* The switch current is taken as the difference of the two, so the input
* device's gate current cancels.
vrst  rst  0    0
xsp   inp  outp rst  bwp0 bwp1 lvl  paref rsetp vbpp vbpcp vdd 0 preamp
rsetp rsetp 0   4.42k
xfbpp vbpp vdd board_filter cap={cbp}
xfbpcp vbpcp vdd 0 board_split cap={cbpc} capg={cbpcg}
rbwp0 bwp0 0    1k
rbwp1 bwp1 0    1k
vinp  inp  0    {base}
voutp outp 0    {base + 5m}
xsm   inm  outm rst  bwm0 bwm1 lvl  paref rsetm vbpm vbpcm vdd 0 preamp
rsetm rsetm 0   4.42k
xfbpm vbpm vdd board_filter cap={cbp}
xfbpcm vbpcm vdd 0 board_split cap={cbpc} capg={cbpcg}
rbwm0 bwm0 0    1k
rbwm1 bwm1 0    1k
vinm  inm  0    {base}
voutm outm 0    {base - 5m}

.control
save outa vdd ina vinp#branch vinm#branch
op
* The sweep starts one step early: on the extracted channel its first point
* sat up to 0.08 mV off the curve that the later points trace (slow and cold),
* and model/fit.py drops it.
let low = v(ina) - 6m - 2u
let high = v(ina) + 6m
let top = v(vdd)
set low = "$&low"
set high = "$&high"
set top = "$&top"

* Out against In, through both clip levels
dc vina $low $high 2u
wrdata transfer.txt v(outa)

* switch conductance against rstb
dc vrst 0 $top 5m
let g = (i(vinp) - i(vinm))/10m
wrdata reset.txt g
.endc
.end
