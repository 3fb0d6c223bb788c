* -----------------------------------------------------------------------------
* preamp_bias.sp  Constant-gm beta-multiplier bias with start-up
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
* Filters
* -----------------------------------------------------------------------------

* load gate
* 2.67 Mohm and 38 pF give 102 us, a 1.56 kHz pole (1.94 kHz in the fast
* corner). rppd holds the time constant within -20/+22 % over the corners,
* which keeps power-up settling under 1 ms. Note that the gate current of
* xm4 (about 2 nA) drops about 6 mV across the resistor, and rset was chosen
* with it included.
xrf1  vbpr   vbp    vdd    rppd  w=0.5u l=5200u
* six units, because the kit's rules allow at most 5625 um2 in one MIM
xcf1a vbp    vdd    cap_cmim w=65.3u l=65.3u
xcf1b vbp    vdd    cap_cmim w=65.3u l=65.3u
xcf1c vbp    vdd    cap_cmim w=65.3u l=65.3u
xcf1d vbp    vdd    cap_cmim w=65.3u l=65.3u
xcf1e vbp    vdd    cap_cmim w=65.3u l=65.3u
xcf1f vbp    vdd    cap_cmim w=65.3u l=65.3u

* cascode gate
* 8.8 Mohm and 12 pF, 120 us (1.76 kHz in the fast corner). Returned to vdd
* like the load gate, so that n2 follows a supply step and xm4 keeps its
* drain-source voltage. The resistor body sits in the vdd n-well for the
* same reason.
xrf2  vbpcr  vbpc   vdd    rhigh w=0.5u l=2980u
xcf2a vbpc   vdd    cap_cmim w=64u l=64u
xcf2b vbpc   vdd    cap_cmim w=64u l=64u

* aux cascode gate
* 4.4 Mohm and 5 pF, 25 us. Unfiltered, this line adds about 200 e through the
* boosted cascode.
xrf3  vbncr  vbnc   vss    rhigh w=0.5u l=1480u
xcf3  vbnc   vss    cap_cmim w=58u l=58u

.ends preamp_bias
