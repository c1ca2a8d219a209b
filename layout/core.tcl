# DRAWN CORE
# stage1 and stage2 stand side by side on a common VSS strap. The channel
# between them holds the D1 column next to stage 1 and the feedback network
# next to stage 2, whose S2 pin it meets at its own height. Signal flows left
# to right: RFIN and IN1 on the left edge, RFOUT on the right edge.

file mkdir build/layout build/gds
source layout/common.tcl
cd build/layout
source ../../layout/stage1.tcl
source ../../layout/stage2.tcl
source ../../layout/fbnet.tcl

# BLOCK SIZES
lassign [cell_bbox stage1] - - s1_w s1_h
lassign [cell_bbox stage2] - - s2_w s2_h
lassign [cell_bbox fbnet] - - fb_w fb_h

# Port box of a block placed at (x, y), in core coordinates.
proc block_port {block x y name {orient 0}} {
    lassign [pin_box $block $name] x0 y0 x1 y1
    if {$orient == 180} {
        lassign [cell_bbox $block] - - w h
        lassign [list [expr {$w - $x1}] [expr {$h - $y1}] [expr {$w - $x0}] [expr {$h - $y0}]] x0 y0 x1 y1
    }
    load core
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}
proc mid {a b} { expr {($a + $b) / 2.0} }

# CHANNELS
set m3_w 2.0                       ;# signal wires, as wide as the block ports
set m5_w 1.6                       ;# metal5 minimum width
set rfin_w 5.0                     ;# RFIN run, in series with RF1
set left 8.0                       ;# TP riser and the RFIN via stack, clear of the Cin bottom plate
set column_gap 1.0                 ;# D1 column from stage 1
set fb_gap 1.5                     ;# fbnet from the D1 column and from stage 2
set right 6.0                      ;# TP riser
set s1_x $left
set column_x [expr {$s1_x + $s1_w + $column_gap + $m3_w / 2}]
set fb_x [expr {$column_x + $m3_w / 2 + $fb_gap}]
set s2_x [expr {$fb_x + $fb_w + $fb_gap}]
set core_w [expr {$s2_x + $s2_w + $right}]
set top_y [expr {max($s1_h, $s2_h) + 3}]    ;# TP route above both blocks

clear core
place core stage1 xstage1 $s1_x 0
place core stage2 xstage2 $s2_x 0
load core

# STAGE 2 PORTS ON THE CHANNEL
lassign [block_port stage2 $s2_x 0 S2] sx0 sy0 sx1 sy1
lassign [block_port stage2 $s2_x 0 D1] cx0 cy0 cx1 cy1
lassign [block_port stage2 $s2_x 0 F2] fx0 fy0 fx1 fy1

# FEEDBACK NETWORK
# fbnet is turned half round so that its S2 strap is at the foot, level with
# stage 2's S2 pin, and RF1's RFIN end at the top stays under the CC wire.
set fb_y [expr {min($sy0 - 1.0, $cy0 - 0.5 - $fb_h)}]
stage2::put core fbnet xfbnet $fb_x $fb_y 180
load core
lassign [block_port fbnet $fb_x $fb_y S2 180] bx0 by0 bx1 by1
if {$by1 < $sy0 + 0.5} {
    error "fbnet S2 strap misses the stage 2 S2 pin"
}

set row_x0 [expr {$fb_x + $fb_w - $fbnet::rf1_x - $fbnet::edge}]   ;# RF1's contact rows, left end

# S2 LINK
# The link runs on metal4 from the whole strap under RF1's contact row into
# CS2's top plate, and down the channel to 1 um above the VSS strap, where it
# is 1.6 squares long. Held to the height of the S2 pin it was 0.5 um high and
# gave 1.1 ohm of the S2 feed.
lassign [block_port stage1 $s1_x 0 VSS] - - - vss_top
rect metal4 $bx0 [expr {$vss_top + 1.0}] [expr {$s2_x + 1.0}] $by1
contact via3 [expr {$row_x0 - 1.5}] [expr {$by0 + 0.2}] [expr {$bx1 - 0.3}] [expr {$by1 - 0.2}]   ;# clear of CF1's own via3

# SUPPLIES
# One VSS strap joins the bottom straps of both blocks across the channel and
# runs 30 um below them on metal4 and metal5, joined by separate via4 squares,
# because the extraction reads a via array as one node. The pin sits below
# the middle of stage 1, whose return is in series with RS1 (1.0 ohm) where
# stage 2's is in series with RS2 (11.4 ohm). In the channel, where the two
# stages' currents meet, it left 0.065 ohm more in stage 1's return. VDD1 and
# VDD2 stay apart, since the benches read each stage's load current.
set vss_below 30.0                 ;# strap height below the blocks
set via4_pitch 8.0
lassign [block_port stage1 $s1_x 0 VSS] - y0 - y1
set vss_y0 [expr {$y0 - $vss_below}]
rect metal4 0 $vss_y0 $core_w $y1
rect metal5 0 $vss_y0 $core_w $y1
for {set x 2} {$x < $core_w - 2} {set x [expr {$x + $via4_pitch}]} {
    for {set y [expr {$vss_y0 + 2}]} {$y < $y0 - 2} {set y [expr {$y + $via4_pitch}]} {
        contact via4 $x $y [expr {$x + 2}] [expr {$y + 2}]
    }
}
set vss_x [expr {$s1_x + $s1_w / 2.0}]
pin VSS metal4 [expr {$vss_x - 2}] $vss_y0 [expr {$vss_x + 2}] $y1
lassign [block_port stage1 $s1_x 0 VDD] x0 y0 x1 y1
pin VDD1 metal4 $x0 $y0 $x1 $y1
lassign [block_port stage2 $s2_x 0 VDD] x0 y0 x1 y1
pin VDD2 metal4 $x0 $y0 $x1 $y1

