fanout: operating points of one core and of 128 cores on one bias each, reset held
* -----------------------------------------------------------------------------
* fanout.sp  Branch current of 128 cores on one bias against one core alone
* -----------------------------------------------------------------------------
* Every core holds reset and sits on its own strip, so the only difference
* between the two biases is the number of cores on their lines.
.param paref=0.46
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* With three or more cores at cold, gmin and source stepping failed with a
* singular matrix at nodes of the cores' feedback blocks, and ngspice's
* transient fallback left every core at 4 nA. A 10 Gohm shunt on every node
* lets source stepping converge, with the default sparse solver: with KLU it
* still failed at typ and slow. The shunt moved the single core's current at
* cold by 0.01 % against a 1.5 ms power-up with 1 Tohm (design notes,
* section 48). gmin stepping never converged here, so it is skipped, with
* the first plain iteration, and source stepping starts at once.
.option rshunt=1e10 gminsteps=0 noopiter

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
vdd   vdd  0    {vdd}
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
op

let ione = v.xone.vm#branch
let ilo = ione*10
let ihi = 0
foreach a 1 2
  foreach b 1 2 3 4
    foreach c 1 2 3 4
      foreach d 1 2 3 4
        let icore = v.xa{$a}.xb{$b}.xc{$c}.xd{$d}.vm#branch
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

* A dead reference is a solution of the solver, not of the chip, and must
* fail the row.
if ione < 100u
  echo "reason: the single core draws less than 100 uA, the bias did not start"
  let fanout_pct = -100
end

let one_core_ua = ione*1e6
let low_core_ua = ilo*1e6
let high_core_ua = ihi*1e6
let bias_one_ua = vbs1#branch*1e6
let bias_many_ua = vbs2#branch*1e6
let line_na = -vml#branch*1e9
let vbp_vbpr_one_mv = (v(vbp1) - v(xbias1.vbpr))*1e3
let vbp_vbpr_many_mv = (v(vbp2) - v(xbias2.vbpr))*1e3
echo "one_core_ua = $&one_core_ua"
echo "low_core_ua = $&low_core_ua"
echo "high_core_ua = $&high_core_ua"
echo "fanout_pct = $&fanout_pct"
echo "bias_one_ua = $&bias_one_ua"
echo "bias_many_ua = $&bias_many_ua"
echo "line_na = $&line_na"
echo "vbp_vbpr_one_mv = $&vbp_vbpr_one_mv"
echo "vbp_vbpr_many_mv = $&vbp_vbpr_many_mv"
.endc
.end
