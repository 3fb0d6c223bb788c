# -----------------------------------------------------------------------------
# preamp.tcl  Layout of the channel from its three drawn blocks
# -----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out

# ---- drawing helpers --------------------------------------------------------
proc um {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# A kit device in a cell of its own, placed with the lower left corner of
# its reference layers at (x, y).
proc place {cell kind params reference x y} {
    load $cell
    box values 0 0 0 0
    set params [dict merge [sg13g2::${kind}_defaults] $params]
    sg13g2::${kind}_draw [sg13g2::${kind}_check $params]
    select top cell
    select area $reference
    set found [select bbox]
    select clear
    load preamp
    getcell $cell child [lindex $found 0] [lindex $found 1] parent [um $x] [um $y]
}

# Bounding box and labels of a block's GDS, read with KLayout: a dict with
# bbox {x1 y1 x2 y2} and one {layer x y} for each label.
set gds_reader {
import sys
import klayout.db as db
layers = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "m6", 134: "m7"}
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
box = top.dbbox()
print("bbox {%g %g %g %g}" % (box.left, box.bottom, box.right, box.top))
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each(db.Shapes.STexts):
        text = shape.dtext
        print("%s {%s %g %g}" % (text.string, layers.get(info.layer, "?"), text.x, text.y))
}
proc block {name} {
    global out gds_reader
    set found [exec python3 - $out/$name.gds << $gds_reader]
    set info [dict create]
    foreach {key value} $found { dict set info $key $value }
    return $info
}

proc at {info name} {
    if {![dict exists $info $name]} { error "no label $name in the block" }
    lrange [dict get $info $name] 1 2
}

# ---- blocks -----------------------------------------------------------------
# The blocks are read as they were written, so their layers (EXTBlock on the
# core's resistor among them) pass through unchanged.
gds readonly true
gds read $out/preamp_core.gds
gds read $out/preamp_bw.gds
gds read $out/preamp_bias.gds

set core [block preamp_core]
set bw   [block preamp_bw]
set bias [block preamp_bias]
lassign [dict get $core bbox] core_x1 core_y1 core_x2 core_y2
lassign [dict get $bw bbox] bw_x1 bw_y1 bw_x2 bw_y2
lassign [dict get $bias bbox] bias_x1 bias_y1 bias_x2 bias_y2

load preamp
box values 0 0 0 0
getcell preamp_core child 0 0 parent 0 0

# The bandwidth block stands left of the core, above the phase generator's
# inputs, its Out bar level with the top plate of the core's Out capacitor.
set x_bw [expr {$core_x1 - 4.5 - $bw_x2}]
set y_bw 58.0
getcell preamp_bw child 0 0 parent [um $x_bw] [um $y_bw]
set x_left [expr {$x_bw + $bw_x1}]

# The bias generator stands over the core, unrotated like the core, so its
# replicas of xm1 and of the load unit keep their fingers in the same
# direction. vbp's pin is placed straight over the core's, so the longest
# run is vbpc's, in the lowest of three tracks under the bias's vss rail.
# The damping resistors stand in a row between the core and the tracks.
# TopMetal1 over xrispc's lower contact keeps 2.6 um from the core's.
set y_res        [expr {$core_y2 + 2.5}]
set y_track_vbpc [expr {$core_y2 + 7.0}]
set y_track_vbp  [expr {$core_y2 + 8.5}]
set y_track_vbnc [expr {$core_y2 + 10.0}]
set y_bias       [expr {$core_y2 + 13.0 - $bias_y1}]
set x_bias [expr {[lindex [at $core vbp] 0] - [lindex [at $bias vbp] 0]}]
getcell preamp_bias child 0 0 parent [um $x_bias] [um $y_bias]

proc moved {point {block bw}} {
    global x_bw y_bw x_bias y_bias
    lassign $point x y
    if {$block eq "bias"} {
        return [list [expr {$x + $x_bias}] [expr {$y + $y_bias}]]
    }
    list [expr {$x + $x_bw}] [expr {$y + $y_bw}]
}

# ---- core edges used by the assembly ----------------------------------------
# These pieces of preamp_core reach its left edge (layout/preamp_core.tcl):
# the n-tap row under the switches and the phase generator (vdd), the p-tap
# row under them (vss), the top plate of the Out capacitor (TopMetal1) and
# the top plate of Cf (In, TopMetal1).
set vdd_row {50.30 51.16}
set vss_row {36.56 36.86}
set out_plate_x 2.0
set in_level 0.85

# ---- Out --------------------------------------------------------------------
lassign [moved [at $bw out]] x y_out
rect m6 [expr {$x - 0.85}] [expr {$y_out - 0.85}] $out_plate_x [expr {$y_out + 0.85}]

