# -----------------------------------------------------------------------------
# preamp_bias.tcl  Layout of the bias generator and its line drivers
# -----------------------------------------------------------------------------

# ---- device sizes (cells/preamp_bias.sp) ------------------------------------
# w is the width of one finger in um, nf the fingers of one drawn group.
# xn1 and xn2 are split in groups for the common-centroid row, xnd in two
# groups on either side of xnm, and xpd in six units like xp2.
#       name    model          w       l       nf
set mos_table {
        xn2     sg13_lv_nmos   10      0.13    10
        xn1     sg13_lv_nmos   10      0.13    1
        xn1c    sg13_lv_nmos   10      0.13    3
        dn1     sg13_lv_nmos   10      0.13    1
        xn4     sg13_lv_nmos   7       0.3     4
        xn3     sg13_lv_nmos   7       0.3     1
        dn3     sg13_lv_nmos   7       0.3     1
        xnd     sg13_lv_nmos   10      2       3
        xnm     sg13_lv_nmos   10      2       1
        dnm     sg13_lv_nmos   10      2       1
        xndc    sg13_lv_nmos   10      0.5     3
        xnmc    sg13_lv_nmos   10      0.5     1
        dnc     sg13_lv_nmos   10      0.5     1
        xnb     sg13_lv_nmos   10      0.4     2
        xnbd    sg13_lv_nmos   10      0.4     2
        xn5     sg13_lv_nmos   0.5     0.3     1
        xn5d    sg13_lv_nmos   0.5     0.3     1
        xni     sg13_lv_nmos   0.5     1       1
        xn6     sg13_lv_nmos   0.15    20      1
        xst1    sg13_lv_nmos   1       1       1
        xst2    sg13_lv_nmos   1       1       1
        xp1     sg13_lv_pmos   5       2       1
        xp2     sg13_lv_pmos   5       2       1
        xp6     sg13_lv_pmos   5       2       1
        xpm     sg13_lv_pmos   5       2       1
        xpd     sg13_lv_pmos   5       2       1
        xp5     sg13_lv_pmos   1.25    2       1
        xp5d    sg13_lv_pmos   1.25    2       1
        dp1     sg13_lv_pmos   5       2       1
        xpc1    sg13_lv_pmos   5       0.3     1
        xpc2    sg13_lv_pmos   5       0.3     1
        xp6c    sg13_lv_pmos   5       0.3     1
        xpmc    sg13_lv_pmos   5       0.3     1
        xpdc    sg13_lv_pmos   5       0.3     1
        dpc     sg13_lv_pmos   5       0.3     1
        xpb     sg13_lv_pmos   0.8     4       1
        xpbd    sg13_lv_pmos   0.8     4       1
        xpi     sg13_lv_pmos   0.5     1       1
}
# Segments are joined in series at alternate ends, both ends at the foot.
#       name   kind    w       l       segments
set res_table {
        xrf3   rhigh   0.5     1480    40
}
#       name   w       l
set cap_table {
        xcf3   58      58
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out

foreach {name model w l nf} $mos_table {
    set size($name) [dict create model $model w $w l $l nf $nf]
}
foreach {name kind w l segments} $res_table {
    if {$segments % 2} { error "$name: an even number of segments keeps both ends at the foot" }
    set size($name) [dict create kind $kind w $w l [expr {double($l) / $segments}] nx $segments]
}
foreach {name w l} $cap_table {
    set size($name) [dict create w $w l $l side [expr {max($w, $l) + 1.2}]]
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
    load preamp_bias_build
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

# Vertical Metal4 trunk with Via3 onto the Metal3 straps it crosses. It
# runs from y1 to y2 and covers its landings whole.
proc trunk {x y1 y2 landings} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach {y half} $landings {
        set low [expr {min($low, $y - $half)}]
        set high [expr {max($high, $y + $half)}]
    }
    rect m4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    foreach {y half} $landings {
        rect via3 [expr {$x - 0.2}] [expr {$y - $half + 0.06}] [expr {$x + 0.2}] [expr {$y + $half - 0.06}]
    }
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

# Drain or source column taken to Metal4 through a pad 0.6 um below the
# diffusion, for devices too short to hold the pad beside their gate strip.
proc drop {dev k} {
    set x [col $dev $k]
    set y [expr {[dict get $dev y] - 0.6}]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {[dict get $dev y] + 0.1}]
    stack $x $y 1 4
    return $y
}

# Gate strip carried right to x from the first gate, clear of the contact
# pads that a narrow device's columns carry.
proc reach_gate {dev x} {
    set y [strip $dev]
    rect m1 [mid $dev 0] [expr {$y - 0.08}] $x [expr {$y + 0.08}]
}

# Diode: drain column joined to the gate strip in Metal1.
proc diode {dev} {
    set x [col $dev 0]
    set y1 [expr {[dict get $dev gate] eq "top" ? [top $dev] - 0.1 : [strip $dev] - 0.08}]
    set y2 [expr {[dict get $dev gate] eq "top" ? [strip $dev] + 0.08 : [dict get $dev y] + 0.1}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Resistor segments by the lower left corner of the first one's body, joined
# in Metal1 at alternate ends. Returns the centres of the two end contacts.
proc resistor {name x y} {
    global size
    set res $size($name)
    set w [dict get $res w]
    set segments [dict get $res nx]
    set res_pitch [expr {$w + 0.48}]
    place dev_$name [dict get $res kind] [dict create w $w l [dict get $res l] nx $segments \
        guard 0 bar 0 vias 0 doports 0] [expr {[dict get $res kind] eq "rppd" ? "pres" : "xres"}] \
        $x [expr {$y + 0.43}]
    set res_top [expr {$y + [dict get $res l] + 0.86}]
    global area
    set area($name) [list [expr {$x - 1.0}] [expr {$y - 1.0}] \
        [expr {$x + ($segments - 1) * $res_pitch + $w + 1.0}] [expr {$res_top + 1.0}]]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set xk [expr {$x + $k * $res_pitch}]
        set head [expr {$k % 2 ? $y + 0.045 : $res_top - 0.335}]
        rect m1 [expr {$xk + 0.02}] $head [expr {$xk + $res_pitch + $w - 0.02}] [expr {$head + 0.29}]
    }
    set foot [expr {$y + 0.19}]
    return [list [expr {$x + $w / 2.0}] [expr {$x + ($segments - 1) * $res_pitch + $w / 2.0}] \
        $foot $res_top]
}

# Resistor end taken down to a pin stack under the capacitor block, with its
# own TopMetal1 tab up into the capacitor's top plate.
proc outlet {x foot y_pin y_plate} {
    rect m1 [expr {$x - 0.23}] [expr {$y_pin - 0.23}] [expr {$x + 0.23}] [expr {$foot + 0.14}]
    stack $x $y_pin 1 6
    rect m6 [expr {$x - 0.85}] [expr {$y_pin - 0.85}] [expr {$x + 0.85}] $y_plate
    rect m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y_pin
}

proc cap {cell name x y} {
    global size
    place $cell cap_cmim [dict create w [dict get $size($name) w] l [dict get $size($name) l] \
        wmax 0 lmax 0 doports 0] m5 $x $y
}

# ---- floorplan --------------------------------------------------------------
# xcf3 stands on the vss rail with xrf3 under it, and the transistors stand
# over it under the vdd rail: the reference NMOS rows with the line mirror
# beside them, the start-up row, the bus band and the PMOS rows in one
# n-well. Lines to the rows run in Metal4 channels at the left edge and
# right of the line mirror. vbp, vbpc and vbnc leave on the bottom edge,
# rset on the top edge.
load preamp_bias_build
box values 0 0 0 0

set gap    3.0
set y_cap  6.0
set y_pin  4.0
set side3  [dict get $size(xcf3) side]
set x_c3   0.0
set y_c3top [expr {$y_cap + $side3}]

# ---- capacitor --------------------------------------------------------------
cap dev_xcf3 xcf3 $x_c3 $y_cap

# ---- transistors ------------------------------------------------------------
# NMOS rows from the top of xcf3 up, the bus band, then the PMOS rows in
# one n-well. Gate strips and straps of the reference rows are taken left to
# Metal4 lines in a channel at the column's edge.
set x_b      $x_c3
set c_rset   [expr {$x_b + 1.0}]
set c_nd     [expr {$x_b + 2.0}]
set c_vbpr   [expr {$x_b + 3.0}]
set c_vbncr  [expr {$x_b + 4.0}]
set c_vbncd  [expr {$x_b + 5.0}]
set x_dev    [expr {$x_b + 6.5}]
set y_t0     [expr {$y_c3top + $gap}]

# xn1 and xn2: one row of 10 um fingers, xn1 in three groups placed
# symmetrically among four of xn2, a dummy at each end
set y1 [expr {$y_t0 + 1.24}]
set x $x_dev
set row1 {}
foreach {name gate extra} {
        dn1  bottom {viasrc 0 viadrn 0}
        xn2  top    {viasrc +20 viadrn 50}
        xn1  top    {viasrc 0 viadrn 50}
        xn2  top    {viasrc +20 viadrn 50}
        xn1c top    {viasrc 0 viadrn 50}
        xn2  top    {viasrc +20 viadrn 50}
        xn1  top    {viasrc 0 viadrn 50}
        xn2  top    {viasrc +20 viadrn 50}
        dn1  bottom {viasrc 0 viadrn 0}} {
    set dev [mos $name $x $y1 $gate [llength $row1] $extra]
    lappend row1 [list $name $dev]
    set x [expr {[dict get $dev right] + 0.24}]
}
set x1_right [expr {$x - 0.24}]
set y_t1 [expr {$y1 + 10 + 0.94}]

# xnm and xnd beside them: 1:6 in 10 um by 2 um fingers, xnm between the two
# groups of xnd, a dummy at each end
set x_m [expr {$x1_right + 1.5}]
set x $x_m
set rowm {}
foreach {name gate extra} {
        dnm  bottom {viasrc 0 viadrn 0}
        xnd  top    {viasrc 0 viadrn 50}
        xnm  top    {viasrc 0 viadrn 50}
        xnd  top    {viasrc 0 viadrn 50}
        dnm  bottom {viasrc 0 viadrn 0}} {
    set dev [mos $name $x $y1 $gate [llength $rowm] $extra]
    lappend rowm [list $name $dev]
    set x [expr {[dict get $dev right] + 0.24}]
}
set xm_right [expr {$x - 0.24}]

# line channel right of the mirror
set c_nm     [expr {$xm_right + 1.0}]
set c_vbp    [expr {$c_nm + 1.0}]
set c_vbpc   [expr {$c_nm + 2.0}]
set x_vss    [expr {$c_vbpc + 1.5}]

# xn3 and xn4: 1:8 in 7 um fingers, xn3 in the middle, over the centre of
# the row below
set w2 7.0
set n2_span [expr {3 * [span dn3] + 2 * [span xn4] + 4 * 0.24}]
set x [expr {($x_dev + $x1_right) / 2.0 - $n2_span / 2.0}]
set y2 [expr {$y_t1 + 1.24}]
set row2 {}
foreach {name gate extra} {
        dn3  bottom {viasrc 0 viadrn 0}
        xn4  top    {viasrc +45 viadrn -45}
        xn3  top    {viasrc +45 viadrn -45}
        xn4  top    {viasrc +45 viadrn -45}
        dn3  bottom {viasrc 0 viadrn 0}} {
    set dev [mos $name $x $y2 $gate [llength $row2] $extra]
    lappend row2 [list $name $dev]
    set x [expr {[dict get $dev right] + 0.24}]
}

# xnmc and xndc: cascodes in 10 um fingers, each group over its own
# device in the row below
set nc_span [expr {2 * [span dnc] + 2 * [span xndc] + [span xnmc] + 4 * 0.24}]
set x [expr {($x_m + $xm_right) / 2.0 - $nc_span / 2.0}]
set rowc {}
foreach {name gate extra} {
        dnc  bottom {viasrc 0 viadrn 0}
        xndc top    {viasrc +45 viadrn -45}
        xnmc top    {viasrc +45 viadrn -45}
        xndc top    {viasrc +45 viadrn -45}
        dnc  bottom {viasrc 0 viadrn 0}} {
    set dev [mos $name $x $y2 $gate [llength $rowc] $extra]
    lappend rowc [list $name $dev]
    set x [expr {[dict get $dev right] + 0.24}]
}
set y_t2 [expr {$y2 + 10 + 0.94}]
set y3 [expr {$y_t2 + 1.6}]

# bus band over the start-up row, Metal3, one line a net
set order {vdd senseb sense vbncr nd vbncd vbpc nm vbp vbpr vbpcr}
set y_band [expr {$y3 + 10 + 2.0}]
foreach net $order {
    set bus($net) [expr {$y_band + 0.5 + [lsearch $order $net]}]
}
set y_nw [expr {$y_band + [llength $order] + 1.0}]

# PMOS units side by side with a dummy at each end, cascodes in the row
# above, each over its own unit so that Metal2 joins them straight. The six
# units of xpd stand three on each side of xp1, xp2 and xpm, so their
# centroid is that of xp2.
set y_p1 [expr {$y_nw + 1.4}]
set y_nt [expr {$y_p1 + 5 + 0.75}]
set y_p2 [expr {$y_nt + 1.61}]
set x $x_dev
foreach {name cascode tag} {
        dp1  dpc  l
        xpd  xpdc d1
        xpd  xpdc d2
        xpd  xpdc d3
        xp1  xpc1 1
        xp2  xpc2 2
        xpm  xpmc m
        xpd  xpdc d4
        xpd  xpdc d5
        xpd  xpdc d6
        xp6  xp6c 6
        xp5  ""   5
        xp5d ""   5d
        dp1  dpc  r} {
    if {$name eq "dp1"} {
        set unit($tag) [mos dp1 $x $y_p1 top $tag {viasrc 0 viadrn 0}]
    } elseif {$cascode eq ""} {
        set unit($tag) [mos $name $x $y_p1 bottom $tag {viasrc 0 viadrn 0}]
    } else {
        set unit($tag) [mos $name $x $y_p1 bottom $tag {viasrc 0 viadrn 50}]
    }
    if {$cascode ne ""} {
        set x_cas [expr {$x - [pitch $cascode]}]
        if {$cascode eq "dpc"} {
            set casc($tag) [mos dpc $x_cas $y_p2 bottom $tag {viasrc 0 viadrn 0}]
        } else {
            set casc($tag) [mos $cascode $x_cas $y_p2 top $tag {viasrc +45 viadrn -45}]
        }
    }
    set x [expr {[dict get $unit($tag) right] + 0.24}]
}
set drivers {d1 d2 d3 d4 d5 d6}
set cascoded [concat $drivers {1 2 m 6}]

# xpb and xpbd beside the cascodes, their tops in line with theirs so that
# one strip carries vbpcr; xpi beside the units, clear of the line channel
set y_pb [expr {$y_p2 + 5 - [dict get $size(xpb) w]}]
set part(xpb) [mos xpb [expr {[dict get $casc(r) right] + 1.5}] $y_pb top "" {viasrc 0 viadrn 0}]
set x_vbpcr [expr {[last $part(xpb)] + 0.9}]
set part(xpbd) [mos xpbd [expr {$x_vbpcr + 1.5}] $y_pb top "" {viasrc 0 viadrn 0}]
set x_vbpc [expr {[last $part(xpbd)] + 0.9}]
set part(xpi) [mos xpi [expr {max($x_vbpc + 2.0, $c_vbpc + 1.5)}] $y_p1 bottom "" {viasrc 0 viadrn 0}]
set x_nw2 [expr {[dict get $part(xpi) right] + 4.0}]
set y_nw2 [expr {$y_p2 + 5 + 0.9}]
set x_vdd [expr {$x_nw2 - 1.5}]
set x_end [expr {$x_nw2 + 1.0}]
set y_rail [expr {$y_nw2 + 1.0}]
set y_edge [expr {$y_rail + 2.0}]

# start-up and cascode-bias NMOS, sources on the tie below. Their Metal4
# lines rise to the bus band where those of the PMOS rows come down, so each
# device is moved right until its lines clear every PMOS line that reaches
# as low as they reach high.
set taken [list [mid $unit(d2) 0] vbp [mid $unit(2) 0] vbpr [mid $unit(d5) 0] vbp \
    [mid $unit(6) 0] vbpr [col $unit(5) 0] vbncr [col $unit(5d) 0] vbncd \
    $x_vbpcr vbpcr $x_vbpc vbpc [col $part(xpi) 0] senseb \
    [expr {[last $part(xpi)] + 0.9}] sense $x_vdd vdd]
foreach tag $cascoded net {vbp vbp vbp vbp vbp vbp nd vbpr nm sense} {
    lappend taken [col $casc($tag) 0] $net
}
set nets(xnb)  {gate nd   drain vbpcr}
set nets(xnbd) {gate nd   drain vbpc}
set nets(xn5)  {gate vbncr drain vbncr}
set nets(xn5d) {gate vbncd drain vbncd}
set nets(xni)  {gate sense drain senseb}
set nets(xn6)  {gate vdd  drain sense}
set nets(xst1) {gate senseb drain vdd source nd}
set nets(xst2) {gate senseb drain vdd source vbncr}
set x $x_dev
foreach name {xnb xnbd xn5 xn5d xni xn6 xst1 xst2} {
    set p [pitch $name]
    set nf [dict get $size($name) nf]
    set wide [expr {$name in {xnb xnbd}}]
    while 1 {
        set lines {}
        dict for {terminal net} $nets($name) {
            switch $terminal {
                gate   {
                    set x_gate [expr {$name eq "xn6" ? $x + 0.15 + $p / 2.0 : $x + 1.05 + $nf * $p}]
                    lappend lines $x_gate $net
                }
                drain  { lappend lines [expr {$x + 0.15 + ($wide ? $p : 0)}] $net }
                source { lappend lines [expr {$x + 0.15 + $p}] $net }
            }
        }
        set clear 1
        foreach {a net_a} $lines {
            foreach {b net_b} $taken {
                if {abs($a - $b) < 0.9 && [lsearch $order $net_a] >= [lsearch $order $net_b]} {
                    set clear 0
                }
            }
        }
        if {$clear} break
        set x [expr {$x + 0.1}]
    }
    set extra [expr {$wide ? {viasrc 0 viadrn -45} : {viasrc 0 viadrn 0}}]
    # The kit joins the gate contacts of xn6 in Metal1 from end to end, too
    # close to its narrow drain and source pads, so they are kept to the
    # middle and left unjoined.
    if {$name eq "xn6"} { lappend extra polycov 50 conn_gates 0 }
    set part($name) [mos $name $x $y3 top "" $extra]
    set x [expr {[dict get $part($name) right] + 1.6}]
}
if {[dict get $part(xst2) right] + 1.65 > $c_nm} { error "start-up row runs into the line channel" }

# ---- rails ------------------------------------------------------------------
rect m3 0 0 $x_end 2.0
rect m3 0 $y_rail $x_end $y_edge
foreach x [list [expr {$x_c3 + 2.0}] [expr {$x_c3 + $side3 - 4.0}]] {
    rect m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$y_cap + 0.5}]
    stack $x [expr {$y_cap + 0.5}] 3 5
}

