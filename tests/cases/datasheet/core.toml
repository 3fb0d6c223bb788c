kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 60

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20

[[bench]]
name = "core"
deck = "benches/core.sp"

[[bench]]
name = "rules"
command = "python3 layout/rules.py"
no_corners = "geometry only"

[[spec]]
name = "core_rise"
figure = "core.rise_ns"
max = 45
unit = "ns"

[[spec]]
name = "lu_b"
figure = "rules.lu_b_violations"
max = 0
