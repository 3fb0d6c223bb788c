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
* In and Out sit at 0.27 to 0.43 V, so the NMOS does most of the work. At
* 1 um the loop with reset held and a 10 pF strip rang down by only 0.44 per
* swing on the drawn core, and at 0.5 um reset recovery at cold took 83 ns.
* The PMOS is kept small to limit the pedestal it injects at release.
xns   in   rst  out  vss  sg13_lv_nmos w=0.7u  l=0.13u ng=1
xps   in   rstn out  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

.ends preamp_fb
