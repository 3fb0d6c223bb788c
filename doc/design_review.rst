=============================
kimstrip-preamp design review
=============================

1. Scope
========

The plan of the channel (blocks, budgets, benches) was read against the
specification and the locked limits by reviewers who had no part in it, and
later by a second reader. They worked concrete cases by hand and reported only
faults they could show. Every finding below changed the plan or is still open,
and each names the test or run that covers it. No limit of the specification
was eased.

2. Findings
===========

The table lists each finding with its failing case, its severity, the fix and
the run that covers it. "Covered" means the named row or figure is produced
by a testbench that runs in CI at the five corners of the locked limits, on
the extracted channel. A run outside CI (a make target or a run recorded in
the design notes) is named as such.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise bench with reset open: In has no DC path but the open gate, so
       the input device's gate current drags the operating point to a rail
       and .noise linearises a dead amplifier. With reset closed instead the
       noise gain is 1 and ENC reads about 345 e.
     - serious
     - rstb has a DC value of vdd and a PWL for the transient. A noiseless
       1 GH inductor from Out to In is the bench-only DC path. The deck writes
       no spectrum unless the open-loop Out lies within 5 mV of the
       transient's baseline and the branch current is live.
     - noise bench at every corner (covered); the trip without the DC path is
       recorded in the design notes
   * - R2
     - Start-up counted 50 us from the start of a 100 us ramp, when the supply
       is only 0.54 to 0.66 V.
     - serious
     - Bound of 1 ms from the ramp's start with 1 us and 100 us ramps; static
       current-sensing start-up.
     - startup bench at every corner (covered)
   * - R3
     - At slow, the 1:40 mirror multiplies the reference's noise at the load.
       A capacitor alone on vbp leaves about 1700 e in band.
     - serious
     - vbp and vbpc pass through RC low-pass filters with the pole at or
       below 2 kHz.
     - noise bench at every corner, with the bias group printed as
       enc_bias_e by tools/noise_sources.py (covered)
   * - R4
     - The ENC budget left out the 10 ohm of the injection divider and the
       input device's 1/f noise, which counts fully without a shaper.
     - serious
     - Noise shares per source and gm near 15 mS. The input device was first
       900 um by 0.4 um and is now 2000 um by 0.13 um (design note 14), whose
       flicker share the noise testbench shows to be lower.
     - noise bench at every corner (covered)
   * - R5
     - With a PTAT bias A0 rises at the cold fast corner; above about 930 it
       breaks 2.4 mV/fC when the MIM is at its low corner.
     - minor
     - A0 is set by a low-tempco rppd resistor on Out (the boosted cascodes
       alone give several thousand), near 700 at typical.
     - charge_gain at every corner (covered); A0 from the openloop
       testbench; the crossing table in the design notes
   * - R6
     - The beta multiplier's current was taken as n*UT*ln(K)/Rset; with the
       degenerated device's bulk on the substrate it is closer to
       UT*ln(K)/Rset, which gives too little gm.
     - minor
     - Rset is chosen from a simulated gm at typical.
     - own row input_gm of the bias configuration (bias_gm testbench, gm of
       a copy of the input device through a 1:40 load, typ, hot and cold,
       covered); rise_time at every corner
   * - R7
     - Headroom at cold: baseline, swing, load and cascode saturation added to
       1.12 V at 1.08 V supply.
     - minor
     - Baseline at most 0.5 V at cold; the input device's Vgs gives about
       0.43 V there.
     - linearity row at the cold corner (covered). The baseline itself is
       printed by the channel testbench (base_mv) at every corner, and no
       row bounds it.
   * - S1
     - A channel whose reference never starts passes the start-up row,
       because Out is stable at a wrong level, and the channel bench started
       from an operating point that can be the live one.
     - serious
     - The channel bench starts from a supply ramp. The startup bench fails
       unless each ramp ends at the live Out and supply current.
     - channel and startup benches at every corner (covered)
   * - S2
     - The model clips only at the rails, so a 260 fC sweep looks linear
       where the transistors saturate near the load's knee.
     - minor
     - The model's load law (the knee where the gain starts to fall, and a
       clip level at each side) is fitted to an open-loop DC transfer of the
       channel at the same corner, and the model is compared with the
       transistors at 260 fC, beyond the knee.
     - model bench at every corner, rows model_knee and model_rise
       (covered)
   * - S3
     - At slow, the load's 0.4 V overdrive, the cascode, the swing and the
       margin exceed 1.08 V above a 0.35 V baseline.
     - minor
     - The baseline is lower than planned (0.30 V at slow), and the cascode
       bias holds vbpc 10 to 31 mV above vss, which leaves the load 54 mV
       over its Vdsat at slow with Out 0.1 V above the baseline.
     - linearity row at slow and cold (covered). The load's margin is
       printed by make margins on the schematic, outside CI.

