* -----------------------------------------------------------------------------
* preamp.sp  Charge-sensitive preamplifier channel
* -----------------------------------------------------------------------------
.subckt preamp in out rstb bw0 bw1 lvl paref rset vbp vbpc vdd vss
xcore in   out  rstb lvl  paref vbp  vbpc vbnc vdd  vss  preamp_core
xbw   out  bw0  bw1  vdd  vss  preamp_bw
xbias rset vbp  vbpc vbnc vdd  vss  preamp_bias

.ends preamp