# ---- wells and ties ---------------------------------------------------------
set x_tap [expr {$x_dev - 0.6}]
foreach y [list $y_t0 $y_t1 $y_t2] {
    ptap $x_tap [expr {$x_vss + 0.2}] $y
}
rect m1 [expr {$x_vss - 0.2}] 1.0 [expr {$x_vss + 0.2}] [expr {$y_t2 + 0.3}]
stack $x_vss 1.0 1 3

rect nwell [expr {$x_dev - 2.0}] $y_nw $x_nw2 $y_nw2
ntap $x_tap [expr {$x_nw2 - 1.0}] $y_nt

# dummies shorted to their ties
foreach item [concat $row1 $rowm] {
    lassign $item name dev
    if {$name in {dn1 dnm}} { tie $dev $y_t0 1 }
    if {$name in {xn1 xn1c xnd xnm}} { tie $dev [expr {$y_t0 + 0.3}] }
}
foreach item [concat $row2 $rowc] {
    lassign $item name dev
    if {$name in {dn3 dnc}} { tie $dev [expr {$y_t1 + 0.15}] 1 }
}
foreach tag {l r} {
    tie $unit($tag) [expr {$y_nt + 0.43}] 1
    tie $casc($tag) [expr {$y_nt + 0.43}] 1
}
foreach tag [concat $cascoded {5 5d}] { tie $unit($tag) [expr {$y_nt + 0.43}] }
foreach name {xnb xnbd xn5 xn5d xni xn6} { tie $part($name) [expr {$y_t2 + 0.15}] }
foreach name {xpb xpbd xpi} { tie $part($name) [expr {$y_nt + 0.43}] }

