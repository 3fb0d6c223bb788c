* three fingers of one device, a longer one, a PMOS and a capacitor
.subckt cell in out vdd vss
X0 n1 in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X1 vss in n1 vss sg13_lv_nmos ad=1.5p pd=10.3u as=1.9p ps=10.38u w=10u l=0.13u
X2 n1 in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.5p ps=10.3u
+ w=10u l=0.13u
X3 n1 in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.2u
X4 n1 in vss vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X5 out in n1 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X6 out vss cap_cmim l=20u w=20u
Cw0 in out 3.8e-15
.ends cell
