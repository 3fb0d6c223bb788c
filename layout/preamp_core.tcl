# -----------------------------------------------------------------------------
# preamp_core.tcl  Layout of the input amplifier with feedback and reset
# -----------------------------------------------------------------------------

# ---- device sizes (cells/preamp_amp.sp, cells/preamp_fb.sp) -----------------
# w is the total width in um. A device with rows > 1 is drawn as that many
# equal rows of fingers. xm2 and xma share their rows. Where a device of the
# phase generator is wider than its row, it is drawn folded into ng fingers
# of the same total width (xnxa, xpxa, xnxb, xpxb, xpx1, xpx2, xpp1, xpp2).
#       name   model          w       l       ng    rows
set mos_table {
        xm1    sg13_lv_nmos   2000    0.13    200   2
        xm2    sg13_lv_nmos   400     0.3     40    2
        xma    sg13_lv_nmos   600     0.2     60    2
        xmac   sg13_lv_nmos   80      0.3     8     1
        xmia   sg13_lv_pmos   40      4       4     1
        xm3    sg13_lv_pmos   200     0.3     40    1
        xm4    sg13_lv_pmos   200     2       40    2
        xns    sg13_lv_nmos   1.4     0.13    2     1
        xps    sg13_lv_pmos   2       0.13    2     1
        xnso   sg13_lv_nmos   30      0.13    6     1
        xpso   sg13_lv_pmos   60      0.13    12    1
        xnsp   sg13_lv_nmos   4       0.13    2     1
        xpsp   sg13_lv_pmos   8       0.13    4     1
        xni1   sg13_lv_nmos   0.5     0.13    1     1
        xpi1   sg13_lv_pmos   1       0.13    1     1
        xni2   sg13_lv_nmos   0.5     0.13    1     1
        xpi2   sg13_lv_pmos   1       0.13    1     1
        xnd1   sg13_lv_nmos   0.5     1       1     1
        xpd1   sg13_lv_pmos   0.5     1       1     1
        xnd2   sg13_lv_nmos   0.5     1       1     1
        xpd2   sg13_lv_pmos   0.5     1       1     1
        xnc1   sg13_lv_nmos   0.5     0.13    1     1
        xpc1   sg13_lv_pmos   2       0.13    1     1
        xnc2   sg13_lv_nmos   0.5     0.13    1     1
        xpc2   sg13_lv_pmos   2       0.13    1     1
        xncb   sg13_lv_nmos   0.5     0.13    1     1
        xpcb   sg13_lv_pmos   1       0.13    1     1
        xnh1   sg13_lv_nmos   1       0.13    1     1
        xph1   sg13_lv_pmos   1       0.13    1     1
        xnh2   sg13_lv_nmos   1       0.13    1     1
        xph2   sg13_lv_pmos   1       0.13    1     1
        xnhi   sg13_lv_nmos   0.5     0.13    1     1
        xphi   sg13_lv_pmos   1       0.13    1     1
        xnx1   sg13_lv_nmos   0.5     0.13    1     1
        xpx1   sg13_lv_pmos   2       0.5     2     1
        xnx2   sg13_lv_nmos   0.5     0.13    1     1
        xpx2   sg13_lv_pmos   2       0.5     2     1
        xnxa   sg13_lv_nmos   2       0.13    4     1
        xpxa   sg13_lv_pmos   4       0.13    4     1
        xnxb   sg13_lv_nmos   2       0.13    4     1
        xpxb   sg13_lv_pmos   4       0.13    4     1
        xnp1   sg13_lv_nmos   0.5     0.13    1     1
        xpp1   sg13_lv_pmos   2       0.5     2     1
        xnp2   sg13_lv_nmos   0.5     0.13    1     1
        xpp2   sg13_lv_pmos   2       0.5     2     1
        xnpa   sg13_lv_nmos   0.5     0.13    1     1
        xppa   sg13_lv_pmos   1       0.13    1     1
        xnpb   sg13_lv_nmos   0.5     0.13    1     1
        xppb   sg13_lv_pmos   1       0.13    1     1
}
#       name   w       l       segments
set res_table {
        xra    1       180     4
        xrd    0.5     19      1
}
#       name   w       l
set cap_table {
        xcf    16.3    16.3
        xcc    18      18
        xco    20      20
        xcd    26      26
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out

foreach {name model w l ng rows} $mos_table {
    if {$ng % $rows} { error "$name: ng = $ng does not split into $rows rows" }
    set finger [expr {double($w) / $ng}]
    if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
        error "$name: finger width $finger um is off the 5 nm grid"
    }
    set size($name) [dict create model $model w $finger l $l nf [expr {$ng / $rows}] rows $rows]
}
foreach {name w l segments} $res_table {
    if {$segments > 1 && $segments % 2} { error "$name: an even number of segments keeps both ends at the foot" }
    set size($name) [dict create w $w l [expr {double($l) / $segments}] nx $segments]
}
foreach {name w l} $cap_table {
    set size($name) [dict create w $w l $l side [expr {max($w, $l) + 1.2}]]
}
if {[dict get $size(xm2) rows] != [dict get $size(xma) rows]} {
    error "xm2 and xma must be drawn in the same number of rows"
}

# ---- drawing helpers --------------------------------------------------------
proc um {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Metal pads first, cuts last, so that no pad paints over a cut.
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        set half [expr {$level == 6 ? 0.85 : ($level == 5 && $to == 6 ? 0.45 : 0.23)}]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 5 ? 0.35 : 0.13}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Draws one kit device in a cell of its own and places it in the build cell
# with the lower left corner of its reference layers at (x, y).
proc place {cell kind params reference x y} {
    load $cell
    box values 0 0 0 0
    set params [dict merge [sg13g2::${kind}_defaults] $params]
    sg13g2::${kind}_draw [sg13g2::${kind}_check $params]
    select top cell
    select area $reference
    set found [select bbox]
    select clear
    load preamp_core_build
    getcell $cell child [lindex $found 0] [lindex $found 1] parent [um $x] [um $y]
}

proc pitch {name} {
    global size
    expr {[dict get $size($name) l] + 0.38}
}
proc span {name} {
    global size
    expr {0.3 + [dict get $size($name) nf] * [pitch $name]}
}