# ---- xn1 and xn2 ------------------------------------------------------------
# Both drain straps cross the middle half of the row, where xn1 and xn2 have
# Via1 on their drains as the input device has. xn2 also has Via1 on the
# lowest fifth of its sources, for rset.
set h1 0.6
set y_rset [expr {$y1 + 1.1}]
set y_y    [expr {$y1 + 3.5}]
set y_x    [expr {$y1 + 6.5}]
set first1 [lindex $row1 1 1]
set last1  [lindex $row1 end-1 1]
foreach item $row1 {
    lassign $item name dev
    if {$name eq "xn2"} {
        strap $dev 1 $y_rset 0.45
        strap $dev 0 $y_y $h1
    } elseif {$name ne "dn1"} {
        strap $dev 0 $y_x $h1
    }
    if {$name ne "dn1"} { reach $dev [col $first1 0] }
}
rect m3 [expr {$c_rset - 0.3}] [expr {$y_rset - 0.45}] [expr {[last $last1] + 0.3}] [expr {$y_rset + 0.45}]
rect m3 [expr {[col $first1 0] - 0.3}] [expr {$y_x - $h1}] [expr {[last $last1] + 0.3}] [expr {$y_x + $h1}]
rect m3 [expr {[col $first1 0] - 0.3}] [expr {$y_y - $h1}] [expr {[last $last1] + 0.3}] [expr {$y_y + $h1}]
reach $first1 $c_nd
reach $last1 [col $first1 0]
stack $c_nd [strip $first1] 1 4

