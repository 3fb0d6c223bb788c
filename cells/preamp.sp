* -----------------------------------------------------------------------------
* preamp.sp  Charge-sensitive preamplifier channel
* -----------------------------------------------------------------------------
.subckt preamp in out rstb bw0 bw1 lvl paref rset vbp vbpc vdd vss
xcore  in   out  rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw    out  bw0  bw1  vdd  vss  preamp_bw
xbias  rset vbp  vbpc vbnc vdd  vss  preamp_bias

* damping of the bond wire
* The pins' bond wires and board parts, about 2.5 nH, resonate with the
* cascode's gates near 5.5 GHz, where the common-gate cascode shows a
* negative resistance at its gate. Each line reaches the core through about
* 60 ohm, as in the array, which leaves 19 ohm or more in each loop.
xrisp  vbp  vbpt  vss  rppd w=10u l=2u
xrispc vbpc vbpct vss  rppd w=10u l=2u
* A pad's capacitance on vbpc would carry the resonance past the resistor.
* About 4 pF behind it keeps the resistor in the loop.
xcpct  vbpct vdd  cap_cmim w=38u l=70u

.ends preamp