3. Review of the built amplifier
================================

The first built amplifier departed from the plan in the input amplifier (an
aux stage regulates the NMOS cascode, and a resistor on Out sets the open-loop
gain). One reader outside the design worked its cases by hand and ran some on
the schematic. The findings and what now covers them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At ff, 1.08 V, 60 C the baseline fell to 0.21 V and n1 to 88 mV, so
       the input device and the cascode both sat below their saturation
       voltage. The boosted cascode then added capacitance on Out with a
       slow tail, and the rise time reached 42.6 ns against 45 ns.
     - serious
     - The locked limits gained the hot corner. The input device moved to
       0.13 um, which lifts the baseline to 0.28 V there, and the aux stage
       runs at four units with a compensation MIM (design notes 14 and 15).
       The cascode still sits 37 mV below PSP's saturation voltage at hot
       (xm1 27 mV above), short of the 20 mV margin aimed at. The open-loop
       response has no shelf (0.43 % at most below 10 MHz), and the rise
       time at hot is 38.0 ns on the extracted core.
     - rise_time and every row at the hot corner in CI; openloop testbench
       (shelf_pct at every corner); make margins CORNER=hot for the device
       margins on the schematic
   * - A2
     - The 1 GH coil that gives the noise testbench its DC path was also in
       the transient, where it stalled the solver at two crossings and moved
       the gain and rise time at the locked corners.
     - serious
     - No transient carries a DC path across Cf. The noise testbench takes
       its gain from an AC run at the same operating point and runs no
       transient. The open-loop gain moved to the openloop testbench.
     - tran and noise testbenches at every corner; the crossing table in the
       design notes
   * - A3
     - At hot the load group gave 1510 e against the input device's 1323 e,
       for 2087 e in all (5 % margin). At typical ENC was 1728 e against the
       1800 e stretch limit.
     - serious
     - Most of that group was the aux stage, whose noise reaches Out through
       the input device's output conductance. The saturated input device
       and the stronger aux stage bring the group under the input device at
       every corner.
     - enc and enc_typ at every corner, with the groups printed by
       tools/noise_sources.py
   * - A4
     - The crossings outside the locked corners were run only in part, and
       two of them stopped.
     - minor
     - Each testbench was run once at twelve crossings.
     - the crossing table in the design notes
   * - A5
     - The startup, noise, tran and baseline testbenches read devices by
       schematic instance name, which the extracted netlist renumbers.
     - minor
     - Every testbench judges its live point by node voltages and the supply
       current. Device probes remain only behind the probe switch of the
       openloop testbench, which make margins sets on the schematic.
     - every testbench on the extracted core in CI

4. Review of the revised amplifier
==================================

