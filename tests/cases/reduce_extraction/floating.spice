* a resistor body left floating, as the extraction writes it
.subckt cell in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X1 out mid vss rppd l=45u w=1u
X2 mid vss vss rppd l=45u w=1u
Cw0 body out 1.0e-16
Cw1 body vss 6.4e-15
Cw2 body vdd 3.0e-16
Cw3 body other 1.1e-15
Cw4 other vss 6.0e-15
Cw5 in out 3.8e-15
Rfloat0 body 0 1e15
Rfloat1 other 0 1e15
.ends cell
