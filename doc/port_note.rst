==========================
kimstrip-preamp port note
==========================

1. Design
=========

The channel is the SVX4 charge-sensitive preamplifier carried from 2.5 V to
IHP SG13G2 at 1.2 V. The original's devices are taken from the SPICE netlist
in the appendix of "SVX4 preamplifier test chip: first submission note"
(section "Test chip net list", under the headings "Preamp", "OP BIAS",
"Input Pad (CMOS receiver)" and "Preamp pad output buffer"). Its default
settings and results are from section 4 of the same note, "Simulated Output
Waveforms".

Both designs integrate the strip's charge on a feedback capacitor around a
cascoded common-source NMOS, and both take their currents from a beta
multiplier set by one external resistor. The 2.5 V original buffers its
dominant-pole node through an NMOS follower and resets the input through an
amplifier that servoes Out to the PAREF pad. The follower does not fit in
1.2 V, and neither does the servo's amplifier. In this channel the cascode
node is Out itself and the reset switch shorts In to Out. The input
device's Vgs is then the baseline, and the range is single-polarity. A mode
pin, lvl, restores a baseline reference from a paref pin by a level-shifted
reset of Cf, which gives positive charge the specification's 40 fC.

The main figures of the two designs are compared below. The SG13G2 gain,
baseline and range come from the typ run of the charge sweep in section 5,
and the rise time from the tran testbench of the channel's sign-off run
(README, section 2), both on the whole channel's reduced extraction.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - 2.5 V original (test-chip note, section 4)
     - SG13G2 channel (typ)
   * - Supply
     - 2.5 V
     - 1.2 V (1.08 to 1.32 V)
   * - Feedback capacitor
     - 200 fF
     - 401 fF
   * - Charge gain, 12 fC, 50 pF
     - about 4.8 mV/fC
     - 2.06 mV/fC
   * - Rise time, 50 pF, BW=00
     - about 30 ns
     - 35.8 ns
   * - Load on Out
     - 1340 fF (pad)
     - 300 fF (next stage's sampling capacitor)
   * - Baseline (Out before the charge)
     - PAREF, 0.2 to 1 V (0.7 V default)
     - input device's Vgs, 0.347 V, or with lvl high about 0.44 V from
       paref at 0.46 V
   * - Bias resistor
     - PASET, 1.8 kohm
     - Rset, 4.42 kohm
   * - Filter capacitors of the bias lines
     - on chip, CB2 of 100 pF on the load's gate line (test-chip net
       list)
     - on the board, 33 nF to vdd on vbp, 33 nF to vdd and 3.9 nF to vss
       on vbpc, and on chip 5 pF behind 4.4 Mohm on vbnc
   * - Range, gain within 1 % of its 12 fC value
     - about 260 fC
     - 72.7 fC, negative charge only

2. Preamplifier
===============

