# Limits of the datasheet test configuration
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 60

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -20

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 60

[[spec]]
name = "charge_gain"
figure = "tran.gain_mv_fc"
min = 1.6
max = 2.4
unit = "mV/fC"

[[spec]]
name = "rise_time"
figure = "tran.rise_ns"
max = 45
unit = "ns"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 2200
unit = "e rms"

[[spec]]
name = "linearity"
figure = "linearity.gain_dev_pct"
max = 3
unit = "%"

[[spec]]
name = "power"
figure = "channel.power_mw"
max = 1.2
unit = "mW"
corners = ["typ"]
reason = "stated at typical alone"

[[spec]]
name = "enc_typ"
figure = "noise.enc_e"
max = 1800
unit = "e rms"
stretch = true
corners = ["typ"]
reason = "stated at typical alone"

[[spec]]
name = "model_rise"
figure = "model.rise_err_pct"
max = 15
unit = "%"

[[spec]]
name = "baseline_spread"
figure = "baseline.out_mv"
unit = "mV"
stretch = true
samples = 4
statistic = "sigma"