# ---- xn3 and xn4 ------------------------------------------------------------
set h2 0.4
set y2_y    [expr {$y2 + 1.05}]
set y2_x    [expr {$y2 + 2.45}]
set y2_nd   [expr {$y2 + 4.55}]
set y2_vbpr [expr {$y2 + 5.95}]
set first2 [lindex $row2 1 1]
set last2  [lindex $row2 end-1 1]
set mid2   [lindex $row2 2 1]
foreach item $row2 {
    lassign $item name dev
    if {$name eq "xn4"} {
        strap $dev 1 $y2_y $h2
        strap $dev 0 $y2_vbpr $h2
    } elseif {$name eq "xn3"} {
        strap $dev 1 $y2_x $h2
        strap $dev 0 $y2_nd $h2
    }
}
set x2a [expr {[col $first2 0] - 0.3}]
set x2b [expr {[last $last2] + 0.3}]
rect m3 $x2a [expr {$y2_y - $h2}] $x2b [expr {$y2_y + $h2}]
rect m3 $x2a [expr {$y2_x - $h2}] $x2b [expr {$y2_x + $h2}]
rect m3 [expr {$c_nd - 0.3}] [expr {$y2_nd - $h2}] $x2b [expr {$y2_nd + $h2}]
rect m3 [expr {$c_vbpr - 0.3}] [expr {$y2_vbpr - $h2}] $x2b [expr {$y2_vbpr + $h2}]
reach $first2 $c_vbncr
reach $last2 [col $first2 0]
stack $c_vbncr [strip $first2] 1 4

