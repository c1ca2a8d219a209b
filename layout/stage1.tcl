namespace eval stage1 {

# SIZES
set fet_w 3.0                                   ;# per finger, 24 um over 8
set fet_l 0.23
set fet_nf 2                                    ;# fingers of one generated device, 1 or 2
set fet_count [expr {8 / $fet_nf}]              ;# generated devices in a slice
set res_w 12
set res_l 1.65                                  ;# the generator's least length
set rd_w 16
set rd_l 36.3
set rb_l 21
set cin_side 28

# HELPERS

# Places a centred device a quarter turn round, with its centre at (x, y).
proc place_turned {parent cell name x y} {
    place $parent $cell $name $x $y 90
    select cell $name
    set scale [lindex [cif scale out] 0]
    lassign [box values] x0 y0 x1 y1
    set dx [expr {$x - ($x0 + $x1) / 2.0 * $scale}]
    set dy [expr {$y - ($y0 + $y1) / 2.0 * $scale}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# DEVICE CELLS
clear stage1
clear stage1_slice
device stage1_slice_fet sky130_fd_pr__nfet_01v8 [list w $fet_w l $fet_l nf $fet_nf guard 0]
device stage1_slice_res sky130_fd_pr__res_generic_po [list w $res_w l $res_l guard 0 res_to_endcont 0.5]
device stage1_rb1 sky130_fd_pr__res_high_po_0p69 [list l $rb_l guard 0]
device stage1_rd sky130_fd_pr__res_generic_po [list w $rd_w l $rd_l guard 0 res_to_endcont 0.5]
device stage1_cin sky130_fd_pr__cap_mim_m3_1 [list w $cin_side l $cin_side]

set rules $sky130::ruleset
set cont [dict get $rules contact_size]

# GATE CONTACTS AT BOTH ENDS
# Below 0.26 um the generator contacts the two fingers of a device at one end
# each, top and bottom in turn, since two pads side by side would break the
# poly spacing. A pad of our own beside each of the kit's, merged with it into
# one poly bar, contacts both fingers at both ends. That halves the G1 network
# without the extra drain strips of single-finger devices.
if {$fet_nf == 2} {
    set finger_x [expr {[dict get $rules gate_to_diffcont] + $fet_l / 2}]
    set pad_y [expr {$fet_w / 2 + [dict get $rules gate_to_polycont]}]
    set poly_half [expr {$cont / 2 + [dict get $rules poly_surround]}]
    set m1_half [expr {$cont / 2 + 0.03}]       ;# the generator's m1 over a pad
    load stage1_slice_fet
    foreach side {-1 1} {
        set x [expr {-$side * $finger_x}]       ;# the finger the kit left open at this end
        set y [expr {$side * $pad_y}]
        rect poly [expr {-$finger_x - $poly_half}] [expr {$y - $poly_half}] \
            [expr {$finger_x + $poly_half}] [expr {$y + $poly_half}]
        rect li [expr {-$finger_x - $poly_half}] [expr {$y - $cont / 2}] \
            [expr {$finger_x + $poly_half}] [expr {$y + $cont / 2}]
        # m1 0.06 past the outer contacts, which the narrow gate bars leave open
        rect m1 [expr {-$finger_x - $cont / 2 - 0.06}] [expr {$y - $m1_half}] \
            [expr {$finger_x + $cont / 2 + 0.06}] [expr {$y + $m1_half}]
        rect pc [expr {$x - $cont / 2}] [expr {$y - $cont / 2}] [expr {$x + $cont / 2}] [expr {$y + $cont / 2}]
        rect mcon [expr {$x - $cont / 2}] [expr {$y - $cont / 2}] [expr {$x + $cont / 2}] [expr {$y + $cont / 2}]
    }

    # second contact column on each outer source strip
    # The extraction gave each finger 90 to 175 ohm from its source terminal
    # through a one-column strip, 11 to 12 ohm a slice in series with its
    # source resistor. The second column halves that. The diffusion it adds
    # only widens the source junction, which sits on RS1. Its own mcon column
    # saves the li step to the kit's column, 0.5 ohm a slice.
    set strip_x [expr {2 * $finger_x}]
    set column_x [expr {$strip_x + 2 * $cont}]
    set mcon_x [expr {$column_x + 0.02}]        ;# 0.19 clear of the kit's mcon column
    set cut_half [expr {$fet_w / 2 - [dict get $rules diff_surround]}]
    foreach side {-1 1} {
        lassign [lsort -real [list [expr {$side * ($strip_x + $cont / 2 + [dict get $rules diff_surround])}] \
            [expr {$side * ($column_x + $cont / 2 + [dict get $rules diff_surround])}]]] dx0 dx1
        rect ndiff $dx0 [expr {-$fet_w / 2}] $dx1 [expr {$fet_w / 2}]
        lassign [lsort -real [list [expr {$side * ($strip_x - $cont / 2)}] [expr {$side * ($mcon_x + $cont / 2)}]]] lx0 lx1
        rect li $lx0 [expr {-$fet_w / 2 - 0.02}] $lx1 [expr {$fet_w / 2 + 0.02}]
        rect m1 [expr {$lx0 - 0.03}] [expr {-$fet_w / 2}] [expr {$lx1 + 0.03}] [expr {$fet_w / 2}]
        set cx [expr {$side * $column_x}]
        rect ndc [expr {$cx - $cont / 2}] -$cut_half [expr {$cx + $cont / 2}] $cut_half
        set mx [expr {$side * $mcon_x}]
        rect mcon [expr {$mx - $cont / 2}] -$cut_half [expr {$mx + $cont / 2}] $cut_half
    }
    save stage1_slice_fet
}

# SECOND CONTACT ROW AT EACH RS1 END
# One row of poly contacts left each end of RS1 at about 7 ohm in the
# extraction, against the 4.5 ohm that the schematic counts. A second row
# beyond the first, under the same li and metal1, halves the contact share.
set row_pitch [expr {2 * $cont}]                ;# licon.2 spacing between the rows
load stage1_slice_res
lassign [cell_bbox stage1_slice_res] - - res_hx res_hy
set row_lo [expr {$res_hy - [dict get $rules poly_surround] - $cont}]   ;# the kit's row
set row_hi [expr {$row_lo + $row_pitch}]
set end_bands [list \
    poly $res_hx [expr {$res_hy - 0.1}] [expr {$row_hi + $cont + [dict get $rules poly_surround]}] \
    pc [expr {$res_hx - 0.08}] $row_hi [expr {$row_hi + $cont}] \
    li $res_hx $row_lo [expr {$row_hi + $cont}] \
    mcon [expr {$res_hx - 0.08}] [expr {$row_lo + $cont - 0.5}] [expr {$row_hi + $cont}] \
    m1 [expr {$res_hx - 0.02}] [expr {$row_lo + $cont - 0.53}] [expr {$row_hi + $cont + 0.03}]]
foreach side {-1 1} {
    foreach {layer half d0 d1} $end_bands {
        lassign [lsort -real [list [expr {$side * $d0}] [expr {$side * $d1}]]] y0 y1
        rect $layer -$half $y0 $half $y1
    }
}
save stage1_slice_res
lassign [lrange [cell_bbox stage1_slice_fet] 2 3] dev_hy dev_hx   ;# half sizes once turned
lassign [lrange [cell_bbox stage1_slice_res] 2 3] ry rx
set rbx [lindex [cell_bbox stage1_rb1] 3]       ;# half length once turned
lassign [lrange [cell_bbox stage1_rd] 2 3] rdx rdy
lassign [lrange [cell_bbox stage1_cin] 2 3] capx capy
set end_out 0.05                                ;# m1 end strip of a generated resistor
set end_in 0.61
set rs_end_in [expr {$end_in + $row_pitch}]     ;# RS1's strips, over both contact rows

# SLICE TRANSISTOR
# Generated devices, turned so that the fingers run across the slice, stack
# up the slice, and every finger has a source strip of its own. At this
# length the generator contacts the two fingers of a device at one end only,
# alternately left and right, so a gate bar on each side takes the finger
# ends. With fet_nf 1 every gate is contacted at both ends, which halves the
# G1 network, but the slice then has eight drain strips instead of four and
# C(D1, G1) rises by 7 fF.
set hw [expr {$fet_w / 2}]
set src_y [expr {$dev_hy - $cont / 2 - [dict get $rules diff_surround]}]    ;# source strips from a device centre
set pc_x [expr {$dev_hx - $cont / 2 - [dict get $rules poly_surround]}]     ;# gate contacts from the slice centre
set tap_after {0 1 2}                           ;# devices with a tap row right above them
set inner_tap_w 0.25                            ;# one contact row, 0.04 past the cuts
set inner_gap [expr {$inner_tap_w + 2 * 0.27}]  ;# diff/tap.3 to the source strips on each side
set dev_offsets {}
set y $dev_hy
for {set k 0} {$k < $fet_count} {incr k} {
    lappend dev_offsets $y
    set y [expr {$y + 2 * $dev_hy + ($k in $tap_after ? $inner_gap : [dict get $rules diff_spacing])}]
}
set fet_h [expr {[lindex $dev_offsets end] + $dev_hy}]
set bar_x1 [expr {$pc_x - $cont / 2 + 0.37}]    ;# gate bars, outer edge 0.4 past the generator's m1 pads
set bar_x0 [expr {$bar_x1 - 0.26}]              ;# a via1 wide, to keep the bars off the strip ends
set via_w 0.15                                  ;# half height of a strip via
set src_x0 [expr {-$hw + 0.03}]                 ;# one source column at the left, the strips' m1 carries the rest
set src_x1 -0.45
set drain_w 0.16                                ;# half width of the drain bar

# SLICE
# From the bottom: the source resistor, turned so that its end strips run up
# the slice (source end left, VSS end right), a tap row, the lane where the
# block's D1 strap crosses, the transistor with a tap row between each two of
# its devices, and a last tap row. The sources leave downwards on an m2 bar
# into a plate over the resistor, the drain on a narrow m2 bar at the centre,
# and the gate bars upwards on m2.
set res_space 0.5                               ;# poly spacing between neighbouring resistors
set tap_w 0.6
set tap_gap 0.27                                ;# tap row to diffusion
set res_tap_gap 0.6                             ;# poly resistor to tap
set d1_h 1.2                                    ;# D1 strap, 7 mA at its RD end
set d1_gap 0.3                                  ;# strap to tap row
set fet_gap 1.3                                 ;# strap to the transistor, which keeps its fringe off the gate bars
set hx [expr {max($rx + $res_space / 2, $bar_x1 + 0.07, $dev_hx + 0.105)}]   ;# half m1 and poly spacings past the gate bars
set tb0 [expr {$ry + $res_tap_gap}]
set tb1 [expr {$tb0 + $tap_w}]
set d1_lo [expr {$tb1 + $d1_gap}]
set d1_hi [expr {$d1_lo + $d1_h}]
set fet_lo [expr {$d1_hi + $fet_gap}]
set fet_hi [expr {$fet_lo + $fet_h}]
set yf [expr {($fet_lo + $fet_hi) / 2}]
set tt0 [expr {$fet_hi + $tap_gap}]
set tt1 [expr {$tt0 + $tap_w}]
set vss_x0 [expr {$rx - $rs_end_in - 0.35}]     ;# VSS pad over the resistor's right end strip
set strip_lo [expr {-$ry + $end_out}]
set strip_hi [expr {$ry - $end_out}]

place_turned stage1_slice stage1_slice_res res 0 0
set strips {}
for {set k 0} {$k < $fet_count} {incr k} {
    set yc [expr {$fet_lo + [lindex $dev_offsets $k]}]
    place_turned stage1_slice stage1_slice_fet fet$k 0 $yc
    for {set j 0} {$j <= $fet_nf} {incr j} {
        set kind [expr {($j + $k * $fet_nf) % 2 ? "drain" : "source"}]
        lappend strips [list $kind [expr {$yc + (2.0 * $j / $fet_nf - 1) * $src_y}]]
    }
}

# strip vias
# Single-finger devices alternate in direction, and each pair of facing drain
# strips shares one via over the field between them.
set m1_half [expr {$cont / 2 + 0.03}]           ;# the generator's m1 over a strip
set drains {}
set drain_vias {}
foreach strip $strips {
    lassign $strip kind y
    if {$kind eq "drain"} {
        lappend drains $y
    } else {
        rect m1 [expr {$src_x0 - 0.03}] [expr {$y - $via_w}] [expr {$src_x1 + 0.03}] [expr {$y + $via_w}]
        contact via1 $src_x0 [expr {$y - $via_w}] $src_x1 [expr {$y + $via_w}]
        set src_top [expr {$y + $via_w}]
    }
}
for {set i 0} {$i < [llength $drains]} {incr i} {
    set y0 [lindex $drains $i]
    set y1 $y0
    if {$i + 1 < [llength $drains] && [lindex $drains $i+1] - $y0 < 2 * $dev_hy} {
        set y1 [lindex $drains [incr i]]
    }
    set y [expr {($y0 + $y1) / 2}]
    lappend drain_vias $y
    rect m1 [expr {-$via_w - 0.03}] [expr {min($y0 - $m1_half, $y - $via_w)}] [expr {$via_w + 0.03}] [expr {max($y1 + $m1_half, $y + $via_w)}]
    contact via1 -$via_w [expr {$y - $via_w}] $via_w [expr {$y + $via_w}]
    set drain_top [expr {$y + $via_w}]
}
set src_bottom [expr {[lindex $strips 0 1] + $via_w}]

# gate bars
# They are drawn with the row, where two stage slices share one.
set rail_w 0.2
set pad_lo [expr {$fet_nf == 2 ? $dev_hy - $finger_x - $cont / 2 - 0.06 : 0}]   ;# lowest pad m1 above the transistor foot
set pad_x1 [expr {$pc_x + $cont / 2 + 0.03}]    ;# outer edge of the pad m1
rect m2 -$drain_w [expr {$d1_lo + 0.1}] $drain_w $drain_top

# source bar, paralleled on m1 below the transistor, and its plate over the resistor
rect m2 $src_x0 $strip_lo $src_x1 $src_top
rect m1 $src_x0 $strip_hi $src_x1 $src_bottom
contact via1 $src_x0 [expr {$tb1 + 0.2}] $src_x1 [expr {$fet_lo - 0.2}]
rect m2 [expr {-$rx + $end_out}] $strip_lo [expr {$vss_x0 - 0.3}] [expr {$d1_lo - 0.05}]
contact via1 [expr {-$rx + $end_out}] $strip_lo [expr {-$rx + $rs_end_in}] $strip_hi

# VSS pad
contact via1 [expr {$rx - $rs_end_in}] $strip_lo [expr {$rx - $end_out}] $strip_hi
rect m2 $vss_x0 $strip_lo [expr {$rx - $end_out}] $tb1

# TAP ROWS
# One row below the D1 lane, one above the transistor and one in each
# widened gap between its devices, so that every device has a tap beside it.
# The bottom and top rows abut into continuous rows. The bottom row is tied in
# every slice to the VSS pad below, the top row in the dummies and the
# reference. The top row's li stops short of the gate bars, whose via stacks
# rise over it, and its psd carries on. The li there had added 2 fF of
# C(G1, VSS). The inner rows stop short of the gate rails and pads, where
# they had added 5 fF to G1, and each is tied in every slice to a VSS line
# drawn with the slice row.
foreach layer {psd li} {
    rect $layer -$hx $tb0 $hx $tb1
}
rect psd -$hx $tt0 $hx $tt1
set top_li [expr {$bar_x0 - 0.25}]
rect li -$top_li $tt0 $top_li $tt1
contact psc [expr {-$hx + 0.2}] [expr {$tb0 + 0.15}] [expr {$hx - 0.2}] [expr {$tb1 - 0.15}]
contact psc [expr {-$top_li + 0.1}] [expr {$tt0 + 0.15}] [expr {$top_li - 0.1}] [expr {$tt1 - 0.15}]
rect m1 [expr {$vss_x0 - 0.1}] [expr {$tb0 + 0.04}] [expr {$rx - $end_out}] [expr {$tb1 - 0.04}]
contact mcon $vss_x0 [expr {$tb0 + 0.1}] [expr {$rx - $end_out - 0.1}] [expr {$tb1 - 0.1}]
contact via1 $vss_x0 [expr {$tb0 + 0.1}] [expr {$rx - $end_out}] [expr {$tb1 - 0.1}]

set tie_x0 1.0                                  ;# 0.84 clear of the drain bar
set tie_x1 [expr {$tie_x0 + 0.45}]              ;# one cut wide, as two cuts in 0.59 um lack the via1 enclosure
set tie_top [expr {$tt0 + 0.25}]
set ties {}
foreach k $tap_after {
    set y [expr {$fet_lo + [lindex $dev_offsets $k] + $dev_hy + $inner_gap / 2}]
    lappend ties $y
    rect psd -$tie_x1 [expr {$y - $inner_tap_w / 2}] $tie_x1 [expr {$y + $inner_tap_w / 2}]
    contact psc [expr {-$tie_x1 + 0.12}] [expr {$y - $cont / 2}] [expr {$tie_x1 - 0.12}] [expr {$y + $cont / 2}]
    rect li -$tie_x1 [expr {$y - 0.15}] $tie_x1 [expr {$y + 0.15}]
    contact mcon $tie_x0 [expr {$y - 0.15}] $tie_x1 [expr {$y + 0.15}]
    contact via1 $tie_x0 [expr {$y - 0.15}] $tie_x1 [expr {$y + 0.15}]
}
save stage1_slice

lassign [cell_bbox stage1_slice] sx0 sy0 sx1 sy1
set pitch [expr {$sx1 - $sx0}]

# BLOCK FLOORPLAN
# From the bottom: VSS strap, slice row with the D1 strap crossing it, the G1
# band on the slices' gate bars, the three lanes that bring the reference and
# replica to the left edge, the Cin row and the VDD strap. RD stands right of
# the Cin row, and the slice row ends just left of RD.
set strap_h 5.0
set strap_mid [expr {$strap_h / 2}]             ;# via2 on the block side of a strap, via3 on the edge side
set strap_gap 0.5
set edge 0.3                                    ;# keeps implants inside the boundary
set n_side 10
set roles [concat dummy [lrepeat $n_side main] ref rep [lrepeat $n_side main] dummy]
set n_slot [llength $roles]
set ref_slot [lsearch $roles ref]
set rep_slot [lsearch $roles rep]
set cap_gap 1.0
set mim_space 1.4                               ;# MIM bottom plate to other m3
set cin_x0 $edge
set unit_w [expr {2 * $capx + $cap_gap}]
set cin_x1 [expr {$cin_x0 + 4 * $unit_w - $cap_gap}]
set rd_gap 1.0                                  ;# RD poly to the Cin plates and to the last slice
set rd_x0 [expr {$cin_x1 + $rd_gap}]
set rd_x1 [expr {$rd_x0 + 2 * $rdx}]
set width [expr {$rd_x1 + $edge}]
set row_x0 [expr {$rd_x0 - $rd_gap - $n_slot * $pitch}]
set y_res [expr {$strap_h + $strap_gap - $sy0}]
set d1_y0 [expr {$y_res + $d1_lo}]
set d1_y1 [expr {$y_res + $d1_hi}]
set band_lo [expr {$y_res + $fet_hi - 0.1}]
set band_h 1.7
set band_hi [expr {$band_lo + $band_h}]
set lane_gap 0.6
set lane_pitch 2.4                              ;# 2 um ports stacked at the left edge
set lane_w 1.2
foreach {net i} {REPG1 0 TP 1} {
    set lane($net) [expr {$band_hi + $lane_gap + ($i + 0.5) * $lane_pitch}]
}
set vb1_w 2.0                                   ;# m3 and m4 lane for the 362 uA of the reference
set vb1_lo [expr {$lane(TP) + 1.0 + 0.3}]       ;# m3 spacing from the TP port
set vb1_hi [expr {$vb1_lo + $vb1_w}]
set riser_w [expr {$hx - 0.4}]                  ;# half width of the reference riser, clear of the gate stacks' m3

proc slot_x {i} {
    variable row_x0
    variable pitch
    variable hx
    return [expr {$row_x0 + $i * $pitch + $hx}]
}

# SLICE ROW
for {set i 0} {$i < $n_slot} {incr i} {
    place stage1 stage1_slice slice$i [slot_x $i] $y_res
}

# GATE BARS
# An m1 rail on each side of the transistor takes the gate pads up to a via
# stack above the top device, where it faces no strip end, and the stack
# lands on the G1 band. The rail's inner edge couples to the strip ends: a
# 0.4 um rail gave 2.1 fF of C(G1, source) a slice, a 0.2 um rail 1.5 fF.
# Two stage slices therefore share one 0.26 um rail centred on their common
# edge, reached by m1 stubs from the pads. A stage slice next to another slot
# keeps a rail of its own, and the dummies, reference and replica, whose
# gates carry no signal, leave out the rail that would face it, which took
# 0.7 fF off each such pair. A shared stack is 0.94 by 1.4 um; at 0.6 by
# 1.0 um it added 0.12 ohm to the G1 network. An m2 rail run down over the
# transistor would face the drains, saving 0.1 ohm but adding 1.6 fF of
# C(D1, G1).
set rail_lo [expr {$y_res + $fet_lo + $pad_lo}]
set via_lo [expr {$y_res + $fet_hi}]
proc gate_rail {x0 x1 via_x0 via_x1 stage} {
    variable rail_lo
    variable via_lo
    variable y_res
    variable tt1
    rect m1 $x0 $rail_lo $x1 $via_lo
    set via_hi [expr {$via_lo + 1.4}]
    contact via1 $via_x0 $via_lo $via_x1 $via_hi
    if {$stage} {
        contact via2 $via_x0 $via_lo $via_x1 $via_hi
        contact via3 $via_x0 $via_lo $via_x1 $via_hi
    } else {
        rect m2 $via_x0 $via_lo $via_x1 [expr {$y_res + $tt1}]
    }
}
for {set i 0} {$i < $n_slot} {incr i} {
    set cx [slot_x $i]
    set main [expr {[lindex $roles $i] eq "main"}]
    foreach side {-1 1} {
        set j [expr {$i + $side}]
        if {$main && [lindex $roles $j] eq "main"} {
            if {$side < 0} continue
            set edge_x [expr {$cx + $hx}]
            gate_rail [expr {$edge_x - 0.13}] [expr {$edge_x + 0.13}] [expr {$edge_x - 0.47}] [expr {$edge_x + 0.47}] 1
            for {set k 0} {$k < $fet_count} {incr k} {
                set y [expr {$y_res + $fet_lo + [lindex $dev_offsets $k]}]
                rect m1 [expr {$edge_x - $hx + $pad_x1 - 0.05}] [expr {$y - $dev_hy + $pad_lo}] \
                    [expr {$edge_x + $hx - $pad_x1 + 0.05}] [expr {$y + $dev_hy - $pad_lo}]
            }
        } elseif {!$main && [lindex $roles $j] eq "main"} {
            continue
        } else {
            lassign [lsort -real [list [expr {$cx + $side * ($bar_x1 - $rail_w)}] [expr {$cx + $side * $bar_x1}]]] xa xb
            set stack_w [expr {$main ? 0.4 : $bar_x1 - $bar_x0}]
            lassign [lsort -real [list [expr {$cx + $side * ($bar_x1 - $stack_w)}] [expr {$cx + $side * $bar_x1}]]] xc xd
            gate_rail $xa $xb $xc $xd $main
        }
    }
}

for {set i 0} {$i < $n_slot} {incr i} {
    set cx [slot_x $i]
    set role [lindex $roles $i]

    # VSS finger from the pad down to the strap
    set vss_x1 [expr {$cx + $rx - $end_out}]
    rect m2 [expr {$cx + $vss_x0}] [expr {$strap_mid + 0.2}] $vss_x1 [expr {$y_res - $ry + 0.2}]
    rect m3 [expr {$cx + $vss_x0}] 0 $vss_x1 [expr {$y_res + $ry}]
    contact via2 [expr {$cx + $vss_x0 + 0.1}] [expr {$strap_mid + 0.3}] [expr {$vss_x1 - 0.1}] [expr {$y_res + $ry - 0.1}]

    # VSS line to the inner tap rows
    # In the stage slices it crosses the D1 strap on m1 and climbs to m4 just
    # below the transistor. An m2 line the whole way up added 15 fF to D1 and
    # 9 fF to G1, this one 5 and 3. The dummies and the reference take the m2
    # line, which also ties their top row.
    set line_x0 [expr {$cx + $tie_x0}]
    set line_x1 [expr {$cx + $tie_x1}]
    if {$role in {ref dummy}} {
        rect m2 $line_x0 [expr {$y_res + $tb0}] $line_x1 [expr {$y_res + $tie_top + 0.15}]   ;# up to the top row's tie
        if {$role eq "ref"} {
            contact mcon $line_x0 [expr {$y_res + $tie_top - 0.15}] $line_x1 [expr {$y_res + $tie_top + 0.15}]
            contact via1 $line_x0 [expr {$y_res + $tie_top - 0.15}] $line_x1 [expr {$y_res + $tie_top + 0.15}]
        }
    } else {
        set cross_hi [expr {$y_res + $fet_lo - 0.15}]
        rect m1 $line_x0 [expr {$y_res + $tb0 + 0.04}] $line_x1 [expr {$cross_hi - 0.5}]
        contact via1 $line_x0 [expr {$cross_hi - 0.8}] $line_x1 [expr {$cross_hi - 0.5}]
        rect m2 $line_x0 [expr {$cross_hi - 0.8}] $line_x1 $cross_hi
        contact via2 $line_x0 [expr {$cross_hi - 0.4}] $line_x1 $cross_hi
        contact via3 $line_x0 [expr {$cross_hi - 0.4}] $line_x1 $cross_hi
        rect m3 [expr {$line_x1 - 0.65}] [expr {$cross_hi - 0.4}] $line_x1 $cross_hi   ;# met3.6 area
        rect m4 $line_x0 [expr {$cross_hi - 0.4}] $line_x1 [expr {$y_res + [lindex $ties end] + 0.17}]
        foreach y $ties {
            contact via2 $line_x0 [expr {$y_res + $y - 0.15}] $line_x1 [expr {$y_res + $y + 0.15}]
            contact via3 $line_x0 [expr {$y_res + $y - 0.17}] $line_x1 [expr {$y_res + $y + 0.17}]
            rect m3 [expr {$line_x1 - 0.75}] [expr {$y_res + $y - 0.17}] $line_x1 [expr {$y_res + $y + 0.17}]   ;# met3.6 area
        }
    }

    set top [expr {$y_res + $drain_top}]
    switch $role {
        main {
            contact via2 [expr {$cx - $drain_w}] [expr {$d1_y0 + 0.15}] [expr {$cx + $drain_w}] [expr {$d1_y1 - 0.15}]
        }
        ref {
            # Diode: the gate rail and the drain join on m2 above the VSS
            # line's tie on the top row, and a wide m3 riser takes them up to
            # VB1. The riser runs on down over the transistor to every drain
            # via, so the bias current leaves the narrow drain bar at once.
            rect m2 [expr {$cx - $drain_w}] $top [expr {$cx + $drain_w}] $band_hi
            set join_lo [expr {$y_res + $tie_top + 0.29}]   ;# m2 spacing above the VSS line
            rect m2 [expr {$cx - $bar_x1}] $join_lo [expr {$cx + $bar_x1}] $band_hi
            contact via2 [expr {$cx - $riser_w + 0.1}] [expr {$join_lo + 0.15}] [expr {$cx + $riser_w - 0.1}] [expr {$band_hi - 0.15}]
            foreach y $drain_vias {
                contact via2 [expr {$cx - $drain_w}] [expr {$y_res + $y - $drain_w}] [expr {$cx + $drain_w}] [expr {$y_res + $y + $drain_w}]
            }
            rect m3 [expr {$cx - $riser_w}] [expr {$y_res + [lindex $drain_vias 0] - 0.3}] [expr {$cx + $riser_w}] $vb1_hi
        }
        rep {
            # gate bars straight up to REPG1, the drain to TP on an m3 riser
            foreach side {-1 1} {
                if {[lindex $roles $i+$side] eq "main"} continue
                lassign [lsort -real [list [expr {$cx + $side * $bar_x0}] [expr {$cx + $side * $bar_x1}]]] xa xb
                rect m2 $xa $band_lo $xb [expr {$lane(REPG1) + $lane_w / 2}]
            }
            set riser_lo [expr {$band_lo + 0.1}]
            rect m2 [expr {$cx - $drain_w}] $top [expr {$cx + $drain_w}] [expr {$riser_lo + 0.8}]
            contact via2 [expr {$cx - $drain_w}] $riser_lo [expr {$cx + $drain_w}] [expr {$riser_lo + 0.7}]
            rect m3 [expr {$cx - $drain_w - 0.1}] [expr {$riser_lo - 0.1}] [expr {$cx + $drain_w + 0.1}] [expr {$lane(TP) + 0.55}]
            contact via2 [expr {$cx - $drain_w}] [expr {$lane(TP) - 0.45}] [expr {$cx + $drain_w}] [expr {$lane(TP) + 0.45}]
        }
        dummy {
            # every terminal on VSS
            rect m2 [expr {$cx - $rx + $end_out}] [expr {$y_res + $strip_lo}] $vss_x1 [expr {$y_res + $tb1}]
            rect m2 [expr {$cx - $drain_w}] [expr {$y_res + $tb1}] [expr {$cx + $drain_w}] $top
            rect m2 [expr {$cx - $bar_x1}] [expr {$y_res + $tt0}] [expr {$cx + $bar_x1}] [expr {$y_res + $tt1}]
            rect m1 [expr {$cx - 1.1}] [expr {$y_res + $tt0 + 0.04}] [expr {$cx + 1.1}] [expr {$y_res + $tt1 - 0.04}]
            contact mcon [expr {$cx - 1.0}] [expr {$y_res + $tt0 + 0.1}] [expr {$cx + 1.0}] [expr {$y_res + $tt1 - 0.1}]
            contact via1 [expr {$cx - 1.0}] [expr {$y_res + $tt0 + 0.1}] [expr {$cx + 1.0}] [expr {$y_res + $tt1 - 0.1}]
        }
    }
}

# D1 STRAP
# Widened downwards from the last stage slice to RD, where all 7 mA flows and
# m3 allows 6.8 mA/um at 90 C, to 0.5 um above the VSS fingers.
rect m3 [expr {[slot_x 1] - $hx}] $d1_y0 $width $d1_y1
rect m3 [slot_x [expr {$n_slot - 2}]] [expr {$y_res + $ry + 0.5}] $width $d1_y1

# G1 BAND
# m4 over the whole row, right on the gate bars' via stacks and the top tap
# row; the reference and replica pass under it. m2 and m3 under a full band
# had added 10 fF of C(G1, VSS).
set band_x0 [expr {[slot_x 1] - $bar_x1}]
set band_x1 [expr {[slot_x [expr {$n_slot - 2}]] + $bar_x1}]
rect m4 $band_x0 $band_lo $band_x1 $band_hi

# RD
# The bottom contact sits just above the D1 strap, so its vias need no
# more than a short m2 step.
set rd_bar_lo [expr {$d1_y1 + 0.4}]
set rd_bar_hi [expr {$rd_bar_lo + $end_in - $end_out}]
set rd_y [expr {$rd_bar_lo + $rdy - $end_out}]
place stage1 stage1_rd rd [expr {$rd_x0 + $rdx}] $rd_y
contact via2 [expr {$rd_x0 + 0.2}] [expr {$d1_y0 + 0.1}] [expr {$rd_x1 - 0.2}] [expr {$d1_y1 - 0.1}]
rect m2 [expr {$rd_x0 + 0.1}] [expr {$d1_y0 + 0.05}] [expr {$rd_x1 - 0.1}] $rd_bar_hi
contact via1 [expr {$rd_x0 + 0.2}] $rd_bar_lo [expr {$rd_x1 - 0.2}] $rd_bar_hi
set rd_top_lo [expr {$rd_y + $rdy - $end_in}]
set rd_top_hi [expr {$rd_y + $rdy - $end_out}]
contact via1 [expr {$rd_x0 + 0.2}] $rd_top_lo [expr {$rd_x1 - 0.2}] $rd_top_hi

# CIN
# Eight units in two rows of four on one m3 bottom plate. Each lower top plate
# drops to the G1 band on an m4 strap at its centre, across the lanes, and each
# upper top plate reaches the one below it on the same strap.
set cin_rows 2
set cin_lo [expr {$vb1_hi + $mim_space}]
set cin_hi [expr {$cin_lo + $cin_rows * 2 * $capy + ($cin_rows - 1) * $cap_gap}]
set strap_w 5.0
set plate_x0 [expr {0.83 - $capx}]              ;# top plate m4 from the unit centre
set plate_x1 [expr {$capx - 1.93}]              ;# 0.3 clear of the unit's RFIN strip at its right
set straps {}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$cin_x0 + $k * $unit_w + $capx}]
    for {set row 0} {$row < $cin_rows} {incr row} {
        place stage1 stage1_cin cin[expr {$k + 4 * $row}] $x [expr {$cin_lo + $capy + $row * (2 * $capy + $cap_gap)}]
    }
    set strap_x0 [expr {$x + ($plate_x0 + $plate_x1 - $strap_w) / 2}]
    set sx0 [expr {max($strap_x0, $band_x0)}]
    set sx1 [expr {min($sx0 + $strap_w, $x + $plate_x1, $band_x1)}]
    lappend straps [list $sx0 $sx1]
    rect m4 $sx0 $band_lo $sx1 [expr {$cin_lo + 1.0}]
    rect m4 $strap_x0 [expr {$cin_lo + $capy}] [expr {$strap_x0 + $strap_w}] [expr {$cin_hi - $capy}]
}
rect m3 $cin_x0 $cin_lo $cin_x1 $cin_hi
pin RFIN metal3 0 [expr {$cin_lo + $capy - 1.0}] 2.5 [expr {$cin_lo + $capy + 1.0}]

