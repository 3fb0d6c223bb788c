.subckt cell in out vdd vss
X0 n1 in vss vss sg13_lv_nmos ad=1.9p pd w=10u l=0.13u
.ends cell
