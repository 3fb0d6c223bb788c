============================
kimstrip-preamp design notes
============================

Each note records a failure met during design, its cause and its fix. Figures
are from ngspice on the schematic unless a note says otherwise.

1. Plain cascode gives too little gain
======================================

The first amplifier had a plain NMOS cascode biased from vbnc. Its open-loop
gain was 109 to 150 at typical (scratch AC run with ideal bias voltages), far
from the 500 that the charge-gain window needs.

Cause: the kit's thin-oxide NMOS has a low threshold, so the input device's
Vgs at 650 uA is only 0.27 V. That Vgs is the baseline, and the input device
and the cascode must share it. At about 0.13 V each, the input device's gm*ro
is near 15 and the cascode's near 10, so the NMOS side alone is limited to
about 20 kohm. Sweeping cascode widths of 200 to 800 um and lengths of 0.2 to
0.8 um never exceeded 28 kohm, and the output resistance rose 40 % over the
40 fC swing, which would break the linearity row.

Fix: the NMOS cascode is regulated by a small common-source stage (xma, xmac,
xmia) that holds n1 at about 0.16 V. The open-loop gain of the boosted stage
is several thousand, and a low-tempco rppd resistor on Out (xra) sets A0 near
700 at typical. The resistor was first 230 squares, which put the fast-corner
gain at 2.35 mV/fC, 2 % under its limit. At 200 squares the gain spans 1.91 to
2.31 mV/fC over the four corners. The aux stage's noise enters through 1/(gm*ro) of the input
device. A scratch closed-loop .noise run with ideal bias sources put it at
about 255 e of ENC with 20 uA in the aux stage.

2. Baseline below the planned range
===================================

The plan expected a baseline of 0.35 to 0.5 V. The simulated baseline is
0.25 V (fast), 0.27 V (typical), 0.29 V (slow) and 0.34 V (cold), from the
channel bench. The low end is set by the same low threshold as note 1. It
leaves more headroom above Out, so the PMOS load can run at 0.33 V Vdsat with
a low noise share. Since the input device moved to minimum length (note 14)
the baseline spans 0.28 V (hot) to 0.43 V (cold).

3. Beta multiplier out of weak inversion
========================================

The first bias cut ran its reference at 39 uA instead of 16 uA, with vbp
0.97 V below the supply.

Cause: the reference NMOS pair was 5 um by 1 um, strongly inverted at that
current, so the reference followed the square law instead of UT*ln(K)/Rset.

Fix: the reference NMOS devices are scaled copies of the input device (L of
0.4 um at the same current density). Their gm/Id then tracks the input
device's, which is what makes the input gm depend only on Rset and ratios.

4. Injection of the wrong polarity
==================================

The first tran bench stepped the injection source upward and measured a
negative gain (-2.06 mV/fC).

Cause: a rising step puts positive charge on the strip, which drives Out down.

Fix: every bench steps the source downward, so negative charge drives Out up
as the specification states.

5. Gate current noise of the input device
=========================================

The per-device noise of the first scratch closed-loop run (ideal bias
sources) showed the input device's
gate current shot noise (the igig term of the PSP model) at about 520 e, a
source the plan's noise table did not list. Its 1/f^2 spectrum at Out is set
by the feedback capacitor and falls off well inside the band, so it depends on
gate area and not on the rise time.

6. Bias-line noise
==================

The first noise bench gave 2694 e at typical and 2947 e at slow. The vbp
filter of the first bias cut (272 kohm and 5.4 pF) had its pole near 100 kHz,
so the mirrored reference noise stayed in band, as review finding R3 foresaw.

Fix: the vbp filter is 2.67 Mohm of rppd and 38 pF (102 us), the vbpc filter
8.8 Mohm of rhigh and 12 pF. At a fixed time constant the filter resistor's
own noise grows with the square root of R, so the lowest R that meets the
pole was chosen with the largest capacitor. The unfiltered vbnc line added
about 210 e through the boosted cascode, and a 25 us filter cuts it to about
20 e. The bias group is now 246 e of 1674 e at typical (scratch runs of the
noise testbench with tools/noise_sources.py).

7. Reference current moved by DIBL
==================================

With the first bias the input gm spread from 12.6 mS (slow) to 16.0 mS
(fast), against a goal of about 10 %.

Cause: the reference NMOS devices are 0.4 um long and their drains followed
the PMOS corner (0.30 to 0.65 V). At that length a 0.27 V Vgs gives 41 % more
current at 0.6 V Vds than at 0.27 V.

Fix: NMOS cascodes, biased from the vbnc line, hold both reference drains near
0.1 V. A self-cascode from nd was tried first and left xn1 only 6 mV of Vds.
The gm now spans 14.8 to 15.4 mS over the four corners.

8. Load in triode at slow and cold
==================================

The first bias cut left xm4 6 to 11 mV into triode at slow and cold, because
the reference diode sat at 0.74 V source-drain voltage and the load at 0.35 V.

Fix: the reference units are cascoded by one-fortieth copies of xm3, so they
see the load's Vsd. At 1.08 V and 60 C, xm3's Vsg (0.64 V) and xm4's Vdsat
(0.37 V) take 1.01 V, so vbpc must sit within about 20 mV of vss. A wide sink
holds it at 10 to 31 mV over the corners, which leaves xm4 54 mV over Vdsat at
slow with Out 0.1 V above the baseline.

9. Start-up deadlocks
=====================

Two start-up circuits failed before the present one. Pulling vbpr down could
not start the reference, because the PMOS cascodes stayed shut, and the
circuit escaped only after about 500 us. A sense on nd was satisfied by the
kick itself and left the reference stuck at the cold corner. The present
start-up senses a cascoded copy of the reference current and kicks both nd
and the cascode bias through followers that are fully off once running
(8 fA at typical).

10. Noise bench without its DC path
===================================

Run once with the 1 GH inductor removed from the noise testbench (typical,
schematic): the open-loop operating point put Out 884 mV above the baseline
and the input branch at 123 uA. The deck's check reported both and wrote no
spectrum, so tools/enc.py failed and the enc row was not measured.

11. Timestep failures at power-up
=================================

The tran testbench stopped with "timestep too small" at n1 in the slow corner,
and the start-up testbench did so on its 100 us ramp. Every testbench now uses
Gear integration with reltol 1e-4. The start-up testbench also adds a 1 Tohm
shunt on every node, because n1 has no conducting path while the bias filter
still holds vbp at the supply.

12. Slow settling at fast process, hot, low supply
==================================================

A run outside CI at ff, 60 C and 1.08 V with typical passives gave a rise time
of 51 ns, above the 45 ns limit, at a gain of 2.10 mV/fC and a gm of 14.2 mS.
There the baseline (the input device's Vgs) is only 0.21 V, the aux stage
holds n1 at 88 mV, and the input device and the cascode both sit just below
their Vdsat. The step then settles with a tail of about 22 ns instead of 14.

Fix: the cascode xm2 was narrowed from 400 um to 200 um. Its drain was a large
part of Out's capacitance, and the narrower device also settles the boosted
node faster. The Out MIM grew from 10 um to 16 um square to bring the typical
rise time back near 30 ns for noise. The crossing then gave 40.3 ns. ENC rose from 1670 e to 1728 e at typical and
from 1805 e to 1846 e at slow. The other crossings passed before the change:
ff at 1.32 V and -20 C with wcs passives (A0 923, 2.06 mV/fC) and ss at
1.08 V and 60 C with bcs passives (2.11 mV/fC).

13. Coil across Cf in the transient
===================================

The ff, 60 C, 1.08 V crossing gave 40.3 ns with the default abstol, 49.3 ns
with abstol 1e-11, and stopped with "timestep too small" at n1 with reltol
1e-5 or with typical passives. It was first read as solver sensitivity of the
floating In node and listed instead of gated.

Cause: the tran testbench carried the 1 GH coil from Out to In that the noise
testbench needs as its DC path with reset open. In a transient the coil is a
DC path across Cf, so the released channel is no longer a pure integrator and
the step settles on a slow tail that the tolerances move. Without the coil the
same deck ran at every tolerance, and at the locked corners the gain moved by
1 to 2 % and the rise time by 1 to 2 ns.

Fix: no transient carries a DC path across Cf. The noise testbench runs no
transient at all. It takes the baseline from an .op with reset held and the
gain that divides the noise from an AC run at the same open-loop operating
point, read at 100 kHz and checked flat within 2 % from 10 kHz to 1 MHz (0.4
to 0.5 % over the five corners, runs of this revision). The open-loop gain
moved to its own AC-only testbench (openloop), which keeps the coil.

14. NMOS stack out of saturation at fast process and 60 C
=========================================================

With the hot corner (ff, 1.08 V, 60 C, bcs passives) in the locked limits,
the schematic gave a rise time of 42.6 ns (limit 45 ns) and an ENC of 2087 e
(limit 2200 e). An operating point there put the baseline at 0.209 V and n1
at 0.087 V, so the input device had 87 mV against a PSP saturation voltage
of 134 mV and the cascode 122 mV against 154 mV. The aux stage's noise (xma
and xmia, about 1250 e together) reached Out through the input device's
output conductance and outweighed the load.