The devices of the original preamplifier and their counterparts in
preamp_amp, preamp_fb and preamp_bw are listed below. Sizes are width over
length in um, with the original's multiplier in front.

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 46

   * - Original
     - Function
     - SG13G2
     - Change and reason
   * - M1, 25 x 64/0.5
     - input NMOS
     - xm1 (preamp_amp), 2000/0.13
     - Weak inversion at about 640 uA. Minimum length, because the halo
       implant raises the threshold there and with it the baseline, which
       the NMOS stack needs at fast process and 60 C (design notes, section
       14).
   * - M3, 30/1.5
     - NMOS cascode
     - xm2, 400/0.3, regulated by xma, xmac, xmia and xcc
     - A plain cascode gave an open-loop gain of 109 to 150 at typical,
       because the low threshold of the thin-oxide NMOS leaves the two
       devices only the baseline to share (design notes, section 1). The aux
       stage holds n1 at about 0.17 V at hot and 0.25 V at typical (design
       notes, section 14), and xcc sets its loop's dominant pole.
   * - M2, 10/1
     - PMOS source into the input device's drain
     - none
     - The load carries the whole input current. The open-loop gain is set
       by xra, not by a low load current, and the load's 2 um length holds
       its gm near 0.2 of the input device's.
   * - M4, 6/1
     - PMOS cascode
     - xm3, 200/0.3
     - Its gate (vbpc) sits within about 20 mV of vss, so xm4 stays in
       saturation at 1.08 V and 60 C (design notes, section 8).
   * - M5, 4/2
     - PMOS load
     - xm4, 200/2
     - 40 copies of the bias generator's unit, a 1:40 mirror of the
       reference current.
   * - none
     - open-loop gain resistor
     - xra, rppd 1/180
     - New. Sets A0 near 700, so the gain stays inside 1.6 to 2.4 mV/fC
       across the MIM corners.
   * - CDPOLE, 40 fF estimate
     - dominant-pole capacitance
     - xco, MIM 20 um square
     - The dominant pole is now on Out. Co trades rise time against noise.
   * - M6, 3.1/0.3, and M7, 4 x 4.6/1
     - output follower and its current sink
     - none
     - Removed (section 4).
   * - CF, 200 fF
     - feedback capacitor
     - xcf (preamp_fb), MIM 16.3 um square, 401 fF
     - Doubled, which halves the gain to suit the swing at 1.2 V.
   * - M12, 10/0.4, and M10, 3.1/0.3
     - reset transmission gate, In to the servo's output
     - xps, 2/0.13, and xns, 1.4/0.13, each in two fingers, through a lead
       network (xrd, 10 kohm, in parallel with xcd, 1.0 pF) to Out
     - The gate shorts In to Out. It is small to limit the pedestal it
       injects at release, and the lead network damps the loop while reset
       is held (design notes, section 34).
   * - MR1 to MR6
     - reset servo amplifier, Out against PAREF
     - none
     - Removed (section 4).
   * - M15, M16 and M17
     - BW0 transmission gate and a 10/10 NMOS gate capacitor (as the
       garbled line reads)
     - xc0 (preamp_bw), MIM 8.1 um square, 100 fF, grounded by xn0, 2/0.13
     - The kit's MIM replaces the gate capacitor, as for every capacitor of
       the channel. The switch grounds the bottom plate, where one NMOS is
       enough, instead of passing Out's swing.
   * - M20, M18 and M19
     - BW1 transmission gate and a 20/10 NMOS gate capacitor (as the
       garbled line reads)
     - xc1a and xc1b (preamp_bw), two MIMs of 8.1 um square, 200 fF,
       each grounded by its own switch (xn1a, xn1b), 2/0.13
     - As for BW0. Bit 1 is two copies of bit 0's capacitor and switch, so
       the drawn bits keep 1:2.

3. Bias circuit
===============

