* -----------------------------------------------------------------------------
* preamp_bw.sp  Bandwidth capacitors on Out
* -----------------------------------------------------------------------------
.subckt preamp_bw out bw0 bw1 vdd vss

* switched capacitors
* Top plate (PLUS) on Out. The bottom plate has the larger parasitic to the
* substrate, and on the switch side it is shorted when the switch is on and
* in series with the small drain junction when off, so BW=00 does not carry it.
* 8.1 um square is 100 fF at typical, the BW=01 step.
xc0   out  b0   cap_cmim w=8.1u  l=8.1u
* 11.5 um square is 200 fF, twice the first, so BW=11 gives 300 fF.
xc1   out  b1   cap_cmim w=11.5u l=11.5u

* switches
* About 400 ohm at the slow corner, so 100 fF charges in 45 ps against the
* loop's 15 ns. Off, the drain junction leaves about 2 fF in series on Out.
xn0   b0   e0   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
* Twice the width for twice the capacitance, about 4 fF when off.
xn1   b1   e1   vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=1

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
