=========================
kimstrip-preamp datasheet
=========================

kimstrip-preamp is the charge-sensitive preamplifier channel of a
silicon-strip readout chip in IHP SG13G2 at 1.2 V, carried from the 2.5 V
SVX4 front end. Negative charge from the strip is integrated on a 400 fF MIM
feedback capacitor, and Out rises by about 2 mV for each fC. A constant-gm
beta multiplier sets every current from one external resistor, so the input
transconductance, the loop gain and the rise time hold over process and
temperature. The channel is specified for an equivalent noise charge of at
most 2200 e rms on a 50 pF strip.

1. Description
==============

A wide thin-oxide NMOS in weak inversion (2000 um by 0.13 um) drives Out
through an NMOS cascode, which a small aux stage regulates, and a cascoded
PMOS load. Out is the dominant-pole node. It carries the feedback capacitor,
the 300 fF sampling load of the next stage and the two bandwidth capacitors,
and a low-tempco rppd resistor on Out sets the open-loop gain near 700.

While rstb is low, a transmission gate shorts In to Out, the input device is
diode-connected and Out settles to its gate-source voltage. The gate reaches
Out through a lead network (10 kohm in parallel with 1.0 pF), which damps the
loop while reset is held and hangs on Out alone once reset opens. That voltage is
the baseline (about 0.27 V at fast process and 60 C, 0.43 V at slow process
and -20 C). When rstb goes high, charge collected on In moves Out upward from
the baseline, so the dynamic range has a single polarity. The 2.5 V
original's output follower and baseline servo are not carried over, and the
baseline has no trim.

Two control bits add 100 fF (bw0) and 200 fF (bw1) to Out through NMOS
switches and slow the rise by up to about 15 %. A setting is written
BW=b1b0, with bw1 first, so BW=01 adds 100 fF and BW=10 adds 200 fF.

2. Pins
=======

The pins of the channel (subcircuit preamp, ports in this order) are listed
below.

======  ==========  =========================================================
Pin     Kind        Function
======  ==========  =========================================================
in      analog      Detector input, held at the baseline by the loop
out     analog      Charge output, about 2 mV/fC above the baseline, 300 fF load
rstb    CMOS input  Low resets (In shorted to Out), high during collection
bw0     CMOS input  High adds 100 fF to Out
bw1     CMOS input  High adds 200 fF to Out
lvl     CMOS input  High selects the baseline reference mode, low keeps the baseline at Vgs
paref   analog      Out's reset reference with lvl high, 0.46 V on the board
rset    analog      Board resistor Rset to vss, sets every bias current
vbp     analog      Load gate line from the bias, for its board capacitor to vdd
vbpc    analog      PMOS cascode gate line from the bias, for its board capacitors
vdd     supply      1.08 to 1.32 V
vss     supply      Ground and substrate
======  ==========  =========================================================

2.1 Board parts
---------------

The bias generator drives the load gate line (vbp) and the PMOS cascode gate
line (vbpc) through line drivers that copy its reference lines outside the
reference loop, so the gate current of the channels never reaches the
reference. Both lines are filtered on the board. The aux cascode gate line
(vbnc) stays on chip behind an RC filter of 4.4 Mohm and 5 pF. The board
parts are listed below.

=====  ==========  ===============  =========================================
Part   Between     Value            Function
=====  ==========  ===============  =========================================
Rset   rset, vss   4.42 kohm (E96)  Sets every bias current
Cbp    vbp, vdd    33 nF            Filters the load gate line
Cbpc   vbpc, vdd   33 nF            Filters the cascode gate line
Cbpcg  vbpc, vss   3.9 nF           Splits the cascode line's filter
                                    between vdd and vss
=====  ==========  ===============  =========================================

With the split, vbpc follows 0.89 of a supply step, where a 10 mV step on vdd
moves Out least over the corners (design notes, section 46). Every testbench
that contains the bias simulates each capacitor behind a bond wire of 2 nH
and 0.2 ohm, and each part has its own 0.5 nH and 50 mohm in series.