The original bias circuit ("OP BIAS") and preamp_bias are both beta
multipliers with a cascoded PMOS mirror, start-up and filtered gate lines.
The original's mirror and pair devices are 1 to 2 um long. In preamp_bias the
NMOS pair are scaled copies of the input device in weak inversion, which
makes the input gm depend on Rset and on device ratios alone. Its reference
lines (vbpr, vbpcr and vbncr) stay inside the beta multiplier, and line
drivers copy them onto the channel's lines (vbp, vbpc and vbnc). The devices
and their counterparts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 24 22 36

   * - Original
     - Function
     - SG13G2 (preamp_bias)
     - Change and reason
   * - MB2, 4 x 24/1.5
     - NMOS reference, diode-connected
     - xn1, 50/0.13
     - One fortieth of xm1 at its current density (design notes, section 3).
   * - MB2A, 21 x 24/1.5
     - degenerated NMOS, source on PASET
     - xn2, 400/0.13
     - Ratio K of 8 instead of 21:4, source on rset.
   * - MB3 and MB3A
     - cascodes of the NMOS pair
     - xn3 and xn4
     - Hold both reference drains near 0.1 V. Without them DIBL at short
       length moved the reference by about 10 % (design notes, section 7).
   * - MB5, MB4, MB5A and MB4A
     - cascoded PMOS mirror, diode side makes the load's gate line
     - xp1, xpc1, xp2 and xpc2
     - The units match xm4 and xm3 at 1:40, so they see the load's
       source-drain voltage (design notes, section 8). The diode side
       makes vbpr, which the vbp driver copies.
   * - PASET resistor, 1.8 kohm
     - sets every current (off chip)
     - Rset, 4.42 kohm (off chip)
     - Chosen from the simulated input gm at typical.
   * - MB3B, fed by MB5B
     - NMOS cascode gate line
     - xn5, fed by xp5 (vbncr)
     - Also biases the reference cascodes xn3 and xn4. The channel's line
       vbnc comes from the copy xn5d and xp5d.
   * - MB4B, fed by MB2B
     - PMOS cascode gate line
     - xpb and xnb (vbpcr)
     - A wide sink in triode pulls vbpcr to 10 to 31 mV, so xm4 keeps its
       saturation margin at 1.08 V. The copy xpbd and xnbd holds vbpc
       within tens of uV of vbpcr.
   * - MB2D, MB2C, MB2E and CB5
     - gate line of M2, with its 100 pF
     - none
     - Removed with M2.
   * - MB1 and MB5C
     - gate line of the follower's sink M7
     - none
     - Removed with the follower.
   * - MBR1, MBR2 and MBR3
     - gate line of the servo's tail MR6
     - none
     - Removed with the servo.
   * - MSU1 to MSU4
     - start-up, sense on the NMOS gate line, kick into the reference and
       the cascode line
     - xp6, xp6c, xn6, xpi, xni, xst1 and xst2
     - Senses a cascoded copy of the reference current and kicks nd and
       vbncr. Two earlier start-up circuits deadlocked (design notes,
       section 9).
   * - none
     - line drivers
     - xpm, xpmc, xnm, xnmc, xnd, xndc, xpd and xpdc (vbp), xpbd and xnbd
       (vbpc), xp5d and xn5d (vbnc)
     - New. The gate current of many channels on one bias flows into the
       drivers, and never into xp2, whose current every load copies. The
       vbp driver is a PMOS diode of six units fed by a cascoded 1:6 NMOS
       mirror from xpm.
   * - CB2, 100 pF
     - capacitor on the load's gate line
     - board parts on the vbp and vbpc pins (33 nF to vdd on vbp, 33 nF to
       vdd and 3.9 nF to vss on vbpc), xrf3 with xcf3 (vbnc, 4.4 Mohm and
       5 pF)
     - The vbp and vbpc filters are on the board. On chip, their resistors
       carried the channels' gate current into the reference (design
       review, section 7), and a copy in every channel of an array would
       need about 25 000 um2 of MIM (design review, section 8). The split
       on vbpc makes the line follow 0.89 of a supply step (design notes,
       section 46). vbnc keeps an RC filter on chip, because unfiltered it
       adds about 210 e through the boosted cascode (design notes,
       section 6).
   * - none
     - damping of the bias pins
     - xrisp and xrispc (59 ohm rppd from the vbp and vbpc pins to the
       core), xcpct (4 pF MIM from vbpc's core side to vdd)
     - New. The original's lines had no bond wire in series. On the pins,
       vbpc's bond wire resonates with the cascode's gates at 5.5 GHz,
       where the cascode shows a negative resistance (design notes,
       section 53).

4. Stages not carried over
==========================

Four stages of the original have no counterpart in the channel, and the
baseline reference is kept as a mode without the servo. They are
listed below with the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Original stage
     - Reason
   * - Output follower, M6 and M7
     - The follower drops an NMOS Vgs between the dominant-pole node and
       Out. At 1.2 V that drop, the cascoded stack and the swing cannot all
       fit, so Out is the cascode node and drives the 300 fF of the next
       stage directly. The follower's sink line in the bias circuit goes
       with it.
   * - Baseline servo, MR1 to MR6
     - During reset the original's servo drives In until Out equals PAREF,
       which can be set from 0.2 to 1 V to favour either polarity. The
       servo's amplifier would need its own headroom at 1.2 V. The channel
       keeps PAREF as a mode instead: with lvl high, Cf's Out-side plate is
       held at paref during reset while the reset gate shorts In to Out, so
       the baseline after release follows paref with a slope of 0.75 to
       0.85 and no second amplifier (datasheet, section 9). The window is
       narrower than the original's, because the stack must keep its gain
       from 90 mV under the baseline, and one board reference of 0.46 V
       serves every corner. With lvl low the baseline is the input device's
       Vgs and the range is single-polarity.
   * - Output buffer ("Preamp pad output buffer")
     - A common-source NMOS (2 x 64/0.5) into an external 500 ohm to the
       supply, with a voltage gain of about 6.8, which brings the signal off
       the test chip to a probe. Out of the channel goes to the next stage
       on the same chip and has no pad.
   * - CMOS receiver ("Input Pad (CMOS receiver)")
     - Pad receivers for BW0, BW1 and PARSTB, each making both phases of its
       input. The channel's controls are CMOS levels at the core supply, so
       no pad receiver is needed. The phases are made by the inverter pairs
       xpi1, xni1, xpi2 and xni2 in preamp_fb and xpa0 to xnb1 in preamp_bw.

5. Dynamic range
================

During reset Out sits at the baseline. Negative charge drives Out upward
toward the PMOS side, and the gain falls as Out rises. The range is given as
the charge at which the gain has fallen 1 %, 3 % and 10 % below its value at
12 fC, with a 50 pF strip and BW=00.

The charge was swept at each corner with the tran testbench::

   signoff sim signoff/preamp.toml tran --corner <corner> \
       --at q=2f,5f,12f,20f,30f,40f,60f,80f,100f,130f,160f,200f,230f,260f

The gain at every point was collected in a CSV file (columns corner, q_fc
and gain_mv_fc) and passed to ``tools/dynamic_range.py``, which interpolates
linearly between the sweep points. ``make model`` runs the same sweep on the
channel and on the Verilog-A model and keeps the result in
model/records/dynamic_range.csv. The table below comes from its run of
2026-12-24 on the whole channel's reduced extraction, and the model's
figures are in the datasheet. The baseline is the fitted vbase of the same
run (model/records/params.csv), and Out at 260 fC is that baseline plus the
step of the 260 fC point. The testbench takes Out as the average from
0.4 to 0.59 us after the step. On an earlier revision, with only the core
drawn, Out moved by less than 10 uV over that window at 260 fC at slow and
at cold, against a step of 330 to 360 mV (a copy of the run's deck with
added measures), so the large steps had settled. That check was not
repeated on the whole drawn channel.

The results of that sweep are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 22 11 13 11 11 11 11

   * - Corner
     - Process, supply, temperature
     - Baseline V
     - Gain at 12 fC mV/fC
     - 1 % fC
     - 3 % fC
     - 10 % fC
     - Out at 260 fC V
   * - typ
     - tt, 1.20 V, 27 C
     - 0.347
     - 2.06
     - 72.7
     - 110.5
     - 194.0
     - 0.791
   * - slow
     - ss, 1.08 V, 60 C
     - 0.381
     - 1.88
     - 43.7
     - 72.0
     - 125.0
     - 0.714
   * - fast
     - ff, 1.32 V, -20 C
     - 0.326
     - 2.23
     - 79.7
     - 121.1
     - 242.1
     - 0.841
   * - cold
     - ss, 1.08 V, -20 C
     - 0.431
     - 1.91
     - 51.1
     - 81.8
     - 143.7
     - 0.793
   * - hot
     - ff, 1.08 V, 60 C
     - 0.272
     - 2.17
     - 53.7
     - 87.2
     - 146.8
     - 0.685

The range is shortest at slow, where the gain has fallen 1 % at 43.7 fC. That
is above the 40 fC over which the specification holds the gain within 3 %,
and about a sixth of the 260 fC over which the 2.5 V original kept it within
1 % (test-chip note, section 4, "Dynamic range"). At the three corners with
a 1.08 V supply the gain has fallen 1 % when Out is only 82 to 117 mV above
the baseline, against 150 mV at typ and 178 mV at fast. Which device sets
that onset was not examined in this sweep.

6. Baseline
===========

The baseline is the Vgs of xm1 at its bias current, with no servo and no
trim. Because the thin-oxide NMOS has a low threshold, the baseline spans
0.272 V at hot to 0.431 V at cold in the sweep of section 5, against the
original's default PAREF of 0.7 V. Its mismatch spread is the
baseline_spread row, 2.31 mV sigma over 30 samples at typ in the run of
``signoff run signoff/preamp.toml`` (README, section 2).

A low baseline leaves the most room above Out for negative charge, and it
lets the PMOS load run at a large saturation voltage with a small noise
share (design notes, section 2). The cost is on the NMOS side. At hot the
input device and the cascode must share 0.27 V, and the cascode sits below
its saturation voltage there (design notes, section 14). The aux stage holds
the gain regardless, and hot still has a gain of 2.17 mV/fC and a 1 %
range of 53.7 fC.