Cause: the baseline is the input device's Vgs, and at 0.4 um the thin-oxide
NMOS in weak inversion gives only about 0.2 V at fast process and 60 C. Two
devices in weak inversion need about 4 UT each, 0.23 V at 60 C, before any
margin.

Fix, in three steps (scratch variants run with signoff sim at hot and
typical):

* The input device is 2000 um by 0.13 um. At minimum length the halo implant
  raises the threshold, so the baseline rises to 0.277 V at hot and 0.350 V
  at typical with a slightly higher gm/Id. W*L falls from 360 to 260 um2, yet
  the input device's flicker share at hot fell from 627 e to about 460 e,
  with its gate capacitance down from 1.0 pF to 0.25 pF. The plan's budget
  asked for L of at least 0.4 um to hold the flicker noise, and the .noise
  runs show that the short device meets that aim. The reference devices of
  the bias generator follow as 1/40 and 8/40 replicas.
* The aux stage runs at four units (about 65 uA) with xma 1600 um by 0.2 um.
  Its higher gm lowers its noise, and its faster loop removes the extra
  capacitance that the boosted cascode showed on Out at hot. The rise time
  at hot fell from 42.6 to 26.4 ns and ENC from 2087 to 1910 e.
* The cascode is 400 um by 0.3 um, which lowers its saturation voltage, and
  the Out MIM grew from 16 to 20 um square to trade the spare speed for
  noise.

Result on the schematic (signoff sim, one run a corner, with xma at
1600 um): rise time 30.9 to 35.6 ns and ENC 1403 to 1707 e, both worst at
hot. xma was later narrowed to 600 um for the loop with reset held (note 18),
which raised n1. make margins on the schematic of this revision gives, at hot
and typical, n1 at 168 and 252 mV (xm1 27 and 126 mV above PSP's saturation
voltage) and the cascode at 105 and 95 mV (37 and 33 mV below it). The aim of
20 mV over the cascode's saturation voltage is therefore not met, because the
two saturation voltages (about 140 mV each) add up to more than the 0.27 V
baseline at hot. The aux loop holds the gain regardless: the open-loop
response departs from a single pole by at most 0.43 % below 10 MHz (openloop
testbench, shelf_pct, hot), and the extracted core's rise time at hot is
38.0 ns in CI. A 1500 um input device would lift the baseline by about 10 mV
more at the cost of flicker noise, and was not tried.

15. Aux loop oscillation with reset held
========================================

With the aux stage at four units and the cascode at 0.13 um, the tran
testbench at typical measured a baseline 47 mV below the operating point, and
Out rang by tens of millivolts while reset was held.

Cause: the aux loop's unity-gain frequency (gm of xma over the capacitance at
g2) rose above its second pole, at n1, where the drains of the wide input
device sit.

Fix: an 18 um square MIM (xcc) from g2 to vss sets the aux loop's dominant
pole. No ringing was seen at any of the five corners with it, and the 10 pF
stability testbench gives no overshoot.

16. Start-up stalls in mismatch samples at cold
===============================================

The startup testbench with 30 mismatch samples at the cold corner stopped
with "timestep too small" at n1 in 6 samples, about 52 us into the 100 us
ramp, where the start-up kick turns the bias on.

Cause: while the bias filter still holds vbp at the supply, n1 is held only
by junction leakage, and a long time step jumped over the kick. A 10 Gohm
shunt on every node and a 10 pA abstol each cured some samples and not all,
and a 1 Gohm shunt moved the live point itself. A waveform of a failing
sample with a 0.1 us step showed no ringing, only a quiet n1 near 1 mV.

Fix: the testbench limits the time step to 0.2 us. All 30 samples at cold
then start, ready within 690 to 695 us. The 1 Tohm shunt stays.

17. Crossings outside the locked corners
========================================

Every testbench was run once at twelve crossings of process, passives,
supply and temperature, outside CI, with the final sizes and the core
extracted from its layout (signoff sim with a scratch configuration that adds
these corners, one run each, no mismatch). All 96 runs finished without a
solver failure, and every crossing meets every locked row and the project's
own rows. The table gives the figures nearest their limits.

.. list-table::
   :header-rows: 1
   :widths: 28 8 7 7 9 9 9 9 8 8

   * - Crossing (process, supply, temperature, passives)
     - Gain mV/fC
     - Rise ns
     - ENC e
     - Linearity %
     - Recovery ns
     - Pedestal mV
     - Start-up us
     - BW=11 rise ns
     - Ringing %
   * - sf, 1.08 V, 60 C, bcs
     - 2.16
     - 36.0
     - 1570
     - 1.31
     - 48
     - 0.23
     - 468
     - 40.3
     - 23.5
   * - sf, 1.32 V, -20 C, bcs
     - 2.23
     - 33.9
     - 1354
     - 0.43
     - 19
     - 0.24
     - 466
     - 38.2
     - 31.1
   * - sf, 1.20 V, 27 C, bcs
     - 2.21
     - 35.3
     - 1476
     - 0.6
     - 36
     - 0.23
     - 465
     - 39.6
     - 28.6
   * - fs, 1.08 V, 60 C, wcs
     - 1.9
     - 35.9
     - 1587
     - 0.18
     - 35
     - 0.07
     - 686
     - 40.5
     - 26.5
   * - fs, 1.32 V, -20 C, wcs
     - 1.95
     - 33.9
     - 1362
     - 0.05
     - 16
     - 0.07
     - 678
     - 38.5
     - 30.6
   * - ss, 1.08 V, 60 C, bcs
     - 2.14
     - 34.4
     - 1562
     - 1.12
     - 59
     - 0.24
     - 488
     - 38.6
     - 16.8
   * - ss, 1.08 V, -20 C, bcs
     - 2.19
     - 33.1
     - 1358
     - 0.71
     - 63
     - 0.27
     - 491
     - 37.3
     - 3.2
   * - ss, 1.32 V, 60 C, wcs
     - 1.95
     - 34.4
     - 1547
     - 0.06
     - 21
     - 0.18
     - 685
     - 39.0
     - 28.7
   * - ff, 1.32 V, -20 C, wcs
     - 1.95
     - 34.7
     - 1370
     - 0.05
     - 15
     - 0.03
     - 646
     - 39.4
     - 31.6
   * - ff, 1.08 V, 60 C, wcs
     - 1.91
     - 38.0
     - 1607
     - 0.13
     - 22
     - 0.01
     - 642
     - 42.8
     - 29.0
   * - ff, 1.08 V, 60 C, typical
     - 2.04
     - 38.0
     - 1603
     - 0.19
     - 30
     - 0.02
     - 545
     - 42.7
     - 30.6
   * - ff, 1.32 V, 60 C, bcs
     - 2.22
     - 37.8
     - 1593
     - 0.15
     - 15
     - 0.02
     - 450
     - 42.3
     - 35.8

The stability testbench gave no overshoot at any crossing. The two cases that
stopped before the coil left the transient (ff, 1.08 V, 60 C with typical
passives, and sf with bcs passives) now run. Linearity is largest with the
slow NMOS and the small MIM at 60 C (1.31 %), where the 40 fC step is
compressed. The raw linearity, before the leakage ramp on In is removed,
reaches 1.6 % at fast process and 60 C. A first pass at the sizes before
note 18, on the schematic, gave the same picture (worst rise 35.7 ns, ENC
1710 e, linearity 1.71 %).

18. Ringing with reset held and a small strip
=============================================

With reset held the loop closes through the switch with unity feedback, and
a 10 pF strip gives it its highest crossover (about 130 MHz at fast). With
xma at 1600 um and the reset NMOS at 1 um a charge step during reset rang
with each swing 0.66 of the last, and the phase margin was 22 degrees. The
10 pF stability testbench did not see it, because it releases reset first.

Cause: the gates of xma and the drains of the input device put a pole at n1
close to the crossover, and the switch resistance with the strip adds a
second pole in the loop.

Fix: xma is 600 um and the reset NMOS 0.7 um. The held testbench measures
the swing back after the first swing. On the drawn core it gave 44 % at fast
with 800 um and 1 um, and gives 35 % now (schematic of the first sizes:
66 %). A 0.5 um switch gave 35 % as well but slowed reset recovery at cold
to 83 ns, against 67 ns now. xma at 600 um raises n1 and leaves the cascode
below its saturation voltage at hot (note 14), and the rise time at hot grew
by 0.7 ns.

19. Extracted core too slow to simulate
=======================================

The extracted core holds every finger as a device of its own (about 420),
and Magic leaves each rppd segment's body as a floating node held by
1e15 ohm. The core testbench took 3 to 4 minutes a corner with KLU and had
not passed 0.5 us after 10 minutes with the default solver, which .noise
needs. The whole channel on this netlist would not fit the CI time.

