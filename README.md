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

RESULTS_TABLE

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
numpy, matplotlib) and runs `make test` on a clean clone.