# x and y between the rows
set x_xt [expr {[col $mid2 0] - 1.0}]
set x_yt [expr {[col $mid2 1] + 1.0}]
trunk $x_xt [expr {$y_x - $h1}] [expr {$y2_x + $h2}] [list $y_x $h1 $y2_x $h2]
trunk $x_yt [expr {$y_y - $h1}] [expr {$y2_y + $h2}] [list $y_y $h1 $y2_y $h2]

# ---- xnm, xnd and their cascodes --------------------------------------------
# Drain straps as in xn1 and xn2. The mirror's gate strip goes right to the
# nm line, which also takes the drain of xnmc.
set y_nds [expr {$y1 + 3.5}]
set y_nms [expr {$y1 + 6.5}]
set firstm [lindex $rowm 1 1]
set lastm  [lindex $rowm end-1 1]
foreach item $rowm {
    lassign $item name dev
    if {$name eq "xnd"} { strap $dev 0 $y_nds $h1 }
    if {$name eq "xnm"} { strap $dev 0 $y_nms $h1 }
    if {$name ne "dnm"} { reach $dev [col $firstm 0] }
}
rect m3 [expr {[col $firstm 0] - 0.3}] [expr {$y_nds - $h1}] [expr {[last $lastm] + 0.3}] [expr {$y_nds + $h1}]
reach $lastm $c_nm
stack $c_nm [strip $firstm] 1 4

