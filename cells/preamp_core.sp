* -----------------------------------------------------------------------------
* preamp_core.sp  Input amplifier with feedback and reset
* -----------------------------------------------------------------------------
.subckt preamp_core in out rstb lvl paref vbp vbpc vbnc vdd vss
xamp  in   out  vbp  vbpc vbnc vdd  vss  preamp_amp
xfb   in   out  rstb lvl  paref vdd  vss  preamp_fb
.ends preamp_core