# A transistor by the lower left corner of its diffusion. gate is the side
# (top or bottom) that carries the gate contacts, extra any more settings.
proc mos {name x y gate {tag ""} {extra {}}} {
    global size
    set dev [dict merge $size($name) [dict create x $x y $y gate $gate p [pitch $name]]]
    dict set dev right [expr {$x + [span $name]}]
    set params [dict merge [dict create w [dict get $dev w] l [dict get $dev l] \
        nf [dict get $dev nf] guard 0 doports 0 conn_gates 1 viagate 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]] $extra]
    set kind [dict get $dev model]
    set reference [expr {$kind eq "sg13_lv_nmos" ? "ndiff,ndc,nfet" : "pdiff,pdc,pfet"}]
    place dev_$name$tag $kind $params $reference $x $y
    return $dev
}

proc col {dev k} { expr {[dict get $dev x] + 0.15 + $k * [dict get $dev p]} }
proc last {dev} { col $dev [dict get $dev nf] }
proc mid {dev k} { expr {[col $dev $k] + [dict get $dev p] / 2.0} }
proc top {dev} { expr {[dict get $dev y] + [dict get $dev w]} }

proc strip {dev} {
    if {[dict get $dev gate] eq "top"} {
        return [expr {[top $dev] + 0.22}]
    }
    return [expr {[dict get $dev y] - 0.22}]
}

# Gate strip carried sideways to x, in Metal1.
proc reach {dev x} {
    set y [strip $dev]
    rect m1 [expr {min($x, [col $dev 0])}] [expr {$y - 0.08}] [expr {max($x, [last $dev])}] [expr {$y + 0.08}]
}

# Gate tap 0.4 um out from the strip, away from the diffusion.
proc tap {dev x to} {
    set y [strip $dev]
    set out [expr {[dict get $dev gate] eq "top" ? $y + 0.4 : $y - 0.4}]
    rect m1 [expr {$x - 0.23}] [expr {min($y, $out)}] [expr {$x + 0.23}] [expr {max($y, $out)}]
    stack $x $out 1 $to
    return $out
}

# Metal3 strap at height y, with Via2 on the drain (0) or source (1)
# columns. x1 and x2 stretch the strap beyond the device.
proc strap {dev parity y half {x1 ""} {x2 ""}} {
    if {$x1 eq ""} { set x1 [expr {[col $dev 0] - 0.3}] }
    if {$x2 eq ""} { set x2 [expr {[last $dev] + 0.3}] }
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    for {set k $parity} {$k <= [dict get $dev nf]} {incr k 2} {
        set x [col $dev $k]
        rect via2 [expr {$x - 0.1}] [expr {$y - $half + 0.06}] [expr {$x + 0.1}] [expr {$y + $half - 0.06}]
    }
}

# Metal1 from the source columns (or all columns) to a tie at height edge.
proc tie {dev edge {every 2}} {
    set y [expr {$edge < [dict get $dev y] ? [dict get $dev y] + 0.07 : [top $dev] - 0.07}]
    for {set k [expr {$every == 2}]} {$k <= [dict get $dev nf]} {incr k $every} {
        set x [col $dev $k]
        rect m1 [expr {$x - 0.13}] [expr {min($y, $edge)}] [expr {$x + 0.13}] [expr {max($y, $edge)}]
    }
}

# Vertical Metal4 trunk with Via3 onto the Metal3 straps it crosses.
proc trunk {x y1 y2 landings} {
    rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    foreach {y half} $landings {
        rect via3 [expr {$x - 0.2}] [expr {$y - $half + 0.06}] [expr {$x + 0.2}] [expr {$y + $half - 0.06}]
    }
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.2}] [expr {$y - 0.44}] [expr {$x + 0.2}] [expr {$y + 0.44}]
}

proc ptap {x1 x2 y} {
    box values [um $x1] [um $y] [um $x2] [um [expr {$y + 0.3}]]
    sg13g2::subconn_draw
}

# N+ ties are 1 um wide (NBL.a on the kit's deck).
proc ntap {x1 x2 y} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.93}]
    rect m1 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.86}]
    rect nsc $x1 $y $x2 [expr {$y + 0.86}]
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# ---- floorplan --------------------------------------------------------------
# The core is stacked from vss up: the input device, the rows of xm2 and of
# the aux stage, then the PMOS cascode and the load. Cf, xcc, the reset gate
# and the Out capacitor form the column on the In side, and the A0 resistor
# stands along the other side of the aux stage and the load.
#
# Via1 and Metal2 cover only the part of each column that its strap crosses,
# and a source tied in Metal1 gets none. With full-height Metal2 on every
# column, the first drawing had about 40 fF from Out to n1 and as much to n2.
load preamp_core_build
box values 0 0 0 0

set gap    1.6
set x_in   [expr {max([dict get $size(xcf) side], [dict get $size(xco) side]) + 2.0}]
set x_rail [expr {$x_in - 0.8}]
set x_dev  [expr {$x_in + 1.5}]
set w1     [dict get $size(xm1) w]
set w3     [expr {max([dict get $size(xm2) w], [dict get $size(xma) w], [dict get $size(xmac) w])}]
set w5     [expr {max([dict get $size(xm3) w], [dict get $size(xmia) w])}]

# input device, each row with a dummy finger at both ends
set size(dummy) [dict merge $size(xm1) {nf 1}]
set y_t0 0.0
set y [expr {$y_t0 + 1.24}]
for {set k 1} {$k <= [dict get $size(xm1) rows]} {incr k} {
    set dl($k) [mos dummy $x_dev $y bottom l$k {viasrc 0 viadrn 0}]
    set m1($k) [mos xm1 [expr {[dict get $dl($k) right] + 0.24}] $y top $k {viasrc 0 viadrn 50}]
    set dr($k) [mos dummy [expr {[dict get $m1($k) right] + 0.24}] $y bottom r$k {viasrc 0 viadrn 0}]
    set y_t($k) [expr {$y + $w1 + 0.94}]
    set y [expr {$y_t($k) + 1.24}]
}
set n_in [dict get $size(xm1) rows]
set y_t(0) $y_t0

