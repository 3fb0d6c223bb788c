* -----------------------------------------------------------------------------
* preamp_bw.sp  Bandwidth capacitors on Out
* -----------------------------------------------------------------------------
.subckt preamp_bw out bw0 bw1 vdd vss

* switched capacitors
* Top plate (PLUS) on Out. The bottom plate has the larger parasitic to the
* substrate, and on the switch side it is shorted when the switch is on and
* in series with the small drain junction when off, so BW=00 does not carry it.
* Each bit is made of equal units, each with its own switch, so the drawn
* bits keep 1:2 in area, edge and switch junction alike.
* 8.1 um square is 100 fF at typical, the BW=01 step.
xc0   out  b0   cap_cmim w=8.1u  l=8.1u
* two units of xc0 for 200 fF, so BW=11 gives 300 fF
xc1a  out  b1a  cap_cmim w=8.1u  l=8.1u
xc1b  out  b1b  cap_cmim w=8.1u  l=8.1u

* switches
* About 400 ohm at the slow corner, so 100 fF charges in 45 ps against the
* loop's 15 ns. Off, the drain junction leaves about 2 fF in series on Out.
xn0   b0   e0   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
* Bit 1's switch is split into two copies of xn0, one under each unit. One
* 4 um device would need a shared bottom-plate node across both units and
* would not keep the off junction at exactly twice that of xn0.
xn1a  b1a  e1   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xn1b  b1b  e1   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* control buffers
xpa0  d0   bw0  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xna0  d0   bw0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb0  e0   d0   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnb0  e0   d0   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa1  d1   bw1  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xna1  d1   bw1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb1  e1   d1   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnb1  e1   d1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends preamp_bw
