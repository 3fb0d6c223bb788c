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
700 at typical. The aux stage's noise enters through 1/(gm*ro) of the input
device and was measured at about 255 e of ENC with 20 uA.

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

The per-device noise of the first closed-loop run showed the input device's
gate current shot noise (the igig term of the PSP model) at about 520 e, a
source the plan's noise table did not list. Its 1/f^2 spectrum at Out is set
by the feedback capacitor and falls off well inside the band, so it depends on
gate area and not on the rise time.

6. Bias-line noise
==================

The first noise bench gave 2694 e at typical and 2947 e at slow. The vbp
filter of the first bias cut (272 kohm and 5.4 pF) had its pole near 100 kHz,
so the mirrored reference noise stayed in band, as review finding R3 foresaw.