# cascode sources low and drains high, as in xn3 and xn4; their gates, on
# vbncr, go left over xn3 and xn4 to the channel
set y_c_nds [expr {$y2 + 1.3}]
set y_c_nms [expr {$y2 + 3.1}]
set y_c_vbp [expr {$y2 + 6.9}]
set y_c_nm  [expr {$y2 + 8.7}]
set firstc [lindex $rowc 1 1]
set lastc  [lindex $rowc end-1 1]
set midc   [lindex $rowc 2 1]
foreach item $rowc {
    lassign $item name dev
    if {$name eq "xndc"} {
        strap $dev 1 $y_c_nds $h2
        strap $dev 0 $y_c_vbp $h2
    } elseif {$name eq "xnmc"} {
        strap $dev 1 $y_c_nms $h2
        strap $dev 0 $y_c_nm $h2
    }
    if {$name ne "dnc"} { reach $dev [col $firstc 0] }
}
set xca [expr {[col $firstc 0] - 0.3}]
rect m3 $xca [expr {$y_c_nds - $h2}] [expr {[last $lastc] + 0.3}] [expr {$y_c_nds + $h2}]
rect m3 $xca [expr {$y_c_vbp - $h2}] [expr {$c_vbp + 0.3}] [expr {$y_c_vbp + $h2}]
rect m3 [expr {[col $midc 0] - 0.3}] [expr {$y_c_nm - $h2}] [expr {$c_nm + 0.3}] [expr {$y_c_nm + $h2}]
reach $firstc $c_vbncr
stack $c_vbncr [strip $firstc] 1 4

# nds and nms between the rows
set x_ndst [expr {([col $firstc 0] + [last $firstc]) / 2.0}]
set x_nmst [mid $midc 0]
trunk $x_ndst [expr {$y_nds - $h1}] [expr {$y_c_nds + $h2}] [list $y_nds $h1 $y_c_nds $h2]
trunk $x_nmst [expr {$y_nms - $h1}] [expr {$y_c_nms + $h2}] [list $y_nms $h1 $y_c_nms $h2]

# ---- start-up and cascode-bias NMOS -----------------------------------------
# xnb and xnbd: gates nd, drains vbpcr and vbpc
set y_nb [expr {$y3 + 7.5}]
foreach name {xnb xnbd} net {vbpcr vbpc} {
    set d $part($name)
    strap $d 0 $y_nb 0.4
    reach_gate $d [expr {[last $d] + 0.9}]
    set y_g [tap $d [expr {[last $d] + 0.9}] 4]
    trunk [expr {[last $d] + 0.9}] $y_g $bus(nd) [list $bus(nd) 0.3]
    trunk [col $d 1] [expr {$y_nb - 0.4}] $bus($net) [list $y_nb 0.4 $bus($net) 0.3]
}

