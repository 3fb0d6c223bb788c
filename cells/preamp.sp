* -----------------------------------------------------------------------------
* preamp.sp  Charge-sensitive preamplifier channel
* -----------------------------------------------------------------------------
.subckt preamp in out rstb bw0 bw1 rset vdd vss
xcore in   out  rstb vbp  vbpc vbnc vdd  vss  preamp_core
xbw   out  bw0  bw1  vdd  vss  preamp_bw
xbias rset vbp  vbpc vbnc vdd  vss  preamp_bias

* estimated wire loads
* In: 300 um of Metal2 from the pad to the input device (about 0.1 fF/um
* with fringe), plus the pad's own capacitance is the strip's side. Out:
* 100 um of Metal2 to the bandwidth caps and the next stage.
cwin  in   vss  30f
cwout out  vss  10f
.ends preamp
