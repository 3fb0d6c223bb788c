# kimstrip-preamp

kimstrip-preamp is the charge-sensitive preamplifier channel of a silicon-strip
tracker readout chip, carried from the 2.5 V SVX4 front end to IHP SG13G2 at
1.2 V. A wide thin-oxide NMOS in weak inversion integrates the strip's charge
on a 400 fF MIM feedback capacitor, and Out rises by about 2 mV for each fC of
negative charge. A self-biased beta multiplier sets every current from one
external resistor, and because its reference devices are scaled copies of the
input device, the input transconductance depends on that resistor and on
ratios alone. The target is an equivalent noise charge of at most 2200 e rms
on a 50 pF strip.

## 1. Block diagram

The channel is four leaf blocks, each a hand-written SPICE subcircuit in
`cells/`, shown here with the testbench around it.

```
                                 rstb
                                  |
                     +------------+------------+
                     | preamp_fb               |
                     | Cf 400 fF, reset gate   |      bw0   bw1
                     +---+-----------------+---+       |     |
                         |                 |        +--+-----+--+
  step                   |   preamp_amp    |        | preamp_bw |
   |                     +----|>-----------+--------+ 100/200 fF|
  2990 ohm               |                 |        +-----------+
   +-------+--- Cdet ----+ in          out +------------+----- 300 fF
  10 ohm   |   50 pF           ^  ^  ^                   (next stage)
   |       |                 vbp vbpc vbnc
  gnd     gnd                  |  |  |
                          +----+--+--+----+
                          |  preamp_bias  +--- rset --- Rset (board)
                          +---------------+
```

| Subcircuit    | Ports                                   | Contents |
|---------------|-----------------------------------------|----------|
| preamp_amp    | in out vbp vbpc vbnc vdd vss            | input NMOS, boosted NMOS cascode, PMOS cascode and load, A0 resistor, Out capacitor |
| preamp_fb     | in out rstb vdd vss                     | 400 fF feedback MIM, transmission-gate reset, phase inverters |
| preamp_bw     | out bw0 bw1 vdd vss                     | 100 fF and 200 fF MIMs switched to ground |
| preamp_bias   | rset vbp vbpc vbnc vdd vss              | constant-gm beta multiplier, start-up, cascode references, bias filters |
| preamp_core   | in out rstb vbp vbpc vbnc vdd vss       | preamp_amp and preamp_fb |
| preamp        | in out rstb bw0 bw1 rset vdd vss        | the channel, with estimated wire loads |

## 2. Results

The figures below come from `signoff run signoff/preamp.toml` on the schematic
of this revision, at the four corners of the locked limits (typ: tt, 1.20 V,
27 C; slow: ss, 1.08 V, 60 C; fast: ff, 1.32 V, -20 C; cold: ss, 1.08 V,
-20 C, each with its own passives). The specification states the gain, rise
time, ENC and linearity rows after extraction. They are met on the schematic
only, because the core is not drawn yet, and the layout is on the pending
list. The ENC is an estimate from .noise with reset open. Units are those of
the limit column, and the rise times with the bandwidth bits are in ns.

| Row | Figure | Limit | typ | slow | fast | cold | Status |
|---|---|---|---|---|---|---|---|
| charge_gain | Charge gain, 12 fC, 50 pF, BW=00 | 1.6 to 2.4 mV/fC | 2.09 | 1.90 | 2.25 | 1.92 | met, schematic |
| rise_time | Rise time 0 to 90 %, 50 pF | at most 45 ns | 29.3 | 31.2 | 29.6 | 28.4 | met, schematic |
| enc | ENC at 50 pF, estimate from .noise | at most 2200 e | 1728 | 1846 | 1559 | 1568 | met, schematic |
| linearity | Gain deviation, 2 to 40 fC | at most 3 % | 0.05 | 0.24 | 0.04 | 0.12 | met, schematic |
| reset_recovery | Recovery to 1 mV of baseline | at most 100 ns | 13 | 21 | 8 | 27 | met, schematic |
| power | Channel plus bias, 1.2 V, 27 C | at most 1.2 mW | 0.85 |  |  |  | met, schematic |
| function_typ | Whole channel from power-up, Out step | 19.2 to 28.8 mV | 25.3 |  |  |  | met, schematic |
| function | Whole channel from power-up, Out step | 19.2 to 28.8 mV | 25.3 | 22.9 | 27.5 | 23.5 | met, schematic |
| stability | Overshoot at 10 pF | at most 5 % | 0.00 | 0.00 | 0.00 | 0.00 | met, schematic |
| startup | Ready after a supply ramp | at most 1000 us | 579 | 713 | 458 | 706 | met, schematic |
| enc_typ | ENC at typical (stretch) | at most 1800 e | 1728 |  |  |  | met, schematic |
| supply_gain | Gain change, 1.08 to 1.32 V (stretch) | at most 2 % | 1.38 |  |  |  | met, schematic |
| rise_bw01 | Rise time, BW=01 (reported) | none | 33.0 | 32.7 | 32.1 | 31.5 | reported |
| rise_bw10 | Rise time, BW=10 (reported) | none | 34.7 | 34.4 | 33.8 | 33.2 | reported |
| rise_bw11 | Rise time, BW=11 (reported) | none | 36.3 | 36.1 | 35.4 | 34.9 | reported |
| baseline_spread | Baseline sigma, 30 mismatch samples (reported) | none | 0.88 mV |  |  |  | reported |
| release_pedestal | Pedestal at reset release (own row) | at most 1.5 mV | 0.77 | 0.48 | 1.17 | 0.44 | met, schematic |
| model_rise | Model against transistors, rise time | at most 15 % |  |  |  |  | pending |

Items that are not done are listed in `signoff/pending`, which CI prints. They
are the Verilog-A model and its row, the drawn core and its configuration, the
model and layout faults, and one case found outside CI at ff, 60 C and 1.08 V.


## 3. Use

The main job is a charge-injection transient at one corner. The second command
runs the tests of the project's own measurement scripts and then the sign-off
of every configuration in `signoff/`.

```
make tran CORNER=slow Q=12f CDET=50p BW=00
make test
```

`make noise CORNER=typ` runs the noise testbench. The sign-off tool that the
project needs is `signoff`, which is installed on the design machine with
ngspice and the IHP SG13G2 PDK. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`. `.ci/run` installs the Python packages (pytest,
numpy, matplotlib) and runs `make test` on a clean clone. That took 131 s on
the 8-core design machine, of which the sign-off run took about 2 minutes.

Every testbench uses a board resistor Rset of 4.22 kohm (E96) from rset to
ground. It was chosen from the simulated input transconductance at typical
(15.1 mS), and every bias current scales with its inverse.
