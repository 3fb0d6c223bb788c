* -----------------------------------------------------------------------------
* preamp_fb.sp  Feedback capacitor and reset transmission gate
* -----------------------------------------------------------------------------
.subckt preamp_fb in out rstb vdd vss

* feedback capacitor
* 16.3 um square gives 401 fF at typical. Top plate on In, because the bottom
* plate couples to the substrate and In has no loop gain to reject it.
xcf   in   out  cap_cmim w=16.3u l=16.3u

* reset phases
xpi1  rst  rstb vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xni1  rst  rstb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xpi2  rstn rst  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xni2  rstn rst  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* transmission gate
* In and Out sit at 0.27 to 0.43 V, so the NMOS does most of the work. Two
* fingers of the first 0.7 um and 1 um devices keep the pedestal they inject
* at release under 0.4 mV, while the gate stays small against xrd.
xns   in   rst  x    vss  sg13_lv_nmos w=1.4u  l=0.13u ng=2
xps   in   rstn x    vdd  sg13_lv_pmos w=2u    l=0.13u ng=2

* reset lead
* The gate reaches Out through xrd in parallel with xcd, so with reset held
* the loop sees 1.4 pF of feedback instead of Cf alone and stays damped from
* a 10 pF to a 50 pF strip. xcd hangs on Out once reset opens, never on In.
* 10 kohm sets the return after a large charge (37 to 68 ns after 100 fC at
* 50 pF). Bottom plate on Out, which is driven.
xrd   x    out  vss  rppd w=0.5u l=19u
xcd   x    out  cap_cmim w=26u l=26u

.ends preamp_fb
