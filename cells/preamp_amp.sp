* -----------------------------------------------------------------------------
* preamp_amp.sp  Cascoded input amplifier, boosted NMOS cascode
* -----------------------------------------------------------------------------
.subckt preamp_amp in out vbp vbpc vbnc vdd vss

* input device
* Weak inversion at 650 uA (gm/Id near 23 /V, gm 15 mS). W*L of 360 um2 holds
* its flicker noise near that of the 10 ohm divider, with the gate (about
* 1 pF) small against the 50 pF strip.
xm1   n1   in   vss  vss  sg13_lv_nmos w=900u l=0.4u ng=90

* boosted NMOS cascode
* The baseline is only the input device's Vgs (about 0.27 V at typical), which
* leaves about 0.13 V for each of the lower two devices. A plain cascode then
* gives an open-loop gain near 150, so the aux stage below regulates n1.
xm2   out  g2   n1   vss  sg13_lv_nmos w=200u l=0.3u ng=20
xma   ga   n1   vss  vss  sg13_lv_nmos w=400u l=0.4u ng=40
xmac  g2   vbnc ga   vss  sg13_lv_nmos w=20u  l=0.3u ng=2
xmia  g2   vbp  vdd  vdd  sg13_lv_pmos w=5u   l=2u   ng=1

* PMOS cascode and load
* The load is 40 copies of the bias generator's unit (5/2 um), so it mirrors
* the reference at 1:40. Long and strongly inverted to keep its gm near
* 0.2 of the input device's, which holds its noise share down.
xm3   out  vbpc n2   vdd  sg13_lv_pmos w=200u l=0.3u ng=40
xm4   n2   vbp  vdd  vdd  sg13_lv_pmos w=200u l=2u   ng=40

* open-loop gain
* The kit's rppd (low tempco) sets A0 near 700. The boosted cascodes alone
* give several thousand, which would put the charge gain above 2.4 mV/fC
* when the MIM is at its low corner.
xra   out  vss  vss  rppd w=1u l=200u

* dominant pole
* Out's capacitance is mostly device drains, so xm2 is kept narrow. At ff,
* 60 C and 1.08 V the input device is near triode and the settling tail grows
* with every femtofarad here.
xco   out  vss  cap_cmim w=16u l=16u

.ends preamp_amp
