fanout: one core and 128 cores on one bias each, settled after power-up, reset held
* -----------------------------------------------------------------------------
* fanout.sp  Branch current of 128 cores on one bias against one core alone
* -----------------------------------------------------------------------------
* The currents are read at the end of a 1.5 ms power-up with reset held. An
* operating point of three or more cores failed at cold: ngspice reported
* singular internal nodes of the models, gmin and source stepping failed, and
* its transient fallback ran only 10 us, far short of the board capacitors'
* charge, and left every core at 4 nA.
.param paref=0.46
.param ramp=1u
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* as in the start-up testbench: while the board capacitors hold vbp at the
* supply n1 has no conducting path, and a 1 Tohm shunt on every node gives it
* one; the reference turns on regeneratively partway up the ramp
.option rshunt=1e12
.option trtol=1

* one core on its own 50 pF strip and divider, reset held
* The 0 V source meters the core's supply current.
.subckt strip_core vbp vbpc vbnc lvl paref vdd vss
vm    vdd  vddc 0
xcore in   out  rstb lvl  paref vbp  vbpc vbnc vddc vss  preamp_core
rrst  rstb vss  1k
rdiv1 div  vss  2990
rdiv2 div  vss  10
cdet  div  in   50p
xcl   out  vss  cap_cmim w=14.1u l=14.1u
.ends strip_core

* groups of 4, 16 and 64 cores, as explicit instances
.subckt group4 vbp vbpc vbnc lvl paref vdd vss
xd1   vbp  vbpc vbnc lvl  paref vdd  vss  strip_core
xd2   vbp  vbpc vbnc lvl  paref vdd  vss  strip_core
xd3   vbp  vbpc vbnc lvl  paref vdd  vss  strip_core
xd4   vbp  vbpc vbnc lvl  paref vdd  vss  strip_core
.ends group4
.subckt group16 vbp vbpc vbnc lvl paref vdd vss
xc1   vbp  vbpc vbnc lvl  paref vdd  vss  group4
xc2   vbp  vbpc vbnc lvl  paref vdd  vss  group4
xc3   vbp  vbpc vbnc lvl  paref vdd  vss  group4
xc4   vbp  vbpc vbnc lvl  paref vdd  vss  group4
.ends group16
.subckt group64 vbp vbpc vbnc lvl paref vdd vss
xb1   vbp  vbpc vbnc lvl  paref vdd  vss  group16
xb2   vbp  vbpc vbnc lvl  paref vdd  vss  group16
xb3   vbp  vbpc vbnc lvl  paref vdd  vss  group16
xb4   vbp  vbpc vbnc lvl  paref vdd  vss  group16
.ends group64

* supplies, one meter for each bias
vdd   vdd  0    pwl(0 0 {ramp} {vdd})
vbs1  vdd  vb1  0
vbs2  vdd  vb2  0
rlvl  lvl  0    1k
vparef paref 0   {paref}

* one core on its bias
xbias1 rset1 vbp1 vbpc1 vbnc1 vb1 0 preamp_bias
rset1 rset1 0   4.42k
xfbp1 vbp1 vdd  board_filter cap={cbp}
xfbpc1 vbpc1 vdd 0 board_split cap={cbpc} capg={cbpcg}
xone  vbp1 vbpc1 vbnc1 lvl paref vdd 0 strip_core

* 128 cores on one bias
* The 0 V source meters the gate current that the load lines draw from the
* bias.
xbias2 rset2 vbp2 vbpc2 vbnc2 vb2 0 preamp_bias
rset2 rset2 0   4.42k
xfbp2 vbp2 vdd  board_filter cap={cbp}
xfbpc2 vbpc2 vdd 0 board_split cap={cbpc} capg={cbpcg}
vml   vbp2 vbpm 0
* the cores reach the lines through the array's isolation resistors
xrisp  vbpm  vbpl  0    rppd w=10u l=2u
xrispc vbpc2 vbpcl 0    rppd w=10u l=2u
xa1   vbpl vbpcl vbnc2 lvl paref vdd 0 group64
xa2   vbpl vbpcl vbnc2 lvl paref vdd 0 group64

.control
save v.xone.vm#branch vbs1#branch vbs2#branch vml#branch vbp1 vbp2 xbias1.vbpr xbias2.vbpr
foreach a 1 2
  foreach b 1 2 3 4
    foreach c 1 2 3 4
      foreach d 1 2 3 4
        save v.xa{$a}.xb{$b}.xc{$c}.xd{$d}.vm#branch
      end
    end
  end
end
tran 1u 1.5m 0 10u

* every figure is the average of the last 100 us
meas tran ione avg v.xone.vm#branch from=1.4m to=1.5m
* settling: the single core's change over the last 100 us
meas tran iearly avg v.xone.vm#branch from=1.3m to=1.4m
let settle_pct = (ione - iearly)/ione*100
let ilo = ione*10
let ihi = 0
foreach a 1 2
  foreach b 1 2 3 4
    foreach c 1 2 3 4
      foreach d 1 2 3 4
        meas tran icore avg v.xa{$a}.xb{$b}.xc{$c}.xd{$d}.vm#branch from=1.4m to=1.5m
        if icore < ilo
          let ilo = icore
        end
        if icore > ihi
          let ihi = icore
        end
      end
    end
  end
end
* the worst core is the one furthest from the single core, either way
let dlo = (ilo - ione)/ione*100
let dhi = (ihi - ione)/ione*100
if abs(dhi) > abs(dlo)
  let fanout_pct = dhi
else
  let fanout_pct = dlo
end
meas tran bias1 avg vbs1#branch from=1.4m to=1.5m
meas tran bias2 avg vbs2#branch from=1.4m to=1.5m
meas tran line avg vml#branch from=1.4m to=1.5m
let vdiff1 = v(vbp1) - v(xbias1.vbpr)
let vdiff2 = v(vbp2) - v(xbias2.vbpr)
meas tran vd1 avg vdiff1 from=1.4m to=1.5m
meas tran vd2 avg vdiff2 from=1.4m to=1.5m
let one_core_ua = ione*1e6
let low_core_ua = ilo*1e6
let high_core_ua = ihi*1e6
let bias_one_ua = bias1*1e6
let bias_many_ua = bias2*1e6
let line_na = -line*1e9
let vbp_vbpr_one_mv = vd1*1e3
let vbp_vbpr_many_mv = vd2*1e3
echo "one_core_ua = $&one_core_ua"
echo "low_core_ua = $&low_core_ua"
echo "high_core_ua = $&high_core_ua"
echo "fanout_pct = $&fanout_pct"
echo "settle_pct = $&settle_pct"
echo "bias_one_ua = $&bias_one_ua"
echo "bias_many_ua = $&bias_many_ua"
echo "line_na = $&line_na"
echo "vbp_vbpr_one_mv = $&vbp_vbpr_one_mv"
echo "vbp_vbpr_many_mv = $&vbp_vbpr_many_mv"
.endc
.end