# ---- supplies ---------------------------------------------------------------
# Two spines in Metal3 rise in the gap between the bandwidth block and the
# core from the core's tap rows: vss to the bias's lower rail, vdd past the
# bias's left edge to its upper rail. vdd is the outer one, so the vss branch
# onto the lower rail crosses nothing. The block's tap bars and the core's
# rows reach the spines in Metal1, which crosses the other spine below it.
set x_vdd [expr {$core_x1 - 3.5}]
set x_vss [expr {$core_x1 - 1.5}]
set x_row [expr {$core_x1 + 0.6}]
set y_vss_rail [expr {[lindex [moved [at $bias vss] bias] 1]}]
set y_vdd_rail [expr {[lindex [moved [at $bias vdd] bias] 1]}]
set x_bias_left [expr {$x_bias + $bias_x1}]

lassign $vdd_row y1 y2
rect m1 [expr {$x_vdd - 0.4}] $y1 $x_row $y2
set y_row [expr {($y1 + $y2) / 2.0}]
stack $x_vdd $y_row 1 3
lassign [moved [at $bw vdd]] x y
rect m1 $x [expr {$y - 0.43}] [expr {$x_vdd + 0.4}] [expr {$y + 0.43}]
stack $x_vdd $y 1 3
set pin_vdd [list $x_vdd [expr {$y - 0.43}]]
rect m3 [expr {$x_vdd - 0.5}] $y_row [expr {$x_vdd + 0.5}] [expr {$y_vdd_rail + 0.5}]
rect m3 [expr {$x_vdd - 0.5}] [expr {$y_vdd_rail - 0.5}] [expr {$x_bias_left + 2.0}] [expr {$y_vdd_rail + 0.5}]

lassign $vss_row y1 y2
rect m1 [expr {$x_vss - 0.3}] $y1 $x_row $y2
set y_row [expr {($y1 + $y2) / 2.0}]
rect m1 [expr {$x_vss - 0.3}] [expr {$y_row - 0.3}] [expr {$x_vss + 0.3}] [expr {$y_row + 0.3}]
stack $x_vss $y_row 1 3
set pin_vss [list [expr {$x_vss + 1.0}] $y_row]
lassign [moved [at $bw vss]] x y
rect m1 $x [expr {$y - 0.15}] [expr {$x_vss + 0.3}] [expr {$y + 0.15}]
stack $x_vss $y 1 3
rect m3 [expr {$x_vss - 0.5}] $y_row [expr {$x_vss + 0.5}] [expr {$y_vss_rail + 0.5}]
rect m3 [expr {$x_vss - 0.5}] [expr {$y_vss_rail - 0.5}] [expr {$x_bias_left + 2.0}] [expr {$y_vss_rail + 0.5}]

# ---- controls and In --------------------------------------------------------
# All inputs enter from the left: In in TopMetal1 onto Cf's plate at the
# foot, rstb, paref and lvl in Metal2 below the bandwidth block, bw0 and
# bw1 in Metal4. In stops 5 um out of the core, because the pad
# route is the board's.
set x_in_pin -5.0
rect m6 $x_in_pin [expr {$in_level - 0.85}] $out_plate_x [expr {$in_level + 0.85}]

foreach name {rstb lvl paref} {
    lassign [at $core $name] x y
    rect m2 $x_left [expr {$y - 0.23}] $x [expr {$y + 0.23}]
}