Cause and fix: tools/reduce_extraction.py writes the netlist that the
testbenches simulate. Identical fingers in parallel become one instance with
m, and each floating body joins the net it couples to most strongly (the
substrate, with about 6.4 fF against 0.1 to 1.1 fF to the others). A first
version summed the fingers into one wider device with ng. PSP then counts the
junction edges differently, and the input device's drain capacitance fell
from 1378 to 980 fF, which made the rise time at typical 30.7 ns instead of
34.4 ns. With m the core testbench gives 34.40 ns, as the flat netlist does,
in 20 s instead of 187 s. Tying the bodies alone also left the rise time
unchanged (34.40 ns). The kit scales each instance's mismatch with m*w*l, so
mismatch samples keep the right spread. signoff checks that the reduced
netlist matches the schematic and keeps Magic's capacitance.

20. Planted reset fault lost on the drawn core
==============================================

Once the channel's testbenches simulated the extracted core, the planted
reset-phase fault patched only cells/preamp_fb.sp. signoff then refused the
unchanged extraction as no extraction of the patched schematic, so the
release pedestal row gave no value and the fault counted as not caught.

Fix: the patch wires the reset gate's PMOS to rst in the schematic and in
layout/preamp_core.tcl alike, and its build step redraws and extracts the
core. On the patched copy the pedestal at typical is 1.74 mV (limit 1.5 mV)
and the Out step 17.8 mV, and CI reports the fault as caught.

21. Core rise time at hot on the first drawing
==============================================

The core configuration's own testbench (the core with its bias, 50 pF) gave
45.05 ns at hot on the schematic with the sizes that were in cells/ when the
drawing began, over the 45 ns limit before any wiring. The sizes of notes 14
and 18 bring it to 37.8 ns on the extracted core in CI.

22. Model stalled by a switched capacitor
=========================================

The first model wrote each bandwidth capacitor as a current
(cbw0*sel0)*ddt(V(out)), with sel0 a logistic of the bw0 voltage. OpenVAF
turns a time derivative multiplied by a nonlinear factor into an implicit
equation, and ngspice then took 1.6 ps steps for 0.3 us before the charge
step although Out was flat to 1 pV. The tran case took 68 s on the model
against 19 s on the transistors.

Fix: the capacitors are written in charge form, ddt(cbw0*sel0*V(out)). The
same case takes 0.4 s and gives the same rise time (35.77 ns at typical).

23. Model testbench left the reset closed
=========================================

The first block simulation read the supply from a vector that its save list
left out, so the command that releases reset set rstb to nothing and the
admittances were taken with In shorted to Out (0.39 mS across the ports).
The testbench now keeps the supply as a text variable and writes the rstb
level beside the operating point. The fit refuses an operating point with rstb
below 90 % of the supply, or with the released Out more than 5 mV from the
baseline.

24. Fault on the feedback capacitor
===================================

The planted fault draws Cf at the 14.1 um side of the 300 fF sampling load
instead of 16.3 um. On a patched copy at slow (scratch run, extracted core)
the fitted Cf fell from 447 fF to 336 fF and the model's gain rose to
2.35 mV/fC, still inside the window, because slow has the largest MIM and the
lowest gain. In the sign-off run the fault's model_gain values spanned 2.35
to 2.80 mV/fC, outside the window at four of the five corners, so the fault
is caught.

25. Noise testbench refused large strips
========================================

The first run of the model sweeps had no ENC at 150 and 200 pF at any corner.
The noise testbench writes its spectrum only when the charge gain is flat
within 2 % from 10 kHz to 1 MHz, and with a larger strip the loop's band
falls toward 1 MHz (2.1 to 2.5 % at 150 pF, 2.9 to 3.4 % at 200 pF).

Fix: above 50 pF the top of the flatness window falls as 50 pF over the
strip (250 kHz at 200 pF), and the gain is still read at 100 kHz. At 50 pF
and below the check is unchanged, and the CI ENC at typical stays 1481 e.
The rerun of make model gave every ENC point (3505 to 4386 e at 200 pF).

26. Supply step seen as charge
==============================

With reset open and no charge, a 10 mV step on vdd with 1 ns edges moved Out
by 2.07 mV at typical and 3.54 mV at hot 200 ns later, which is 1.00 fC and
1.62 fC at the charge gain of the same run (supply_step testbench, signoff
sim, extracted core with the bias on the schematic). The ENC is about
0.24 fC.

Cause: the filter capacitors of vbpc went to vss, so vbpc and with it n2
stayed put while vdd stepped, and xm4 took the whole step on its
source-drain voltage.

Fix: the vbpc filter capacitors and the body of its rhigh resistor are
returned to vdd, as those of vbp already were, so n2 follows the supply.
The same testbench then gives 0.018 fC at typical and 0.002 fC at hot. The
start-up testbench at cold gave 701.7 us, against 693 us before.

27. Mismatch samples stalled during the supply ramp at cold
===========================================================

Run with 30 mismatch samples at the cold corner, the channel testbench
stopped with a too-small timestep at vbp 5.97 us into its 10 us supply ramp
in sample 12, and the start-up testbench in sample 14, 52 us into its
100 us ramp. A probe of sample 14 showed the reference turning on at that
moment, with vbpr falling by 0.11 V in the last 2 us before the stop as
the loop regenerates. Rerun alone, the same sample passed with a 0.1 us or 50 ns step limit, with
reltol 1e-5, with a 100 Gohm shunt and with trtol=1, and also passed
unchanged with a shorter run, so the stall is numerical.

Fix: the channel and start-up testbenches run with trtol=1, which shortens
the steps where the waveform bends sharply and leaves the flat parts alone.
All 30 samples at cold then simulate in both testbenches (ready within
700.2 to 704.3 us, Out step 22.81 to 23.12 mV), and the start-up and
function mismatch rows run at cold as well as at typical.

28. Filter MIM over the kit's largest size
==========================================

The first drawing of the bias placed the four 80 um MIMs of the vbp filter as
the schematic had them. The kit's DRC deck refused all four (MIM.g, at most
5625 um2 in one MIM device), and Magic's generator also clips a cap_cmim to
30 um unless its limits are lifted.

Fix: the vbp filter capacitor is six units of 65.3 um. With the area and
edge values of the kit's generator (1.5 fF/um2 and 0.19 fF/um) that is
38.67 pF against 38.64 pF for the four 80 um units, so the 102 us time
constant of note 6 stands. The drawing script lifts the generator's 30 um
limit, and every unit meets the deck's.

29. Kit traps in the bias drawing
=================================

The first runs of the bias configuration met four traps of the kit's
generators, each fixed in layout/preamp_bias.tcl.

* LVS found no rhigh and three rppd in the layout, because Magic writes
  rhigh without nSD (7/0) and its GDS then reads back as rppd. nSD is added
  with EXTBlock after Magic has written the GDS, over the poly of xrf2 and
  xrf3 only.
* The resistor generator puts Via1 and Metal2 on every end contact by
  default, and on 0.5 um segments that Metal2 is under its minimum area
  (237 of M2.d). The segments are drawn without vias and joined in Metal1.
* The start-up sink xn6 (0.15 um by 20 um) had its gate contacts joined in
  Metal1 from end to end by the generator, 0.15 um from its dogbone drain and
  source pads (M1.b). Its gate contacts now cover the middle half of the gate
  and are not joined, and the gate is tapped over the middle.
* The diode of xn5, drawn as Metal1 from its drain up to its gate strip,
  left a notch under the minimum width (M1.a). Drain and gate now meet on
  the vbncr bus line.

30. Start-up lines shorted to the cascode drains
================================================

The first LVS run of the bias that counted every device right still found
nd and sense as one net. The Metal4 line from the gate of xnb (nd) rose to
its bus line 0.22 um beside the line that brings the drain of xp6c (sense)
down to its own, and the two overlapped over the bus band. No DRC rule
flags two lines that overlap, so LVS alone caught it.

Fix: the start-up row is placed after the PMOS rows, and each of its devices
moves right until every Metal4 line it sends up stays 0.9 um from every PMOS
line that comes down at least as far.

31. Reduced bias extraction refused
===================================

Through tools/reduce_extraction.py the bias netlist held 705.5 fF of the
1802 fF that Magic extracts, under the half that signoff requires, so no
testbench ran on it. Magic leaves the body of each of the 130 resistor
segments as a node of its own, coupled mostly to the n-well (vdd) or the
substrate (vss) under it. Tying those nodes to that neighbour turns their
capacitance into capacitance from a net to itself, which the reduction
drops.

Fix: the bias configuration simulates Magic's own netlist. The bias
testbench is one operating point, which takes seconds on it (4 s at typical,
14 s at cold, `signoff sim`). Note that a channel netlist reduced the same
way loses this capacitance as well.

32. Bandwidth testbench printed no values
=========================================

The first runs of the bandwidth block's AC testbench (bw_cap, typ,
``signoff sim`` on the extracted block) printed no capacitance. Each ``ac``
command opens a plot of its own, and a vector made in one plot is not seen
from the next, so the angular frequency made before the first analysis and
the first result were unknown in the later ones. Indexing the one-point AC
result then stopped ngspice, since it is a scalar.

Fix: each analysis reduces its result to a number at once, and the numbers
pass to the later analyses as text variables. The testbench then gave 96.9
and 192.6 fF for bit 0 and bit 1 at typ, a ratio of 1.987.

