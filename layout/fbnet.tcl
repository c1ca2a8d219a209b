# FEEDBACK NETWORK
# RF1 stands upright with S2 at its top end and RFIN at its bottom end. CF1 sits
# beside the bottom end, its bottom plate on the RFIN strap and its top plate
# taken up to S2 on metal4.

namespace eval fbnet {

set rf1_w 8
set rf1_l 22.4
set end_gap 0.5    ;# contacts 0.5 um from the body, as the schematic's estimate assumes

device fbnet_rf1 sky130_fd_pr__res_generic_po [list w $rf1_w l $rf1_l guard 0 res_to_endcont $end_gap]
device fbnet_cf1 sky130_fd_pr__cap_mim_m3_1 {w 2.24 l 2.24}
lassign [cell_bbox fbnet_rf1] rx0 ry0 rx1 ry1
lassign [cell_bbox fbnet_cf1] cx0 cy0 cx1 cy1

# PLACEMENT
# RF1's lower-left corner at the origin; CF1 to its right with a 1.5 um gap.
set rf1_x [expr {-$rx0}]
set rf1_y [expr {-$ry0 + 2}]
set cf1_x [expr {$rf1_x + $rx1 + 1.5 - $cx0}]
set cf1_y [expr {-$cy0 + 2}]
place fbnet fbnet_rf1 rf1 $rf1_x $rf1_y
place fbnet fbnet_cf1 cf1 $cf1_x $cf1_y
load fbnet

# RESISTOR ENDS
# The generator's metal1 end strip runs from 0.055 to 0.615 um beyond the body.
set half [expr {$rf1_l / 2.0}]
set edge [expr {$rf1_w / 2.0 - 0.1}]
set top_y0 [expr {$rf1_y + $half + 0.13}]
set top_y1 [expr {$rf1_y + $half + 0.54}]
set bot_y0 [expr {$rf1_y - $half - 0.54}]
set bot_y1 [expr {$rf1_y - $half - 0.13}]
foreach {y0 y1} [list $top_y0 $top_y1 $bot_y0 $bot_y1] {
    contact via1 [expr {$rf1_x - $edge}] $y0 [expr {$rf1_x + $edge}] $y1
    contact via2 [expr {$rf1_x - $edge}] $y0 [expr {$rf1_x + $edge}] $y1
}

# PORTS
# Both straps run the full width of the block on metal3.
set width [expr {$cf1_x + $cx1 + 0.5}]
set s2_y0 [expr {$top_y0 - 0.2}]
set height [expr {$top_y1 + 2}]
pin S2 metal3 0 $s2_y0 $width $height
pin RFIN metal3 0 0 $width [expr {$bot_y1 + 0.2}]

# CF1 PLATES
# The bottom plate is metal3 and meets the RFIN strap; the top plate goes up on
# metal4 and drops to the S2 strap through via3.
rect metal3 [expr {$cf1_x + $cx0}] 0 [expr {$cf1_x + $cx1}] [expr {$cf1_y + $cy0 + 0.1}]
set plate_x0 [expr {$cf1_x - 1.6}]
set plate_x1 [expr {$cf1_x + 0.15}]
rect metal4 $plate_x0 [expr {$cf1_y - 0.8}] $plate_x1 [expr {$height - 0.3}]
contact via3 $plate_x0 [expr {$s2_y0 + 0.2}] $plate_x1 [expr {$height - 0.3}]

select top cell
save fbnet

}