The fixes of section 3 changed the sizes of the input amplifier (input device
at 0.13 um, aux stage at four units with its compensation MIM, wider
cascode). One reader outside the design attacked the revision with loop-gain
probes and transients on the schematic. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With reset held and a 10 pF strip the loop has unity feedback through
       the switch. A Tian probe gave 15 degrees of phase margin in the aux
       loop and 22 degrees in the main loop at the fast corner, and a charge
       step during reset rang at 137 MHz, each swing 0.66 of the last. No
       testbench held reset with a small strip.
     - serious
     - The aux sense device xma went from 1600 to 600 um, which lowers the
       capacitance at n1, and the reset NMOS from 1 to 0.7 um. On the drawn
       core the swing back is now 35 % of the first swing at fast (44 % with
       800 um and 1 um), and reset recovery at cold is 67 ns. A 0.5 um switch
       rang less but recovered in 83 ns.
     - own row reset_ringing (held testbench, at most 45 %) at every corner
   * - B2
     - At ff, 1.32 V, -20 C with wcs resistors and bcs MIMs the gain was
       2.37 mV/fC, and 12 mismatch samples spread it to within 0.01 of
       2.4 mV/fC. The locked fast corner pairs bcs resistors with bcs MIMs, so
       it does not show the case.
     - minor
     - The A0 resistor went from 200 to 180 squares, which gives 2.33 mV/fC
       at that split and 1.90 mV/fC at slow on the schematic.
     - charge_gain at every corner; the split itself was run once outside CI
   * - B3
     - The plan allows 500 e for the load and cascodes. The noise testbench
       gives 844 e for that group at typical and 946 e at hot, of which the
       aux stage is about 590 and 750 e.
     - minor
     - None in the circuit. The plan's table has no line for the aux stage,
       which it did not contain. ENC meets every corner with at least 25 %
       margin, and the load group stays under the input device's share.
     - enc at every corner; the groups of tools/noise_sources.py on the
       schematic (the extracted core is one group)
   * - B4
     - The plan's headroom line assumes 150 mV of linear swing. At cold the
       gain falls 3.3 % at 80 fC (Out 152 mV above the baseline) and 5.4 % at
       100 fC, and at hot 5.2 % at 100 fC.
     - minor
     - None in the circuit. The linearity row (2 to 40 fC) is met with a
       wide margin. The model takes both clip levels and the knee from a DC
       transfer of the channel, and the datasheet states the range.
     - make model's charge sweep to 260 fC and the datasheet's dynamic range
       table, outside CI (records in model/records); row model_knee at
       260 fC in CI

The same reader checked and found sound: linearity from 2 to 40 fC at cold
and hot, the 10 pF overshoot with reset open (none at any corner, 86 degrees
of main-loop margin), the aux loop with reset open (47 to 57 degrees), the
rise time at hot against solver tolerances (within 0.01 ns), gm against Rset
(within 1 % of the ideal scaling for 3.8 and 4.64 kohm), and start-up with
reset held.

5. Review of the signed-off channel
===================================

The channel signed off with its core drawn. Two readers outside the design
read the cells, testbenches, extracted netlist, model and documents, and ran
single testbenches on the extracted core. The findings and what now covers
them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With reset open, a 10 mV step on vdd moved Out by 2.10 mV at typ and
       3.61 mV at hot, 1.01 and 1.66 fC, because the vbpc filter went to vss
       and xm4 took the step on its drain-source voltage.
     - serious
     - The vbpc filter capacitors and resistor body are returned to vdd
       (design note 26), and xmia is drawn at 4 um (design note 35).
     - own row supply_fc (supply_step testbench, at most 0.2 fC) at every
       corner
   * - C2
     - With reset held and a 10 pF strip the loop rang back by 29 to 35 %.
       After 100 fC at 50 pF, Out undershot by 5 % and recovered in 129 ns
       at cold.
     - serious
     - The reset gate reaches Out through a lead network, 10 kohm of rppd
       in parallel with a 1.0 pF MIM, which adds a zero to the held loop,
       and the gate has two fingers (design note 34).
     - own rows reset_damping (held testbench, at most 15 %) and
       recovery_100fc (recovery testbench, at most 100 ns) at every corner;
       reset_ringing and release_pedestal kept
   * - C3
     - A channel mismatch sample at cold stopped with a too-small timestep
       at vbp during the supply ramp, and no mismatch row ran at cold.
     - minor
     - The start-up and function mismatch rows run at cold as well, and the
       channel and start-up testbenches use trtol=1 (design note 27).
     - startup_mismatch and function_mismatch, 30 samples at typ and cold
   * - C4
     - model_gain held only the model's own gain to the window, so a model
       15 % off the transistors passed.
     - minor
     - Own row on the model's gain error against the transistors. The
       model's bandwidth capacitors, reset conductance and lower clip are
       fitted but not compared with the transistors in a transient.
     - own row model_gain_error (at most 3 %) at every corner; model_gain
       kept for the planted fault
   * - C5
     - Review rows said "covered" for runs outside CI, the README's results
       were typed by hand, and the datasheet left out the detrending of the
       linearity row, the time between resets, the gain against detector
       capacitance, the bit order, power at every corner and what is not
       covered.
     - minor
     - The results tables are generated from the sign-off run by make
       datasheet and name the run by date and commit. The linearity
       testbench prints the raw figure and the ramp beside the judged one.
     - the documents; gain_dev_raw_pct and ramp_mv_us of the linearity
       testbench
   * - C6
     - preamp_bias and preamp_bw were not drawn, so every row ran on the
       schematic, and the ratios that cross blocks had never been drawn.
     - minor
     - Both blocks are drawn and the channel is assembled from the three
       drawn blocks, with the replicas drawn like the devices they copy.
     - preamp.toml on the extracted channel; bias.toml and bw.toml (DRC,
       LVS and one row each)