33. Noise breakdown refused the extracted channel
=================================================

The first noise run on the extracted channel (typ, ``signoff sim``) measured
no ENC. The noise testbench itself ran, but its post script
``tools/noise_sources.py`` stopped with "no noise entries for group switch".
The channel's extraction is flat, so every device is a numbered instance
right under xdut, and the groups that the script expects by instance path
(xdut.xbw, xdut.xcore.xfb, xdut.xbias) were empty.

Fix: a numbered instance right under xdut counts in one group, channel, and
the switch group is then not required. The board's Rset stays in bias. Any
other name that no group claims still lands in other. The rerun gave
1481.3 e at typ, of which 1396 e is the channel and 489 e the injection
divider.

34. Reset loop poorly damped
============================

With reset held, a 12 fC step into a 10 pF strip rang back by 29.1, 34.9 and
32.4 % at typ, fast and hot (held testbench, CI run of the signed-off core),
and after 100 fC into 50 pF Out undershot its baseline by 35 to 36 mV at typ,
fast and hot and took 120.6 ns to return within 1 mV at cold (recovery
testbench, extracted core, signoff sim at each corner).

Sweep of the reset gate
-----------------------

The reset gate's on-resistance was swept in scratch copies of the extracted
core at fast and cold. Its widths were scaled by k, and for the last rows an
rppd resistor R was placed behind a gate 32 times wider. Ron is the gate's
resistance at the operating point with reset held. The ring is the held
testbench's figure (12 fC), with the strip at 10 pF and at 50 pF, and the
recovery and undershoot are those of the recovery testbench (100 fC, 50 pF).
The table lists the runs.

.. list-table::
   :header-rows: 1
   :widths: 8 8 9 10 10 10 10 10

   * - Corner
     - k
     - R kohm
     - Ron ohm
     - Ring 10 pF %
     - Ring 50 pF %
     - Recovery ns
     - Undershoot mV
   * - fast
     - 0.5
     - 0
     - 2919
     - 29.1
     - 14.7
     - 49.3
     - 38.4
   * - fast
     - 1
     - 0
     - 1422
     - 34.9
     - 6.9
     - 26.3
     - 34.7
   * - fast
     - 2
     - 0
     - 662
     - 38.0
     - 0.0
     - 11.9
     - 30.7
   * - fast
     - 4
     - 0
     - 310
     - 36.1
     - 0.0
     - 11.6
     - 23.9
   * - fast
     - 8
     - 0
     - 146
     - 31.2
     - 0.0
     - 9.0
     - 13.1
   * - fast
     - 32
     - 0
     - 32
     - 8.7
     - 0.0
     - 5.6
     - 1.2
   * - fast
     - 32
     - 1
     - 32
     - 36.9
     - 2.7
     - 21.1
     - 41.1
   * - fast
     - 32
     - 5
     - 32
     - 24.6
     - 17.7
     - 64.8
     - 49.9
   * - fast
     - 32
     - 20
     - 32
     - 5.7
     - 15.2
     - 124.2
     - 37.5
   * - cold
     - 0.5
     - 0
     - 46256
     - 0.5
     - 2.7
     - 174.7
     - 1.1
   * - cold
     - 1
     - 0
     - 19105
     - 1.2
     - 11.5
     - 120.6
     - 8.9
   * - cold
     - 2
     - 0
     - 7703
     - 11.7
     - 17.2
     - 74.4
     - 19.2
   * - cold
     - 4
     - 0
     - 3125
     - 23.7
     - 15.1
     - 45.0
     - 24.1
   * - cold
     - 8
     - 0
     - 1257
     - 32.8
     - 6.2
     - 26.2
     - 23.2
   * - cold
     - 32
     - 0
     - 206
     - 33.1
     - 0.0
     - 11.3
     - 13.6
   * - cold
     - 32
     - 1
     - 206
     - 33.1
     - 7.0
     - 26.6
     - 33.1
   * - cold
     - 32
     - 5
     - 206
     - 17.1
     - 17.5
     - 73.0
     - 36.7
   * - cold
     - 32
     - 20
     - 206
     - 0.7
     - 10.8
     - 114.4
     - 19.8

At 16 times the width the pedestal at release reached 3.9 mV at fast and
1.2 mV at cold, and at 8 times 1.4 mV at fast (recovery testbench, Out
before the charge against the held baseline).

Cause
-----

