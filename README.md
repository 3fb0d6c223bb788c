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
| preamp_fb     | in out rstb lvl paref vdd vss           | 400 fF feedback MIM, transmission-gate reset, phase inverters, baseline reference switches and their phase generator |
| preamp_bw     | out bw0 bw1 vdd vss                     | 100 fF and 200 fF MIMs switched to ground |
| preamp_bias   | rset vbp vbpc vbnc vdd vss              | constant-gm beta multiplier, start-up, cascode references, bias filters |
| preamp_core   | in out rstb lvl paref vbp vbpc vbnc vdd vss | preamp_amp and preamp_fb |
| preamp        | in out rstb bw0 bw1 lvl paref rset vdd vss | the channel: preamp_core, preamp_bw and preamp_bias |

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
(`make model`); the linearity row of the sign-off run is detrended, and
linearity_raw gives the same figure with the leakage ramp kept.

<!-- begin results -->
<!-- end results -->

Both planted circuit faults are caught by `signoff run signoff/preamp.toml`:
the reset gate's PMOS on the wrong phase by release_pedestal, and a feedback
MIM drawn at the sampling load's size by model_gain. The planted layout
fault (an input row's drains left open) is caught by LVS in
`signoff run signoff/core.toml`. `signoff/pending`, which CI prints, is
empty. On an earlier revision, with the core drawn and the bias and
bandwidth blocks on their schematics, every testbench was also run once at
twelve crossings outside the locked corners and met every row (design notes,
section 17); that has not been rerun on the whole drawn channel.

The datasheet (`doc/datasheet.rst`) gives these figures with their runs, the
main curves, the noise by source and the mismatch rows. The port note
(`doc/port_note.rst`) maps every device of the 2.5 V original to its SG13G2
counterpart and gives the single-polarity dynamic range.

## 3. Layout

The core (preamp_core, which holds preamp_amp and preamp_fb) is drawn by
`layout/preamp_core.tcl` in Magic from the kit's device generators. The input
device lies in two rows of 100 fingers with a dummy at each end, under the
cascode and aux rows, with the PMOS load in its n-well above. Cf, the aux
compensation MIM, the reset gate with its phase inverters and the Out MIM
form the column on the In side, and the A0 resistor is four rppd segments on
the right. The reset gate's lead network (xcd, a 26 um MIM, and xrd, one
rppd segment beside it) stands left of that column, and the gate has In on
the shared middle drain of its two fingers, so In carries one drain of each
device.

![preamp_core layout](doc/preamp_core_layout.png)

The figures of the drawn core below come from `signoff run signoff/core.toml`
on this revision.

| Check | Result |
|---|---|
| Area | 8596 um2 |
| DRC, kit deck | 0 errors |
| LVS | match |
| Wiring capacitance | 856 fF |
| LU.b and wide-metal spacing, `layout/rules.py` | 0 and 0 violations |
| Rise time of the core with its bias, 50 pF | 35.5 ns typ, 38.6 ns hot, 33.1 ns cold (limit 45 ns) |
| Planted layout fault (an input row's drains left open) | caught by LVS |

The netlist that the testbenches simulate is Magic's extraction reduced by
`tools/reduce_extraction.py`. Identical fingers in parallel become one
instance with m, and the floating body node that Magic leaves under each
resistor segment joins its strongest neighbour. On the core testbench at
typical it gave the same rise time as the flat extraction (34.40 ns, design
notes, section 19) at about a tenth of the run time, and signoff checks that
it matches the schematic.

The bias generator (preamp_bias) is drawn by `layout/preamp_bias.tcl` and
signed off alone by `signoff/bias.toml`. It is 331.9 um by 143.0 um, nearly
all of it filter MIM. xcf2a and xcf2b stand on the left, xcf3 in the middle
under the transistors, and the six xcf1 units in two rows on the right. Each
filter resistor lies under its own capacitors. xrf1 and xrf2 are drawn in
n-wells tied to the vdd bottom plates above them, so their bodies are vdd as
in the schematic, and xrf3 lies over the substrate under the vss plate of
xcf3. The top plates are the filtered lines. The ports are placed as the
table below gives, for the assembly of the channel.

| Port | Layer | Place |
|---|---|---|
| vbpc | Metal4 | bottom edge, x = 20.73 um, 0.6 um wide |
| vbnc | Metal4 | bottom edge, x = 110.42 um, 0.6 um wide |
| vbp | Metal4 | bottom edge, x = 183.67 um, 0.6 um wide |
| rset | Metal4 | top edge, x = 69.2 um, 0.6 um wide |
| vdd | Metal3 | rail along the top edge, y = 141.0 to 143.0 um |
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
over it. The PMOS units xp6, xp1, xp2 and the quarter unit xp5 are fingers of
5 um by 2 um, those of the load xm4, in one row between two dummies, with
their gates on a joined strip at the bottom and their sources tied to the
n-well tie as xm4's are. Their cascodes (5 um by 0.3 um, the fingers of xm3)
stand each above its own unit between two dummies. Note that the core's
fingers share diffusion with their neighbours along rows of 20 to 100,
whereas each group in the bias has a diffusion of its own, 0.24 um from the
next, so the fingers at the ends of a group are the only ones that differ in
their surroundings.

The figures below come from `signoff run signoff/bias.toml` on this
revision. The bias testbench feeds a copy of the input device, diode
connected, from vbp and vbpc through copies of xm4 and xm3.

| Check | Result |
|---|---|
| Area | 47462 um2 |
| DRC, kit deck | 0 errors |
| LVS | match |
| LU.b and wide-metal spacing, `layout/rules.py` | 0 and 0 violations |
| Input device copy's gm, Rset 4.22 kohm | 16.88 mS typ, 16.23 mS hot, 17.00 mS cold (limit 14 to 19 mS) |
| Capacitance from vbp to vss, Magic's extraction | 26.2 fF |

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
blocks' GDS files, which pass through unchanged. The bias generator stands
over the core, and the bandwidth block beside the core's Out capacitor, whose
top plate takes the block's Out bar. vbpc, vbnc and vbp leave the core at its
top edge and reach the bias in two Metal3 tracks under its vss rail, so no
bias line comes near In, which ends in the lower half of the core. vdd and
vss rise to the bias's rails in two Metal3 spines between the bandwidth block
and the core. In, rstb, bw0 and bw1 enter from the left, and rset leaves the
top of the bias.

![preamp layout](doc/preamp_layout.png)

The channel's rows run in `signoff/preamp.toml` on its reduced extraction,
and `signoff/channel.toml` holds the assembly's DRC, LVS and rule script.
The figures below come from `signoff run signoff/channel.toml` and from
`make extract` on this revision.

| Check | Result |
|---|---|
| Area | 87813 um2 |
| DRC, kit deck | 0 errors |
| LVS | match, 64 devices and 8 ports |
| Wiring capacitance, Magic | 2751 fF |
| Wiring capacitance kept by `tools/reduce_extraction.py` | 1624 fF (493 fingers as 61 devices, 135 resistor bodies tied) |
| LU.b and wide-metal spacing, `layout/rules.py` | 0 and 0 violations |

The reduction drops the capacitance of the resistor bodies to the n-well or
substrate under them, which the kit's resistor models already hold (design
notes, section 31). Every body of xrf1 and xrf2 joins vdd and every body of
xrf3 and xra joins vss, each with at least 88 % of its coupling on that net.