# xm2 and the aux stage, xmac in the first row only
set x_mc [expr {$x_dev + [span xm2] + $gap}]
set x_ma [expr {$x_mc + [span xmac] + $gap}]
set y [expr {$y_t($n_in) + 1.05}]
set n_aux [dict get $size(xma) rows]
for {set k 1} {$k <= $n_aux} {incr k} {
    set m2($k) [mos xm2 $x_dev $y top $k {viadrn -45 viasrc +45}]
    if {$k == 1} { set mc [mos xmac $x_mc $y top "" {viadrn +45 viasrc -45}] }
    set ma($k) [mos xma $x_ma $y top $k {viadrn -45 viasrc 0}]
    set y_t([expr {$n_in + $k}]) [expr {$y + $w3 + 1.15}]
    set y [expr {$y + $w3 + 2.2}]
}
set n_tap [expr {$n_in + $n_aux}]
set y_last $y_t($n_tap)

# PMOS cascode and load, in one n-well
set y_n0 [expr {$y_last + 1.54}]
set y5 [expr {$y_n0 + 1.61}]
set m3 [mos xm3 $x_dev $y5 top "" {viadrn +45 viasrc -45}]
set mi [mos xmia [expr {[dict get $m3 right] + $gap}] $y5 top "" {viasrc 0}]
set y6 [expr {$y5 + $w5 + 1.34}]
set m4a [mos xm4 $x_dev $y6 bottom a {viadrn 50 viasrc 0}]
set y_n1 [expr {[top $m4a] + 0.75}]
set y7 [expr {$y_n1 + 1.61}]
set m4b [mos xm4 $x_dev $y7 top b {viadrn 50 viasrc 0}]
set y_top [expr {[top $m4b] + 0.9}]
set x_vbp [expr {[dict get $m4a right] + 0.8}]
set x_well [expr {$x_vbp + 0.6}]

# A0 resistor outside the n-well, its foot 1 um over the tie under the aux stage
set res $size(xra)
set res_pitch [expr {[dict get $res w] + 0.48}]
set x_res [expr {$x_well + 0.7}]
set res_bottom [expr {$y_t($n_in) + 1.0}]
set res_top [expr {$res_bottom + [dict get $res l] + 0.86}]
place dev_xra rppd [dict create w [dict get $res w] l [dict get $res l] nx [dict get $res nx] \
    guard 0 bar 0 doports 0] pres $x_res [expr {$res_bottom + 0.43}]

# Switches: NMOS on the tie under the last aux row, PMOS under N0, the
# paref gate on the left and the reset gate beside the In column. Each NMOS
# sits under the inner columns of its PMOS, so the joined columns carry one
# net from row to row. The gate from x to Out is too tall for these rows and
# stands under the generator.
#       NMOS   PMOS   outer  inner  N gate  lane   P gate  lane
set switch_table {
        xnsp   xpsp   paref  x      phipd   left   phipb   right
        xns    xps    lead   in     rst     right  rstn    right
}
set y_rn [expr {$y_t([expr {$n_tap - 1}]) + 1.05}]
set w_n 0
set w_p 0
foreach {n p outer inner gn ln gp lp} $switch_table {
    set w_n [expr {max($w_n, [dict get $size($n) w])}]
    set w_p [expr {max($w_p, [dict get $size($p) w])}]
    if {[dict get $size($n) l] != [dict get $size($p) l]} { error "$n and $p must have one length" }
    if {[dict get $size($n) nf] > [dict get $size($p) nf]} { error "$n has more fingers than $p" }
}
set y_rp [expr {$y_n0 - 0.75 - $w_p}]

# channel levels, L0 to L7 shared with the switches, A0, A1 and A9 for the
# generator alone
set pitch_track 0.8
set y_l0 [expr {$y_rn + $w_n + 1.0}]
for {set k 0} {$k < 8} {incr k} { set lv(L$k) [expr {$y_l0 + $k * $pitch_track}] }
set lv(A0) [expr {$y_l0 - 2 * $pitch_track}]
set lv(A1) [expr {$y_l0 - $pitch_track}]
set lv(A9) [expr {$lv(L7) + $pitch_track}]
if {$lv(L7) > $y_rp - 1.0} { error "the switches leave no room for eight tracks" }
set y_in  $lv(L0)
set y_bus [expr {$lv(L5) + 0.4}]

set x_sw 1.2
foreach {n p outer inner gn ln gp lp} $switch_table {
    if {$n eq "xns"} {
        set x_sw [expr {$x_in - 3.7 - [span $p]}]
    }
    set shift [expr {([dict get $size($p) nf] - [dict get $size($n) nf] + 1) / 2}]
    set dev($p) [mos $p $x_sw [expr {$y_n0 - 0.75 - [dict get $size($p) w]}] bottom]
    set dev($n) [mos $n [expr {$x_sw + $shift * [pitch $p]}] $y_rn top]
    set x_sw [expr {[last $dev($p)] + 1.4}]
}

# The gate from x to Out stands in one band under the tie row, xcd under it
# and xrd beside xcd. The generator's ties and inputs reach the core's edge.
set w_so    [expr {max([dict get $size(xnso) w], [dict get $size(xpso) w])}]
set y_so    [expr {$y_t([expr {$n_tap - 1}]) - 0.75 - $w_so}]
set cd_side [dict get $size(xcd) side]
set x_rd    -2.5
set x_cd    [expr {$x_rd - 1.0 - $cd_side}]
set y_cd    [expr {$y_so - 0.85 - $cd_side}]

# Phase generator in two row pairs left of the switches, on the same tie and
# n-tap rows. The lower pair shares the switches' channel, so its outputs
# run straight to their gates, and the upper pair stands over N0. Each
# column is one NMOS and one PMOS on one gate, named xn and xp with the
# column's name. The nets are the lower device's drain and source, then the
# upper device's, where tie goes to the row's tap. The series nodes of the
# NOR and NAND gates (mx, mp, mc, mh) are joined in Metal3 along their row.
#       column gate   nets
set lower_columns {
        i1     rstb   {rst   tie   rst   tie}
        i2     rst    {rstn  tie   rstn  tie}
        x1     hold   {phix  tie   tie   mx}
        x2     phipd  {phix  tie   mx    phix}
        xa     phix   {phixb tie   phixb tie}
        xb     phixb  {phixd tie   phixd tie}
        p1     holdb  {phip  tie   tie   mp}
        p2     phixd  {phip  tie   mp    phip}
        pa     phip   {phipb tie   phipb tie}
        pb     phipb  {phipd tie   phipd tie}
}
set upper_columns {
        d1     rst    {rstdn tie   rstdn tie}
        d2     rstdn  {rstd  tie   rstd  tie}
        c1     rst    {tie   mc    c     tie}
        c2     rstd   {mc    c     c     tie}
        cb     c      {cb    tie   cb    tie}
        h1     lvl    {holdb tie   holdb mh}
        h2     cb     {holdb tie   mh    tie}
        hi     holdb  {hold  tie   hold  tie}
}
#       net    level
set lower_levels {
        rstb   A0     phip   A0     hold   A1     phipd  L0     in     L0
        phixd  L1     lead   L1     rst    L2     paref  L3     phix   L4
        x      L4     phipb  L5     phixb  L6     rstn   L7
        holdb  A9
}
set upper_levels {
        rst    B0     cb     B0     rstdn  B1     c      B1     hold   B1
        rstd   B2     holdb  B2     lvl    B3
}

