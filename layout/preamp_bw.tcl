# -----------------------------------------------------------------------------
# preamp_bw.tcl  Layout of the bandwidth capacitors and their switches
# -----------------------------------------------------------------------------

# ---- device sizes (cells/preamp_bw.sp) --------------------------------------
#       name   model          w       l
set mos_table {
        xn0    sg13_lv_nmos   2       0.13
        xn1a   sg13_lv_nmos   2       0.13
        xn1b   sg13_lv_nmos   2       0.13
        xpa0   sg13_lv_pmos   1       0.13
        xna0   sg13_lv_nmos   0.5     0.13
        xpb0   sg13_lv_pmos   1       0.13
        xnb0   sg13_lv_nmos   0.5     0.13
        xpa1   sg13_lv_pmos   1       0.13
        xna1   sg13_lv_nmos   0.5     0.13
        xpb1   sg13_lv_pmos   1       0.13
        xnb1   sg13_lv_nmos   0.5     0.13
}
# One unit for every MIM, so bit 1 is exactly two copies of bit 0.
set unit_w 8.1
set unit_l 8.1

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out

foreach {name model w l} $mos_table {
    set size($name) [dict create model $model w $w l $l nf 1]
}
set cap_side [expr {max($unit_w, $unit_l) + 1.2}]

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
    load preamp_bw_build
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

# A transistor by the lower left corner of its diffusion. Sources get no
# Via1, drains do.
proc mos {name x y gate} {
    global size
    set dev [dict merge $size($name) [dict create x $x y $y gate $gate p [pitch $name]]]
    dict set dev right [expr {$x + [span $name]}]
    set params [dict create w [dict get $dev w] l [dict get $dev l] nf 1 guard 0 doports 0 \
        conn_gates 1 viagate 0 viasrc 0 topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
    set kind [dict get $dev model]
    set reference [expr {$kind eq "sg13_lv_nmos" ? "ndiff,ndc,nfet" : "pdiff,pdc,pfet"}]
    place dev_$name $kind $params $reference $x $y
    return $dev
}

proc col {dev k} { expr {[dict get $dev x] + 0.15 + $k * [dict get $dev p]} }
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
    rect m1 [expr {min($x, [col $dev 0])}] [expr {$y - 0.08}] [expr {max($x, [col $dev 1])}] [expr {$y + 0.08}]
}