6. Review of the second-release plan
====================================

The plan for drawing the whole channel and for the repairs above was read by
one reader outside the design. The findings that bear on this release are
listed below, those on the baseline reference mode (F1, F3, F4, F6 and F7)
included.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F2
     - Damping by a switch of a few hundred ohms needs an NMOS about 64
       times wider at cold, with a pedestal near 10 to 14 mV, and the
       measured ringing falls as the switch resistance rises.
     - serious
     - The switch resistance was swept at fast and cold with 10 and 50 pF
       strips before the fix was chosen. No resistance met both strips, so
       the loop is damped by a lead network instead (design note 34).
     - reset_damping, recovery_100fc and release_pedestal at every corner
   * - F5
     - Drawn over the substrate, the vbp filter resistor's body would tie
       about 0.5 pF of vbp to vss, and vbp would lag a supply step by about
       56 uV, 0.56 fC at typ.
     - serious
     - The vbp and vbpc filter resistors are drawn over an n-well tied to
       vdd, with their bodies joined there.
     - supply_fc on the extracted channel at every corner
   * - F8
     - Tightening reset_ringing would revise a row, and supply_step reads Out
       while In floats, so the leakage ramp adds to it.
     - minor
     - reset_ringing stays and reset_damping is added. supply_step removes
       the ramp measured before its step.
     - reset_damping; supply_fc
   * - F1
     - At a paref of 0.75 V the target baseline lies above the PMOS
       cascode's source at slow, and on the model's load law no single
       paref gave +2 to +100 fC within 3 %.
     - serious
     - The 200 fC aim is dropped. One paref, 0.46 V, is chosen from the
       open-loop DC transfer at every corner for the specification's 40 fC
       of positive charge, with no change to the load (design note 41).
     - positive_gain and positive_linearity (+2 to +40 fC) at every corner
   * - F3
     - In the lvl mode Out sits at Vgs while reset is held, so a recovery
       measured to the held level measures a step larger than the signal.
     - serious
     - The mode's testbenches reset for a fixed width and measure from the
       end of reset, and the dead time runs to 1 mV of the settled baseline.
     - paref_dead_time
   * - F4
     - The noise testbench's 1 GH coil puts Out at Vgs in the .op for any
       paref, so an ENC row in the mode would repeat enc.
     - serious
     - paref_noise first finds the settled Out - In from a release transient
       and puts a noiseless source of that value in series with the coil.
     - paref_enc
   * - F6
     - If the paref switch opened before the reset gate its charge and kTC
       noise would stay on Cf, and an overlap of the two switches on x was
       said to cost about 14 mV.
     - minor
     - A transistor-level generator opens the reset gate, then the paref
       switch, then joins x to Out, with gaps of at least 2.3 times the
       switches' skew (design note 40). An overlap of the two switches on x
       after the reset gate has opened left the baseline, gain and
       tracking unchanged in a scratch run, because In's charge is then
       fixed (design note 44).
     - paref_tracking, positive_gain and paref_dead_time; planted fault
       switch_phase, caught by paref_tracking
   * - F7
     - A baseline row built on a loop factor of 0.85 would use most of its
       window at hot, where gain times Cf is 0.80.
     - minor
     - The row is a slope between two references 50 mV apart.
     - paref_tracking (0.7 to 0.95 V/V)

7. Review of the second release
===============================