set series_nets {mx mp mc mh}

proc column_step {column} {
    global size
    set reach 0
    foreach name [list xn$column xp$column] {
        set reach [expr {max($reach, [dict get $size($name) nf] * [pitch $name])}]
    }
    expr {1.3 + $reach}
}
set width_lower -1.3
foreach {column gate nets} $lower_columns {
    set width_lower [expr {$width_lower + [column_step $column]}]
}
set x_gen [expr {-5.2 - 0.85 - $width_lower}]
set x_left [expr {min($x_cd, $x_gen - 3.0)}]
set x_edge [expr {$x_left + 0.5}]

foreach pair {lower upper} {
    set w_gn($pair) 0
    set w_gp($pair) 0
    foreach {column gate nets} [set ${pair}_columns] {
        set w_gn($pair) [expr {max($w_gn($pair), [dict get $size(xn$column) w])}]
        set w_gp($pair) [expr {max($w_gp($pair), [dict get $size(xp$column) w])}]
    }
}
if {$lv(A0) < $y_rn + $w_gn(lower) + 0.85} { error "the generator's NMOS reach its lowest track" }
if {$lv(A9) > $y_n0 - 0.75 - $w_gp(lower) - 0.85} { error "the generator's PMOS reach its highest track" }

# upper pair: PMOS over N0, channel, NMOS under their own tie
set y_up_p [expr {$y_n0 + 0.86 + 0.75}]
set y_b0 [expr {$y_up_p + $w_gp(upper) + 1.0}]
for {set k 0} {$k < 4} {incr k} { set lv(B$k) [expr {$y_b0 + $k * $pitch_track}] }
set y_up_n [expr {$lv(B3) + 1.0}]
set y_t_up [expr {$y_up_n + $w_gn(upper) + 0.75}]

# capacitors in the In column: Cf at its foot beside the input device, xcc
# under the reset gate, the Out capacitor at its head
set cc_side [dict get $size(xcc) side]
set y_cc [expr {$y_t([expr {$n_tap - 1}]) + 0.5 - $cc_side}]
place dev_xcc cap_cmim [dict create w [dict get $size(xcc) w] l [dict get $size(xcc) l] doports 0] m5 0 $y_cc
set cf_side [dict get $size(xcf) side]
set y_cf [expr {min($y_t0, $y_cc - 1.0 - $cf_side)}]
place dev_xcf cap_cmim [dict create w [dict get $size(xcf) w] l [dict get $size(xcf) l] doports 0] m5 0 $y_cf
set co_side [dict get $size(xco) side]
set y_co [expr {$y_top - $co_side}]
place dev_xco cap_cmim [dict create w [dict get $size(xco) w] l [dict get $size(xco) l] doports 0] m5 0 $y_co

set x_aux [expr {[dict get $ma(1) right] + 0.5}]
set x_right [expr {max([dict get $dr(1) right], $x_res + [dict get $res nx] * $res_pitch)}]

# ---- wells and ties ---------------------------------------------------------
for {set k 0} {$k <= $n_tap} {incr k} {
    set x1 [expr {$k == $n_tap - 1 ? $x_edge : $x_rail}]
    set x2 [expr {$k < $n_in ? [dict get $dr(1) right] : ($k == $n_in ? $x_right : $x_aux)}]
    ptap $x1 $x2 $y_t($k)
}
rect m1 [expr {$x_rail - 0.2}] $y_t0 [expr {$x_rail + 0.2}] [expr {$y_last + 0.3}]

rect nwell [expr {$x_in - 1.7}] [expr {$y_last + 0.97}] $x_well $y_top
rect nwell [expr {$x_edge - 0.5}] [expr {$y_rp - 0.9}] [expr {$x_in - 1.7}] [expr {$y_n0 + 1.5}]
ntap $x_edge [expr {$x_well - 0.5}] $y_n0
ntap $x_rail [expr {$x_well - 0.5}] $y_n1
rect m1 [expr {$x_rail - 0.2}] $y_n0 [expr {$x_rail + 0.2}] [expr {$y_n1 + 0.86}]

for {set k 1} {$k <= $n_in} {incr k} {
    set below [expr {$y_t([expr {$k - 1}]) + 0.3}]
    tie $m1($k) $below
    tie $dl($k) $below 1
    tie $dr($k) $below 1
}
for {set k 1} {$k <= $n_aux} {incr k} {
    tie $ma($k) [expr {$y_t([expr {$n_in + $k - 1}]) + 0.3}]
}
tie $mi [expr {$y_n0 + 0.86}]
tie $m4a $y_n1
tie $m4b [expr {$y_n1 + 0.86}]

# ---- input device and In ----------------------------------------------------
set h1 [expr {min(0.8, 0.16 * $w1)}]
set n1_rows {}
for {set k 1} {$k <= $n_in} {incr k} {
    set yc [expr {[dict get $m1($k) y] + $w1 / 2.0}]
    strap $m1($k) 0 $yc $h1
    lappend n1_rows $yc $h1
    reach $m1($k) $x_in
    stack $x_in [strip $m1($k)] 1 3
}
set y_n1_low [expr {[lindex $n1_rows 0] - $h1}]

# Cf top plate to In through TopMetal1
set y_cftab [expr {$y_cf + $cf_side - 2.5}]
rect m6 [expr {$cf_side - 1.0}] [expr {$y_cftab - 0.85}] [expr {$x_in + 0.85}] [expr {$y_cftab + 0.85}]
stack $x_in $y_cftab 3 6

rect m3 [expr {$x_in - 0.3}] [expr {min([strip $m1(1)], $y_cftab) - 0.23}] [expr {$x_in + 0.3}] [expr {$y_in + 0.3}]

