include = "tests/cases/datasheet/preamp.limits.toml"

[[bench]]
name = "tran"
deck = "benches/tran.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"

[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[bench]]
name = "baseline"
deck = "benches/baseline.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name = "startup"
figure = "startup.ready_us"
max = 1000
unit = "us"
about = "ready after a supply ramp; worst of the ramps"

[[spec]]
name = "startup_mismatch"
figure = "startup.ready_us"
max = 1000
unit = "us"
samples = 4

[[spec]]
name = "drift"
figure = "linearity.ramp_mv_us"
unit = "mV/us"
stretch = true
about = "reported: drift of Out from leakage on In with reset open"