# xn5 and xn5d: diodes on vbncr and vbncd, joined at the bus
foreach name {xn5 xn5d} net {vbncr vbncd} {
    set d $part($name)
    reach_gate $d [expr {[last $d] + 0.9}]
    set y_g [tap $d [expr {[last $d] + 0.9}] 4]
    trunk [expr {[last $d] + 0.9}] $y_g $bus($net) [list $bus($net) 0.3]
    set y_d [drop $d 0]
    trunk [col $d 0] $y_d $bus($net) [list $bus($net) 0.3]
}

# xni: gate sense, drain senseb
set d $part(xni)
reach_gate $d [expr {[last $d] + 0.9}]
set y_g [tap $d [expr {[last $d] + 0.9}] 4]
trunk [expr {[last $d] + 0.9}] $y_g $bus(sense) [list $bus(sense) 0.3]
set y_d [drop $d 0]
trunk [col $d 0] $y_d $bus(senseb) [list $bus(senseb) 0.3]

# xn6: gate vdd, drain sense, tapped over the middle of its gate
set d $part(xn6)
set y_g [tap $d [mid $d 0] 4]
trunk [mid $d 0] $y_g $bus(vdd) [list $bus(vdd) 0.3]
set y_d [drop $d 0]
trunk [col $d 0] $y_d $bus(sense) [list $bus(sense) 0.3]

# xst1 and xst2: gates senseb, drains vdd, sources nd and vbncr
foreach name {xst1 xst2} net {nd vbncr} {
    set d $part($name)
    reach_gate $d [expr {[last $d] + 0.9}]
    set y_g [tap $d [expr {[last $d] + 0.9}] 4]
    trunk [expr {[last $d] + 0.9}] $y_g $bus(senseb) [list $bus(senseb) 0.3]
    set y_d [drop $d 0]
    trunk [col $d 0] $y_d $bus(vdd) [list $bus(vdd) 0.3]
    set y_s [drop $d 1]
    trunk [col $d 1] $y_s $bus($net) [list $bus($net) 0.3]
}

# ---- PMOS units and cascodes ------------------------------------------------
# unit gates in four strips, each down to the bus: vbpr on xp1 to xpm and on
# xp6 to xp5d, vbp on each group of xpd
foreach {first final tag net} {d1 d3 d2 vbp  1 m 2 vbpr  d4 d6 d5 vbp  6 5d 6 vbpr} {
    reach $unit($first) [last $unit($final)]
    set y_g [tap $unit($tag) [mid $unit($tag) 0] 4]
    trunk [mid $unit($tag) 0] $bus($net) $y_g [list $bus($net) 0.3]
}

# unit drain to cascode source in Metal2
foreach tag $cascoded {
    set x [col $unit($tag) 0]
    rect m2 [expr {$x - 0.13}] [expr {$y_p1 + 3.0}] [expr {$x + 0.13}] [expr {$y_p2 + 1.5}]
}

# ad: the six xpd drains joined in Metal3 over the n-tap row
set y_ad [expr {$y_nt + 0.43}]
foreach tag $drivers { stack [col $unit($tag) 0] $y_ad 2 3 }
rect m3 [expr {[col $unit(d1) 0] - 0.23}] [expr {$y_ad - 0.23}] \
    [expr {[col $unit(d6) 0] + 0.23}] [expr {$y_ad + 0.23}]

# cascode drains down to the bus band
foreach tag $cascoded net {vbp vbp vbp vbp vbp vbp nd vbpr nm sense} {
    set x [col $casc($tag) 0]
    set y [expr {$y_p2 + 3.75}]
    stack $x $y 2 4
    trunk $x $bus($net) $y [list $bus($net) 0.3]
}

# xp5 and xp5d drains, vbncr and vbncd
foreach tag {5 5d} net {vbncr vbncd} {
    set x [col $unit($tag) 0]
    set y [expr {$y_p1 + 0.625}]
    stack $x $y 1 4
    trunk $x $bus($net) $y [list $bus($net) 0.3]
}

# vbpcr: cascode gates and xpb, down the side of the units
reach $casc(d1) $x_vbpcr
diode $part(xpb)
set y_g [tap $part(xpb) $x_vbpcr 4]
trunk $x_vbpcr $bus(vbpcr) $y_g [list $bus(vbpcr) 0.3]