# LANES
# REPG1 and TP on m2. VB1 on m3 and m4 from the port to the reference riser,
# on m3 alone where a Cin strap crosses. RB1 takes VB1 right of the replica,
# where the lane carries none of the bias current. Each lane narrows under a
# strap, where its width only adds to C(G1, lane).
proc lane {layer x0 x1 y w narrow} {
    variable straps
    rect $layer $x0 [expr {$y - $narrow / 2}] $x1 [expr {$y + $narrow / 2}]
    set x $x0
    foreach strap [concat $straps {{1e9 1e9}}] {
        lassign $strap sx0 sx1
        set end [expr {min($sx0 - 0.5, $x1)}]
        if {$end > $x} {
            rect $layer $x [expr {$y - $w / 2}] $end [expr {$y + $w / 2}]
        }
        set x [expr {max($x, $sx1 + 0.5)}]
    }
}
set rep_x [slot_x $rep_slot]
set ref_x [slot_x $ref_slot]
set lane_end(REPG1) [expr {$rep_x + $bar_x1}]
set lane_end(TP) [expr {$rep_x + $drain_w + 0.05}]
foreach net {REPG1 TP} {
    set y $lane($net)
    lane m2 0 $lane_end($net) $y $lane_w 0.5
    contact via2 0.3 [expr {$y - 0.45}] 2.2 [expr {$y + 0.45}]
    pin $net metal3 0 [expr {$y - 1.0}] 2.5 [expr {$y + 1.0}]
}
set rb_x0 [expr {$rep_x + $hx + 0.5}]
set rb_x1 [expr {$rb_x0 + 2 * $rbx}]
set vb1_y [expr {($vb1_lo + $vb1_hi) / 2}]
lane m3 0 [expr {$ref_x + $riser_w}] $vb1_y $vb1_w 1.0
rect m3 $ref_x [expr {$vb1_y - 0.6}] [expr {$rb_x0 + 2.0}] [expr {$vb1_y + 0.6}]
set x 0
foreach strap [concat $straps {{1e9 1e9}}] {
    lassign $strap sx0 sx1
    set x1 [expr {min($sx0 - 0.5, $ref_x + $riser_w)}]
    if {$x1 > $x + 1.0} {
        rect m4 $x $vb1_lo $x1 $vb1_hi
        contact via3 [expr {$x + 0.2}] [expr {$vb1_lo + 0.2}] [expr {$x1 - 0.2}] [expr {$vb1_hi - 0.2}]
    }
    set x [expr {$sx1 + 0.5}]
}
pin VB1 metal3 0 $vb1_lo 2.5 $vb1_hi