With reset held, Out integrates the input device's current on Co and the
strip integrates the gate's current, so the loop holds two integrators. Only
Cf adds a zero to it, at 1/(Ron·Cf). Two-pole algebra puts the lowest damping
near the square root of Cf over Co (about 0.45, at gm·Ron·Cf equal to the
strip's capacitance) and higher damping at either end of Ron. The sweep shows
both ends. A large Ron damps the 10 pF strip (1.2 % at 19 kohm) but leaves a
slow pole at 1/(Ron·Cf), so the return after 100 fC at 50 pF takes 120 ns. A
small Ron damps the 50 pF strip, but at 10 pF the ring stays at 31 to 38 %
from 660 down to 150 ohm. There the loop's crossover moves up to the pole at
n1 (note 18), which the two-pole picture leaves out and which makes the
measured ring worse than its 20 %. A resistance held constant behind a strong
gate does not help, because no value from 0.5 to 40 kohm gave both a 10 pF
ring under 15 % and a return after 100 fC under 100 ns, and the strong gate
itself would inject several millivolts at release.

Fix
---

The gate now reaches Out through a lead network, xrd (rppd, 10 kohm) in
parallel with xcd (MIM, 26 um square, about 1.0 pF). With reset held the loop
sees Cf plus xcd as its capacitive feedback, which lifts the lowest damping
of the two-pole picture from about 0.45 to about 0.7 at both strips. Once
reset opens, the
node between the gate and the network follows Out, so xcd hangs on Out and
never on In. The gate was given a second finger of each device, which halves
its resistance and keeps it below xrd at every corner (7.7 kohm at cold,
0.66 kohm at fast).

The network was chosen from scratch runs of the recovery testbench at the
five corners. With the one-finger gate and a 26 um xcd the return at cold
took 106 ns. A 20 kohm xrd returned in 127 to 136 ns at slow and cold, 5 kohm
left 9 to 18 mV of undershoot, and a 20 um xcd (0.6 pF) left 6 to 16 mV. The
held testbench gave at most 0.18 % at the five corners with the chosen sizes.

Results
-------

The table compares the whole extracted channel before and after the change.
The "before" lines are one signoff sim of each testbench at each corner on a
scratch copy of the revision before the change (one-finger gate, no lead
network), and the "after" lines come from ``signoff run signoff/preamp.toml``
on the revision with the lead network and xmia at 4 um (note 35), which
leaves these figures nearly as they were.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 10

   * - Figure
     - Limit
     - typ
     - slow
     - fast
     - cold
     - hot
   * - Ring with reset held, 10 pF, before (%)
     - 45 and 15
     - 29.10
     - 12.85
     - 34.89
     - 1.15
     - 32.35
   * - Ring with reset held, 10 pF, after (%)
     - 45 and 15
     - 0.043
     - 0.158
     - 0.006
     - 0.168
     - 0.005
   * - Recovery after 100 fC, 50 pF, before (ns)
     - 100
     - 38.3
     - 74.2
     - 26.3
     - 120.6
     - 36.9
   * - Recovery after 100 fC, 50 pF, after (ns)
     - 100
     - 60.5
     - 57.9
     - 55.9
     - 77.8
     - 59.3
   * - Release pedestal, after (mV)
     - 1.5
     - 0.21
     - 0.07
     - 0.44
     - 0.03
     - 0.34
   * - ENC at 50 pF, after (e)
     - 2200
     - 1478
     - 1556
     - 1365
     - 1350
     - 1600

What the damping costs was measured on the extracted channel at typ before
xmia was changed. With In and Out held by sources in a scratch AC deck at
100 kHz and reset open, the capacitance on In rose from 2.589 to 2.591 pF,
and 2.1 fF of the 2.3 fF rise is to Out, through the open gate to the lead
node. The charge gain fell from 2.066 to 2.057 mV/fC (0.4 %), and the ENC
at 50 pF went from 1481.3 to 1478.3 e (noise testbench, signoff sim), so the
network adds no noise that the estimate shows.

35. Supply step at cold over its row
====================================

The first run of supply_step on the whole extracted channel (signoff run of
signoff/preamp.toml) gave 0.230 fC at cold against the row's 0.2 fC, and
0.06 to 0.11 fC at the other corners. The schematic gave 0.289 fC at cold
(signoff sim --schematic), so the fix of note 26, checked then at typ and
hot only, had never met the row at cold.

Cause: Out moved 0.44 mV down at cold and up by 0.12 to 0.22 mV at the
other corners, the sum of two paths of opposite sign. In the first, g2 sits
at 0.787 V at cold, which leaves xmia (5/2 um fingers, near 0.3 V of
overdrive) 0.29 V, at the edge of saturation. Its current rose by 177 nA,
0.35 %, for the 10 mV step, n1 rose by 106 uV to pass it through xma, and the
input device, at minimum length, drew more current through its DIBL, so In
and Out fell. In the second, vbpc lags the step by about 1 % through the
gate capacitance of xm3 to Out, and xm3's own output conductance lets n2 lag
further, so the load's current rises a little and Out rises. Scratch copies
of the extracted deck with xmia at 2, 3 and 4 um (same W/L) gave at most
0.230, 0.147 (cold) and 0.141 fC (hot).

Fix: xmia is drawn at 4 um with 10 um fingers, the same current as four
units. The runs of supply_step at the five corners on the redrawn channel
(signoff sim) gave 0.113, 0.024, 0.139, 0.060 and 0.147 fC at typ, slow,
fast, cold and hot. The load path now sets the worst corner.

36. Model transfer's first point off its curve
==============================================

On the whole extracted channel the model testbench stopped at slow and cold
with "Out must fall as In rises". The first point of the open-loop DC sweep
lay 0.08 mV under the second, while every later step fell by 0.03 mV. The
same first point came back when the sweep was repeated, and with reltol at
1e-5 or vntol at 1e-9, so it is not a loose tolerance. The later points
continue from their neighbour and lie on one smooth curve.

Fix: the sweep starts one step early and model/fit.py drops its first point.

37. Model knee below the baseline at fast
=========================================

With xmia at 4 um the model testbench stopped at fast with "load law out of
order": the fitted knee lay on the baseline (0.326 V). At fast the
open-loop gain falls slowly from 650 at 0.34 V to 623 at 0.44 V and then
faster, and the fit, which leaves out the 20 mV next to the baseline, put a
wide knee at or under it. The same sweep with xmia at 2 um gave nearly the
same curve (652 at 0.38 V, 641 at 0.42 V), so the fit was near its edge
before.

Fix: the knee is fitted as its height over the baseline, at least 0.1 mV,
because the model takes a0 as the gain at the baseline. At fast it then lay
0.1 mV over the baseline with a width of 0.40 V, and the model rows at fast
gave 1.38 % on the rise time, 0.29 % on the gain and 1.39 % at 260 fC
(signoff sim, model testbench). A test case with the knee under the
baseline is in tests/test_model_fit.py.

38. Ratios that cross blocks
============================

Two ratios cross from the bias generator to the core: the input device's gm
rests on the replicas xn1 and xn2, and the load current on the 1:40 mirror
from the unit (xp1, xp2) to xm4. Drawn apart, the two ends would differ in
finger shape, contacts and orientation, and the ratios would move with the
layout instead of the sizes.

Fix: the bias draws each replica as the core draws the device it copies.
xn1 and xn2 are 10 um by 0.13 um fingers with the input device's contacts,
drain vias and Metal3 strap, in one common-centroid row with dummies. The
PMOS units are 5 um by 2 um fingers with xm4's source ties and gate strip,
between dummies. The assembly places the bias unrotated, so both ends of
each ratio have vertical gates and current along x. What is left is the
diffusion edge at the ends of the bias's short groups, against the core's
long shared rows, and a process gradient over the 135 to 152 um between the
centroids (README, section 3.1, from the gate areas of the channel's GDS),
neither of which the kit's random mismatch model simulates. The bias
testbench (input_gm, 16.2 to 17.0 mS over its three corners) and the
channel's rows run on the layouts as drawn.

39. Reference switch weak near mid-rail
=======================================

In the baseline reference mode the bottom plate of Cf is a node x, which a
transmission gate (xnso, xpso) joins to Out in collection and, with lvl low,
at all times. The gate is in series with Cf in both modes. The first cut had
a 10 um NMOS and a 20 um PMOS with its body on vdd. A scratch DC sweep of
the gate alone (1 mV across it, Out from 0.25 to 0.85 V, schematic) gave
0.46 kohm at typ and 0.36 kohm at hot, but 1.8 kohm at slow and 6.1 kohm at
cold, both at 0.54 to 0.55 V.

Cause: at 1.08 V the two halves are weakest together near mid-rail. At cold
the NMOS has about 0.53 V of gate drive there and the PMOS about 0.55 V less
its body effect, which is 0.53 V of reverse bias with the body on vdd.

Fix: the PMOS is placed in an n-well of its own tied to x, which removes its
body effect, and the gate is 30 um (six 5 um fingers) and 60 um (twelve).
With the body on vdd the same sizes peaked at 1.6 kohm at cold. A gate of 40
and 80 um peaked at 0.45 kohm but cost 3.0 ns of rise time at hot, against
2.3 ns at 30 and 60 um. The table gives the resistance of the chosen gate
from the same scratch sweep.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 14

   * - Corner
     - 0.25 V
     - 0.35 V
     - 0.46 V
     - 0.55 V
     - 0.65 V
     - 0.85 V
     - Peak
   * - typ
     - 33
     - 46
     - 68
     - 88
     - 93
     - 57
     - 94 at 0.62 V
   * - slow
     - 57
     - 96
     - 211
     - 276
     - 165
     - 73
     - 281 at 0.53 V
   * - fast
     - 24
     - 29
     - 36
     - 41
     - 46
     - 42
     - 47 at 0.72 V
   * - cold
     - 57
     - 108
     - 343
     - 543
     - 203
     - 72
     - 601 at 0.52 V
   * - hot
     - 41
     - 55
     - 72
     - 80
     - 71
     - 44
     - 80 at 0.55 V

Values are in ohms. The resistance adds a pole to the feedback factor at
1/(2 pi R Cf), 0.66 GHz at 0.6 kohm, far above the loop's crossover. The
stability testbench (12 fC into 10 pF) still shows no overshoot at any
corner, and the held testbench's ring moved from 0.046 to 0.044 % at typ,
0.0067 to 0.0058 % at fast and 0.177 to 0.176 % at cold. What the loop does
see is the gate's channel capacitance, about 0.1 pF on Out. The open-loop
pole (openloop testbench) fell from 1.756 to 1.659 MHz at typ and from
2.061 to 1.939 MHz at hot, A0 is unchanged, and the rise time at 50 pF grew
by 2.0 ns at typ, 2.3 ns at hot and 1.5 ns at cold.

The gate's thermal noise appears at Out directly. The noise testbench puts
the switch group (every device in preamp_fb and preamp_bw) at 11.6 e at typ,
15.8 e at hot and 24.1 e at cold, against 5.4, 12.7 and 1.8 e before, and
xnso is the largest source of the group in the output noise at every
corner. At cold it adds
0.03 % to the noise power. The total ENC fell by 25 to 37 e, because the
lower Out pole narrows the noise band.

The table compares the lvl-low mode on the schematic before (main at
ce6e395) and after the change, one ``signoff sim --schematic`` of each
testbench at the corner given. The mode's pins are on the board as every
testbench has them (lvl to vss through 1 kohm, paref at 0.46 V).

.. list-table::
   :header-rows: 1
   :widths: 40 10 14 14

   * - Figure
     - Corner
     - Before
     - After
   * - Charge step, channel testbench (mV)
     - typ
     - 25.129
     - 25.128
   * - Release pedestal (mV)
     - typ
     - 0.113
     - 0.119
   * - Reset recovery, channel testbench (ns)
     - typ
     - 20
     - 20
   * - Power (mW)
     - typ
     - 0.896
     - 0.896
   * - Charge gain, 12 fC, 50 pF (mV/fC)
     - typ
     - 2.0927
     - 2.0927
   * - Rise time, 50 pF (ns)
     - typ
     - 33.82
     - 35.81
   * - Charge gain (mV/fC)
     - hot
     - 2.2080
     - 2.2079
   * - Rise time (ns)
     - hot
     - 36.68
     - 38.97
   * - Charge gain (mV/fC)
     - cold
     - 1.9396
     - 1.9396
   * - Rise time (ns)
     - cold
     - 31.59
     - 33.06
   * - ENC, 50 pF (e)
     - typ
     - 1499.2
     - 1466.6
   * - ENC, 50 pF (e)
     - hot
     - 1626.3
     - 1589.3
   * - ENC, 50 pF (e)
     - cold
     - 1367.5
     - 1342.1
   * - Ring with reset held, 10 pF (%)
     - typ
     - 0.046
     - 0.044
   * - Recovery after 100 fC (ns)
     - typ
     - 57.9
     - 60.8
   * - Recovery after 100 fC (ns)
     - cold
     - 71.3
     - 76.8
   * - Recovery after 100 fC (ns)
     - hot
     - 58.2
     - 59.6
   * - Undershoot after 100 fC (mV)
     - typ
     - 2.82
     - 3.81
   * - Linearity, 2 to 40 fC, detrended (%)
     - typ
     - 0.172
     - 0.172
   * - Supply step (fC)
     - typ
     - 0.0269
     - 0.0269
   * - Start-up (us)
     - typ
     - 577.1
     - 576.9
   * - Start-up (us)
     - cold
     - 711.7
     - 711.8

Every row met its limit in both runs. The baseline spread (30 mismatch
samples at typ) went from 2.32 to 2.76 mV, because the new devices take
their own mismatch draws and so move every later draw. The nominal baseline
is the same 347.1 mV. No extracted layout was run, because the core is not
yet drawn with the new switches.

40. Reference phases close to overlap
=====================================

At release the reset gate must open first, then the paref switch (xnsp,
xpsp), and only then the x switch. The phases come from rstb through a
delay of two long inverters, a NOR of rst and its delayed copy, a NAND with
lvl, and two cross-coupled NOR gates, each of which closes its switch only
once the other switch's delayed gate has opened it. With minimum-length
NOR gates the gap from the x switch opening to the paref switch closing,
when reset is asserted, was 66 ps at fast against 47 ps between the two gate
edges of the x switch itself.

Cause: a minimum-length NOR rises about as fast as it falls, so the margin
was a single inverter delay.

Fix: the series PMOS of both NOR gates are 0.5 um long. Only the rising
edge slows, which is the edge that closes a switch.

The gaps were measured in a scratch transient of preamp_fb alone at each
corner (schematic), with lvl high through 1 kohm, rstb driven through 1 kohm
with 200 ps edges, In and Out at the corner's baseline and x and paref at
0.46 and 0.47 V. Each gap is taken between the 50 % crossings of the gate
voltages, from the later edge of the switch that opens to the earlier edge
of the switch that closes, and the skew is the time between the NMOS and
PMOS gate edges of one switch. The conductance gap repeats the measure with
each switch's conductance looked up from a DC sweep of its own gate at the
same voltages, from the time one falls below 10 uS to the time the next
rises above it. The table gives the gaps in ps.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - Reset gate open to paref switch open
     - 1145
     - 1657
     - 807
     - 1440
     - 1248
   * - Paref switch open to x switch closed
     - 414
     - 599
     - 299
     - 554
     - 451
   * - Reset asserted, x switch open to paref switch closed
     - 250
     - 371
     - 175
     - 345
     - 269
   * - Skew of the reset gate
     - 45
     - 80
     - 28
     - 84
     - 43
   * - Skew of the paref switch
     - 79
     - 123
     - 54
     - 122
     - 79
   * - Skew of the x switch
     - 91
     - 149
     - 60
     - 148
     - 92
   * - Conductance gap, reset gate to paref switch
     - 1268
     - 1864
     - 886
     - 1660
     - 1359
   * - Conductance gap, paref switch to x switch
     - 525
     - 779
     - 368
     - 766
     - 539
   * - Conductance gap, x switch to paref switch (reset asserted)
     - 348
     - 558
     - 233
     - 564
     - 329

Every gap exceeds the largest skew at its corner by at least 2.3 times. The
paref switch's resistance at 0.46 V is 0.66, 2.4, 0.33, 3.8 and 0.78 kohm at
typ, slow, fast, cold and hot (16 kohm at worst, near 0.55 V at cold), so
Cf reaches paref within a few ns of reset being asserted.

41. Positive range in the baseline reference mode
=================================================

With lvl high, Cf holds paref minus the input device's Vgs through reset,
and after release the baseline settles at Vgs + k (paref - Vgs). Positive
charge moves Out down from there, and the row asks for +2 to +40 fC within
3 % of the 12 fC gain at one paref for all corners. At paref 0.44 V the
40 fC gain at cold fell 4.5 % under the 12 fC gain (1.851 against
1.937 mV/fC, scratch transient below).

Cause: at cold the NMOS stack clips near 0.38 V (the model's fitted lower
clip on the schematic, 375.8 mV with a 10 mV width), and a baseline of 0.44 V leaves too
little of the 90 mV that 40 fC needs. At hot the load's knee limits the
other side, and the gain there stays within 3 % only up to a paref of
0.50 V (a baseline of 0.45 V).

Fix: paref is 0.46 V, and every testbench's board sets it so. The value was
chosen from the open-loop DC transfer of each corner, taken from the model
testbench's sweep on the schematic (``signoff sim`` of the model testbench
at the five corners with ``--schematic``). The charge on In is conserved
after release, so the baseline and the Out level for each charge follow from
the transfer, Cf and the corner's input capacitance, with 50 pF of strip.
The table gives the worst deviation from the 12 fC gain over 2, 5, 12, 20,
30 and 40 fC that this predicts, in per cent.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12

   * - paref
     - typ
     - slow
     - fast
     - cold
     - hot
   * - 0.44 V
     - 0.19
     - 0.35
     - 0.15
     - 4.57
     - 1.35
   * - 0.45 V
     - 0.26
     - 0.55
     - 0.20
     - 2.38
     - 1.55
   * - 0.46 V
     - 0.33
     - 0.76
     - 0.23
     - 1.23
     - 1.79
   * - 0.48 V
     - 0.48
     - 1.17
     - 0.33
     - 0.21
     - 2.33
   * - 0.50 V
     - 0.68
     - 1.68
     - 0.47
     - 0.28
     - 2.94
   * - 0.52 V
     - 0.94
     - 2.31
     - 0.64
     - 0.60
     - 3.60

The window is 0.45 to 0.50 V, and 0.46 V leaves the most margin at its
worst corner. The choice was confirmed on the schematic by scratch copies of
the tran testbench with lvl driven high through 1 kohm, a positive charge
step and the board's paref. Reset is released at 2 us and the charge is
injected at 3 us. The baseline is averaged from 2.89 to 2.99 us, and the
ramp from 2.6 us to that window is removed from the step. The table gives
the results at 0.46 V.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 12

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - Baseline (mV)
     - 441.6
     - 446.8
     - 435.3
     - 455.6
     - 419.6
   * - Gain at +2 fC (mV/fC)
     - 2.0720
     - 1.8691
     - 2.2383
     - 1.9374
     - 2.0891
   * - Gain at +12 fC (mV/fC)
     - 2.0767
     - 1.8786
     - 2.2421
     - 1.9385
     - 2.1097
   * - Gain at +40 fC (mV/fC)
     - 2.0844
     - 1.8938
     - 2.2483
     - 1.9162
     - 2.1484
   * - Worst deviation from 12 fC (%)
     - 0.37
     - 0.81
     - 0.27
     - 1.15
     - 1.84
   * - Rise time, +12 fC (ns)
     - 34.3
     - 33.0
     - 34.4
     - 33.2
     - 36.5

The same transient at 0.44 V gave 4.5 % at cold and 1.4 % at hot, and at
0.49 V 0.22 % at cold, 1.5 % at slow and 2.7 % at hot, in line with the
prediction. The load's Vdsat was not traded, because a paref exists on the
present stack. Only the schematic was run, and the mode's ENC, tracking and
dead time were not measured here.

At cold with lvl high, the operating point failed (gmin and source
stepping) for paref from 0.47 to 0.50 V, and ngspice's transient operating
point then left In and Out at 0.39 V with reset held instead of at Vgs
(0.431 V). The first run at 0.49 V was void for that reason. With
``.option rshunt=1e12``, as the start-up testbench already has, source
stepping converged for every paref from 0.41 to 0.52 V at cold, and the
0.46 V runs at cold and hot gave the same gains to four digits. A testbench
in this mode should carry that option, or check Out with reset held against
Vgs before it measures.

42. Baseline reference switches in the drawn core
=================================================

The first drawing of the mode placed the gate from x to Out beside the
paref gate in the reset rows, at the first-cut size. At the circuit's size
(30 um and 60 um in 5 um fingers, the PMOS in an n-well on x) it no longer
fits those rows, and three faults of the drawing were found by sign-off
on the way.

* KLayout's deck flagged M5.f twice. The Metal5 riser that carries x from
  Cf's bottom plate ran 1 um wide at 0.3 um from xcc's bottom plate, and a
  line over 5 um wide needs 0.6 um over a parallel run of 10 um.
* After xcd was lowered to make room for the gate from x to Out, the
  channel's LVS merged the reset lead with In (the core alone matched).
  The channel's TopMetal1 bar for In still entered at its old height and
  touched xcd's top plate.
* When the gate shrank from 40/80 um to 30/60 um, the Metal4 rise of
  phixb from its middle finger landed 0.45 um from the link that carries
  hold down from the generator's upper pair, and the core's LVS found
  phixb and hold on one net.

Fix: the gate from x to Out stands in a band of its own under the
generator's tie row, NMOS beside the Out riser and PMOS in its own n-well
with an n-tap column on x, with Metal3 straps for x and Out across both as
in the amplifier's rows. The riser of x is 0.6 um wide and 0.6 um from
xcc. In enters the channel at 0.85 um, 1.66 um under xcd's top plate. Each
gate of the switch rises from the finger nearest its middle that keeps
0.8 um from every link of the generator. The core and the channel then
passed DRC, LVS and the rule script (signoff run on signoff/core.toml and
signoff/channel.toml), and the extracted channel gave 2.064 mV/fC and
37.9 ns at typical with lvl low (signoff sim, tran testbench).

43. Positive linearity at hot with the reference at 0.5 V
=========================================================

The lvl-mode testbenches were first run with the board reference at 0.5 V,
before the choice of section 41 (signoff sim --schematic, one run at each
corner, the x switch at 40 and 80 um). Every row met its limit except
positive_linearity at hot, which gave 3.013 % against 3 %, a little above the
2.94 % that section 41 predicts from the DC transfer. The gain at hot grew
from 2.009 mV/fC at +2 fC to 2.100 mV/fC at +40 fC as Out fell from its
baseline of 449 mV, and the gain at -12 fC lay 3.8 % under that at +12 fC.
Scratch runs of paref_linearity at hot gave 2.39, 1.84, 1.38 and 1.01 % at
0.48, 0.46, 0.44 and 0.42 V.

Fix: the board reference of 0.46 V (section 41). The table gives every row
of the mode at that reference with the x switch at 30 and 60 um, one signoff
sim --schematic run of each testbench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 10 10 10 10

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - cold
     - hot
   * - paref_tracking (V/V)
     - 0.7 to 0.95
     - 0.830
     - 0.823
     - 0.808
     - 0.854
     - 0.753
   * - positive_gain (mV/fC)
     - 1.6 to 2.4
     - 2.077
     - 1.879
     - 2.242
     - 1.939
     - 2.110
   * - positive_linearity (%)
     - 3
     - 0.37
     - 0.81
     - 0.28
     - 1.15
     - 1.83
   * - positive_rise (ns)
     - 45
     - 34.2
     - 32.9
     - 34.3
     - 33.1
     - 36.4
   * - paref_enc (e rms)
     - 2200
     - 1516
     - 1601
     - 1395
     - 1367
     - 1661
   * - paref_dead_time (ns)
     - 200
     - 66.9
     - 60.5
     - 68.5
     - 50.0
     - 76.3
   * - negative_range (fC)
     - reported
     - 58.9
     - 40.0
     - 64.6
     - 65.9
     - 31.4

The baseline after release was 442, 447, 435, 456 and 420 mV at typ, slow,
fast, cold and hot, against 347, 381, 326, 431 and 272 mV with reset held.
The negative range is taken against the -12 fC gain. Against the +12 fC gain
it is 51.2, 28.4, 58.0, 63.0 and 14.1 fC, because the gain at hot still
changes by about 1 % for each 10 fC near the baseline.

44. Fault on the reference switches
===================================

The planted fault drives the PMOS of the x-to-Out switch (xpso) from phixd,
its NMOS's phase, instead of phixb. With lvl high it conducts while reset is
held, in parallel with the paref switch, so Cf does not take up paref - Vgs.
On patched copies (signoff sim --schematic) paref_tracking gave -0.315,
-0.640, -0.534, 0.046 and -0.243 V/V at typ, slow, fast, cold and hot,
against at least 0.7 V/V, so the fault is caught at every corner. Out with
reset held sat up to 7.3 mV above Vgs (hot), under the 10 mV at which the
testbenches refuse a held level as a wrong operating point. With lvl low the
switch runs on its NMOS alone, and the tran testbench at typ gave 2.0927
mV/fC and 35.82 ns, against 2.0927 mV/fC and 35.81 ns without the fault.

An overlap of the paref switch and the x-to-Out switch at release was tried
first and is seen by no row. With both NORs of the non-overlap latch driven
from hold and holdb, the edges moved by less than 0.05 ns, because the path
to the x-to-Out switch is the longer one anyway. A scratch copy then also
held 1 pF on phipd and on phipb. At typ the x-to-Out switch closed 1.7 ns
after rst fell, while the paref switch's PMOS and NMOS opened only 4.3 and
10.4 ns after it (gates at half the supply). paref_step and paref_tracking
gave the same gain, rise time and tracking slope to four digits, and a dead
time of 46.3 ns against 66.9 ns, because paref helps to carry Out toward its
baseline. The reset gate has opened before either switch moves, so In
floats, and its charge, which alone sets the baseline, cannot change while x
is joined to both paref and Out. The order that matters is that of the reset
gate against the other two switches.

45. Datasheet refused the mismatch rows at two corners
======================================================

Once startup_mismatch and function_mismatch ran at typ and at cold (note
27), ``make datasheet`` stopped with "row startup_mismatch has 60 samples,
its configuration 30". tools/datasheet.py counted a row's samples over all
its corners, while the configuration's samples are per corner.

Fix: the samples are counted at each corner, a corner with another count is
refused, and the mismatch table gives one line for each corner. Test cases
with samples at typ and cold, and with one cold sample missing, are in
tests/test_datasheet.py.

46. Supply step at cold with the lines on board capacitors
==========================================================

With vbp and vbpc driven from copies of the reference and filtered by 33 nF
on the board to vdd, ``signoff run signoff/preamp.toml`` on the extracted
channel failed supply_fc at cold: 0.264 fC against 0.2. The other corners
gave 0.017 (typ), 0.136 (slow), 0.006 (fast) and 0.003 fC (hot).

Cause: both lines now follow a supply step whole, and at the ss corners the
channel's own response to a step with its lines held to vdd is not zero.
Copies of the supply_step testbench's run folders were run with the vbpc
capacitor returned to vdd (k = 1), to vss (k = 0) and split (k = 0.85).
Out moved, 200 ns after the step, linearly in k:

======  =========  =========  ==========
Corner  k = 1      k = 0      k = 0.85
======  =========  =========  ==========
typ     -0.035 mV  +1.699 mV  +0.229 mV
slow    -0.256 mV  +3.740 mV  +0.363 mV
fast    -0.014 mV  +1.138 mV  +0.160 mV
cold    -0.506 mV  +1.593 mV  -0.184 mV
hot     +0.006 mV  +3.174 mV  +0.493 mV
======  =========  =========  ==========

Each corner's limit (0.2 fC at its gain) allows k between 0.86 and 0.94 at
all five corners together. The old on-chip filter had reached a partial
following by its MIM's bottom plate and wiring to vss.

Fix: the board holds two parts on the vbpc pin behind one bond wire, 33 nF
to vdd and 3.9 nF to vss (k = 0.89; benches/board.sp, board_split). A
part tolerance of 10 % keeps k within 0.89 to 0.92. supply_step then gave
0.073 (typ), 0.095 (slow), 0.048 (fast), 0.147 (cold) and 0.159 fC (hot),
on copies of the extracted channel's run folders, and 0.0726, 0.1466 and
0.1588 fC from ``signoff sim`` at typ, cold and hot.

47. Cost of the line drivers and the board filters
==================================================

With twelve cores on one bias the load lines lost 27 % of their current at
typ and 42 % at hot, because the cores' gate current crossed the filter
resistors and returned into the reference diode. vbp, vbpc and vbnc are now
driven from copies of the reference lines, outside the loop, and the filter
capacitors of vbp and vbpc moved to the board (33 nF to vdd on vbp, 33 nF to
vdd and 3.9 nF to vss on vbpc, section 46). Rset went from 4.22 to 4.42 kohm
to hold the input device copy's gm at 16.70 mS at typ (signoff run
signoff/bias.toml, extracted bias).

