* -----------------------------------------------------------------------------
* preamp_bw.sp  Bandwidth capacitors on Out
* -----------------------------------------------------------------------------
.subckt preamp_bw out bw0 bw1 vdd vss
xc0   out  b0   cap_cmim w=8.1u l=8.1u
xn0   b0   e0   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1
xc1   out  b1   cap_cmim w=11.5u l=11.5u
xn1   b1   e1   vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1
xpa0  d0   bw0  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xna0  d0   bw0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb0  e0   d0   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xnb0  e0   d0   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa1  d1   bw1  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xna1  d1   bw1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb1  e1   d1   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xnb1  e1   d1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends preamp_bw