# ---- xm2 and the aux stage --------------------------------------------------
set h3 [expr {min(0.6, 0.1 * $w3)}]
set x_g2 [expr {[dict get $m2(1) right] + $gap / 2.0}]
set out_straps {}
set n1_straps {}
set ga_straps {}
for {set k 1} {$k <= $n_aux} {incr k} {
    set up [expr {[dict get $m2($k) y] + 0.75 * $w3}]
    set lo [expr {[dict get $m2($k) y] + 0.25 * $w3}]
    set yu($k) $up
    set yl($k) $lo
    strap $m2($k) 0 $up $h3
    strap $m2($k) 1 $lo $h3
    lappend out_straps $up $h3
    lappend n1_straps $lo $h3
    lappend ga_straps $up $h3
    if {$k == 1} {
        strap $ma(1) 0 $up $h3 [expr {[col $mc 1] - 0.3}]
        strap $mc 1 $up $h3
        strap $mc 0 $lo $h3 [expr {$x_g2 - 0.3}] [expr {[last $ma(1)] + 0.3}]
    } else {
        strap $ma($k) 0 $up $h3
    }

    # xm2 gate (g2) at the gap on its right
    reach $m2($k) $x_g2
    if {$k == 1} {
        stack $x_g2 [strip $m2(1)] 1 2
        rect m2 [expr {$x_g2 - 0.15}] [expr {$lo - 0.3}] [expr {$x_g2 + 0.15}] [strip $m2(1)]
        stack $x_g2 $lo 2 4
    } else {
        stack $x_g2 [strip $m2($k)] 1 4
    }
}
trunk $x_g2 [expr {$yl(1) - 0.23}] [expr {[strip $m2($n_aux)] + 0.23}] {}

# n1: input rows, sources of xm2, gates of the aux stage
set span2 [expr {[last $m2(1)] - [col $m2(1) 0]}]
set top_n1 [expr {$yl($n_aux) + $h3}]
foreach f {0.15 0.45 0.75} {
    trunk [expr {[col $m2(1) 0] + $f * $span2}] $y_n1_low $top_n1 [concat $n1_rows $n1_straps]
}
set x_man [mid $ma(1) 0]
for {set k 1} {$k <= $n_aux} {incr k} {
    set y_man [tap $ma($k) $x_man 4]
}
trunk $x_man $y_n1_low $y_man $n1_rows

# ga: drains of the aux stage rows
set span_a [expr {[last $ma(1)] - [col $ma(1) 0]}]
foreach f {0.2 0.45 0.75} {
    trunk [expr {[col $ma(1) 0] + $f * $span_a}] [expr {$yu(1) - $h3}] [expr {$yu($n_aux) + $h3}] $ga_straps
}

# vbnc from above the strip of xmac, up to the top edge
set x_vbnc [mid $mc [expr {[dict get $mc nf] / 2}]]
set y_vbnc [tap $mc $x_vbnc 4]
trunk $x_vbnc $y_vbnc $y_top {}

# ---- PMOS cascode and load --------------------------------------------------
set h5 [expr {min(0.6, 0.1 * $w5)}]
set up5 [expr {$y5 + 0.75 * [dict get $m3 w]}]
set lo5 [expr {$y5 + 0.25 * [dict get $m3 w]}]
strap $m3 1 $up5 $h5
strap $m3 0 $lo5 $h5
set c6 [expr {$y6 + [dict get $m4a w] / 2.0}]
set c7 [expr {$y7 + [dict get $m4b w] / 2.0}]
set h6 [expr {min(0.8, 0.16 * [dict get $m4a w])}]
strap $m4a 0 $c6 $h6
strap $m4b 0 $c7 $h6

# Out: drains of xm2 and xm3, and the bus in Metal5
set x_outs {}
foreach f {0.3 0.6 0.9} {
    set x [expr {[col $m2(1) 0] + $f * $span2}]
    lappend x_outs $x
    trunk $x [expr {$yu(1) - $h3}] [expr {$lo5 + $h5}] [concat $out_straps [list $lo5 $h5]]
    via4 $x $y_bus
}

# n2: sources of xm3 to both load rows
foreach x [concat $x_outs [list [expr {[last $m3] - 0.6}]]] {
    trunk $x [expr {$up5 - $h5}] [expr {$c7 + $h6}] [list $up5 $h5 $c6 $h6 $c7 $h6]
}

# vbpc from the strip of xm3, to the left
reach $m3 [expr {$x_in + 0.3}]
stack [expr {$x_in + 0.3}] [strip $m3] 1 2

# vbp: load rows joined on the right, xmia bridged to the lower row
reach $m4a $x_vbp
reach $m4b $x_vbp
stack $x_vbp [strip $m4a] 1 2
stack $x_vbp [strip $m4b] 1 2
rect m2 [expr {$x_vbp - 0.15}] [strip $m4a] [expr {$x_vbp + 0.15}] [strip $m4b]
set x_bridge [mid $mi 0]
rect m1 [expr {$x_bridge - 0.15}] [strip $mi] [expr {$x_bridge + 0.15}] [strip $m4a]

# g2: drains of xmia down to the lower strap of the first aux row
set y_mi [expr {$y5 + [dict get $mi w] / 2.0}]
strap $mi 0 $y_mi $h5
set x_mi [col $mi 0]
trunk $x_mi [expr {$yl(1) - $h3}] [expr {$y_mi + $h5}] [list $yl(1) $h3 $y_mi $h5]

# ---- A0 resistor ------------------------------------------------------------
# Equal segments in series, joined at alternate ends in Metal1. Both ends are
# at the foot: the first segment's goes down to the tie, the last one's up to
# the Out bus.
set segments [dict get $res nx]
set w_res [dict get $res w]
for {set k 0} {$k < $segments - 1} {incr k} {
    set x [expr {$x_res + $k * $res_pitch}]
    set head [expr {$k % 2 ? $res_bottom + 0.045 : $res_top - 0.335}]
    rect m1 [expr {$x + 0.02}] $head [expr {$x + $res_pitch + $w_res - 0.02}] [expr {$head + 0.29}]
}
rect m1 [expr {$x_res + 0.02}] $y_t($n_in) [expr {$x_res + $w_res - 0.02}] [expr {$res_bottom + 0.335}]
set x_ra [expr {$x_res + ($segments - 1) * $res_pitch + $w_res / 2.0}]
set y_ra [expr {$res_bottom + 0.19}]
stack $x_ra $y_ra 1 4
trunk $x_ra $y_ra [expr {$y_bus + 0.5}] {}
via4 $x_ra $y_bus
rect m5 0.5 [expr {$y_bus - 0.5}] [expr {$x_ra + 0.5}] [expr {$y_bus + 0.5}]