# vbpc: xpbd
reach $part(xpbd) $x_vbpc
diode $part(xpbd)
set y_g [tap $part(xpbd) $x_vbpc 4]
trunk $x_vbpc $bus(vbpc) $y_g [list $bus(vbpc) 0.3]

# xpi: gate sense, drain senseb
set d $part(xpi)
reach_gate $d [expr {[last $d] + 0.9}]
set y_g [tap $d [expr {[last $d] + 0.9}] 4]
trunk [expr {[last $d] + 0.9}] $bus(sense) $y_g [list $bus(sense) 0.3]
set y_d [expr {[top $d] + 0.6}]
rect m1 [expr {[col $d 0] - 0.13}] [expr {[top $d] - 0.1}] [expr {[col $d 0] + 0.13}] $y_d
stack [col $d 0] $y_d 1 4
trunk [col $d 0] $bus(senseb) $y_d [list $bus(senseb) 0.3]

# vdd: the tie row to the bus and to the rail
stack $x_vdd [expr {$y_nt + 0.43}] 1 4
trunk $x_vdd $bus(vdd) [expr {$y_nt + 0.43}] [list $bus(vdd) 0.3]
rect m3 [expr {$x_vdd - 0.3}] [expr {$y_nt + 0.43}] [expr {$x_vdd + 0.3}] $y_edge

# ---- channel lines ----------------------------------------------------------
set x_bl [expr {$x_b + 0.5}]
set x_br [expr {$x_end - 0.5}]
foreach net $order {
    rect m3 $x_bl [expr {$bus($net) - 0.3}] $x_br [expr {$bus($net) + 0.3}]
}
trunk $c_rset $y_rset $y_edge [list $y_rset 0.45]
trunk $c_nd [strip $first1] $bus(nd) [list $y2_nd $h2 $bus(nd) 0.3]
trunk $c_vbpr $y2_vbpr $bus(vbpr) [list $y2_vbpr $h2 $bus(vbpr) 0.3]
trunk $c_vbncr [strip $first2] $bus(vbncr) [list $bus(vbncr) 0.3]
trunk $c_nm [strip $firstm] $bus(nm) [list $y_c_nm $h2 $bus(nm) 0.3]
trunk $c_vbp 0 $bus(vbp) [list $y_c_vbp $h2 $bus(vbp) 0.3]
trunk $c_vbpc 0 $bus(vbpc) [list $bus(vbpc) 0.3]

# ---- filter -----------------------------------------------------------------
# xrf3 lies over the substrate under the vss plate of xcf3. Its filtered end
# goes to the vbnc pin and up into the top plate.
set y_res 9.0
set x_r3 [expr {$c_vbncd - 0.25}]
lassign [resistor xrf3 $x_r3 $y_res] r3_in r3_out foot r3_top
stack $r3_in $foot 1 4
trunk $r3_in $foot $bus(vbncd) [list $bus(vbncd) 0.3]
outlet $r3_out $foot $y_pin [expr {$y_cap + 2.5}]

# ---- one flat cell, ports in the subcircuit's order -------------------------
# vbpr gets a plain label so that extracted netlists keep its name for
# probes.
select top cell
flatten preamp_bias
load preamp_bias
pin rset m4 $c_rset [expr {$y_edge - 0.3}]
pin vbp  m4 $c_vbp 0.3
pin vbpc m4 $c_vbpc 0.3
pin vbnc m4 $r3_out 0.3
pin vdd  m3 [expr {$x_end / 2.0}] [expr {$y_rail + 1.0}]
pin vss  m3 [expr {$x_end / 2.0}] 1.0
box values [um [expr {$x_br - 0.5}]] [um $bus(vbpr)] [um [expr {$x_br - 0.5}]] [um $bus(vbpr)]
label vbpr c m3
cd $out
save preamp_bias
gds write preamp_bias_magic.gds

# ---- EXTBlock and nSD -------------------------------------------------------
# Magic writes rhigh without EXTBlock (111/0) and without nSD (7/0). Both
# are added here over the resistor's poly, 0.18 um wider, with gaps under
# 0.31 um closed, nSD only inside the box given for xrf3. Only this step
# writes preamp_bias.gds, so a run that stops early leaves none behind.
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
boxes = db.Region()
for text in sys.argv[3:]:
    x1, y1, x2, y2 = (round(float(v) / layout.dbu) for v in text.split(","))
    boxes.insert(db.Box(x1, y1, x2, y2))
top.shapes(layout.layer(7, 0)).insert(block & boxes)
layout.write(sys.argv[2])
}
lassign $area(xrf3) x1 y1 x2 y2
exec python3 - preamp_bias_magic.gds preamp_bias.gds "$x1,$y1,$x2,$y2" << $extblock
file delete preamp_bias_magic.gds
quit -noprompt
