bw_cap: capacitance that each bandwidth bit adds on Out
* -----------------------------------------------------------------------------
* bw_cap.sp  Added capacitance of the bandwidth bits
* -----------------------------------------------------------------------------
.option method=gear reltol=1e-4

* block and controls through 1 kohm
vdd   vdd  0    {vdd}
xbw   out  bw0  bw1  vdd  0    preamp_bw
vbw0  bws0 0    dc 0
rbw0  bws0 bw0  1k
vbw1  bws1 0    dc 0
rbw1  bws1 bw1  1k

* Out held near the baseline and driven by 1 V of AC. 1 MHz lies in the
* channel's band, far below the switches' RC corner.
vout  out  0    dc 0.3 ac 1

.control
save vout#branch vdd
op
let supply = v(vdd)
set supply = "$&supply"

* both bits off
ac lin 1 1meg 1meg
let c00_ff = -imag(vout#branch)/(2*pi*1meg)*1e15
set c00 = "$&c00_ff"

* bit 0 alone
alter vbw0 dc = $supply
ac lin 1 1meg 1meg
let c01_ff = -imag(vout#branch)/(2*pi*1meg)*1e15
set c01 = "$&c01_ff"
alter vbw0 dc = 0

* bit 1 alone
alter vbw1 dc = $supply
ac lin 1 1meg 1meg
let c10_ff = -imag(vout#branch)/(2*pi*1meg)*1e15

let cbw0_ff = $c01 - $c00
let cbw1_ff = c10_ff - $c00
let bw_ratio = cbw1_ff/cbw0_ff
echo "c00_ff = $c00"
echo "cbw0_ff = $&cbw0_ff"
echo "cbw1_ff = $&cbw1_ff"
echo "bw_ratio = $&bw_ratio"
.endc
.end
