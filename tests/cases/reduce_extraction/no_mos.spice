.subckt cell in out vdd vss
X6 out vss cap_cmim l=20u w=20u
.ends cell