# RB1
place_turned stage1 stage1_rb1 rb1 [expr {$rb_x0 + $rbx}] $vb1_y
contact via1 [expr {$rb_x0 + 0.1}] [expr {$vb1_y - 0.25}] [expr {$rb_x0 + 1.9}] [expr {$vb1_y + 0.25}]
contact via2 [expr {$rb_x0 + 0.1}] [expr {$vb1_y - 0.25}] [expr {$rb_x0 + 1.9}] [expr {$vb1_y + 0.25}]
set x [expr {$rb_x1 - 1.0}]                     ;# G1 end, down onto the nearest stack of two stage slices
set k [expr {round(($x - $row_x0) / $pitch)}]
while {[lindex $roles $k-1] ne "main" || [lindex $roles $k] ne "main"} {incr k -1}
set edge_x [expr {$row_x0 + $k * $pitch}]
rect m1 [expr {$x - 0.3}] [expr {$via_lo + 0.2}] [expr {$x + 0.3}] $vb1_y
rect m1 [expr {min($x - 0.3, $edge_x)}] [expr {$via_lo + 0.2}] [expr {max($x + 0.3, $edge_x)}] [expr {$via_lo + 1.4}]

# SUPPLY STRAPS
set vdd_lo [expr {max($cin_hi + $mim_space, $rd_top_lo)}]
set height [expr {$vdd_lo + $strap_h}]
rect m2 [expr {$rd_x0 + 0.1}] $rd_top_lo [expr {$rd_x1 - 0.1}] [expr {$vdd_lo + $strap_mid - 0.3}]
contact via2 [expr {$rd_x0 + 0.2}] [expr {max($rd_top_hi + 0.2, $vdd_lo + 0.3)}] [expr {$rd_x1 - 0.2}] [expr {$vdd_lo + $strap_mid - 0.4}]
rect m3 0 0 $width $strap_h
pin VSS metal4 0 0 $width $strap_h
contact via3 0.2 0.3 [expr {$width - 0.2}] [expr {$strap_mid - 0.2}]
rect m3 0 $vdd_lo $width $height
pin VDD metal4 0 $vdd_lo $width $height
contact via3 0.2 [expr {$vdd_lo + $strap_mid + 0.2}] [expr {$width - 0.2}] [expr {$height - 0.3}]
set y [expr {($d1_y0 + $d1_y1) / 2}]
pin D1 metal3 [expr {$width - 2.0}] [expr {$y - 1.0}] $width [expr {$y + 1.0}]

save stage1
}
