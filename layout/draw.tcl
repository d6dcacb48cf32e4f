# Drawing helpers

# Paint one layer over a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a via of the kit's own stack (1 to 5) over a rectangle in um
proc via {level x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    # The kit's via procedures read the box in internal units
    units internal
    switch $level {
        1 {sg13g2::via1_draw}
        2 {sg13g2::via2_draw}
        3 {sg13g2::via3_draw}
        4 {sg13g2::via4_draw}
        5 {sg13g2::via5_draw}
    }
    units microns
}

# Stack vias from one metal up to another, centred on a point
proc stack {from to x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            via 5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }

    # Give each metal between the ends its minimum area
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        rect m$level [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
}

# Draw a substrate tap strip with its Metal1
proc ptap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

# Make a device cell from one of the kit's generators and return its name
proc device {generator args} {
    box values 0 0 0 0
    return [magic::gencell_makecell sg13g2::$generator {*}$args]
}

# Place a device cell with its origin at a point; orient is Magic's (0, 90, 180, 270, h, v)
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# Label a port on metal, numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Print Magic's own DRC count for the edit cell, as a quick check before the kit's deck
proc report_drc {cell} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "layout: $cell has [lindex $count 0] Magic DRC errors"
    foreach {why boxes} [drc listall why] {
        puts "layout:   $why ([llength $boxes]), near [lrange $boxes 0 3]"
    }
}

# Write the GDS of the edit cell and print its size
proc write_cell {cell directory} {
    file mkdir $directory
    select top cell
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    puts [format "layout: %s is %.2f x %.2f um" $cell $width $height]
    gds write [file join $directory $cell.gds]
}