### 3.1 Ratios across blocks

The input device's transconductance rests on the bias generator's replicas
of it (xn1 and xn2), and the load current on the 1:40 mirror from the bias
unit (xp1, xp2) to xm4. The bias draws its replicas as the core draws the
devices that they copy (fingers of 10 um by 0.13 um and of 5 um by 2 um, the
same contacts and straps, dummies at the group ends). The assembly places
the bias unrotated, so every finger of both ratios has its gate vertical and
its current along x, as the table below gives for the drawn channel. The
centroids are those of the gate areas in the channel's GDS. xmia, the aux
stage's current source, is drawn at 4 um and is no copy of the unit; its
current sets only the aux stage's bias.

| Ratio | Core side | Bias side | Distance between centroids |
|---|---|---|---|
| Input device to replicas | xm1, 200 fingers and 4 dummies in two rows, centroid (51.4, 12.3) um | xn1 and xn2, 45 fingers in one common-centroid row, centroid (90.8, 158.9) um | 152 um |
| Load to mirror unit | xm4, 40 fingers in two rows, centroid (48.7, 69.4) um | xp6, xp1, xp2 and two dummies, centroid (84.2, 199.6) um | 135 um |

The surroundings differ in one point. The core's fingers share diffusion
with their neighbours along rows of 20 to 100, while each group in the bias
has a diffusion of its own, so the bias's end fingers see a different
diffusion edge. A process gradient also acts over the 135 to 152 um between the two
ends of each ratio. The kit's mismatch model is random only, so neither
effect is simulated. The bias testbench and the channel's rows check both
ratios as drawn and extracted.

## 4. Model

`model/preamp.va` is a Verilog-A model of the channel, compiled by OpenVAF.
It holds the input transconductance against a load law on Out (open-loop
gain, a knee where the load leaves saturation and a clip level at each side),
the Out capacitance, the feedback and input capacitances, a reset
conductance set by the rstb voltage and the two bandwidth capacitors. The
model testbench (`model/bench.py`, run by signoff at every corner) takes the
parameters from block simulations of the channel at that corner
(`model/blocks_ac.sp` for the admittances, `model/blocks_dc.sp` for the
open-loop DC transfer and the reset switch, fitted by `model/fit.py`), then
runs the tran case on the model and on the transistors at 12 fC and 260 fC.

`make model` runs the sweeps that are too long for CI at every corner:
detector capacitance from 10 to 200 pF, and charge from 2 to 260 fC, on the
model and on the channel with its extracted core, with the ENC from the noise
testbench. It rewrites the records in `model/records/` and took 428 s.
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
That took 400 s on the 8-core design machine, with 324 tests.

Every testbench uses a board resistor Rset of 4.22 kohm (E96) from rset to
ground. It was chosen from the simulated input transconductance at typical,
and every bias current scales with its inverse.