# ---- tracks -----------------------------------------------------------------
# Each net of a channel is one Metal3 track at its level, drawn at the end
# from its first to its last landing. Columns land on it in Metal2 and Via2.
array set levels [list lower $lower_levels upper $upper_levels]

proc level {channel net} {
    global levels lv
    if {![dict exists $levels($channel) $net]} { error "$net has no level in the $channel channel" }
    return $lv([dict get $levels($channel) $net])
}

proc touch {channel net x} {
    global landings
    lappend landings($channel,$net) $x
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

proc drop {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Metal2 from a device edge to its net's track
proc land {channel net x edge} {
    set y [level $channel $net]
    drop $x $edge [expr {$edge < $y ? $y + 0.25 : $y - 0.25}]
    via2 $x $y
    touch $channel $net $x
}

# Metal2 through the channel, joining a lower and an upper column
proc join_rows {channel net x lower upper} {
    set y [level $channel $net]
    drop $x [expr {[top $lower] - 0.1}] [expr {[dict get $upper y] + 0.1}]
    via2 $x $y
    touch $channel $net $x
}

# Gate strip to a lane, down or up the lane in Metal1 to the gate's track
proc gate_lane {channel net dev x} {
    set y [level $channel $net]
    reach $dev $x
    rect m1 [expr {$x - 0.15}] [expr {min($y, [strip $dev])}] [expr {$x + 0.15}] [expr {max($y, [strip $dev])}]
    stack $x $y 1 3
    touch $channel $net $x
}

proc tie_col {dev k edge} {
    set x [col $dev $k]
    set y [expr {$edge < [dict get $dev y] ? [dict get $dev y] + 0.07 : [top $dev] - 0.07}]
    rect m1 [expr {$x - 0.13}] [expr {min($y, $edge)}] [expr {$x + 0.13}] [expr {max($y, $edge)}]
}

# One column of the generator from its lane at x. Returns the next lane.
proc gate_column {pair column gate nets x} {
    global size series_nets series y_rn y_n0 y_t y_up_p y_up_n y_t_up n_tap
    if {$pair eq "lower"} {
        set names [list xn$column xp$column]
        set y_lower $y_rn
        set y_upper [expr {$y_n0 - 0.75 - [dict get $size(xp$column) w]}]
        set edges [list [expr {$y_t([expr {$n_tap - 1}]) + 0.3}] $y_n0]
    } else {
        set names [list xp$column xn$column]
        set y_lower $y_up_p
        set y_upper $y_up_n
        set edges [list [expr {$y_n0 + 0.86}] $y_t_up]
    }
    set x_dev [expr {$x + 0.55}]
    set devices {}
    foreach name $names y [list $y_lower $y_upper] side {top bottom} k {0 2} {
        set d [lindex $nets $k]
        set s [lindex $nets [expr {$k + 1}]]
        set extra {}
        if {$d eq "tie"} { dict set extra viadrn 0 }
        if {$s eq "tie"} { dict set extra viasrc 0 }
        lappend devices [mos $name $x_dev $y $side "" $extra]
    }
    lassign $devices lower upper

    # net of each column, drains on the even ones
    set columns {}
    foreach dev $devices k {0 2} {
        set list {}
        for {set c 0} {$c <= [dict get $dev nf]} {incr c} {
            lappend list [lindex $nets [expr {$k + $c % 2}]]
        }
        lappend columns $list
    }
    lassign $columns lower_nets upper_nets

    set joined {}
    for {set c 0} {$c <= min([dict get $lower nf], [dict get $upper nf])} {incr c} {
        set net [lindex $lower_nets $c]
        if {$net eq [lindex $upper_nets $c] && $net ne "tie" && $net ni $series_nets
            && abs([col $lower $c] - [col $upper $c]) < 0.01} {
            join_rows $pair $net [col $lower $c] $lower $upper
            lappend joined $c
        }
    }
    foreach dev $devices list $columns edge $edges row {lower upper} {
        for {set c 0} {$c <= [dict get $dev nf]} {incr c} {
            if {$c in $joined} { continue }
            set net [lindex $list $c]
            if {$net eq "tie"} {
                tie_col $dev $c $edge
            } elseif {$net in $series_nets} {
                lappend series($net) [col $dev $c] [expr {[dict get $dev y] + [dict get $dev w] / 2.0}]
            } else {
                land $pair $net [col $dev $c] [expr {$row eq "lower" ? [top $dev] - 0.1 : [dict get $dev y] + 0.1}]
            }
        }
    }

    reach $lower $x
    reach $upper $x
    rect m1 [expr {$x - 0.15}] [strip $lower] [expr {$x + 0.15}] [strip $upper]
    stack $x [level $pair $gate] 1 3
    touch $pair $gate $x
    return [expr {max([last $lower], [last $upper]) + 0.6}]
}

# ---- switches ---------------------------------------------------------------
# Joined columns carry outer and inner nets in turn. A PMOS column beyond
# its NMOS drops alone to its track.
foreach {n p outer inner gn ln gp lp} $switch_table {
    set shift [expr {([dict get $size($p) nf] - [dict get $size($n) nf] + 1) / 2}]
    for {set k 0} {$k <= [dict get $size($p) nf]} {incr k} {
        set net [expr {$k % 2 ? $inner : $outer}]
        set j [expr {$k - $shift}]
        if {$j >= 0 && $j <= [dict get $size($n) nf]} {
            join_rows lower $net [col $dev($p) $k] $dev($n) $dev($p)
        } else {
            land lower $net [col $dev($p) $k] [expr {[dict get $dev($p) y] + 0.1}]
        }
    }
    foreach name [list $n $p] net [list $gn $gp] side [list $ln $lp] {
        set x [expr {$side eq "left" ? [dict get $dev($name) x] - 0.55 : [last $dev($name)] + 0.6}]
        gate_lane lower $net $dev($name) $x
    }
}

# In on the middle column of the reset gate, on to the In column
touch lower in $x_in

# ---- phase generator --------------------------------------------------------
set x $x_gen
foreach {column gate nets} $lower_columns {
    set x [gate_column lower $column $gate $nets $x]
}
set x $x_gen
foreach {column gate nets} $upper_columns {
    set x [gate_column upper $column $gate $nets $x]
}
set x_up_right [expr {$x - 0.6}]

# series nodes in Metal3 across their row, over the columns between
foreach net [array names series] {
    set xs {}
    foreach {x y} $series($net) {
        lappend xs $x
        via2 $x $y
    }
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
}

# links between the pairs in Metal4, rst at the generator's left end, hold
# and holdb past the upper pair's right end
proc link {net x} {
    global link_x
    lappend link_x $x
    set y1 [level lower $net]
    set y2 [level upper $net]
    stack $x $y1 3 4
    stack $x $y2 3 4
    rect m4 [expr {$x - 0.23}] $y1 [expr {$x + 0.23}] $y2
    touch lower $net $x
    touch upper $net $x
}
link rst   [expr {$x_gen - 0.8}]
link holdb [expr {$x_up_right + 0.7}]
link hold  [expr {$x_up_right + 1.45}]

# upper pair's tie, joined to the lower tie row in Metal4
set x_vss_link [expr {$x_gen - 1.6}]
lappend link_x $x_vss_link
ptap [expr {$x_gen - 2.0}] [expr {$x_up_right + 2.0}] $y_t_up
rect nwell [expr {$x_gen - 2.0}] $y_n0 [expr {$x_up_right + 2.0}] [expr {$y_up_p + $w_gp(upper) + 0.4}]
foreach y [list [expr {$y_t([expr {$n_tap - 1}]) + 0.15}] [expr {$y_t_up + 0.15}]] {
    stack $x_vss_link $y 1 4
}
rect m4 [expr {$x_vss_link - 0.23}] [expr {$y_t([expr {$n_tap - 1}]) + 0.15}] \
    [expr {$x_vss_link + 0.23}] [expr {$y_t_up + 0.15}]

# inputs in Metal2 from the core's left edge
set x_entry [expr {$x_gen - 2.4}]
foreach {channel net} {lower rstb lower paref upper lvl} {
    set y [level $channel $net]
    rect m2 $x_left [expr {$y - 0.23}] $x_entry [expr {$y + 0.23}]
    stack $x_entry $y 2 3
    touch $channel $net $x_entry
}

# Cf's bottom plate (x) out to the left and up to the paref gate's track,
# 0.6 um from xcc's plate (M5.f)
set x_xr -0.9
rect m5 [expr {$x_xr - 0.3}] [expr {$y_cf + 8.0}] 1.0 [expr {$y_cf + 9.2}]
rect m5 [expr {$x_xr - 0.3}] [expr {$y_cf + 8.0}] [expr {$x_xr + 0.3}] $lv(L4)
stack $x_xr $lv(L4) 3 5
touch lower x $x_xr

# ---- gate from x to Out -----------------------------------------------------
# NMOS on the right beside the Out riser, the PMOS left of it in an n-well
# of its own, tied to x by an n-tap column at its left end. Metal3 straps
# cross both, x above and Out below, as in the amplifier's rows. Each gate
# rises in Metal4 from under its device to its track in the generator.
set dev(xnso) [mos xnso [expr {-5.0 - [span xnso]}] $y_so bottom "" {viadrn -45 viasrc +45}]
set x_pso [expr {[dict get $dev(xnso) x] - 1.6 - [span xpso]}]
set dev(xpso) [mos xpso $x_pso $y_so bottom "" {viadrn -45 viasrc +45}]
set x_tie [expr {$x_pso - 1.5}]
rect nwell [expr {$x_tie - 0.45}] [expr {$y_so - 0.45}] [expr {[dict get $dev(xpso) right] + 0.45}] \
    [expr {$y_so + $w_so + 0.35}]
rect nsd [expr {$x_tie - 0.07}] [expr {$y_so + 0.23}] [expr {$x_tie + 0.93}] [expr {$y_so + $w_so - 0.23}]
rect m1 [expr {$x_tie - 0.05}] [expr {$y_so + 0.3}] [expr {$x_tie + 0.91}] [expr {$y_so + $w_so - 0.3}]
rect nsc $x_tie [expr {$y_so + 0.3}] [expr {$x_tie + 0.86}] [expr {$y_so + $w_so - 0.3}]

set y_xs [expr {$y_so + 0.75 * $w_so}]
set y_os [expr {$y_so + 0.25 * $w_so}]
set x_out_riser [expr {$x_cd + $cd_side - 0.5}]
strap $dev(xpso) 0 $y_xs 0.5 [expr {$x_tie + 0.2}] [expr {[last $dev(xpso)] + 0.3}]
strap $dev(xnso) 0 $y_xs 0.5 [expr {[last $dev(xpso)] + 0.3}] [expr {$x_xr + 0.23}]
stack [expr {$x_tie + 0.43}] $y_xs 1 3
stack $x_xr $y_xs 3 5
strap $dev(xpso) 1 $y_os 0.5 "" [expr {[last $dev(xpso)] + 0.3}]
strap $dev(xnso) 1 $y_os 0.5 [expr {[last $dev(xpso)] + 0.3}] [expr {$x_out_riser + 0.23}]
stack $x_out_riser $y_os 3 5

# Each gate rises from the finger nearest the middle that keeps 0.8 um
# from the generator's links.
foreach name {xnso xpso} net {phixd phixb} {
    set nf [dict get $dev($name) nf]
    set x ""
    for {set step 0} {$step < $nf && $x eq ""} {incr step} {
        foreach k [list [expr {$nf / 2 - 1 - $step}] [expr {$nf / 2 - 1 + $step}]] {
            if {$k < 0 || $k >= $nf || $x ne ""} { continue }
            set candidate [mid $dev($name) $k]
            set clear 1
            foreach other $link_x {
                if {abs($other - $candidate) < 0.8} { set clear 0 }
            }
            if {$clear} { set x $candidate }
        }
    }
    if {$x eq ""} { error "no finger of $name clears the generator's links" }
    lappend link_x $x
    set y [tap $dev($name) $x 4]
    set y_track [level lower $net]
    rect m4 [expr {$x - 0.23}] $y [expr {$x + 0.23}] $y_track
    stack $x $y_track 3 4
    touch lower $net $x
}

# ---- tracks, drawn ----------------------------------------------------------
foreach key [lsort [array names landings]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $landings($key)]
    set y [level $channel $net]
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {[lindex $xs end] + 0.25}]
    rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    lappend used($channel,[dict get $levels($channel) $net]) [list $x1 $x2 $net]
}
foreach key [array names used] {
    set previous {}
    foreach segment [lsort -real -index 0 $used($key)] {
        if {$previous ne {} && [lindex $segment 0] < [lindex $previous 1] + 0.3} {
            error "tracks [lindex $previous 2] and [lindex $segment 2] meet at $key"
        }
        set previous $segment
    }
}