The table compares the last release with this one. Areas and the channel's
rows come from ``signoff run`` on the extracted blocks and channel, the
saturation margins from ``make margins`` on the schematic (openloop
testbench with the device probes, source-drain or drain-source voltage over
PSP's saturation voltage).

===============================  =====================  =====================
Figure                           Last release           Line drivers
===============================  =====================  =====================
Bias area                        47462 um2              9731.5 um2
Channel area                     95583 um2              36632 um2
ENC, typ slow fast cold hot      1446 1526 1333         1450 1535 1328
                                 1324 1565 e            1336 1550 e
Supply step, same corners        0.114 0.024 0.140      0.073 0.095 0.048
                                 0.060 0.147 fC         0.147 0.159 fC
Ready after a ramp, same         579 711 463            518 567 485
                                 714 462 us             590 497 us
Channel power, typ               0.896 mW               1.039 mW
Load xm4 margin, slow and cold   81 and 157 mV          90 and 164 mV
Cascode xm3 margin, slow, cold   67 and 63 mV           66 and 63 mV
Input xm1 margin, slow, cold     150 and 248 mV         149 and 247 mV
===============================  =====================  =====================

The channel pays 0.14 mW for the drivers, within the 1.2 mW limit, and the
array shares them, so its power per channel is 0.86 mW at typ. ENC moved by
less than 1 %. The supply step rose at slow, cold and hot, because both
lines now follow the supply through the board parts, and hot keeps 0.04 fC
of margin. Start-up is faster at typ, slow and cold and slower by 22 and 35 us at
fast and hot. The board carries two more pins and three parts.

48. Operating point of many cores at cold
=========================================

The fanout testbench takes an operating point of 1 and of 128 cores on one
bias. At cold with three or more cores ngspice reported a singular matrix at
nodes of the cores' feedback blocks (xfb_lead, xfb_phip, xfb_c1), dynamic and
true gmin stepping and source stepping failed, and its transient fallback
ran for 10 us only. That is far short of the board capacitors' charge, and it
left every core at 4 nA, so the figure was not an operating point at all.

The attempts below ran on copies of the run folder with 129 cores.

=============================================  ==============================
Attempt                                        Result
=============================================  ==============================
power-up over 1.5 ms, 1 Tohm shunt, sparse     cold -0.145 %, 24.5 minutes
same, started from zero on every node (uic)    had not passed 3 us after
                                               8 minutes with 9 cores
same with KLU, 129 cores                       not done after 45 minutes
operating point, 1 Tohm shunt, KLU             no convergence at cold
operating point, 10 Gohm shunt, KLU            cold -0.144 %, fast, hot
                                               converge, typ and slow fail
1, 3 and 100 Gohm shunts, more iterations,     typ and slow fail
node sets on the bias lines, ngspice optran
temperature sweep from -20 C, KLU              slow -0.187 %, typ fails
operating point, 10 Gohm shunt, sparse         every corner converges
=============================================  ==============================

Fix: the testbench takes the operating point with the default sparse solver
and a 10 Gohm shunt on every node (rshunt). The shunt moved the single
core's current at cold by 0.01 % against the power-up. The deck fails its
row with a reason when the single core draws less than 100 uA, which a dead
reference would give. ``signoff sim signoff/array.toml fanout`` then gave
-0.365 (typ), -0.187 (slow), -0.542 (fast), -0.144 (cold) and -0.953 %
(hot) in 6 minutes on five cores. gmin stepping failed at every corner
before source stepping converged, so it is now skipped (gminsteps=0, with
noopiter). On copies of those run folders each corner then took 36 to 66 s
and every figure stayed within 0.0001 %.

49. Bias lines rang on the bond wire in the array
=================================================

With the twelve tiles' vbp and vbpc straight on their pins, the array
testbench at typ did not finish within the signoff time-out. The cascode
line rang at 1.2 V peak to peak after reset opened. Its only capacitance is
the gates of twelve cascodes, about 6 pF, in series with the bond wire and
the board part (2.5 nH together) and the board capacitor.

Fix, part one: each line reaches the tiles through a resistor on chip
(xrisp and xrispc in cells/preamp_array.sp). The loop is damped to a
quality factor of 0.5 or less when the resistor exceeds 2 sqrt(L/C), or
41 ohm for vbpc.

The same resistor sets the crosstalk. A clipping channel pushes charge into
the shared lines, and the charge leaves through the resistor into the board
capacitor. Every other channel integrates its line's excursion, whose
integral is the charge times the resistance, whatever the line's own
capacitance. Adding 20 pF to a line on chip therefore did not help (260 fC
into channel 5 at typ, one square of rppd, about 260 ohm):

==========================  ===============
Variant                     Crosstalk (fC)
==========================  ===============
as built                    1.219
20 pF more on vbpct         1.25
20 pF more on vbpt          1.11
20 pF more on vbnc          1.18
ideal 100 ohm on both       0.559
ideal 50 ohm on both        0.319
==========================  ===============

Fix, part two: rppd of 10 um by 2 um on each line, 58.9 ohm at typ (53.7
at bcs and 64.1 ohm at wcs resistors, from an operating point of the kit's
model). The array testbench then gave a crosstalk of 0.365 fC at typ and
0.496 fC at hot, and the vbpc line settles without ringing. These figures
come from copies of the array testbench's run folder at typ and from
``signoff sim signoff/array.toml array --corner hot``, on the extracted
leaf blocks with the wiring of the schematic. The array transient at hot
took 63 s with a 5 ns step cap (37 s at typ with the step cap of 50 ns that
the testbench now uses).

50. Two faults in the array testbenches
=======================================

The array testbench printed a worst step of 0 mV. Its extremes started at
zero, so no channel's step replaced the worst one. The extremes now start
beyond any channel's value, and the worst step starts at the window's
centre.

The array start-up testbench read each channel's settling time with a meas
named settled_{$ch}, whose name did not expand in that loop, so the ready
time was not the channel's own. The time is now taken straight from the
waveform as the last sample more than 1 mV from the final level.

51. Array unbiased at cold in the spread testbench
==================================================

``signoff sim signoff/array.toml array_spread`` at cold read every Out near
-20 uV and a gain spread of -106 %. The operating point had found a singular
matrix at a core's feedback node (xdut.xcore10.xfb_lead), gmin and source
stepping failed, and ngspice's transient fallback left the array without
bias current.

Fix: the array and array_spread testbenches shunt every node by 1 Tohm
(rshunt), as the start-up testbench does, and source stepping then
converges. On a copy of the cold run folder the first seed gave a gain
spread of 0.373 % in 34 s. The array start-up testbench had the shunt
already.

52. CI over 30 minutes with the array
=====================================

With the array's configuration added, ``make test`` ran the channel's
configuration on five cores beside the others in turn on three, and
``.ci/run`` on a clean clone took 2089 s. Each lane left cores idle in its
longest runs, most of all while the channel's three planted faults were
run one after another (677 to 744 s).

==========================================================  ===========
Arrangement                                                 CI time
==========================================================  ===========
channel on 5 cores, other configurations on 3, fanout with  2089 s
gmin stepping
both lanes on 8 cores, fanout without gmin stepping         1927 s
as above, the second lane at nice 10                        1663 s
==========================================================  ===========

Fix: both lanes may use every core, and the lane of the unit tests and the
other configurations runs at a lower priority, so the channel's rows finish
first and the second lane fills the cores that the fault stage leaves idle.

53. Bias pins rang on their bond wires at hot
=============================================

With the datasheet's board parts on vbp and vbpc, the extracted channel at
hot rang at 5.5 GHz once reset opened, and went on ringing after reset was
held again. Out swung 19.9 mV peak to peak, about 9 fC, and vbpc 238 mV
(ringing testbench, trapezoidal integration). Every other testbench
integrates with Gear at steps of 20 ps or more, which damps a 5.5 GHz mode
faster than it grows, so none of them showed it.

Cause: vbpc ran from its pin straight to the gates of the PMOS cascode xm3,
held on chip only by the weak diode pair of its driver. The bond wire and
board part (2.5 nH) resonate with those gates, and the common-gate cascode
shows a negative resistance at its gate there. The loop's resistance at its
series resonance was -0.61 ohm at hot on the extraction and +0.14 ohm on the
schematic. vbp stayed positive, but near 0.6 ohm, with a quality factor of
29 to 37 at typ and hot.

Fix: as in the array (section 49), the core reaches each pin through a
10 um by 2 um rppd (xrisp and xrispc, about 59 ohm). The resistors alone
held vbpc's loop at 28 ohm at hot, but 1 pF of pad capacitance on the pin
carried the resonance past the resistor and left 2.6 ohm. A 38 um by 70 um
MIM from vbpc's core side to vdd (xcpct, about 4 pF) keeps the resistor in
the loop. It stands in the empty corner left of the bias, so the channel
grew only by the row of resistors, 5 um in height.

The table compares the two channels at hot, extracted, from
``signoff sim signoff/preamp.toml ringing line_loop --corner hot`` on
each. Loop figures are the worst of reset open and held.

================================  ===================  ===================
Figure at hot                     Without damping      With damping
================================  ===================  ===================
Out peak to peak, reset open      19.9 mV              0.048 mV
Out peak to peak, reset held      17.9 mV              0.012 mV
vbpc loop, no pad and 1 pF pad    -0.61 and 0.69 ohm   49.0 and 24.8 ohm
vbp loop, no pad and 1 pF pad     0.72 and 0.62 ohm    40.9 and 20.4 ohm
Worst quality factor              none (negative), 60  0.93
================================  ===================  ===================

Run once outside CI, at ff, 1.32 V, 60 C and at tt, 1.32 V, 60 C, the
damped channel gave Out 0.068 and 0.042 mV peak to peak with reset open,
loop resistances of at least 20.2 ohm and quality factors of at most 0.99.
The supply step at hot, taken again with trapezoidal integration on a copy
of the run folder, gave 0.160 fC, the same as with Gear.

The resistors' thermal noise reaches the load's gates, so the ENC rose by
about 1 % at every corner, to 1464 e at typ and 1562 e at hot, against 1450
and 1550 e in the last release's CI run (``signoff run
signoff/preamp.toml``, extracted). The supply step moved by at most
0.001 fC (0.160 fC at hot), start-up and power did not move, and the
channel's area grew from 36632 to 37457 um2.


54. Model sweeps failed on the board parts
==========================================

``make model`` recorded all 130 points of the model's sweeps as failed,
while every point of the extracted channel finished. The model's step deck
is made from the tran testbench, which has included ``benches/board.sp``
since the bias lines went to board pins, but the sweep copied only the
model card and the header into its folder, so ngspice stopped at the
include.

Fix: ``model/sweep.py`` copies every file that the model's deck includes
(among them board.sp), and a unit test holds the deck's includes to that
list.

55. CI over 30 minutes with the bias pins' testbenches
======================================================

``.ci/run`` on a clean clone took 2764 s with the ringing testbench at a
5 ps step cap, and 2850 s at 10 ps, against 1663 s before the bias pins'
testbenches. The 10 ps cap gives the same figures at every corner in half
the time (19.9 against 20.0 mV on the undamped channel at hot), but the
channel's rows still took 1825 s against 1876 s, so the ringing testbench
is not the main cause. Both lanes now end together: the unit tests alone
took 1735 s at the lower priority. The cause of the rest is not isolated,
and CI stays over its 30-minute aim.