The second release signed off with every block drawn and the channel
extracted (SIGNOFF PASS on the bias, bandwidth, channel, core and preamp
configurations). Its cells, testbenches, documents and CI waveforms were
read, and single testbenches were run on the extracted channel at the locked
corners and at crossings, on the blocks' schematics where a case needs
several cores on one bias. Every row held at each crossing tried. The
findings on the array that the specification announces, on the time of CI
and on the bias pins' bond wires are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Twelve cores on one bias with reset held (operating point on the
       schematic) drew 432 uA each at hot against 745 uA for a core alone,
       and 513 against 701 uA at typ, with vbp 106 mV higher at hot. The
       load and cascode gates of every channel leak 2 to 3 nA into the bias
       lines, and that current reached the reference through filter
       resistors of 2.67, 8.8 and 4.4 Mohm.
     - serious
     - vbp, vbpc and vbnc are driven by copies of the reference outside its
       loop, so the tiles' gate current never returns into the reference
       diode xp2. vbp and vbpc carry no filter on chip. Each leaves at a
       board pin, vbp with 33 nF to vdd and vbpc with 33 nF to vdd and
       3.9 nF to vss (design notes, section 46). vbnc keeps its 4.4 Mohm and
       5 pF behind its own driver. Every testbench models each board part
       with its bond wire (2 nH, 0.2 ohm) and the part's own series
       inductance and resistance (0.5 nH, 50 mohm). The cost in area, ENC,
       supply step, start-up and headroom is recorded in the design notes.
     - own row fanout (128 cores against one on one bias, within ±2 %) at
       every corner. The single channel's enc, supply_fc and startup rows
       run at every corner with the board parts in their testbenches.
   * - D2
     - With two cores on one bias and 260 fC into one of them, the idle
       core's Out stepped by -12.2 mV at typ (-5.9 fC) and -17.5 mV at hot
       (-8.0 fC) and stayed there until reset. The shift grows faster than
       the charge, because the hit channel clips. Its PMOS cascode leaves
       saturation, vbp moves by 0.5 to 0.7 mV, and the idle channel's loop
       turns the change of its load current into a step on Out, scaled by
       Ct/Cf.
     - serious
     - The tiles' vbp and vbpc lines reach their pins through the isolation
       resistors xrisp and xrispc, which with the board parts filter the
       kick of a clipping channel. The resistors also damp the bond wire,
       without which vbpc rang at 1.2 V peak to peak after reset opened.
       Their value is still being chosen against the crosstalk row.
     - own row crosstalk (260 fC into channel 5, at most 1 fC on every
       other channel until the next reset) at typ, fast, hot and cold
   * - D3
     - CI on a clean clone with an empty HOME took 2031 s, of which the
       channel's rows took 1241 s and the planted faults 585 s. That is over
       the 30-minute aim before any array testbench is added.
     - minor
     - make test signs off the channel while the unit tests and the other
       configurations run in turn beside it, both on every core. The
       array's testbenches are sized as described under G5 in section 8.
       No testbench of the channel was resized.
     - .ci/run on a clean clone, with its time in the README, section 5
   * - D7
     - Extracted channel, hot, board parts, trapezoidal integration: Out
       rang at 5.5 GHz, 20 mV peak to peak, hidden by Gear.
     - serious
     - 59 ohm rppd to each pin, 4 pF behind vbpc's (design notes,
       section 53).
     - ringing and line_loop rows at every corner

Findings D4 to D6 come with the next release and are not in this table yet,
because the part they guard is not built, and signoff/pending lists them as
open items.

8. Review of the third-release plan
===================================

Section 10 of the architecture (one bias for many channels, crosstalk
through the shared lines, the twelve-channel array and its tile at a pitch)
was read against the specification and the built channel, from the cells,
the design notes and the timing of the last run folders. No simulation was
run for it. The bias and the array's testbenches were then built as given in
the table. The array's rows run in CI from signoff/array.toml, on the
extracted leaf blocks with the wiring taken from the array's schematic. The
array itself is not drawn, so the tile at a pitch, the drawn twelve-channel
array and the rail drop along it stay open.