The bond wire and the board part form a series loop with the gate
capacitance of the line. On vbpc that loop resonates near 5.5 GHz, where the
common-gate PMOS cascode shows a negative resistance at its gate, so the
core reaches each pin through an rppd of about 59 ohm (xrisp, xrispc), and a
4 pF MIM from vbpc's core side to vdd (xcpct) keeps the resistor in the loop
when a pad's capacitance sits on the pin. The loop's resistance and quality
factor at its series resonance are rows of the channel's sign-off, with no
pad and with 1 pF of pad on each pin. The kit's input pad has 0.22 pF
(sg13g2_IOPadIn, typical Liberty).

3. Block diagram
================

The channel is made of three leaf blocks, each drawn in a layout of its own
and placed in the channel's layout. preamp_core holds the input amplifier
(preamp_amp) and the feedback capacitor with its reset gate (preamp_fb).
The testbench around the channel is shown as well.

::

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

Charge is injected as on the original test chip. A step with 100 ps edges
drives a 2990 ohm and 10 ohm divider, and the divider's tap drives the
detector capacitance, so a 12 fC charge at 50 pF is a 72 mV step.

4. Operating conditions
=======================

The channel is specified under the conditions below.

=======================  ========================  ==========================
Condition                Range                     Note
=======================  ========================  ==========================
Supply vdd               1.08 to 1.32 V            1.2 V nominal
Temperature              -20 to 60 C
Rset                     4.42 kohm (E96) to vss    chosen from the simulated
                                                   gm at typical
Detector capacitance     50 pF                     swept 10 to 200 pF
Charge                   negative, 2 to 40 fC      linear range, swept to
                                                   260 fC
Out load                 300 fF                    next stage's sampling cap
Control inputs           CMOS levels at vdd        driven through 1 kohm,
                                                   200 ps edges in testbenches
=======================  ========================  ==========================

The figures are simulated at the five corners of the specification's limits,
listed below. The passives (res, cap and hbt corners) follow the process
side.

======  =======  ======  ======  ========
Corner  Process  vdd     Temp    Passives
======  =======  ======  ======  ========
typ     tt       1.20 V  27 C    typical
slow    ss       1.08 V  60 C    wcs
fast    ff       1.32 V  -20 C   bcs
cold    ss       1.08 V  -20 C   wcs
hot     ff       1.08 V  60 C    bcs
======  =======  ======  ======  ========

Twelve further crossings of process, passives, supply and temperature were
run once outside CI on an earlier revision, with the core drawn and the bias
and bandwidth blocks on their schematics, and every testbench met every row
there (design notes, section 17). They have not been rerun on the whole
drawn channel.

5. Results
==========

The table below gives each figure at each corner with the specification's
limit. It is generated by ``make datasheet`` from the values that the named
sign-off runs wrote and from the model's records, and the second table names
each run. The whole channel is drawn, and every row of the channel's
sign-off (run preamp) is simulated on the reduced extraction of its layout.
The rows of the core, bandwidth and bias runs come from each block's own
extraction with its own testbench, and their rule rows are geometric checks
of that block's layout. "Model" marks figures that are read from the
Verilog-A model's sweeps. The ENC is an estimate from .noise of a switched
circuit, taken with reset open over 10 kHz to 100 MHz and divided by the
gain at the same operating point.

The linearity row is detrended: the linearity testbench removes the ramp of
Out measured before each step, which the leakage on In causes while reset is
open. The row linearity_raw gives the same deviation with the ramp kept, and
the row drift gives the ramp itself. Power and supply current are given at
every corner with reset open, and the row on power holds the figure at 1.2 V
and 27 C to its limit.

.. include:: datasheet_results.rst
   :start-after: .. begin results
   :end-before: .. end results

6. Main curves
==============

The curves below are drawn by ``make datasheet`` from the waveforms and
sweeps that ``make model`` records, with BW=00 throughout, on the revision
of the sign-off rows of section 5. Each picture names its run in its bottom
line.

.. figure:: datasheet_step.png

   Step response of Out to 12 fC at 50 pF at the five corners, from
   ``make model``. Solid lines come from the extracted channel,
   dashed lines from the Verilog-A model with its parameters at the same
   corner.

