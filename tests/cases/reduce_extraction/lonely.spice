.subckt cell in out vdd vss
X0 out in vss vss sg13_lv_nmos w=10u l=0.13u
Rfloat0 body 0 1e15
.ends cell
