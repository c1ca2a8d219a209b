# LAYOUT HELPERS
# Coordinates are in microns. Magic's own grid is 5 nm, and every box is
# given with the um suffix so that no global unit setting is needed (the
# kit's device generators assume internal units).

proc box_um {x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
}

proc rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# A contact area such as via1 carries both of its metals, and Magic places
# the cuts inside it with their enclosures when the GDS is written.
proc contact {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Empties a cell that an earlier run may have saved, before it is drawn again.
proc clear {cell} {
    load $cell -silent
    box_um -5000 -5000 5000 5000
    select area
    delete
}

# KIT DEVICES
# Each device is drawn by the kit's generator into a cell of its own, with its
# centre at the cell origin, and returns that cell's name.
proc device {cell kind settings} {
    set params [sky130::${kind}_defaults]
    foreach {key value} $settings {
        dict set params $key $value
    }
    clear $cell
    sky130::${kind}_draw $params
    save $cell
    return $cell
}

# Places an instance of cell with the cell origin at (x, y) in the edit cell.
proc place {parent cell name x y {orient 0}} {
    load $parent -silent
    box_um $x $y $x $y
    getcell $cell child 0 0
    identify $name
    if {$orient != 0} {
        rotate $orient
        box_um $x $y $x $y
    }
}

# Box of the port label name in cell, in microns, as {x0 y0 x1 y1}.
proc pin_box {cell name} {
    load $cell
    select top cell
    findlabel $name
    set scale [lindex [cif scale out] 0]
    set values {}
    foreach value [box values] {
        lappend values [expr {round($value * $scale * 1000) / 1000.0}]
    }
    return $values
}

# Bounding box of cell in microns, as {x0 y0 x1 y1}.
proc cell_bbox {cell} {
    load $cell
    select top cell
    set scale [lindex [cif scale out] 0]
    set values {}
    foreach value [box values] {
        lappend values [expr {round($value * $scale * 1000) / 1000.0}]
    }
    return $values
}

# Straight wire of width w along one axis, centred on the line from (x0, y0) to
# (x1, y1) and running w/2 past each end so that corners close.
proc wire {layer x0 y0 x1 y1 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# Square via stack of side s centred on (x, y), from metal$low up to metal$high.
proc via_stack {x y low high s} {
    set cuts {1 via1 2 via2 3 via3 4 via4}
    set h [expr {$s / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        contact [dict get $cuts $level] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
