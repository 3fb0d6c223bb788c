* -----------------------------------------------------------------------------
* preamp_bias.sp  Constant-gm bias with start-up and line drivers
* -----------------------------------------------------------------------------
.subckt preamp_bias rset vbp vbpc vbnc vdd vss

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------

* PMOS mirror
* unit, one 40th of xm4
xp1   a1     vbpr   vdd    vdd  sg13_lv_pmos w=5u    l=2u   ng=1
* one 40th of xm3, so the unit sits at the load's source-drain voltage
xpc1  nd     vbpcr  a1     vdd  sg13_lv_pmos w=5u    l=0.3u ng=1
* unit, diode-connected through its cascode
xp2   a2     vbpr   vdd    vdd  sg13_lv_pmos w=5u    l=2u   ng=1
* as xpc1
xpc2  vbpr   vbpcr  a2     vdd  sg13_lv_pmos w=5u    l=0.3u ng=1

* NMOS pair
* Without the cascodes the drain of xn2 follows the PMOS corner, and DIBL at
* short length then moves the reference by +-10 %. They hold both drains about
* 0.1 V above their sources.
* cascode density sets x near 0.1 V
xn3   nd     vbncr  x      vss  sg13_lv_nmos w=7u    l=0.3u ng=1
* xm1 density at 16.25 uA and xm1 length
xn1   x      nd     vss    vss  sg13_lv_nmos w=50u   l=0.13u ng=5
* 8 x xn3, so y sits UT ln(K) above x and xn2 sees the Vds of xn1
xn4   vbpr   vbncr  y      vss  sg13_lv_nmos w=56u   l=0.3u ng=8
* K = 8, bulk on the substrate
xn2   y      nd     rset   vss  sg13_lv_nmos w=400u  l=0.13u ng=40

* -----------------------------------------------------------------------------
* Cascode biases
* -----------------------------------------------------------------------------

* PMOS cascode
* At 1.08 V and 60 C the gate of xm3 must sit within about 20 mV of vss to
* leave 50 mV over Vdsat on xm4, so the sink pulls vbpcr that low in triode.
* long narrow diode, lifts vbpcr to 30 mV at 1.32 V
xpb   vbpcr  vbpcr  vdd    vdd  sg13_lv_pmos w=0.8u  l=4u   ng=1
* wide, so vbpcr sits near 10 mV in the slow corner
xnb   vbpcr  nd     vss    vss  sg13_lv_nmos w=20u   l=0.4u ng=2

* NMOS cascode
* This line also biases the reference cascodes xn3 and xn4.
* quarter unit
xp5   vbncr  vbpr   vdd    vdd  sg13_lv_pmos w=1.25u l=2u   ng=1
* 11 times the density of xmac, which puts ga 0.13 to 0.19 V
xn5   vbncr  vbncr  vss    vss  sg13_lv_nmos w=0.5u  l=0.3u ng=1

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

* current sense
* The copy is cascoded like the reference, so it conducts only when the whole
* PMOS path does. A state with vbpr low and the cascodes shut is also caught.
* unit copy
xp6   a6     vbpr   vdd    vdd  sg13_lv_pmos w=5u    l=2u   ng=1
* cascode copy
xp6c  sense  vbpcr  a6     vdd  sg13_lv_pmos w=5u    l=0.3u ng=1
* 1 to 2 uA, far below the copy's 16 uA
xn6   sense  vdd    vss    vss  sg13_lv_nmos w=0.15u l=20u  ng=1

* inverter
* long and narrow for low current, sense is within tens of mV of vdd once running
xpi   senseb sense  vdd    vdd  sg13_lv_pmos w=0.5u  l=1u   ng=1
xni   senseb sense  vss    vss  sg13_lv_nmos w=0.5u  l=1u   ng=1

* kick
* vbncr is fed from vbpr, and the pair cannot pull vbpr down while vbncr is
* low, so both nd and vbncr are pushed. Once running, the gates sit at vss
* with the sources 0.3 to 0.5 V up, so the followers are fully off.
* small, a push of about 1 uA is enough
xst1  vdd    senseb nd     vss  sg13_lv_nmos w=1u    l=1u   ng=1
xst2  vdd    senseb vbncr  vss  sg13_lv_nmos w=1u    l=1u   ng=1

* -----------------------------------------------------------------------------
* Line drivers
* -----------------------------------------------------------------------------
* Every channel's load and cascode gates leak a few nA into vbp and vbpc. The
* lines are driven from copies of the reference, so that this current never
* returns into xp2, whose current every load copies. Their filter capacitors
* are on the board, on the vbp and vbpc pins.

* load gate, 6 units
* 128 channels draw about 1 uA from the line at 60 C, 1 % of the driver's
* current.
* unit copy, cascoded as xp2
xpm   am     vbpr   vdd    vdd  sg13_lv_pmos w=5u    l=2u   ng=1
xpmc  nm     vbpcr  am     vdd  sg13_lv_pmos w=5u    l=0.3u ng=1
* The NMOS mirror is cascoded from vbncr, so both sides see the same drain
* voltage. Without it, DIBL at 1.32 V and -20 C put 13 % more current into
* the line.
xnmc  nm     vbncr  nms    vss  sg13_lv_nmos w=10u   l=0.5u ng=1
* long, because a copy of xn1 at 0.13 um put a sigma of 9 % on the loads
xnm   nms    nm     vss    vss  sg13_lv_nmos w=10u   l=2u   ng=1
* 6 units
xndc  vbp    vbncr  nds    vss  sg13_lv_nmos w=60u   l=0.5u ng=6
xnd   nds    nm     vss    vss  sg13_lv_nmos w=60u   l=2u   ng=6
* 6 units of xp2 and xpc2
xpd   ad     vbp    vdd    vdd  sg13_lv_pmos w=30u   l=2u   ng=6
xpdc  vbp    vbpcr  ad     vdd  sg13_lv_pmos w=30u   l=0.3u ng=6

* cascode gate
* copy of xpb and xnb, whose sink holds the line within tens of uV of vbpcr
xpbd  vbpc   vbpc   vdd    vdd  sg13_lv_pmos w=0.8u  l=4u   ng=1
xnbd  vbpc   nd     vss    vss  sg13_lv_nmos w=20u   l=0.4u ng=2

* aux cascode gate
* copy of xp5 and xn5
xp5d  vbncd  vbpr   vdd    vdd  sg13_lv_pmos w=1.25u l=2u   ng=1
xn5d  vbncd  vbncd  vss    vss  sg13_lv_nmos w=0.5u  l=0.3u ng=1

* -----------------------------------------------------------------------------
* Filter
* -----------------------------------------------------------------------------

* aux cascode gate
* 4.4 Mohm and 5 pF, 25 us. Unfiltered, this line adds about 200 e through the
* boosted cascode.
xrf3  vbncd  vbnc   vss    rhigh w=0.5u l=1480u
xcf3  vbnc   vss    cap_cmim w=58u l=58u

.ends preamp_bias
