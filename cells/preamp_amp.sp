* -----------------------------------------------------------------------------
* preamp_amp.sp  Cascoded input amplifier, boosted NMOS cascode
* -----------------------------------------------------------------------------
.subckt preamp_amp in out vbp vbpc vbnc vdd vss

* input device
* Minimum length on purpose. The halo implant raises the threshold at
* L = 0.13 um, which lifts the baseline (the input device's Vgs) by about
* 70 mV and leaves the NMOS stack room at fast process and 60 C. Weak
* inversion at 640 uA (gm near 16.5 mS). W*L of 260 um2 keeps the flicker
* noise under that of the 0.4 um device it replaces, with 0.25 pF of gate.
xm1   n1   in   vss  vss  sg13_lv_nmos w=2000u l=0.13u ng=200

* boosted NMOS cascode
* Wide, so its saturation edge sits near 4 UT.
xm2   out  g2   n1   vss  sg13_lv_nmos w=400u l=0.3u ng=40
* 65 uA at 0.2 um puts n1 near 0.17 V at fast process and 60 C. A wider
* device lowers the aux noise, but its gate adds to the pole at n1, and at
* 1600 um the loop with reset held and a 10 pF strip had 22 degrees of phase
* margin.
xma   ga   n1   vss  vss  sg13_lv_nmos w=600u  l=0.2u ng=60
xmac  g2   vbnc ga   vss  sg13_lv_nmos w=80u  l=0.3u ng=8
* The current of four of the bias generator's 5/2 um units, at twice their
* length. At 1.08 V and -20 C, g2 leaves this device 0.29 V, near its
* saturation edge, and at 2 um its current rose 0.35 % for a 10 mV supply
* step, which moved n1 and through the input device's DIBL put 0.29 fC on
* Out. At 4 um the worst corner is 0.14 fC.
xmia  g2   vbp  vdd  vdd  sg13_lv_pmos w=40u  l=4u   ng=4
* Without it the aux loop, with its second pole at n1, oscillated at
* typical while reset was held.
xcc   g2   vss  cap_cmim w=18u l=18u

* PMOS cascode and load
* The load is 40 copies of the bias generator's unit (5/2 um), so it mirrors
* the reference at 1:40. Long and strongly inverted to keep its gm near
* 0.2 of the input device's, which holds its noise share down.
xm3   out  vbpc n2   vdd  sg13_lv_pmos w=200u l=0.3u ng=40
xm4   n2   vbp  vdd  vdd  sg13_lv_pmos w=200u l=2u   ng=40

* open-loop gain
* The kit's rppd (low tempco) sets A0 near 700. The boosted cascodes alone
* give several thousand, which would put the charge gain above 2.4 mV/fC
* when the MIM is at its low corner. At 200 squares the gain reached
* 2.37 mV/fC at ff, 1.32 V, -20 C with wcs resistors and bcs MIMs, so the
* resistor is 180 squares.
xra   out  vss  vss  rppd w=1u l=180u

* dominant pole
* Sets Co for the noise. The rise time is 33 ns at typical and 36 ns at
* fast process and 60 C, which leaves room for the drawn core's wiring.
xco   out  vss  cap_cmim w=20u l=20u

.ends preamp_amp
