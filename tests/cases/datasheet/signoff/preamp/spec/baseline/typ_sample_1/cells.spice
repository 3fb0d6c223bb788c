* The cells of bench baseline
* preamp_core, extracted by the project
.subckt preamp_core in out rstb vbp vbpc vbnc vdd vss
.ends preamp_core
