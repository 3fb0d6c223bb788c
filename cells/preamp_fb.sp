* -----------------------------------------------------------------------------
* preamp_fb.sp  Feedback capacitor, reset gate and baseline reference switches
* -----------------------------------------------------------------------------
.subckt preamp_fb in out rstb lvl paref vdd vss

* feedback capacitor
* 16.3 um square gives 401 fF at typical. Top plate on In, because the bottom
* plate couples to the substrate and In has no loop gain to reject it. The
* bottom plate is x, which the switches below join to Out or to paref.
xcf   in   x    cap_cmim w=16.3u l=16.3u

* reset phases
xpi1  rst  rstb vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xni1  rst  rstb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xpi2  rstn rst  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xni2  rstn rst  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* transmission gate
* In and Out sit at 0.27 to 0.43 V, so the NMOS does most of the work. Two
* fingers of the first 0.7 um and 1 um devices keep the pedestal they inject
* at release under 0.4 mV, while the gate stays small against xrd.
xns   in   rst  lead vss  sg13_lv_nmos w=1.4u  l=0.13u ng=2
xps   in   rstn lead vdd  sg13_lv_pmos w=2u    l=0.13u ng=2

* reset lead
* The gate reaches Out through xrd in parallel with xcd, so with reset held
* the loop sees 1.4 pF of feedback instead of Cf alone and stays damped from
* a 10 pF to a 50 pF strip. xcd hangs on Out once reset opens, never on In.
* 10 kohm sets the return after a large charge (37 to 68 ns after 100 fC at
* 50 pF). Bottom plate on Out, which is driven.
xrd   lead out  vss  rppd w=0.5u l=19u
xcd   lead out  cap_cmim w=26u l=26u

* -----------------------------------------------------------------------------
* Reference phases
* -----------------------------------------------------------------------------

* release delay
* Long gates, so rstd falls well after the reset gate has opened.
xpd1  rstdn rst   vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
xnd1  rstdn rst   vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1
xpd2  rstd  rstdn vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
xnd2  rstd  rstdn vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1

* collect, c = NOR(rst, rstd)
* Goes low with rst at once, high only once the delayed copy has fallen too.
xpc1  c1   rst   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xpc2  c    rstd  c1   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xnc1  c    rst   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xnc2  c    rstd  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xpcb  cb   c     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xncb  cb   c     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* hold, NAND(lvl, cb) and its inverse
* With lvl low, holdb stays high, so x stays on Out.
xph1  holdb lvl  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xph2  holdb cb   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xnh1  holdb lvl  h1   vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xnh2  h1   cb    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xphi  hold holdb vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xnhi  hold holdb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* non-overlap latch
* Each NOR waits for the other switch's delayed gate to be off.
xpx1  px1  hold  vdd  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
xpx2  phix phipd px1  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
xnx1  phix hold  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xnx2  phix phipd vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xpp1  pp1  holdb vdd  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
xpp2  phip phixd pp1  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
xnp1  phip holdb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xnp2  phip phixd vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* switch drivers
xpxa  phixb phix  vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xnxa  phixb phix  vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1
xpxb  phixd phixb vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xnxb  phixd phixb vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1
xppa  phipb phip  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xnpa  phipb phip  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xppb  phipd phipb vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xnpb  phipd phipb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* x to Out
* In series with Cf in both modes, so it must stay a few hundred ohms where
* both halves are weakest, near 0.5 V at 1.08 V and -20 C. The PMOS sits in
* its own n-well tied to x, which removes its body effect and took the cold
* peak from 1.6 to 0.6 kohm. Wider cost rise time through the gate's channel
* capacitance, 2.3 ns at fast process and 60 C at this size.
xnso  x    phixd out  vss  sg13_lv_nmos w=30u   l=0.13u ng=6
xpso  x    phixb out  x    sg13_lv_pmos w=60u   l=0.13u ng=12

* x to paref
* Carries Cf's charge while reset is held, 16 kohm at most (6.5 ns on Cf).
xnsp  x    phipd paref vss sg13_lv_nmos w=4u    l=0.13u ng=2
xpsp  x    phipb paref vdd sg13_lv_pmos w=8u    l=0.13u ng=4

.ends preamp_fb