The findings, the fix as built and what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A pin capacitor alone cannot hold 128 tiles. Their gate current (2 to
       3 nA a tile at typ, about 3.6 nA at hot) returns into vbpr and is
       taken from xp2, whose current every load copies. 127 added tiles take
       2.0 to 2.6 % of it, and the beta multiplier's loop adds about 1/ln 8
       of that, so every branch falls by about 2.9 % at typ and 3.8 % at hot
       whatever the filter resistor.
     - serious
     - vbp is set by a PMOS diode of six units, fed by a cascoded NMOS
       mirror that carries six times the reference current, so the tiles'
       gate current is drawn from the driver and never from xp2. 128 tiles
       take about 1 uA from vbp at 60 C, 1 % of the driver's current. vbpc
       and vbnc have drivers of their own, copied from their reference
       branches.
     - fanout at every corner. Its testbench also prints the lines' gate
       current, each bias's supply current and vbp - vbpr for one core and
       for 128.
   * - G2
     - A thick-oxide load does not fit at 1.08 V. At slow xm3's Vsg (0.64 V)
       and xm4's Vdsat (0.37 V) already take 1.01 V, and the kit's hv PMOS
       has a threshold 0.2 to 0.3 V higher and about 1.9 times the Vdsat, so
       an hv xm3 or xmia leaves saturation. vbpc still had its 8.8 Mohm, and
       the gate current of 15 to 30 tiles on xm3 would use up xm4's 54 mV.
     - serious
     - No thick-oxide device is used, and the loads keep their thin-oxide
       gates. vbpc has its own driver, a copy of xpb and xnb whose sink
       holds the line within tens of uV of vbpcr, and is filtered on the
       board like vbp. The trade is recorded in the design notes.
     - fanout at every corner, slow and cold included
   * - G3
     - With the filter on chip, each tile hangs 5 to 6.5 pF of gate on vbp,
       and twelve tiles take the line from about 44 pF to 105 to 117 pF.
       The ready time, about five time constants (579 us at typ and 714 us
       at cold on the channel), would pass 1.3 ms at typ and 1.6 ms at
       cold, and no array row looked at start-up.
     - serious
     - The drivers charge the 33 nF board parts, which are hundreds of times
       the twelve tiles' gate capacitance, so the settling is set by the
       board and the drivers and not by the number of tiles. The array has
       a start-up row of its own.
     - own row array_startup (1 us and 100 us ramps, three mismatch samples
       at typ and cold, every channel ready within 1 ms). The single
       channel's startup row at every corner.
   * - G4
     - The two-core figures put about 30 fC onto vbp in one hit. Shared by
       twelve tiles' gate capacitance (about 110 pF) it still gives 2.7 fC
       at typ and 3.6 fC at hot, while the 1 fC limit allows about 80 uV on
       vbp. A pin capacitor behind a few kohm takes the charge only after
       0.3 to 0.5 us.
     - serious
     - The isolation resistors xrisp and xrispc stand between the pins and
       the tiles on vbp and on vbpc, and their value is chosen from the
       crosstalk row. The array testbench gives every victim its own strip
       and divider and takes its largest excursion from the hit to the next
       reset.
     - crosstalk at typ, fast, hot and cold
   * - G5
     - The extracted channel's transients take 31 to 75 s. Twelve tiles and
       a bias (about 985 MOS and 12 400 capacitors) take 5 to 12 minutes a
       transient, and at least 15 such runs need 78 to 188 CPU-minutes,
       where about 51 are left on 8 cores.
     - serious
     - The array testbench is one deck per corner, which gives 12 fC to
       every channel, then 260 fC to channel 5, then the 10 mV step on vdd.
       Each event is a corner of a source, where the solver restarts with a
       fine step, and between events it may take 50 ns. A corner takes
       about 40 s (design notes, section 49). gain_spread runs a 2.2 us deck
       for each seed, and fanout is an operating point.
     - array testbenches in CI at their corners, and the CI time in the
       README, section 5
   * - G6
     - The extraction holds capacitance only, so no row sees vdd fall along
       the array. Twelve tiles fed from one end over a 20 um TopMetal2 rail
       lose about 2.2 mV, about 1 % of the load current.
     - minor
     - None yet, because the array is not drawn. The rails will be sized
       from their sheet resistance so that no tile's current moves by more
       than 0.5 %.
     - open: listed in signoff/pending
   * - G7
     - A copy of the channel's vbp filter in every tile needs about
       25 000 um2 of MIM, close to the area of three tiles.
     - minor
     - Accepted as a trade. No tile carries a filter, and vbp and vbpc are
       filtered once on the board at the cost of two pins and three board
       parts, as recorded in the design notes.
     - open: listed in signoff/pending (the drawn tile)
   * - G8
     - The plan ran the array's transients at typ, hot and cold only, while
       fast is the top of the gain window and the least damped corner.
     - minor
     - array_function, crosstalk and array_supply_fc run at typ, fast, hot
       and cold. gain_spread, rise_spread and array_startup stay at typ and
       cold, and power_per_channel at typ.
     - array_function, crosstalk and array_supply_fc at those four corners