.. figure:: datasheet_cdet.png

   ENC and rise time against detector capacitance at 12 fC, from
   ``make model``. The ENC comes from the noise testbench on the extracted
   channel. The rise time is the model's (lines), with points of the
   extracted channel. The dotted line marks the specified 50 pF.

.. figure:: datasheet_charge.png

   Charge gain against charge up to 260 fC at 50 pF, from ``make model``.
   Lines are the model, points the extracted channel. The
   dotted line marks 40 fC, the end of the linear range. The sweep reads
   the tran testbench's gain, which does not remove the leakage ramp on
   In. The ramp adds about 0.6 us times the drift to every step, which
   weighs most at 2 fC, so the small-charge points read above their 12 fC
   value. The linearity row removes the ramp.

The dynamic range has a single polarity, because Out moves up from the
baseline toward the PMOS side. The table below gives the charge in fC at which the gain has
fallen 1, 3 and 10 % below its 12 fC value, from the same charge sweep.
"Beyond" means the sweep ends at 260 fC before the gain falls that far, and
"failed" means a point of the sweep did not finish.

.. include:: datasheet_results.rst
   :start-after: .. begin range
   :end-before: .. end range

The model's parameters are taken from block simulations of the extracted
channel at each corner, and are listed below.

.. include:: datasheet_results.rst
   :start-after: .. begin model
   :end-before: .. end model


7. Noise by source
==================

The ENC of each group of noise sources is listed below, added in quadrature.
The figures come from the noise testbench of the channel's sign-off run,
whose script (``tools/noise_sources.py``) groups the .noise contributions by
instance. The extracted channel is one flat netlist, so its input device,
cascodes, aux stage, load, reset switch, bandwidth switches and bias
generator form one group, channel. The bias group then holds only the
board's Rset. The 10 ohm of the injection divider
is in series with the detector, as on the test chip, and counts in every
figure.

.. include:: datasheet_results.rst
   :start-after: .. begin noise
   :end-before: .. end noise

8. Detector capacitance and time between resets
===============================================

The charge gain is (1/Cf)·T/(1+T), with the loop gain T = A0·Cf/Ct, so the
channel behaves as if the strip saw an input capacitance of A0·Cf. The table
below gives A0·Cf from the model's fitted parameters and the gain of the
channel with its extracted layout against the strip, both from
``make model``.

.. include:: datasheet_results.rst
   :start-after: .. begin detector
   :end-before: .. end detector

With reset open, the input device's gate current and junction leakage on In
integrate on Cf, and Out drifts upward. The drift uses the room between the
top of the linear range (40 fC) and the charge at which the gain has fallen
3 %. The longest time between resets is that room over the drift, so that a
40 fC signal arriving just before the next reset still meets the linearity
row. The drift is the linearity testbench's largest ramp (row drift of the
sign-off run), and the room comes from the charge sweep of ``make model``.

.. include:: datasheet_results.rst
   :start-after: .. begin resets
   :end-before: .. end resets

9. Baseline reference mode
==========================

With lvl high, Cf's Out-side plate (node x) is joined to paref while reset
is held, and the reset gate still shorts In to Out, so Cf takes up paref
minus the input device's Vgs. At release a phase generator in preamp_fb
opens the reset gate, then x's paref switch, and only then joins x to Out.
Out then settles near Vgs + k(paref - Vgs), with the loop factor k between
0.75 and 0.85, and positive charge moves Out down from there. With lvl low,
x stays joined to Out, the paref switch stays open and the channel works as
in the sections above, where every locked row is judged.

The mode's pins are lvl and paref (section 2). The board reference is
0.46 V, chosen from the open-loop DC transfer at every corner: from 0.45 to
0.50 V the gain stays within 3 % from +2 to +40 fC at every corner, because
the cold stack clips below and the hot load's knee above (design notes,
section 41). The rows of the mode are in the results table of section 5
under "lvl mode". The positive range is held by the positive linearity row
from +2 to +40 fC, and the negative range is the largest negative charge
whose gain stays within 3 % of the -12 fC gain at the same reference. The
switch from x to Out stays in the feedback path in both modes. It is 30 um
and 60 um wide, at most 601 ohm at cold, and it adds about 0.1 pF to Out
and 1.5 to 2.3 ns to the rise time (design notes, section 39).