# ---- reset lead -------------------------------------------------------------
# xcd stands under the generator, its bottom plate on a Metal5 riser to the
# Out bus. Its top plate reaches the reset gate in TopMetal1 over the
# switches, by a drop beside the generator. xrd stands between xcd and the
# riser of x, its head under that drop and its foot on xcd's bottom plate.
place dev_xcd cap_cmim [dict create w [dict get $size(xcd) w] l [dict get $size(xcd) l] doports 0] m5 $x_cd $y_cd
set x_cdr [expr {$x_cd + $cd_side}]
rect m5 [expr {$x_cdr - 1.0}] [expr {$y_cd + $cd_side - 1.0}] $x_cdr [expr {$y_bus + 0.5}]
rect m5 [expr {$x_cdr - 1.0}] [expr {$y_bus - 0.5}] 0.5 [expr {$y_bus + 0.5}]

set x_go [col $dev(xns) 0]
set x_rdc [expr {$x_rd + [dict get $size(xrd) w] / 2.0}]
set y_lead [expr {$y_cd + $cd_side - 1.4}]
stack $x_go $lv(L1) 3 6
rect m6 [expr {$x_rdc - 0.85}] [expr {$lv(L1) - 0.85}] [expr {$x_go + 0.85}] [expr {$lv(L1) + 0.85}]
rect m6 [expr {$x_rdc - 0.85}] [expr {$y_lead - 0.85}] [expr {$x_rdc + 0.85}] [expr {$lv(L1) + 0.85}]
rect m6 [expr {$x_cdr - 1.8}] [expr {$y_lead - 0.85}] [expr {$x_rdc + 0.85}] [expr {$y_lead + 0.85}]

