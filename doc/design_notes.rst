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
a low noise share.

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

13. Solver sensitivity at fast process, hot, low supply
=======================================================

The ff, 60 C, 1.08 V crossing was briefly a row of its own. With abstol
raised to 1e-11 (tried to cure a timestep failure with typical passives at
that crossing) the same deck gave 49.3 ns instead of 40.3 ns, and with reltol
1e-5 it stopped with "timestep too small" at n1. The waveforms show no
ringing on n1, g2 or ga. Out drifts by about 1 mV over 0.4 us after the step,
up with one tolerance and down with the other, and the released baseline
moves by 5 mV with the time step. The floating In node therefore carries a
solver charge error there, and the 90 % crossing sits on a slow tail where
1 mV of final level moves it by about 15 ns. The case is listed on the
pending list instead of gating CI, and every testbench keeps Gear with reltol
1e-4 and the default abstol, at which the four corners of the locked limits
gave the same figures in every run.