foreach bit {bw0 bw1} {
    lassign [moved [at $bw $bit]] x y
    rect m4 $x_left [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    set pin_$bit [list [expr {$x_left + 0.15}] $y]
}

# ---- bias lines -------------------------------------------------------------
# vbp and vbpc leave the core upward in Metal2 and vbnc in Metal4, all away
# from In, which ends in the lower half of the core. Tracks are Metal3 and
# the rises into the bias's pins Metal4. vbp and vbpc also run on in Metal3
# to the right edge, where the board's filter capacitors are bonded.
# vbp and vbpc each pass a damping resistor straight over the core's pin,
# the core on its lower contact, the bias and the pin on its upper one.
proc rise {x y1 y2} {
    rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}
set x_right [expr {$x_bias + $bias_x2}]

set damping_w 10.0
set damping_l 2.0
proc damping {name x} {
    global y_res damping_w damping_l
    set x1 [expr {$x - $damping_w / 2.0}]
    place dev_$name rppd [dict create w $damping_w l $damping_l nx 1 \
        guard 0 bar 0 vias 0 doports 0] pres $x1 [expr {$y_res + 0.43}]
    set foot [expr {$y_res + 0.19}]
    set head [expr {$y_res + $damping_l + 0.86 - 0.19}]
    stack $x $foot 1 2
    stack $x $head 1 2
    list $foot $head
}

lassign [at $core vbp] x y
lassign [damping xrisp $x] foot head
rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $foot
lassign [moved [at $bias vbp] bias] x_pin y_pin
set y_turn [expr {$y_pin - 1.5}]
rect m2 [expr {$x - 0.15}] $head [expr {$x + 0.15}] $y_turn
stack $x $y_turn 2 4
rise $x $y_turn $y_pin
stack $x $y_track_vbp 2 3
rect m3 $x [expr {$y_track_vbp - 0.3}] $x_right [expr {$y_track_vbp + 0.3}]
set pin_vbp [list [expr {$x_right - 0.3}] $y_track_vbp]

lassign [at $core vbnc] x y
lassign [moved [at $bias vbnc] bias] x_pin y_pin
rise $x $y $y_track_vbnc
stack $x $y_track_vbnc 3 4
rect m3 $x [expr {$y_track_vbnc - 0.3}] $x_pin [expr {$y_track_vbnc + 0.3}]
stack $x_pin $y_track_vbnc 3 4
rise $x_pin $y_track_vbnc $y_pin

lassign [at $core vbpc] x y
lassign [damping xrispc $x] foot head
rect m2 [expr {$x - 0.23}] $y [expr {$x + 0.23}] $foot
lassign [moved [at $bias vbpc] bias] x_pin y_pin
rect m2 [expr {$x - 0.23}] $head [expr {$x + 0.23}] $y_track_vbpc
stack $x $y_track_vbpc 2 3
rect m3 $x [expr {$y_track_vbpc - 0.3}] $x_right [expr {$y_track_vbpc + 0.3}]
stack $x_pin $y_track_vbpc 3 4
rise $x_pin $y_track_vbpc $y_pin
set pin_vbpc [list [expr {$x_right - 0.3}] $y_track_vbpc]

# ---- cascode gate capacitor -------------------------------------------------
# xcpct stands between the supply spines and the bias. Its top plate comes
# down in TopMetal1 onto vbpct at xrispc's lower contact, its bottom plate
# goes to the vdd spine in Metal5.
set cap_w 38.0
set cap_l 70.0
set x_cap [expr {$x_vss + 3.0}]
set y_cap [expr {$y_vss_rail + 3.5}]
place dev_xcpct cap_cmim [dict create w $cap_w l $cap_l wmax 0 lmax 0 doports 0] m5 $x_cap $y_cap
set x_plate [expr {$x_cap + $cap_w / 2.0}]
lassign [at $core vbpc] x y
set foot [expr {$y_res + 0.19}]
stack $x $foot 2 6
rect m6 $x_plate [expr {$foot - 0.85}] [expr {$x + 0.85}] [expr {$foot + 0.85}]
rect m6 [expr {$x_plate - 0.85}] [expr {$foot - 0.85}] [expr {$x_plate + 0.85}] [expr {$y_cap + 3.0}]
set y_strap [expr {$y_cap + 2.0}]
rect m5 [expr {$x_vdd - 0.45}] [expr {$y_strap - 0.5}] [expr {$x_cap + 1.0}] [expr {$y_strap + 0.5}]
stack $x_vdd $y_strap 3 5

# rset up through the bias's vdd rail to the top edge
lassign [moved [at $bias rset] bias] x y
set y_rset [expr {$y_bias + $bias_y2 + 1.0}]
rise $x $y $y_rset
set pin_rset [list $x [expr {$y_rset - 0.3}]]

# ---- ports in the subcircuit's order ----------------------------------------
pin in    m6 [expr {$x_in_pin + 0.85}] $in_level
pin out   m6 [expr {$out_plate_x - 3.0}] $y_out
pin rstb  m2 [expr {$x_left + 0.23}] [lindex [at $core rstb] 1]
pin bw0   m4 {*}$pin_bw0
pin bw1   m4 {*}$pin_bw1
pin lvl   m2 [expr {$x_left + 0.23}] [lindex [at $core lvl] 1]
pin paref m2 [expr {$x_left + 0.23}] [lindex [at $core paref] 1]
pin rset  m4 {*}$pin_rset
pin vbp   m3 {*}$pin_vbp
pin vbpc  m3 {*}$pin_vbpc
pin vdd   m1 {*}$pin_vdd
pin vss   m1 {*}$pin_vss
cd $out
save preamp
gds write preamp_magic.gds

# ---- EXTBlock ---------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0). It is added over the damping
# resistors' poly, 0.18 um wider (Rppd.d). The blocks bring their own.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for name in ("dev_xrisp", "dev_xrispc"):
    cell = layout.cell(name)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    body = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
    block = (poly + body).merged().interacting(body).sized(round(0.18 / layout.dbu))
    cell.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[2])
}
exec python3 - preamp_magic.gds preamp.gds << $extblock
file delete preamp_magic.gds
quit -noprompt
