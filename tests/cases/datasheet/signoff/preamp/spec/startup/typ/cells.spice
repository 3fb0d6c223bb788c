* The cells of bench startup
* preamp_core
.subckt preamp_core in out rstb vbp vbpc vbnc vdd vss
.ends preamp_core
