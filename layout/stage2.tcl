namespace eval stage2 {

# HELPERS

# Magic keeps the lower-left corner of a rotated instance where it was, so
# this places the bounding box, rotated or not, with its lower-left at (x, y).
proc put {parent cell name x y {orient 0}} {
    lassign [cell_bbox $cell] x0 y0
    place $parent $cell $name [expr {$x - $x0}] [expr {$y - $y0}] $orient
}

# Paints relative to the transistor centre of the slice being wired.
proc at {layer x0 y0 x1 y1} {
    variable here_x; variable here_y
    rect $layer [expr {$here_x + $x0}] [expr {$here_y + $y0}] \
        [expr {$here_x + $x1}] [expr {$here_y + $y1}]
}

proc stack {layers x0 y0 x1 y1} {
    foreach layer $layers {
        at $layer $x0 $y0 $x1 $y1
    }
}

# DEVICE CELLS
# The generator's source strips (odd) carry RFOUT and get metal1 only at
# their top end, which keeps metal1 off the gate and source strips beside
# them. Gate pads come without metal, which the slice adds at the bottom only.
set finger_w 2
set finger_l 0.2
set nf 10
set fet [device stage2_slice_fet sky130_fd_pr__nfet_01v8 \
    [list w $finger_w l $finger_l nf $nf guard 0 viasrc -20 viagate 0]]
set res [device stage2_slice_res sky130_fd_pr__res_generic_po \
    {w 4 l 15.22 guard 0 res_to_endcont 0.5}]
set rl [device stage2_rl sky130_fd_pr__res_generic_po \
    {w 12 l 45.9 guard 0 res_to_endcont 0.5}]
set rf2 [device stage2_rf2 sky130_fd_pr__res_generic_po \
    {w 4 l 27.0 guard 0 res_to_endcont 0.5}]
set rb2 [device stage2_rb2 sky130_fd_pr__res_high_po_0p69 {w 0.69 l 21 guard 0}]
set cc [device stage2_cc sky130_fd_pr__cap_mim_m3_1 {w 28 l 28}]
set cs2 [device stage2_cs2 sky130_fd_pr__cap_mim_m3_1 {w 22.4 l 22.4}]

# SLICE GEOMETRY
# Slice coordinates have the transistor centre at the origin. Gates are
# contacted at the bottom by a poly bar under a metal1 ring open at the top,
# RFOUT leaves upwards on metal2 and S2 downwards into a metal2 plate.
lassign [cell_bbox $fet] fet_x0 fet_y0 fet_x1 fet_y1
lassign [cell_bbox $res] res_x0 res_y0 res_x1 res_y1
set strip 0.29                                 ;# contact strip with its diffusion
set pitch [expr {($fet_x1 - $fet_x0 - $strip) / $nf}]

proc strip_x {i} {
    variable fet_x0; variable strip; variable pitch
    return [expr {$fet_x0 + $strip / 2 + $i * $pitch}]
}

set diff_top [expr {$finger_w / 2.0}]
set bar_x [expr {$fet_x1 - $strip + 0.065}]   ;# out to the kit's outer gate pads
set bar_in [expr {$diff_top + 0.11}]          ;# poly of the kit's gate pads
set cut_in [expr {$diff_top + 0.19}]
set cut_out [expr {$cut_in + 0.17}]
set gate_in [expr {$diff_top + 0.16}]
set gate_out [expr {$gate_in + 0.34}]
set ring_in [expr {$fet_x1 + 0.155}]
set ring_out [expr {$ring_in + 0.5}]
set half [expr {$ring_out + 0.25}]             ;# rings of neighbours 0.5 apart
set stub_lo 0.45                               ;# on the kit's RFOUT metal1 stub
set stub_hi 0.9
set s2_via_hi 0.3
set s2_via_lo [expr {-$diff_top + 0.15}]
set tap_hi [expr {-$gate_out - 0.4}]
set tap_lo [expr {$tap_hi - 0.6}]
set plate_hi [expr {-$gate_out - 0.1}]
set side_lo [expr {-$gate_out + 0.05}]         ;# G2 stacks on the lower ring sides
set side_hi -0.45
set exit_lo 0.45                               ;# reference and replica exits on the upper sides
set exit_hi [expr {$gate_out - 0.05}]

# The resistor's upper contact sits under the S2 plate, 0.35 clear of the tap row.
set cont_in 0.05                               ;# contact metal inside the poly end
set cont_len 0.56
set res_top [expr {$tap_lo - 0.35}]
set res_y [expr {$res_top - $res_y1}]
set upper_lo [expr {$res_top - $cont_in - $cont_len}]
set upper_hi [expr {$res_top - $cont_in}]
set lower_lo [expr {$res_y + $res_y0 + $cont_in}]
set lower_hi [expr {$lower_lo + $cont_len}]
set res_via [expr {$res_x1 - 0.2}]
set plate_lo [expr {$upper_lo - 0.1}]

# SLICE
clear stage2_slice
place stage2_slice $fet fet 0 0
place stage2_slice $res res 0 $res_y

# The kit contacts each finger at one end, alternately top and bottom. A
# contact of our own goes beside each of the kit's at both ends, never over
# it, whose cuts would collide with ours, so that every gate is joined at both
# ends. The top bar halves the gate network at the cost of about 1 fF of m1
# under the RFOUT strips of a slice.
foreach side {-1 1} {
    lassign [lsort -real [list [expr {$side * $bar_in}] [expr {$side * $fet_y1}]]] py0 py1
    lassign [lsort -real [list [expr {$side * $cut_in}] [expr {$side * $cut_out}]]] cy0 cy1
    rect poly -$bar_x $py0 $bar_x $py1
    rect li -$bar_x $cy0 $bar_x $cy1
    for {set j [expr {$side < 0 ? 1 : 0}]} {$j < $nf} {incr j 2} {
        set x [expr {([strip_x $j] + [strip_x [expr {$j + 1}]]) / 2}]
        rect pc [expr {$x - 0.085}] $cy0 [expr {$x + 0.085}] $cy1
    }
    rect mcon [expr {-$bar_x + 0.08}] $cy0 [expr {$bar_x - 0.08}] $cy1
}

# gate ring, closed round the transistor
rect metal1 -$ring_out -$gate_out $ring_out -$gate_in
rect metal1 -$ring_out $gate_in $ring_out $gate_out
rect metal1 -$ring_out -$gate_out -$ring_in $gate_out
rect metal1 $ring_in -$gate_out $ring_out $gate_out

# RFOUT strips up from their stubs, S2 strips down into the plate
for {set i 0} {$i <= $nf} {incr i} {
    set x0 [expr {[strip_x $i] - $strip / 2}]
    set x1 [expr {$x0 + $strip}]
    if {$i % 2} {
        rect via1 $x0 $stub_lo $x1 $stub_hi
        rect metal2 $x0 $stub_lo $x1 $gate_out
    } else {
        rect via1 $x0 $s2_via_lo $x1 $s2_via_hi
        rect metal2 $x0 $plate_hi $x1 $s2_via_hi
    }
}
rect metal2 $fet_x0 $plate_lo $fet_x1 $plate_hi

# tap row, continuous along the row
set tap_cont [expr {$half - 0.3}]
rect psd -$half $tap_lo $half $tap_hi
rect li -$half $tap_lo $half $tap_hi
rect metal1 -$half $tap_lo $half $tap_hi
rect psc -$tap_cont [expr {$tap_lo + 0.1}] $tap_cont [expr {$tap_hi - 0.1}]
rect mcon -$tap_cont [expr {$tap_lo + 0.1}] $tap_cont [expr {$tap_hi - 0.1}]

# source resistor, upper end to the plate, lower end up to metal3
rect via1 -$res_via [expr {$upper_lo + 0.1}] $res_via [expr {$upper_hi - 0.1}]
rect via1 -$res_via [expr {$lower_lo + 0.1}] $res_via [expr {$lower_hi - 0.1}]
rect via2 -$res_via [expr {$lower_lo + 0.1}] $res_via [expr {$lower_hi - 0.1}]
save stage2_slice

# FLOORPLAN
lassign [cell_bbox stage2_slice] slice_x0 slice_y0 slice_x1 slice_y1
lassign [cell_bbox $cs2] cs2_x0 cs2_y0 cs2_x1 cs2_y1
lassign [cell_bbox $cc] cc_x0 cc_y0 cc_x1 cc_y1
lassign [cell_bbox $rf2] rf2_x0 rf2_y0 rf2_x1 rf2_y1
lassign [cell_bbox $rl] rl_x0 rl_y0 rl_x1 rl_y1
lassign [cell_bbox $rb2] rb2_x0 rb2_y0 rb2_x1 rb2_y1
set slice_pitch [expr {$slice_x1 - $slice_x0}]
set strap_h 5.0
set mim_clear 1.3                              ;# other metal3 from a MIM bottom plate (capm.2b, capm.11)
set plate_in 0.395                             ;# MIM top plate inside its bottom plate
set contact_side 1.855                         ;# the same on the side of the plate contact
set cs2_w [expr {$cs2_y1 - $cs2_y0}]           ;# turned a quarter, plate contact down
set cs2_h [expr {$cs2_x1 - $cs2_x0}]
set cc_w [expr {$cc_x1 - $cc_x0}]
set cc_h [expr {$cc_y1 - $cc_y0}]
set cc_col_gap 1.0
set cc_row_gap [expr {2 * $mim_clear + 2.0}]   ;# F2 port between the rows
set rf2_len [expr {$rf2_y1 - $rf2_y0}]
set rf2_h [expr {$rf2_x1 - $rf2_x0}]
set rl_w [expr {$rl_x1 - $rl_x0}]
set rl_len [expr {$rl_y1 - $rl_y0}]
set rb2_w [expr {$rb2_x1 - $rb2_x0}]
set rb2_len [expr {$rb2_y1 - $rb2_y0}]

# CS2 at the foot of the left edge beside the S2 strap, the Cc array above it
# and above the first slices, so that the row starts right after CS2
set cs2_bottom [expr {$strap_h - 1.0}]         ;# plate contact on the VSS strap, top plate clear
set cs2_right $cs2_w
set cs2_mid [expr {$cs2_bottom + $cs2_h / 2}]
set cc_bottom [expr {$cs2_bottom + $cs2_h + $mim_clear}]
set cc_right [expr {2 * $cc_w + $cc_col_gap}]
set cc_gap_lo [expr {$cc_bottom + $cc_h}]
set cc_gap_hi [expr {$cc_gap_lo + $cc_row_gap}]
set cc_top [expr {$cc_gap_hi + $cc_h}]

# The lower resistor contact of every slice lands inside the VSS strap.
set row_x [expr {$cs2_right + $mim_clear}]     ;# S2 strap clear of the CS2 bottom plate
set row_y [expr {$strap_h - 0.2 - $lower_hi}]
set roles [concat dummy [lrepeat 10 stage] ref rep [lrepeat 10 stage] dummy]
set row_end [expr {$row_x + [llength $roles] * $slice_pitch}]
set stage_end [expr {$row_end - $slice_pitch}]

# block tracks, relative to the row
set g2_hi -0.35                                ;# G2 bus over the source half of the slices only
set g2_lo -6.5
set via4_side 2.0                              ;# separate via4 squares, which the extraction keeps apart
set via4_pitch 4.0
set s2_hi [expr {$g2_lo - 1.0}]
set s2_lo [expr {$s2_hi - 8.2}]
set tail_w 4.0                                  ;# S2 plate down to its strap
set rfout_lo [expr {$gate_out + 0.8}]          ;# kept off the gate ring
set rfout_hi [expr {$rfout_lo + 2.0}]          ;# 1.4 mA/um right of RL
set tp_y [expr {$rfout_hi + 2.0}]              ;# lines 2 um clear of the RFOUT strap
set repg2_y [expr {$tp_y + 2.5}]
set vb2_y [expr {$repg2_y + 2.5}]              ;# on metal3, so its drop to RB2 crosses the others

# RF2 column, F2 out through the gap between the Cc rows
set rf2_x [expr {$cc_right + $mim_clear}]
set f2_y [expr {$cc_gap_lo + $cc_row_gap / 2}]

# RB2 upright beyond the row, VB2 end up; RL over slices 9 and 10, left of the
# reference, so that the reference and replica lines leave upwards beside it
set rb2_x [expr {$row_end + 1.8}]
set rb2_mid [expr {$rb2_x + $rb2_w / 2}]
set width [expr {$rb2_mid + 2.8}]              ;# pads clear of the VB2 drop
set rl_left [expr {$row_x + 9 * $slice_pitch + ($slice_pitch * 2 - $rl_w) / 2}]
set height [expr {$cc_top + $mim_clear + 1.0 + $strap_h}]  ;# VDD further from the D1 plates

# BLOCK
clear stage2

# slice row, each slice wired for its role
set here_y $row_y
set index 0
foreach role $roles {
    set here_x [expr {$row_x - $slice_x0 + $index * $slice_pitch}]
    place stage2 stage2_slice slice$index $here_x $here_y
    switch $role {
        stage {
            # drains up into the RFOUT strap, gate ring to the G2 bus, plate to the S2 strap
            for {set i 1} {$i < $nf} {incr i 2} {
                set x [strip_x $i]
                at metal2 [expr {$x - $strip / 2}] $gate_out [expr {$x + $strip / 2}] \
                    [expr {$rfout_lo + 0.6}]
                at via2 [expr {$x - 0.2}] [expr {$rfout_lo + 0.1}] [expr {$x + 0.2}] \
                    [expr {$rfout_lo + 0.6}]
            }
            foreach sign {-1 1} {
                stack {via1 via2 via3} [expr {$sign > 0 ? $ring_in : -$ring_out}] $side_lo \
                    [expr {$sign > 0 ? $ring_out : -$ring_in}] $side_hi
            }
            at metal2 [expr {-$tail_w / 2}] [expr {$s2_hi - 2.0}] [expr {$tail_w / 2}] $plate_lo
            at via2 [expr {-$tail_w / 2 + 0.1}] [expr {$s2_hi - 1.9}] [expr {$tail_w / 2 - 0.1}] \
                [expr {$s2_hi - 0.1}]
        }
        ref {
            # drains to the gate ring, VB2 up across the strap
            at metal1 $ring_in $side_hi $ring_out $exit_hi
            at metal2 [expr {[strip_x 1] - $strip / 2}] $gate_in $ring_out $gate_out
            stack {via1 via2 via3} $ring_in $exit_lo $ring_out $exit_hi
            at metal4 $ring_in $exit_lo $ring_out [expr {$vb2_y + 0.5}]
            at via3 $ring_in [expr {$vb2_y - 0.5}] $ring_out [expr {$vb2_y + 0.5}]
            set vb2_start [expr {$here_x + $ring_in}]
        }
        rep {
            # REPG2 up from the ring, TP up from a drain bar
            at metal1 -$ring_out $side_hi -$ring_in $exit_hi
            stack {via1 via2 via3} -$ring_out $exit_lo -$ring_in $exit_hi
            at metal4 -$ring_out $exit_lo -$ring_in [expr {$repg2_y + 0.3}]
            set repg2_start [expr {$here_x - $ring_out}]
            set x [strip_x 7]
            at metal2 [expr {[strip_x 1] - $strip / 2}] $gate_in \
                [expr {[strip_x 9] + $strip / 2}] $gate_out
            at metal2 [expr {$x - 0.25}] $gate_in [expr {$x + 0.25}] [expr {$tp_y + 0.3}]
            stack {via2 via3} [expr {$x - 0.25}] [expr {$tp_y - 0.3}] [expr {$x + 0.25}] \
                [expr {$tp_y + 0.3}]
            set tp_start [expr {$here_x + $x - 0.25}]
        }
        dummy {
            # every terminal to the tap row, resistor shorted
            at metal1 -$ring_out $tap_hi $ring_out -$gate_out
            at metal1 $ring_in $side_hi $ring_out $gate_out
            at metal2 [expr {[strip_x 1] - $strip / 2}] $gate_in $ring_out $gate_out
            at via1 $ring_in $gate_in $ring_out $gate_out
            for {set i 0} {$i <= $nf} {incr i 2} {
                set x0 [expr {[strip_x $i] - $strip / 2}]
                at via1 $x0 [expr {$tap_lo + 0.05}] [expr {$x0 + $strip}] [expr {$tap_hi - 0.05}]
            }
            at metal2 -1.5 [expr {$lower_lo + 0.1}] 1.5 $plate_lo
        }
    }
    incr index
}

# VSS risers from the tap row down into the bottom strap at every slice edge,
# where they pass between the resistors' lower contacts
for {set index 0} {$index <= [llength $roles]} {incr index} {
    set x [expr {$row_x + $index * $slice_pitch}]
    set x0 [expr {max($x - 0.5, $row_x)}]
    set x1 [expr {min($x + 0.5, $row_end)}]
    rect metal1 $x0 0.5 $x1 [expr {$row_y + $tap_hi}]
    foreach layer {via1 via2} {
        rect $layer $x0 0.7 $x1 [expr {$row_y + $lower_hi - 0.1}]
    }
}

# supply straps
foreach layer {metal3 metal4} {
    rect $layer 0 0 $width $strap_h
    rect $layer 0 [expr {$height - $strap_h}] $width $height
}
rect via3 [expr {$cs2_right + 1.0}] 0.5 [expr {$width - 0.5}] [expr {$strap_h - 1.5}]
rect via3 0.5 [expr {$height - $strap_h + 0.5}] [expr {$width - 0.5}] [expr {$height - 0.5}]

# RFOUT and S2 straps
# The S2 strap carries every slice's current, so a metal4 copy doubles it on
# via3 squares, held 3 um below the G2 bus. At 1 um it added 9 fF of G2 to S2.
rect metal3 $row_x [expr {$row_y + $rfout_lo}] $width [expr {$row_y + $rfout_hi}]
rect metal3 [expr {$cs2_right + $mim_clear}] [expr {$row_y + $s2_lo}] $stage_end \
    [expr {$row_y + $s2_hi}]
set copy_hi [expr {$s2_hi - 2.0}]
rect metal4 [expr {$cs2_right + $mim_clear}] [expr {$row_y + $s2_lo}] $stage_end [expr {$row_y + $copy_hi}]
for {set x [expr {$row_x + $slice_pitch / 2 - 1.0}]} {$x < $stage_end - 2.0} {set x [expr {$x + $slice_pitch}]} {
    rect via3 $x [expr {$row_y + $s2_lo + 0.5}] [expr {$x + 2.0}] [expr {$row_y + $copy_hi - 0.5}]
}

# CS2, top plate joined to the S2 strap on metal4
put stage2 $cs2 cs2 0 $cs2_bottom 90
rect metal4 [expr {$cs2_right - 1.0}] [expr {$row_y + $s2_lo + 0.5}] \
    [expr {$cs2_right + $mim_clear + 3.5}] [expr {$row_y + $s2_hi - 0.5}]
rect via3 [expr {$cs2_right + $mim_clear + 0.3}] [expr {$row_y + $s2_lo + 0.7}] \
    [expr {$cs2_right + $mim_clear + 3.3}] [expr {$row_y + $s2_hi - 0.7}]

# Cc array, plate contacts turned to the left so that G2 leaves from the right.
# The rows' bottom plates meet on metal4 over their plate contacts, which
# leaves the gap between the rows to F2.
for {set row 0} {$row < 2} {incr row} {
    for {set col 0} {$col < 2} {incr col} {
        put stage2 $cc cc$row$col [expr {$col * ($cc_w + $cc_col_gap)}] \
            [expr {$cc_bottom + $row * ($cc_h + $cc_row_gap)}] 180
    }
}
rect metal3 $cc_w $cc_bottom [expr {$cc_w + $cc_col_gap}] $cc_gap_lo
rect metal3 $cc_w $cc_gap_hi [expr {$cc_w + $cc_col_gap}] $cc_top
rect metal4 0 [expr {$cc_gap_lo - 1.0}] 1.0 [expr {$cc_gap_hi + 1.0}]
set plate_mid [expr {($cc_w + $contact_side - $plate_in) / 2}]
foreach col {0 1} {
    set x [expr {$col * ($cc_w + $cc_col_gap) + $plate_mid}]
    rect metal4 [expr {$x - 2}] [expr {$cc_gap_lo - 1.0}] [expr {$x + 2}] [expr {$cc_gap_hi + 1.0}]
}
rect metal4 [expr {$plate_mid - 2}] [expr {$cc_gap_lo + 0.5}] \
    [expr {$cc_w + $cc_col_gap + $plate_mid + 2}] [expr {$cc_gap_hi - 0.5}]

# G2 bus under the row, fed from the lower right top plate by a link down
# across the first slices. The link is kept narrow where it crosses the
# RFOUT strap, since that overlap is Miller capacitance on M2.
set link_w 10.0
set neck_w 3.0                                 ;# across the drains and the RFOUT strap
set link_x0 [expr {$cc_w + $cc_col_gap + ($cc_w + $contact_side - $plate_in - $link_w) / 2}]
set neck_x0 [expr {$link_x0 + ($link_w - $neck_w) / 2}]
rect metal4 $link_x0 [expr {$row_y + $g2_lo}] [expr {$link_x0 + $link_w}] [expr {$row_y + $g2_hi}]
rect metal4 $neck_x0 [expr {$row_y + $g2_lo}] [expr {$neck_x0 + $neck_w}] $cc_bottom
rect metal4 $link_x0 $cc_bottom [expr {$link_x0 + $link_w}] [expr {$cc_bottom + 2.0}]
rect metal4 $row_x [expr {$row_y + $g2_lo}] [expr {$row_end + 1.1}] [expr {$row_y + $g2_hi}]

# metal5 doubles the bus on separate via4 squares
rect metal5 $row_x [expr {$row_y + $g2_lo}] $row_end [expr {$row_y + $g2_hi}]
for {set x [expr {$row_x + 0.5}]} {$x < $row_end - $via4_side} {set x [expr {$x + $via4_pitch}]} {
    rect via4 $x [expr {$row_y + $g2_lo + 0.5}] [expr {$x + $via4_side}] [expr {$row_y + $g2_lo + 0.5 + $via4_side}]
    rect via4 $x [expr {$row_y + $g2_hi - 0.5 - $via4_side}] [expr {$x + $via4_side}] [expr {$row_y + $g2_hi - 0.5}]
}

# RB2 upright beyond the row, G2 dropped on metal2 to its lower contact
set rb2_bottom [expr {$row_y + 1.0 + 1.08 - $rb2_len}]
put stage2 $rb2 rb2 $rb2_x $rb2_bottom
set drop_y [expr {$rb2_bottom + 1.08}]
foreach layer {via2 via3} {
    rect $layer [expr {$row_end + 0.3}] [expr {$row_y + $g2_lo + 0.2}] [expr {$row_end + 1.1}] \
        [expr {$row_y + $g2_lo + 1.0}]
}
rect metal2 [expr {$row_end + 0.3}] [expr {$drop_y - 0.25}] [expr {$row_end + 1.1}] \
    [expr {$row_y + $g2_lo + 1.0}]
rect metal2 [expr {$row_end + 0.3}] [expr {$drop_y - 0.25}] [expr {$rb2_mid + 0.25}] \
    [expr {$drop_y + 0.25}]
rect via1 [expr {$rb2_mid - 0.25}] [expr {$drop_y - 0.25}] [expr {$rb2_mid + 0.25}] \
    [expr {$drop_y + 0.25}]

# RF2 upright beside the Cc array, its RFOUT end just above the strap and its
# F2 end level with the gap between the Cc rows
set rf2_top [expr {$f2_y + $cont_in + $cont_len / 2}]
set rf2_bottom [expr {$rf2_top - $rf2_len}]
put stage2 $rf2 rf2 $rf2_x $rf2_bottom
foreach y [list [expr {$rf2_bottom + $cont_in + 0.08}] [expr {$rf2_top - $cont_in - $cont_len + 0.08}]] {
    foreach layer {via1 via2} {
        rect $layer [expr {$rf2_x + 0.2}] $y [expr {$rf2_x + $rf2_h - 0.2}] [expr {$y + 0.4}]
    }
}
rect metal3 [expr {$rf2_x + 0.2}] [expr {$row_y + $rfout_lo}] [expr {$rf2_x + $rf2_h - 0.2}] \
    [expr {$rf2_bottom + $cont_in + $cont_len}]
rect metal3 0 [expr {$f2_y - 0.5}] [expr {$rf2_x + $rf2_h - 0.2}] [expr {$f2_y + 0.5}]

# RL over slices 9 and 10
set rl_bottom [expr {$row_y + $rfout_lo + 0.2 - $cont_in}]
set rl_top [expr {$rl_bottom + $rl_len}]
put stage2 $rl rl $rl_left $rl_bottom
foreach y [list [expr {$rl_bottom + $cont_in + 0.08}] [expr {$rl_top - $cont_in - $cont_len + 0.08}]] {
    foreach layer {via1 via2} {
        rect $layer [expr {$rl_left + 0.2}] $y [expr {$rl_left + $rl_w - 0.2}] [expr {$y + 0.4}]
    }
}
rect metal3 [expr {$rl_left + 0.2}] [expr {$rl_top - $cont_in - $cont_len}] \
    [expr {$rl_left + $rl_w - 0.2}] [expr {$height - $strap_h}]

# reference and replica lines to the right edge; VB2 also down to RB2 across the strap
rect metal3 $vb2_start [expr {$row_y + $vb2_y - 0.5}] $width [expr {$row_y + $vb2_y + 0.5}]
set here_x $rb2_mid
at metal3 -0.3 [expr {$rfout_hi + 0.6}] 0.3 [expr {$vb2_y + 0.5}]
at via3 -0.3 [expr {$rfout_hi + 0.6}] 0.3 [expr {$rfout_hi + 1.2}]
at metal4 -0.3 0.7 0.3 [expr {$rfout_hi + 1.2}]
stack {via1 via2 via3} -0.25 0.75 0.25 1.25
rect metal4 $tp_start [expr {$row_y + $tp_y - 0.3}] $width [expr {$row_y + $tp_y + 0.3}]
rect metal4 $repg2_start [expr {$row_y + $repg2_y - 0.3}] $width [expr {$row_y + $repg2_y + 0.3}]
foreach y [list $tp_y $repg2_y] {
    rect via3 [expr {$width - 1.5}] [expr {$row_y + $y - 0.3}] [expr {$width - 0.5}] \
        [expr {$row_y + $y + 0.3}]
}

# PORTS
pin D1 metal3 0 [expr {$cc_bottom + $cc_h / 2 - 1}] 2 [expr {$cc_bottom + $cc_h / 2 + 1}]
pin F2 metal3 0 [expr {$f2_y - 1}] 2 [expr {$f2_y + 1}]
pin S2 metal4 0 [expr {$cs2_mid - 1}] 2 [expr {$cs2_mid + 1}]
pin RFOUT metal3 [expr {$width - 2}] [expr {$row_y + $rfout_lo}] $width [expr {$row_y + $rfout_hi}]
pin VB2 metal3 [expr {$width - 2}] [expr {$row_y + $vb2_y - 1}] $width [expr {$row_y + $vb2_y + 1}]
pin TP metal3 [expr {$width - 2}] [expr {$row_y + $tp_y - 1}] $width [expr {$row_y + $tp_y + 1}]
pin REPG2 metal3 [expr {$width - 2}] [expr {$row_y + $repg2_y - 1}] $width \
    [expr {$row_y + $repg2_y + 1}]
pin VDD metal4 0 [expr {$height - $strap_h}] $width $height
pin VSS metal4 0 0 $width $strap_h
save stage2

}