set lead $size(xrd)
set rd_top [expr {$y_lead + 0.19}]
set rd_bottom [expr {$rd_top - [dict get $lead l] - 0.86}]
place dev_xrd rppd [dict create w [dict get $lead w] l [dict get $lead l] nx 1 \
    guard 0 bar 0 doports 0] pres $x_rd [expr {$rd_bottom + 0.43}]
stack $x_rdc $y_lead 1 6
set y_rdf [expr {$rd_bottom + 0.19}]
stack $x_rdc $y_rdf 1 5
rect m5 [expr {$x_cdr - 1.0}] [expr {$y_rdf - 0.45}] [expr {$x_rdc + 0.45}] [expr {$y_rdf + 0.45}]

# ---- capacitor plates -------------------------------------------------------
# xcc: top plate (g2) over to the gap beside xm2, bottom plate to the tie
# over it
set y_cct [expr {[dict get $m2(1) y] + $w3 / 2.0}]
rect m6 [expr {$cc_side - 1.0}] [expr {$y_cct - 0.85}] [expr {$x_g2 + 0.85}] [expr {$y_cct + 0.85}]
stack $x_g2 $y_cct 4 6
# Magic's rules keep Via4 off a bottom plate, so the tie is 0.8 um outside it.
set y_ccb [expr {$y_t([expr {$n_tap - 1}]) + 0.15}]
rect m5 [expr {$cc_side - 0.5}] [expr {$y_ccb - 0.4}] [expr {$cc_side + 1.03}] [expr {$y_ccb + 0.4}]
stack [expr {$cc_side + 0.8}] $y_ccb 1 5

# Out capacitor: top plate down to the bus, bottom plate to the last tie
set x_cot 6.0
rect m6 [expr {$x_cot - 0.85}] [expr {$y_bus - 0.85}] [expr {$x_cot + 0.85}] [expr {$y_co + 1.0}]
stack $x_cot $y_bus 5 6
set x_cob [expr {$x_rail - 0.1}]
rect m5 [expr {$co_side - 1.0}] $y_co [expr {$x_cob + 0.45}] [expr {$y_co + 0.9}]
stack $x_cob [expr {$y_co + 0.45}] 4 5
stack $x_cob [expr {$y_last + 0.15}] 1 4
rect m4 [expr {$x_cob - 0.3}] [expr {$y_last + 0.15}] [expr {$x_cob + 0.3}] [expr {$y_co + 0.45}]

# ---- one flat cell, ports in the subcircuit's order -------------------------
select top cell
flatten preamp_core
load preamp_core
pin in    m3 $x_in [expr {$y_in - 1.0}]
pin out   m5 [expr {$x_dev + 5.0}] $y_bus
pin rstb  m2 [expr {$x_left + 0.25}] [level lower rstb]
pin lvl   m2 [expr {$x_left + 0.25}] [level upper lvl]
pin paref m2 [expr {$x_left + 0.25}] [level lower paref]
pin vbp   m2 $x_vbp [expr {([strip $m4a] + [strip $m4b]) / 2.0}]
pin vbpc  m2 [expr {$x_in + 0.3}] [strip $m3]
pin vbnc  m4 $x_vbnc [expr {$y_top - 0.3}]
pin vdd   m1 [expr {$x_dev + 10.0}] [expr {$y_n1 + 0.43}]
pin vss   m1 [expr {$x_dev + 10.0}] [expr {$y_t0 + 0.15}]
cd $out
save preamp_core
gds write preamp_core_magic.gds

# ---- EXTBlock ---------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0). It is added here over each
# resistor's poly, 0.18 um wider (Rppd.d), with gaps under 0.31 um closed.
# Only this step writes preamp_core.gds, so a run that stops early leaves
# none behind.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
grow, join = round(0.18 / layout.dbu), round(0.16 / layout.dbu)
block = (poly + body).merged().interacting(body).sized(grow).sized(join).sized(-join)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[2])
}
exec python3 - preamp_core_magic.gds preamp_core.gds << $extblock
file delete preamp_core_magic.gds
quit -noprompt
