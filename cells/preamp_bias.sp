* -----------------------------------------------------------------------------
* preamp_bias.sp  Constant-gm beta-multiplier bias with start-up
* -----------------------------------------------------------------------------
.subckt preamp_bias rset vbp vbpc vbnc vdd vss

* beta multiplier
xp1   nd   vbpr vdd  vdd  sg13_lv_pmos w=5u  l=2u  ng=1
xp2   vbpr vbpr vdd  vdd  sg13_lv_pmos w=5u  l=2u  ng=1
xn1   nd   nd   vss  vss  sg13_lv_nmos w=22.5u l=0.4u ng=3
xn2   vbpr nd   rset vss  sg13_lv_nmos w=180u l=0.4u ng=24

* cascode references
xp4   vbpcr vbpcr vdd vdd sg13_lv_pmos w=1u  l=1u  ng=1
xn4   vbpcr nd   vss  vss  sg13_lv_nmos w=22.5u l=0.4u ng=3
xp5   vbnc vbpr vdd  vdd  sg13_lv_pmos w=5u  l=2u  ng=1
xn5   vbnc vbnc vss  vss  sg13_lv_nmos w=2u  l=0.3u ng=1

* start-up
xp6   sense vbpr vdd vdd  sg13_lv_pmos w=5u  l=2u  ng=1
xn6   sense vdd  vss vss  sg13_lv_nmos w=0.15u l=10u ng=1
xp7   nd   sense vdd vdd  sg13_lv_pmos w=1u  l=0.5u ng=1

* filters
xrf1  vbpr vbp  vdd  rhigh w=0.5u l=100u
xcf1  vbp  vdd  cap_cmim w=60u l=60u
xrf2  vbpcr vbpc vdd rhigh w=0.5u l=100u
xcf2  vbpc vdd  cap_cmim w=40u l=40u

.ends preamp_bias