# INPUT
# IN1 runs from the Cin plates to the left edge. RFIN leaves RF1's top strap
# on metal5, crosses stage 1 over the Cin top plates, where it only adds to
# Cin, and drops to its pin 1 um above IN1.
lassign [block_port stage1 $s1_x 0 RFIN] x0 y0 x1 y1
pin IN1 metal3 0 $y0 $x0 $y1
set rfin_y [expr {$y1 + 1.0 + $m3_w / 2}]
set rfin_x [expr {$s1_x - 3.0}]
lassign [block_port fbnet $fb_x $fb_y RFIN 180] x0 y0 x1 y1
set rise_x [mid $x0 $x1]
foreach layer {via3 via4} {
    contact $layer [expr {$row_x0 - 1.5}] [expr {$y0 + 0.2}] [expr {$x1 - 0.3}] [expr {$y1 - 0.2}]
}
rect metal5 [expr {$row_x0 - 1.5}] $y0 $x1 $y1
wire metal5 $rise_x [mid $y0 $y1] $rise_x $rfin_y $rfin_w

# The run is doubled in width over the Cin plates only, since beyond them it
# would cover RD and the F2 column. Each end drops through a via array, where
# a single via4 cut had cost 0.38 ohm.
wire metal5 $rfin_x $rfin_y $rise_x $rfin_y $rfin_w
rect metal5 [expr {$rfin_x - 2.0}] [expr {$rfin_y - $rfin_w}] [expr {$s1_x + $stage1::cin_x1}] [expr {$rfin_y + $rfin_w}]
foreach layer {via3 via4} {
    contact $layer [expr {$rfin_x - 1.6}] [expr {$rfin_y - $m3_w / 2}] [expr {$rfin_x + 1.4}] [expr {$rfin_y + 4.0}]
}
rect metal5 [expr {$rfin_x - 2.0}] [expr {$rfin_y - $m3_w / 2}] [expr {$rfin_x + 1.8}] [expr {$rfin_y + 4.4}]
pin RFIN metal3 0 [expr {$rfin_y - $m3_w / 2}] $rfin_x [expr {$rfin_y + $m3_w / 2}]

# STAGE 1 BIAS AND TEST PINS
foreach name {VB1 REPG1 TP} {
    lassign [block_port stage1 $s1_x 0 $name] x0 y0 x1 y1
    pin $name metal3 0 $y0 $x0 $y1
}

# D1, CC AND F2
# One metal3 column next to stage 1 carries the three pieces, with 1 um gaps
# that the level above closes.
lassign [block_port stage1 $s1_x 0 D1] x0 y0 x1 y1
set d1_y [mid $y0 $y1]
rect metal3 $x0 $y0 [expr {$column_x + 1}] $y1
rect metal3 [expr {$column_x - 1}] $d1_y [expr {$column_x + 1}] [expr {$cy0 - 1}]
box_um [expr {$column_x - 1}] [expr {$cy0 - 3}] [expr {$column_x + 1}] [expr {$cy0 - 1}]
label D1 c metal3
port make
pin CC metal3 [expr {$column_x - 1}] $cy0 $cx0 $cy1
rect metal3 [expr {$column_x - 1}] [expr {$cy1 + 1}] [expr {$column_x + 1}] $fy1
rect metal3 [expr {$column_x - 1}] $fy0 $fx0 $fy1
box_um [expr {$column_x - 1}] [expr {$cy1 + 1}] [expr {$column_x + 1}] [expr {$cy1 + 3}]
label F2 c metal3
port make

# STAGE 2 BIAS AND OUTPUT PINS
foreach name {RFOUT VB2 REPG2} {
    lassign [block_port stage2 $s2_x 0 $name] x0 y0 x1 y1
    pin $name metal3 $x0 $y0 $core_w $y1
}

# TP
# Stage 2's replica drain reaches TP over the top of the core: up on metal5 at
# the right, across, and down on metal4 at the left onto stage1's TP pin.
lassign [block_port stage2 $s2_x 0 TP] x0 y0 x1 y1
set tp2_x [expr {$s2_x + $s2_w + 2.5}]
set tp2_y [mid $y0 $y1]
rect metal3 $x0 $y0 [expr {$tp2_x + 0.8}] $y1
via_stack $tp2_x $tp2_y 3 5 $m5_w
wire metal5 $tp2_x $tp2_y $tp2_x $top_y $m5_w
set tp1_x [expr {$s1_x - $left + 2}]
wire metal5 $tp1_x $top_y $tp2_x $top_y $m5_w
via_stack $tp1_x $top_y 4 5 $m5_w
lassign [block_port stage1 $s1_x 0 TP] x0 y0 x1 y1
wire metal4 $tp1_x $top_y $tp1_x [mid $y0 $y1] $m5_w
via_stack $tp1_x [mid $y0 $y1] 3 4 $m5_w

select top cell
save core
gds write ../gds/core.gds
quit -noprompt