# Metal1 from the source column to a tie at height edge.
proc tie {dev edge} {
    set y [expr {$edge < [dict get $dev y] ? [dict get $dev y] + 0.07 : [top $dev] - 0.07}]
    set x [col $dev 1]
    rect m1 [expr {$x - 0.13}] [expr {min($y, $edge)}] [expr {$x + 0.13}] [expr {max($y, $edge)}]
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
# The buffers of both bits stand at the left, NMOS on the vss tie and PMOS
# under the vdd tie. The three units follow in one row, bit 1 on either side
# of bit 0 so that a gradient along the row cancels in the ratio, each over
# its own switch. Five levels between the buffer rows carry the inputs (M4),
# the inner phases and the switch gates (M3).
load preamp_bw_build
box values 0 0 0 0

set y_t0   0.0
set y_n    1.24
set y_in1  2.6
set y_in0  3.4
set y_d    4.2
set y_e0   5.0
set y_e1   5.8
set y_p    [expr {$y_e1 + 1.02}]
set y_nt   [expr {$y_p + 1.0 + 0.75}]
set y_cap  [expr {$y_nt + 2.9}]
set gap    2.2

set x 1.2
foreach bit {1 0} {
    foreach stage {a b} {
        set dev(xn$stage$bit) [mos xn$stage$bit $x $y_n top]
        set dev(xp$stage$bit) [mos xp$stage$bit $x $y_p bottom]
        set x [expr {[dict get $dev(xn$stage$bit) right] + $gap}]
    }
}
set x_buffers [expr {$x - $gap + 0.6}]

set x_cap [expr {$x_buffers + 1.4}]
set units {xc1a xc0 xc1b}
set switches {xn1a xn0 xn1b}
foreach unit $units switch $switches {
    place dev_$unit cap_cmim [dict create w $unit_w l $unit_l doports 0] m5 $x_cap $y_cap
    set x_unit($unit) $x_cap
    set dev($switch) [mos $switch [expr {$x_cap + $cap_side / 2.0 - 1.0}] $y_n top]
    set x_cap [expr {$x_cap + $cap_side + 1.2}]
}
set x_right [expr {$x_cap - 1.2 + 0.6}]

# ---- wells and ties ---------------------------------------------------------
ptap 0.5 $x_right $y_t0
rect nwell 0 [expr {$y_p - 0.9}] $x_buffers [expr {$y_nt + 1.5}]
ntap 0.5 [expr {$x_buffers - 0.5}] $y_nt
rect m1 [expr {$x_buffers - 0.55}] $y_nt $x_right [expr {$y_nt + 0.86}]

foreach name [array names dev] {
    if {[dict get $dev($name) model] eq "sg13_lv_nmos"} {
        tie $dev($name) [expr {$y_t0 + 0.3}]
    } else {
        tie $dev($name) $y_nt
    }
}

# ---- buffers ----------------------------------------------------------------
# Each pair has its NMOS under its PMOS, gates bridged in Metal1 and drains
# joined in Metal2. Inputs arrive in Metal4 and inner phases in Metal3, each
# dropped to the bridge through a stack 0.6 um left of the pair.
foreach bit {1 0} {
    foreach stage {a b} {
        set n $dev(xn$stage$bit)
        set x [col $n 0]
        rect m2 [expr {$x - 0.1}] [expr {[top $n] - 0.1}] [expr {$x + 0.1}] [expr {$y_p + 0.1}]
        set x [mid $n 0]
        rect m1 [expr {$x - 0.15}] [strip $n] [expr {$x + 0.15}] [strip $dev(xp$stage$bit)]
    }

    set y_input [set y_in$bit]
    set x_side [expr {[col $dev(xna$bit) 0] - 0.6}]
    rect m4 0 [expr {$y_input - 0.15}] $x_side [expr {$y_input + 0.15}]
    stack $x_side $y_input 1 4
    rect m1 $x_side [expr {$y_input - 0.15}] [mid $dev(xna$bit) 0] [expr {$y_input + 0.15}]
    set x_input($bit) 0.3

    set x_side [expr {[col $dev(xnb$bit) 0] - 0.6}]
    stack $x_side $y_d 1 3
    rect m1 $x_side [expr {$y_d - 0.15}] [mid $dev(xnb$bit) 0] [expr {$y_d + 0.15}]
    set x_d [col $dev(xna$bit) 0]
    rect via2 [expr {$x_d - 0.1}] [expr {$y_d - 0.2}] [expr {$x_d + 0.1}] [expr {$y_d + 0.2}]
    rect m3 [expr {$x_d - 0.3}] [expr {$y_d - 0.25}] [expr {$x_side + 0.23}] [expr {$y_d + 0.25}]
}

# ---- switches and units -----------------------------------------------------
# Each switch gate rises on its right to the level of its bit. The drain rises
# in Metal2 to a tab 0.8 um under its unit's bottom plate, since Magic's rules
# keep Via4 off a bottom plate.
set y_tab [expr {$y_cap - 0.8}]
foreach unit $units switch $switches bit {1 0 1} {
    set sw $dev($switch)
    set y_level [set y_e$bit]
    set x_gate [expr {[dict get $sw right] + 0.5}]
    reach $sw $x_gate
    rect m1 [expr {$x_gate - 0.15}] [strip $sw] [expr {$x_gate + 0.15}] $y_level
    stack $x_gate $y_level 1 3
    set x_end($switch) [expr {$x_gate + 0.23}]

    set x [col $sw 0]
    rect m2 [expr {$x - 0.15}] [expr {[top $sw] - 0.1}] [expr {$x + 0.15}] $y_tab
    stack $x $y_tab 2 5
    rect m5 [expr {$x - 0.5}] [expr {$y_tab - 0.4}] [expr {$x + 0.5}] [expr {$y_cap + 1.0}]
}

# switch gates from the output pair of each bit
foreach bit {1 0} last {xn1b xn0} {
    set y_level [set y_e$bit]
    set x_e [col $dev(xnb$bit) 0]
    rect via2 [expr {$x_e - 0.1}] [expr {$y_level - 0.2}] [expr {$x_e + 0.1}] [expr {$y_level + 0.2}]
    rect m3 [expr {$x_e - 0.3}] [expr {$y_level - 0.25}] $x_end($last) [expr {$y_level + 0.25}]
}

# Out: one TopMetal1 bar across the top plates, out to the right edge
set y_out [expr {$y_cap + $cap_side / 2.0}]
rect m6 [expr {$x_unit(xc1a) + 1.0}] [expr {$y_out - 0.85}] $x_right [expr {$y_out + 0.85}]

# ---- one flat cell, ports in the subcircuit's order -------------------------
select top cell
flatten preamp_bw
load preamp_bw
pin out  m6 [expr {$x_right - 0.85}] $y_out
pin bw0  m4 $x_input(0) $y_in0
pin bw1  m4 $x_input(1) $y_in1
pin vdd  m1 [expr {$x_right - 0.3}] [expr {$y_nt + 0.43}]
pin vss  m1 [expr {$x_right - 0.3}] [expr {$y_t0 + 0.15}]
cd $out
save preamp_bw
gds write preamp_bw.gds
quit -noprompt
