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

The input device is 2000 um wide at the minimum length of 0.13 um. Its halo
implant raises the threshold, and with it the baseline that the reset switch
sets (0.27 V at fast process and 60 C, 0.43 V at slow process and -20 C), so
the NMOS stack keeps its gain at the hot corner. The NMOS cascode is
regulated by a small aux stage, and a low-tempco resistor on Out sets the
open-loop gain near 700.

A mode pin, lvl, restores the original's baseline reference. With lvl high,
Cf's Out-side plate is held at the paref pin during reset, so Out settles
about 90 mV above the input device's Vgs after release with paref at 0.46 V,
and positive charge has the specification's 40 fC of range below it. With
lvl low the channel works as above, and every locked row is judged so.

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
  10 ohm   |   50 pF          ^    ^    ^                (next stage)
   |       |                  |    |    |
  gnd     gnd        vbp o----+    |    +----o vbpc
                     33 nF    |    |vbnc|    33 nF to vdd
                     to vdd   |    |    |    3.9 nF to vss
                        +-----+----+----+-----+
                        |     preamp_bias     +--- rset --- Rset (board)
                        +---------------------+
```

The bias generator drives the load gate line (vbp), the PMOS cascode gate
line (vbpc) and the aux cascode gate line (vbnc) through line drivers that
copy its reference lines (vbpr, vbpcr and vbncr) outside the reference loop,
so the gate current of the channels never returns into the reference. vbp and
vbpc leave the channel at pins and are filtered on the board, vbp by 33 nF to
vdd and vbpc by 33 nF to vdd and 3.9 nF to vss. With that split vbpc follows
0.89 of a supply step, where a 10 mV step on vdd moves Out least over the
corners (design notes, section 46). vbnc keeps an on-chip RC filter of
4.4 Mohm and 5 pF (xrf3 and xcf3). Every testbench that contains the bias
models each board capacitor behind a bond wire of 2 nH and 0.2 ohm, with the
part's own 0.5 nH and 50 mohm (`benches/board.sp`). On chip, the core reaches
each pin through an rppd of about 59 ohm (xrisp and xrispc), and a 4 pF MIM
to vdd (xcpct) sits behind vbpc's resistor. They damp the loop of bond wire,
board part and gate capacitance, which rang at 5.5 GHz on vbpc without them
(design notes, section 53).

The subcircuits are listed below with their ports in order. preamp_array is
the test chip's twelve-channel array, built from the same blocks.

| Subcircuit    | Ports                                   | Contents |
|---------------|-----------------------------------------|----------|
| preamp_amp    | in out vbp vbpc vbnc vdd vss            | input NMOS, boosted NMOS cascode, PMOS cascode and load, A0 resistor, Out capacitor |
| preamp_fb     | in out rstb lvl paref vdd vss           | 400 fF feedback MIM, transmission-gate reset, phase inverters, baseline reference switches and their phase generator |
| preamp_bw     | out bw0 bw1 vdd vss                     | 100 fF and 200 fF MIMs switched to ground |
| preamp_bias   | rset vbp vbpc vbnc vdd vss              | constant-gm beta multiplier, start-up, cascode references, line drivers, vbnc filter |
| preamp_core   | in out rstb lvl paref vbp vbpc vbnc vdd vss | preamp_amp and preamp_fb |
| preamp        | in out rstb bw0 bw1 lvl paref rset vbp vbpc vdd vss | the channel: preamp_core, preamp_bw and preamp_bias, damping resistors from the vbp and vbpc pins to the core and a MIM behind vbpc's |
| preamp_array  | in0 to in11, out0 to out11, rstb bw0 bw1 lvl paref rset vbp vbpc vdd vss | twelve preamp_core and preamp_bw on one preamp_bias, with isolation resistors from the vbp and vbpc pins to the tiles |

## 2. Results

The table below is written by `make datasheet` (`tools/datasheet.py`) from
the values of the sign-off runs under build/signoff and from the model's
records, and names each run by its date and commit. The corners are typ (tt,
1.20 V, 27 C), slow (ss, 1.08 V, 60 C), fast (ff, 1.32 V, -20 C), cold (ss,
1.08 V, -20 C) and hot (ff, 1.08 V, 60 C), each with its own passives; the
block configurations run typ, hot and cold. The whole channel is drawn, and
every row of `signoff/preamp.toml` runs on its reduced extraction, so signoff
labels it "layout". The ENC is an estimate from .noise with reset open. The
charge gain, rise time and linearity rows at the end are the model's sweeps
(`make model`) on the same revision. The linearity row of the sign-off run
is detrended, and linearity_raw gives the same figure with the leakage ramp
kept. A row with its own settings (the pad on the bias pins, cpad) has a
line for each setting.

<!-- begin results -->
<!-- generated by make datasheet (tools/datasheet.py); do not edit -->

| Figure | Unit | Limit | typ | slow | fast | cold | hot | View | Run |
|---|---|---|---|---|---|---|---|---|---|
| Charge gain, 12 fC, 50 pF, BW=00 | mV/fC | 1.6 to 2.4 | 2.07 | 1.89 | 2.24 | 1.91 | 2.20 | extracted channel | preamp |
| Rise time 0 to 90 %, 50 pF, BW=00 | ns | at most 45 | 38.0 | 37.6 | 37.1 | 35.9 | 40.1 | extracted channel | preamp |
| ENC at 50 pF, estimate from .noise | e rms | at most 2200 | 1464 | 1549 | 1341 | 1351 | 1562 | extracted channel | preamp |
| Gain deviation from 12 fC, 2 to 40 fC | % | at most 3 | 0.100 | 0.562 | 0.063 | 0.326 | 0.260 | extracted channel | preamp |
| Recovery to 1 mV of baseline | ns | at most 100 | 19.0 | 23.0 | 37.0 | 28.0 | 41.0 | extracted channel | preamp |
| Channel and bias power, 1.2 V, 27 C | mW | at most 1.2 | 1.04 |  |  |  |  | extracted channel | preamp |
| ENC at 50 pF, typical | e rms | at most 1800 (stretch) | 1464 |  |  |  |  | extracted channel | preamp |
| Gain change, 1.08 to 1.32 V | % | at most 2 (stretch) | 1.72 |  |  |  |  | extracted channel | preamp |
| Out step from power-up, 12 fC, typical | mV | 19.2 to 28.8 | 24.8 |  |  |  |  | extracted channel | preamp |
| Out step from power-up, 12 fC | mV | 19.2 to 28.8 | 24.8 | 22.6 | 26.9 | 22.9 | 26.4 | extracted channel | preamp |
| Overshoot with a 10 pF strip | % | at most 5 | 0 | 0 | 0 | 0 | 0 | extracted channel | preamp |
| Ready after a supply ramp | us | at most 1000 | 518 | 567 | 485 | 590 | 497 | extracted channel | preamp |
| Model against transistors, rise time | % | at most 15 | 1.22 | 0.122 | 1.26 | 1.13 | 0.416 | model and extracted channel | preamp |
| Rise time, BW=01 | ns | none | 39.5 | 39.2 | 38.6 | 37.4 | 41.6 | extracted channel | preamp |
| Rise time, BW=10 | ns | none | 41.0 | 40.7 | 40.0 | 39.0 | 43.0 | extracted channel | preamp |
| Rise time, BW=11 | ns | none | 42.5 | 42.2 | 41.4 | 40.5 | 44.4 | extracted channel | preamp |
| Pedestal at reset release | mV | at most 1.5 | 0.380 | 0.167 | 0.715 | 0.116 | 0.531 | extracted channel | preamp |
| Swing back with reset held, 10 pF | % | at most 45 | 0.041 | 0.155 | 0.005 | 0.164 | 0.004 | extracted channel | preamp |
| Swing back with reset held, 10 pF, damped loop | % | at most 15 | 0.041 | 0.155 | 0.005 | 0.164 | 0.004 | extracted channel | preamp |
| Recovery to 1 mV after 100 fC, 50 pF | ns | at most 100 | 63.1 | 68.4 | 56.8 | 83.5 | 59.7 | extracted channel | preamp |
| 10 mV supply step as input charge | fC | at most 0.2 | 0.074 | 0.095 | 0.049 | 0.146 | 0.160 | extracted channel | preamp |
| Model against transistors, gain at 12 fC | % | at most 3 | 0.204 | 0.806 | 0.351 | 0.232 | 0.751 | model and extracted channel | preamp |
| Model against transistors, gain at 260 fC | % | at most 5 | 0.220 | 0.049 | 0.074 | 0.135 | 0.098 | model and extracted channel | preamp |
| Model charge gain, 12 fC, 50 pF, BW=00 | mV/fC | 1.6 to 2.4 | 2.06 | 1.87 | 2.23 | 1.91 | 2.18 | model and extracted channel | preamp |
| Channel and bias power | mW | none | 1.04 | 0.908 | 1.07 | 0.727 | 1.04 | extracted channel | preamp |
| Supply current | mA | none | 0.866 | 0.840 | 0.811 | 0.673 | 0.959 | extracted channel | preamp |
| Gain deviation from 12 fC, leakage ramp kept | % | none | 0.415 | 0.584 | 1.18 | 0.351 | 1.62 | extracted channel | preamp |
| Drift of Out with reset open | mV/us | none | 0.042 | 0.013 | 0.112 | 0.015 | 0.150 | extracted channel | preamp |
| lvl mode, baseline against paref, slope | V/V | 0.7 to 0.95 | 0.826 | 0.822 | 0.807 | 0.844 | 0.755 | extracted channel | preamp |
| lvl mode, charge gain, +12 fC, 50 pF | mV/fC | 1.6 to 2.4 | 2.06 | 1.87 | 2.23 | 1.91 | 2.11 | extracted channel | preamp |
| lvl mode, gain deviation, +2 to +40 fC | % | at most 3 | 0.290 | 0.599 | 0.205 | 1.55 | 1.76 | extracted channel | preamp |
| lvl mode, rise time, +12 fC, 50 pF | ns | at most 45 | 36.4 | 36.2 | 35.6 | 35.9 | 37.5 | extracted channel | preamp |
| lvl mode, ENC at 50 pF, estimate from .noise | e rms | at most 2200 | 1514 | 1598 | 1386 | 1375 | 1634 | extracted channel | preamp |
| lvl mode, back to 1 mV of baseline after reset | ns | at most 200 | 70.7 | 66.4 | 70.4 | 52.8 | 78.6 | extracted channel | preamp |
| lvl mode, negative charge within 3 % of the -12 fC gain | fC | none | 64.3 | 43.7 | 74.3 | 71.6 | 32.0 | extracted channel | preamp |
| vbp pin's loop resistance at resonance (cpad=0) | ohm | at least 0 | 42.8 | 43.9 | 40.5 | 43.9 | 40.9 | extracted channel | preamp |
| vbp pin's loop resistance at resonance (cpad=1p) | ohm | at least 0 | 19.8 | 19.1 | 21.1 | 19.0 | 20.4 | extracted channel | preamp |
| vbpc pin's loop resistance at resonance (cpad=0) | ohm | at least 0 | 53.0 | 57.7 | 48.2 | 56.2 | 49.0 | extracted channel | preamp |
| vbpc pin's loop resistance at resonance (cpad=1p) | ohm | at least 0 | 26.1 | 26.6 | 25.0 | 27.1 | 24.8 | extracted channel | preamp |
| vbp pin's loop quality factor (cpad=0) |  | at most 2 | 0.367 | 0.387 | 0.394 | 0.380 | 0.384 | extracted channel | preamp |
| vbp pin's loop quality factor (cpad=1p) |  | at most 2 | 1.03 | 1.17 | 0.855 | 1.17 | 0.929 | extracted channel | preamp |
| vbpc pin's loop quality factor (cpad=0) |  | at most 2 | 0.376 | 0.325 | 0.438 | 0.327 | 0.438 | extracted channel | preamp |
| vbpc pin's loop quality factor (cpad=1p) |  | at most 2 | 0.678 | 0.690 | 0.708 | 0.646 | 0.732 | extracted channel | preamp |
| Out peak to peak, no charge, reset open | mV | at most 0.2 | 0.030 | 0.015 | 0.052 | 0.010 | 0.048 | extracted channel | preamp |
| Out peak to peak, no charge, reset held | mV | at most 0.2 | 0.022 | 0.031 | 0.012 | 0.040 | 0.012 | extracted channel | preamp |
| LU.b violations |  | at most 0 | 0 |  |  | 0 | 0 | extracted | core |
| Wide-metal spacing violations |  | at most 0 | 0 |  |  | 0 | 0 | extracted | core |
| Core with its bias, rise time, 50 pF | ns | at most 45 | 37.7 |  |  | 35.6 | 39.8 | extracted | core |
| LU.b violations |  | at most 0 | 0 |  |  | 0 | 0 | extracted | bw |
| Wide-metal spacing violations |  | at most 0 | 0 |  |  | 0 | 0 | extracted | bw |
| BW bit 1 over bit 0, capacitance |  | 1.9 to 2.1 | 1.99 |  |  | 1.99 | 1.99 | extracted | bw |
| BW bit 0 capacitance | fF | none | 96.9 |  |  | 107 | 87.1 | extracted | bw |
| BW bit 1 capacitance | fF | none | 193 |  |  | 212 | 173 | extracted | bw |
| LU.b violations |  | at most 0 | 0 |  |  | 0 | 0 | extracted | bias |
| Wide-metal spacing violations |  | at most 0 | 0 |  |  | 0 | 0 | extracted | bias |
| Input device copy, gm | mS | 14 to 19 | 16.7 |  |  | 16.4 | 16.6 | extracted | bias |
| LU.b violations |  | at most 0 | 0 |  |  | 0 | 0 | extracted | channel |
| Wide-metal spacing violations |  | at most 0 | 0 |  |  | 0 | 0 | extracted | channel |
| Charge gain, 12 fC, 50 pF, BW=00 | mV/fC | 1.6 to 2.4 | 2.06 | 1.87 | 2.23 | 1.91 | 2.18 | model | model |
| Rise time 0 to 90 %, 50 pF, BW=00 | ns | at most 45 | 38.5 | 37.7 | 37.6 | 36.3 | 40.3 | model | model |
| Gain deviation from 12 fC, 2 to 40 fC | % | at most 3 | 0.107 | 0.422 | 0.251 | 0.352 | 0.216 | model | model |

The runs named in the table are listed below.

| Run | Made by | Result |
|---|---|---|
| preamp | signoff run signoff/preamp.toml, 2026-12-25 19:50 UTC, commit 88b7ccc2aa | verdict PASS (signoff 1.6c) |
| core | signoff run signoff/core.toml, 2026-12-25 19:10 UTC, commit 88b7ccc2aa | verdict PASS (signoff 1.6c) |
| bw | signoff run signoff/bw.toml, 2026-12-25 19:11 UTC, commit 88b7ccc2aa | verdict PASS (signoff 1.6c) |
| bias | signoff run signoff/bias.toml, 2026-12-25 19:11 UTC, commit 88b7ccc2aa | verdict PASS (signoff 1.6c) |
| channel | signoff run signoff/channel.toml, 2026-12-25 19:12 UTC, commit 88b7ccc2aa | verdict PASS (signoff 1.6c) |
| model | make model, 2026-12-25 | records in model/records |

<!-- end results -->

The three planted circuit faults are caught by
`signoff run signoff/preamp.toml`: the reset gate's PMOS on the wrong phase
by release_pedestal, a feedback MIM drawn at the sampling load's size by
model_gain, and the PMOS of the switch from x to Out on its NMOS's phase by
paref_tracking. The planted layout
fault (an input row's drains left open) is caught by LVS in
`signoff run signoff/core.toml`. `signoff/pending`, which CI prints, lists
the parts of the drawn array and of the next release's review findings that
are not built yet. On an earlier revision, with the core drawn and the bias and
bandwidth blocks on their schematics, every testbench was also run once at
twelve crossings outside the locked corners and met every row (design notes,
section 17); that has not been rerun on the whole drawn channel.

The datasheet (`doc/datasheet.rst`) gives these figures with their runs, the
main curves, the noise by source and the mismatch rows. The port note
(`doc/port_note.rst`) maps every device of the 2.5 V original to its SG13G2
counterpart and gives the single-polarity dynamic range.

### 2.1 Twelve-channel array

`cells/preamp_array.sp` is the test chip's array: twelve explicit
preamp_core and preamp_bw instances on one preamp_bias, with rstb, bw0, bw1,
lvl, paref and rset shared and the vbp and vbpc pins on their board
capacitors. The tiles reach the two pins through 10 um by 2 um rppd
resistors (about 59 ohm), which damp the bond wire and set the crosstalk
(design notes, section 49). `signoff/array.toml` extracts the drawn leaf
blocks and takes the wiring between them from the schematic, because the
array itself is not drawn yet. The figures below come from the CI run of
commit 4a0ded5 (`signoff run signoff/array.toml`, extracted blocks).

| Row | Limit | typ | slow | fast | cold | hot |
|---|---|---|---|---|---|---|
| Fanout, worst of 128 cores against one, % | -2 to 2 | -0.365 | -0.187 | -0.542 | -0.144 | -0.953 |
| Step of the channel furthest from 24 mV, 12 fC, mV | 19.2 to 28.8 | 24.64 | | 26.67 | 22.86 | 25.99 |
| Crosstalk, 260 fC into channel 5, fC | at most 1 | 0.364 | | 0.324 | 0.511 | 0.496 |
| 10 mV supply step, worst channel, fC | at most 0.2 | 0.085 | | 0.061 | 0.137 | 0.176 |
| Power per channel, bias shared, mW | at most 1.2 | 0.857 | | | | |
| Gain spread, three seeds, % | at most 3 | 0.205 to 0.405 | | | 0.196 to 0.373 | |
| Rise-time spread, three seeds, ns | reported | 0.417 to 0.499 | | | 0.358 to 0.386 | |
| Ready after 1 us and 100 us ramps, three samples, us | at most 1000 | 515 to 521 | | | 581 to 595 | |

The fanout testbench also prints the bias current and the load line's gate
current. With 128 cores the bias draws 165.1 uA at typ (165.5 uA with one
core), and the line carries 346 nA at typ and 1.02 uA at hot.

## 3. Layout

The core (preamp_core, which holds preamp_amp and preamp_fb) is drawn by
`layout/preamp_core.tcl` in Magic from the kit's device generators. The input
device lies in two rows of 100 fingers with a dummy at each end, under the
cascode and aux rows, with the PMOS load in its n-well above. Cf, the aux
compensation MIM, the reset gate with its phase inverters and the Out MIM
form the column on the In side, and the A0 resistor is four rppd segments on
the right. The phase generator of the baseline reference mode stands in two
row pairs left of the reset switches, and the switch from x to Out in a band
of its own under them, its PMOS in an n-well tied to x. The reset gate's lead network (xcd, a 26 um MIM, and xrd, one
rppd segment beside it) stands left of that column, and the gate has In on
the shared middle drain of its two fingers, so In carries one drain of each
device.

![preamp_core layout](doc/preamp_core_layout.png)

The figures of the drawn core below come from `signoff run signoff/core.toml`
on this revision.

| Check | Result |
|---|---|
| Area | 8844 um2 |
| DRC, kit deck | 0 errors |
| LVS | match |
| Wiring capacitance | 973 fF |
| LU.b and wide-metal spacing, `layout/rules.py` | 0 and 0 violations |
| Rise time of the core with its bias, 50 pF | 37.5 ns typ, 40.8 ns hot, 34.6 ns cold (limit 45 ns) |
| Planted layout fault (an input row's drains left open) | caught by LVS |

The netlist that the testbenches simulate is Magic's extraction reduced by
`tools/reduce_extraction.py`. Identical fingers in parallel become one
instance with m, and the floating body node that Magic leaves under each
resistor segment joins its strongest neighbour. On the core testbench at
typical it gave the same rise time as the flat extraction (34.40 ns, design
notes, section 19) at about a tenth of the run time, and signoff checks that
it matches the schematic.

The bias generator (preamp_bias) is drawn by `layout/preamp_bias.tcl` and
signed off alone by `signoff/bias.toml`. It is 71.65 um by 135.82 um. xcf3,
the 58 um MIM of the vbnc filter, stands on the vss rail at the bottom, and
xrf3 (40 rhigh segments) lies under it over the substrate. The bottom plate
of xcf3 is tied to vss, and its top plate is vbnc. The transistors stand
above xcf3 under the vdd rail. From the bottom up they are the row of the
reference pair with the NMOS mirror of the vbp driver beside it, the row of
their cascodes, the start-up and cascode-bias NMOS, a band of Metal3 bus
lines (one line a net) and the PMOS units and cascodes in one n-well. Lines
to the rows run in Metal4 channels at the left edge and right of the NMOS
mirror. The ports are placed as the table below gives, for the assembly of
the channel.

| Port | Layer | Place |
|---|---|---|
| vbnc | Metal4 | bottom edge, x = 43.22 um, 0.6 um wide |
| vbp | Metal4 | bottom edge, x = 62.47 um, 0.6 um wide |
| vbpc | Metal4 | bottom edge, x = 63.47 um, 0.6 um wide |
| rset | Metal4 | top edge, x = 1.0 um, 0.6 um wide |
| vdd | Metal3 | rail along the top edge, y = 133.82 to 135.82 um |
| vss | Metal3 | rail along the bottom edge, y = 0 to 2.0 um |

The input transconductance is set by ratios that cross from the bias to the
core, so the replicas are drawn as the core draws the devices that they
copy. xn1 and xn2 are fingers of 10 um by 0.13 um, the input device's, with
vertical gates contacted at the top, drains on Via1 over the middle half of
each column and a Metal3 strap, and each xn1 source tied down to the
substrate tie below in Metal1, exactly as in the input device's rows. xn2
adds Via1 on the lowest fifth of its sources for rset. The 45 fingers form
one row of dummy, 10 xn2, 1 xn1, 10 xn2, 3 xn1, 10 xn2, 1 xn1, 10 xn2 and
dummy, symmetric about its centre, so both devices share one centroid.
xn3 and xn4 (7 um by 0.3 um) form a row of dummy, 4, 1, 4 and dummy centred
over it.

The PMOS row holds, between two dummies, three units of xpd, then xp1, xp2
and xpm, three more units of xpd, xp6 and the quarter units xp5 and xp5d, so
the centroid of xpd is that of xp2. The full units are fingers of 5 um by 2
um, those of the load xm4. The gates are joined in four strips at the bottom
(vbp on each group of xpd, vbpr on xp1 to xpm and on xp6 to xp5d), and the
sources are tied to the n-well tie as xm4's are. The cascodes (5 um by 0.3
um, the fingers of xm3) stand each above its own unit between two dummies,
joined to it straight in Metal2. The NMOS mirror of the vbp driver is drawn
beside the xn1 row in fingers of 10 um by 2 um, xnm between the two groups
of three xnd fingers with a dummy at each end. Its cascodes xnmc and xndc
(10 um by 0.5 um) stand in the row above, each group over its own device.
Note that the core's fingers share diffusion with their neighbours along
rows of 20 to 100, whereas each group in the bias has a diffusion of its
own, 0.24 um from the next, so the fingers at the ends of a group are the
only ones that differ in their surroundings.

The figures below come from `signoff run signoff/bias.toml` on this
revision. The bias testbench feeds a copy of the input device, diode
connected, from vbp and vbpc through copies of xm4 and xm3, with the board
capacitors on both lines.

| Check | Result |
|---|---|
| Area | 9731.5 um2 |
| DRC, kit deck | 0 errors |
| LVS | match |
| LU.b and wide-metal spacing, `layout/rules.py` | 0 and 0 violations |
| Input device copy's gm, Rset 4.42 kohm | 16.70 mS typ, 16.59 mS hot, 16.41 mS cold (limit 14 to 19 mS) |

The bias is simulated from Magic's own netlist. Its reduced netlist loses
the capacitance of the resistor bodies and fails signoff's check (design
notes, section 31), while the bias testbench is a single operating point.

The bandwidth block (preamp_bw) is drawn by `layout/preamp_bw.tcl` and signed
off alone by `signoff/bw.toml`. Its three 100 fF MIM units stand in one row,
one unit of bit 0 between the two of bit 1, so a gradient along the row
cancels in the ratio of the bits. Each unit has its own 2/0.13 switch under
it, so bit 1 is exactly two copies of bit 0. The four inverters stand at the
left, NMOS on the vss tie and PMOS under the vdd tie, and Out is a TopMetal1
bar across the top plates. The figures below come from
`signoff run signoff/bw.toml` on this revision, on Magic's extraction.

| Check | Result |
|---|---|
| Area | 919 um2 |
| DRC, kit deck | 0 errors |
| LVS | match, 14 devices |
| Wiring capacitance | 33.8 fF |
| LU.b and wide-metal spacing, `layout/rules.py` | 0 and 0 violations |
| Capacitance added by bit 0 at 1 MHz | 96.9 fF typ, 87.1 fF hot, 106.7 fF cold |
| Capacitance added by bit 1 at 1 MHz | 192.6 fF typ, 172.9 fF hot, 212.1 fF cold |
| Ratio of bit 1 to bit 0 | 1.987 typ, 1.986 hot, 1.988 cold (limit 1.9 to 2.1) |

The channel (preamp) is assembled by `layout/preamp.tcl` from the three
blocks' GDS files, which pass through unchanged, and draws the damping
resistors and vbpc's MIM itself. It is 165.03 um by 226.97 um. The bias generator stands unrotated over the right part of the
core. The bandwidth block stands left of the core with its Out bar level
with the top plate of the core's Out capacitor, and a TopMetal1 bar joins
the two. vbp and vbpc leave the core upward in Metal2 and vbnc in Metal4,
all away from In, which ends in the lower half of the core. xrisp and
xrispc stand in a row just over the core, each straight over the core's pin
of its line, which enters its lower contact. From the upper contacts, vbp
rises into the bias's pin placed straight over the core's, while vbpc and
vbnc cross to their pins in Metal3 tracks under the bias's vss rail. vbp and
vbpc also run on in Metal3 to the channel's right edge, where their pins
take the bond wires of the board capacitors. xcpct (38 um by 70 um) stands
between the supply spines and the bias, its top plate brought down to
xrispc's lower contact in TopMetal1 and its bottom plate tied to the vdd
spine in Metal5. vdd and vss
rise to the bias's rails in two Metal3 spines between the bandwidth block
and the core. In enters from the left in TopMetal1 under xcd, rstb, lvl and
paref from the left edge in Metal2, bw0 and bw1 in Metal4, and rset leaves
the top of the bias.

The channel's ports are placed as the table below gives, in the channel's
coordinates, whose origin is that of the core.

| Port | Layer | Place |
|---|---|---|
| in | TopMetal1 | bar at y = 0.85 um, 1.7 um wide, from x = -5.0 um to Cf's plate |
| out | TopMetal1 | bar at y = 74.12 um from the bandwidth block to the core's Out capacitor |
| rstb, paref, lvl | Metal2 | left edge, y = 39.01, 43.01 and 57.31 um |
| bw1, bw0 | Metal4 | left edge, y = 60.6 and 61.4 um |
| rset | Metal4 | top edge, x = 11.93 um, 0.6 um wide |
| vbpc | Metal3 | right edge, y = 83.51 um, 0.6 um wide |
| vbp | Metal3 | right edge, y = 85.01 um, 0.6 um wide |
| vdd | Metal1 | at the vdd spine, x = -37.41 um, y = 66.57 um |
| vss | Metal1 | at the vss spine, x = -34.41 um, y = 36.71 um |

![preamp layout](doc/preamp_layout.png)

The channel's rows run in `signoff/preamp.toml` on its reduced extraction,
and `signoff/channel.toml` holds the assembly's DRC, LVS and rule script.
The figures below come from `signoff run signoff/channel.toml` and from
`make extract` on this revision.

| Check | Result |
|---|---|
| Area | 37457 um2 |
| DRC, kit deck | 0 errors |
| LVS | match |
| Wiring capacitance, Magic | 1792 fF |
| Wiring capacitance kept by `tools/reduce_extraction.py` | 1589 fF (602 fingers as 122 devices, 47 resistor bodies tied) |
| LU.b and wide-metal spacing, `layout/rules.py` | 0 and 0 violations |

The reduction drops the capacitance of the resistor bodies to the n-well or
substrate under them, which the kit's resistor models already hold (design
notes, section 31). Every body of xrf3, xra and xrd joins vss, each with at
least 89 % of its coupling on that net. The bodies of xrisp and xrispc join
vss with 72 % of theirs, and nearly all of the rest couples to their own two
ends.

### 3.1 Ratios across blocks

The input device's transconductance rests on the bias generator's replicas
of it (xn1 and xn2). The load current rests on the 6:40 mirror from the
vbp driver xpd to xm4, and xpd carries six unit currents, copied from xp2
through xpm and the 1:6 NMOS mirror xnm to xnd. The bias draws its replicas
as the core draws the devices that they copy (fingers of 10 um by 0.13 um
and of 5 um by 2 um, the same contacts and straps, dummies at the group
ends). The assembly places the bias unrotated, so every finger of both
ratios has its gate vertical and its current along x, as the table below
gives for the drawn channel. The centroids are those of the gate areas in
the channel's GDS. xmia, the aux stage's current source, is drawn at 4 um
and is no copy of the unit, because its current sets only the aux stage's
bias.

| Ratio | Core side | Bias side | Distance between centroids |
|---|---|---|---|
| Input device to replicas | xm1, 200 fingers and 4 dummies in two rows, centroid (51.4, 12.3) um | xn1 and xn2, 45 fingers in one common-centroid row, centroid (31.7, 159.0) um | 148 um |
| Load to vbp driver | xm4, 40 fingers in two rows, centroid (48.7, 69.4) um | xpd, 6 fingers, three on each side of xp1, xp2 and xpm, centroid (33.4, 206.6) um | 138 um |

The surroundings differ in one point. The core's fingers share diffusion
with their neighbours along rows of 20 to 100, while each group in the bias
has a diffusion of its own, so the bias's end fingers see a different
diffusion edge. A process gradient also acts over the 138 to 148 um between
the two ends of each ratio. The kit's mismatch model is random only, so
neither effect is simulated. The bias testbench and the channel's rows check
both ratios as drawn and extracted.

## 4. Model

`model/preamp.va` is a Verilog-A model of the channel, compiled by OpenVAF.
It holds the input transconductance against a load law on Out (open-loop
gain, a knee where the load leaves saturation and a clip level at each side),
the Out capacitance, the feedback and input capacitances, a reset
conductance set by the rstb voltage and the two bandwidth capacitors. The
model testbench (`model/bench.py`, run by signoff at every corner) takes the
parameters from block simulations of the extracted channel at that corner
(`model/blocks_ac.sp` for the admittances, `model/blocks_dc.sp` for the
open-loop DC transfer and the reset switch, fitted by `model/fit.py`), then
runs the tran case on the model and on the transistors at 12 fC and 260 fC.

`make model` runs the sweeps that are too long for CI at every corner:
detector capacitance from 10 to 200 pF, and charge from 2 to 260 fC, on the
model and on the whole extracted channel, with the ENC from the noise
testbench. It rewrites the records in `model/records/` and took 2284 s.
`make datasheet` draws the datasheet's curves and tables from those records
and from the sign-off runs' values.

## 5. Use

The main job is a charge-injection transient at one corner. The second command
builds the layout, runs the tests of the project's own scripts, and then the
sign-off of every configuration in `signoff/`.

```
make tran CORNER=slow Q=12f CDET=50p BW=00
make test
```

`make noise CORNER=typ` runs the noise testbench, `make model` and
`make datasheet` rebuild the model's sweeps and the datasheet, `make margins CORNER=hot`
prints the stack devices' drain voltages against their saturation voltage on
the schematic, and `make layout` and `make extract` build every block's GDS,
the channel's, and the reduced netlists of the core and of the channel under
build/. The sign-off tool that the project needs is
`signoff`, which is installed on the design machine with ngspice, OpenVAF,
Magic, KLayout and the IHP SG13G2 PDK. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`. `.ci/run` installs the Python packages
(pytest, numpy, matplotlib, klayout) and runs `make test` on a clean clone.
`make test` signs off the channel (`signoff/preamp.toml`) while the unit
tests and the other configurations, the array's first, run in turn beside
it at a lower priority, both on every core. On a clean clone of commit
247e429 that took 2850 s (47.5 minutes) on the 8-core design machine, with
366 tests, over the 30-minute aim. The channel's rows took 1825 s and its
planted faults 934 s, while the unit tests took 1735 s at the lower
priority and the array's rows 920 s after them, so both lanes ended
together. The same arrangement took 1663 s at commit 4a0ded5, before the
testbenches of the bias pins (design notes, section 55).

Every testbench uses a board resistor Rset of 4.42 kohm (E96) from rset to
ground. It was chosen from the simulated input transconductance at typical,
and every bias current scales with its inverse.
