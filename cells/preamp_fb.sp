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
* 10 kohm sets the return after a large charge (57 to 82 ns after 100 fC at
* 50 pF). Bottom plate on Out, which is driven.
xrd   lead out  vss  rppd w=0.5u l=19u
xcd   lead out  cap_cmim w=26u l=26u

* -----------------------------------------------------------------------------
* Reference phases
* -----------------------------------------------------------------------------

* release delay
* Long gates, so the paref switch opens 0.8 to 1.7 ns after the reset gate.
* 1 um length for delay, minimum width to keep the load on rst small
xpd1  rstdn rst   vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
xnd1  rstdn rst   vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1
* as xpd1 and xnd1
xpd2  rstd  rstdn vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
xnd2  rstd  rstdn vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1

* collect, c = NOR(rst, rstd)
* c falls with rst at once and rises only after the delayed copy has fallen.
* series pull-up at twice the inverter's width
xpc1  c1   rst   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xpc2  c    rstd  c1   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
* minimum pull-downs
xnc1  c    rst   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xnc2  c    rstd  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
* minimum inverter
xpcb  cb   c     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xncb  cb   c     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* hold, NAND(lvl, cb) and its inverse
* With lvl low, holdb stays high and hold low, so x stays on Out.
* parallel pull-ups, minimum
xph1  holdb lvl  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xph2  holdb cb   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
* series pull-downs at twice the inverter's width
xnh1  holdb lvl  h1   vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xnh2  h1   cb    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
* minimum inverter
xphi  hold holdb vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xnhi  hold holdb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* break before make
* phix = NOR(hold, phipd) and phip = NOR(holdb, phixd), so each switch
* closes only after the other's delayed gate has opened it. The pull-ups are
* 0.5 um long to slow the rising edge alone, which is the edge that closes a
* switch. At minimum length the gap at fast was 66 ps against 47 ps of skew.
* series pull-ups, slow on purpose
xpx1  px1  hold  vdd  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
xpx2  phix phipd px1  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
* minimum pull-downs, so a switch opens at full speed
xnx1  phix hold  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xnx2  phix phipd vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
* as xpx1 and xpx2
xpp1  pp1  holdb vdd  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
xpp2  phip phixd pp1  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
* as xnx1 and xnx2
xnp1  phip holdb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xnp2  phip phixd vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* switch drivers
* 4/2 um for the x switch's 60 um PMOS and 30 um NMOS gates, which keeps
* their edges near those of the paref switch
xpxa  phixb phix  vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xnxa  phixb phix  vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1
* as xpxa and xnxa
xpxb  phixd phixb vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xnxb  phixd phixb vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1
* minimum inverters for the paref switch's small gates
xppa  phipb phip  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xnpa  phipb phip  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xppb  phipd phipb vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xnpb  phipd phipb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* x to Out
* In series with Cf in both modes, so it must stay a few hundred ohms where
* both halves are weakest, near 0.5 V at 1.08 V and -20 C (0.60 kohm there,
* 0.28 kohm at slow). The PMOS sits in its own n-well tied to x, which
* removes its body effect and took the cold peak from 1.6 to 0.6 kohm. Wider
* costs rise time through the gate's channel capacitance on Out, 2.3 ns at
* fast process and 60 C at this size.
* 5 um fingers, the NMOS carries Out below 0.45 V
xnso  x    phixd out  vss  sg13_lv_nmos w=30u   l=0.13u ng=6
* twice the NMOS, body on x
xpso  x    phixb out  x    sg13_lv_pmos w=60u   l=0.13u ng=12

* x to paref
* Carries Cf's charge while reset is held, 3.8 kohm at 0.46 V at -20 C and
* 16 kohm at worst near 0.55 V (6.5 ns on Cf). Its own charge and noise stay
* on x, because In is already open when it opens.
* 2 um fingers
xnsp  x    phipd paref vss sg13_lv_nmos w=4u    l=0.13u ng=2
* twice the NMOS, body on vdd, so it stays off with lvl low
xpsp  x    phipb paref vdd sg13_lv_pmos w=8u    l=0.13u ng=4

.ends preamp_fb