.. figure:: datasheet_paref.png

   Gain magnitude against charge with lvl high and paref at 0.46 V, 50 pF,
   BW=00, from the paref_linearity and paref_negative testbenches of the
   channel's sign-off run on the extracted channel. Positive charge is to
   the right. Each point removes the leakage ramp measured before its step.

10. Start-up
============

The bias generator has a static start-up circuit that senses a cascoded copy
of the reference current and is fully off once the reference runs, so the
zero-current state is no DC solution. Once the reference runs, the line
drivers charge the board capacitors on vbp and vbpc, and that charge sets
the time until the channel is ready. The startup testbench ramps the supply
from 0 V in 1 us and in 100 us with reset held, and reports the worst time
from the start of the ramp until Out stays within 1 mV of its final level
(row "Ready after a supply ramp" above, limit 1 ms). The testbench limits
the time step to 0.2 us, because without that limit a step could jump over
the start-up kick (design notes, section 16), and tightens the truncation
tolerance where the reference turns on (design notes, section 27).

11. Mismatch
============

Mismatch is simulated with 30 fixed-seed samples at the typical corner, and
the start-up and function rows also at the cold corner, where the reference
starts slowest. The baseline has no trim, so its spread is reported as a
standard deviation without a limit. The other rows must hold in every
sample, and the table gives the least and greatest value of the samples.

.. include:: datasheet_results.rst
   :start-after: .. begin mismatch
   :end-before: .. end mismatch

12. Layout
==========

Every block is drawn by a Magic Tcl script of its own from the kit's device
generators, and the channel's script places and wires the three blocks. The
area of each drawn cell, from the sign-off runs, is listed below. The bias
generator is shared by the channels of a multi-channel chip, so its area is
not per channel.

.. include:: datasheet_results.rst
   :start-after: .. begin areas
   :end-before: .. end areas

The channel and its core are shown below. The pictures are made by
``tools/layout_png.py`` in KLayout from the GDS that ``make layout`` writes.

.. figure:: preamp_layout.png

   Layout of the channel, drawn by ``layout/preamp.tcl``: the bias
   generator over the right part of the core, the damping resistors in a
   row between them, vbpc's MIM left of the bias, and the bandwidth block
   left of the core beside its Out capacitor. The pins of vbp and vbpc are
   at the right edge.

.. figure:: preamp_core_layout.png

   Layout of preamp_core, drawn in Magic by ``layout/preamp_core.tcl``.

13. Not covered
===============

The items below are outside what the sign-off runs show.

* Noise is an estimate from .noise with reset open. ngspice has no periodic
  noise analysis, and the reset switch's kTC noise at release is not in the
  ENC.
* The model's bandwidth capacitors, reset conductance and lower clip are
  fitted at every corner but are not compared with the transistors in a
  transient.
* The detector is an ideal capacitor with the test chip's injection
  divider. Strip leakage current, its shot noise and the strip's series
  resistance are not simulated.
* Mismatch is run at typical and, for start-up and function, at cold. The
  other corners, and every row of the baseline reference mode, are run
  without mismatch.
* The crossings outside the locked corners were run once outside CI
  (design notes, section 17), on the sizes of that revision.
* The supply step is a 10 mV step on vdd alone. Substrate noise is not
  simulated. Coupling between channels through the shared bias lines is
  simulated on the twelve-channel array (signoff/array.toml), with the
  wiring between its blocks taken from the schematic.
* Magic extracts no inductance. The bond wires and board parts on vbp and
  vbpc are bench models (2 nH and 0.2 ohm, then 0.5 nH and 50 mohm per
  part), and a pad's capacitance on those pins is simulated only in the
  line_loop testbench, at 0 and 1 pF.
* Antenna rules are not run on the layouts.

14. Open items
==============

The items below are not done yet. They are listed in the sign-off's pending
list, which CI prints, and no release is cut while one stands.

.. include:: datasheet_results.rst
   :start-after: .. begin pending
   :end-before: .. end pending
