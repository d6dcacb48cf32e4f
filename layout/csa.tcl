# CSA core layout

source [file join [file dirname [info script]] draw.tcl]
set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# Transistors: finger width, length and count, rows, place of the first row (left edge, or + and
# the gap after the one before; centre), dummies at the row ends, and the nets of the even
# columns, the odd columns and the gate
set transistors {
    XM5    nmos 10 2    160 4    2.0  10.0 1  sink fold  vsink
    XM4c   pmos 10 0.5  12  1    2.0  80.0 1  loadc out  g4c
    XMfols pmos 10 1    20  1    +    80.0 1  vdd  outb  vfollow
    XMb1a  pmos 10 1    10  1    +    80.0 1  b1t  b1d   vfold
    XMb1b  pmos 10 1    10  1    +    80.0 1  b1t  b1    fold
    XMb2t  pmos 10 1    8   1    +    80.0 1  b2s  b2t   vload
    XMb2a  pmos 10 1    2   1    +    80.0 0  b2t  b2    b2a
    XMb2b  pmos 10 1    2   1    +    80.0 0  b2t  b2d   b2b
    XM3    nmos 10 0.4  12  1    2.0  62.0 1  fold out   g3
    XMfol  pmos 10 0.5  10  1   17.0  62.0 1  outb vss   out
    XMb1m  nmos 10 2    1   1   53.6  62.0 0  vss  b1d   b1d
    XMb1o  nmos 10 2    1   1    +    62.0 0  vss  b1    b1d
    XMb2sa nmos 2  1    1   1   92.2  62.0 0  vss  b2a   nbias
    XMb2fa nmos 2  2    1   1    +3   62.0 0  b2a  vdd   loadc
    XMb2fb nmos 2  2    1   1    +3   62.0 0  b2b  vdd   vloadc
    XMb2sb nmos 2  1    1   1    +3   62.0 0  vss  b2b   nbias
    XMb2m  nmos 4  2    1   1    +3   62.0 0  vss  b2d   b2d
    XMb2o  nmos 4  2    1   1    +3   62.0 0  vss  b2    b2d
    XM4    pmos 10 1    68  2    2.0  92.6 1  load loadc vload
    XMb1t  pmos 10 1    54  2   64.0  92.6 1  b1s  b1t   vload
    XM1    pmos 10 0.13 399 4    2.0 117.8 1  vdd  d1    in
    XM2    pmos 20 0.13 100 2   60.0 122.8 1  d1   fold  vcascp
    XM6    nmos 10 0.3  80  1    7.0 172.8 1  vss  d1    gco
}
set device_gap 2.0

# Resistors (rppd): size, centre and the nets of their two ends
set resistors {
    XR5  18.4 3     117.0  22.0  sink vss
    XR4  3.4  5.1   130.0 100.0  vdd  load
    XRb1 2    3.73  138.0 100.0  vdd  b1s
    XRb2 1    13.3  145.0 100.0  vdd  b2s
}

# Capacitors (cap_cmim): side, centre and the net of the top plate
set capacitors {
    XCc3 26   142.0 42.0  b1
    XCc4 17.5 145.0 70.0  b2
}

# Coupling capacitor: side and pitch of the pieces, and the lower left corner of their Metal5
set coupling {27.3 29.1 9.0 182.4}

# Gate resistor (rhigh): segment width, length and count, and the lower left corner of its guard ring
set gate_resistor {0.5 166 11 123.0 105.0}

# Start-up switch (single fingers): the origin of each kit cell
set switch {
    XMsense     pmos 0.5 1   34.5  60.0
    XMholdp     pmos 0.5 0.5 38.0  60.0
    XMholdn     nmos 0.5 0.5 42.0  60.0
    XMsenseload nmos 0.5 8   48.0  60.0
    XMhold      nmos 1   0.5 124.5 102.0
}

# Buses on Metal5: bottom edge and height
set buses {
    vss   {-2.0 1.2}
    sink  {0.8 1.0}
    fold  {55.6 1.0}
    b1    {69.5 1.0}
    loadc {76.5 1.0}
    b2    {87.0 1.0}
    b2s   {89.2 0.8}
    load  {98.4 1.0}
    b1s   {100.5 0.8}
    vdd   {162.4 2.0}
    top   {165.0 2.0}
    gco   {180.6 2.0}
}

# Tap strips, 1 um wide, in the gaps between rows: substrate (p) and well (n)
set taps {
    p vss   0.6   3.2 104.3   4.2
    p vss   0.6  15.8 104.3  16.8
    p vss   0.6  28.4 104.3  29.4
    p vss   0.6  41.0 104.3  42.0
    p vss   0.6  54.4 123.2  55.4
    p vss   0.6  68.4 123.2  69.4
    p vss   0.6   3.2   1.6  69.4
    p vss 103.3   3.2 104.3  55.4
    p vss 122.2  54.4 123.2  69.4
    n outb 15.9  56.5  16.9  67.4
    n vdd  32.5  56.4  39.5  57.4
    n vdd   0.6  72.0 120.5  73.0
    n vdd   0.6  85.8 120.5  86.8
    n vdd   0.6  98.4 120.5  99.4
    n vdd   0.6 111.0 120.5 112.0
    n vdd   0.6 123.6  56.0 124.6
    n vdd   0.6 136.2  56.0 137.2
    n vdd   0.6 148.8  56.0 149.8
    n vdd  58.0 133.6 120.5 134.6
    n vdd   0.6 162.2 120.5 163.2
    n vdd   0.6  72.0   1.6 163.2
    n vdd 119.5  72.0 120.5 163.2
    p vss   5.6 166.0  65.0 167.0
    p vss   5.6 178.6  65.0 179.6
    p vss   5.6 166.0   6.6 179.6
    p vss  64.0 166.0  65.0 179.6
}

# Wells: the PMOS block, the follower's own, which is tied to its source, and the start-up switch's
set wells {
    0    71.0 121.5 164.5
    15.5 56.0  29.6  67.9
    32.0 56.0  40.5  67.9
}

# Rows: gap between rows, gate strap height
set row_gap 2.6
set gate_strap 1.0

load csa -silent
units microns

# Registered metal: net, layer and rectangle of every strap and wire
set metal {}
set metal_spacing {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21 m6 1.64}

proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
                 [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
}

# Draw a wire of a net, with vias wherever it crosses the same net one metal above or below;
# warn of a foreign net closer than the spacing rule, which would be a short or a DRC error
proc wire {net layer x1 y1 x2 y2} {
    global metal metal_spacing
    rect $layer $x1 $y1 $x2 $y2
    set level [string index $layer 1]
    set space [dict get $metal_spacing $layer]
    set near [list [expr {$x1 - $space + 0.001}] [expr {$y1 - $space + 0.001}] \
                   [expr {$x2 + $space - 0.001}] [expr {$y2 + $space - 0.001}]]
    foreach shape $metal {
        lassign $shape other other_layer
        set rectangle [lrange $shape 2 5]
        if {$other ne $net} {
            if {$other_layer ne $layer} continue
            lassign [overlap $near $rectangle] ox1 oy1 ox2 oy2
            if {$ox1 < $ox2 && $oy1 < $oy2} {
                puts "layout: WARNING $net too close to $other on $layer near $ox1 $oy1"
            }
            continue
        }
        set other_level [string index $other_layer 1]
        if {abs($other_level - $level) != 1} continue
        lassign [overlap [list $x1 $y1 $x2 $y2] $rectangle] ox1 oy1 ox2 oy2
        set least [expr {min($level, $other_level) == 5 ? 0.74 : 0.32}]
        if {$ox2 - $ox1 < $least || $oy2 - $oy1 < $least} continue
        via [expr {min($level, $other_level)}] [expr {$ox1 + 0.06}] [expr {$oy1 + 0.06}] \
            [expr {$ox2 - 0.06}] [expr {$oy2 - 0.06}]
    }
    lappend metal [list $net $layer $x1 $y1 $x2 $y2]
}

# Bounding box of a kit cell, in um
proc cell_box {cell} {
    load $cell
    select top cell
    set bbox [box values]
    load csa
    return $bbox
}

# Half width of a kit cell
proc half_width {cell} {
    lassign [cell_box $cell] x1 y1 x2 y2
    return [expr {($x2 - $x1) / 2.0}]
}

# Draw a transistor as rows of fingers with the gate bar on top and M3 straps over the channel:
# even columns on the lower strap, odd columns on the upper one. An end dummy is the same cell
# with one finger, flipped so that its gate contact is at the bottom, where it is tied to both
# of its columns; so every terminal of the dummy is on the end column's net.
proc transistor {name kind w l fingers rows x y dummies even odd gate} {
    global row_gap gate_strap rows_of device_gap edge
    if {[string index $x 0] eq "+"} {
        set gap [expr {$x eq "+" ? $device_gap : [string range $x 1 end]}]
        set x [expr {$edge + $gap}]
    } else {
        set x [expr $x]
    }
    set c [expr {$l / 2.0 + 0.19}]
    set per_row [expr {$fingers / $rows}]
    set extra [expr {$fingers % $rows}]
    set options [list w $w l $l guard 0 topc 1 botc 0]
    # Shorten the source and drain vias of long fingers, which the kit's generator otherwise
    # draws 0.15 um from the gate bar
    if {$l >= 0.42 && $fingers > 1} {
        lappend options viasrc 90 viadrn 90
    }
    set dummy [device sg13_lv_$kind {*}$options nf 1]
    set dummy_half [half_width $dummy]
    set rows_of($name) {}
    for {set row 0} {$row < $rows} {incr row} {
        set n [expr {$per_row + ($row < $extra ? 1 : 0)}]
        set y0 [expr {$y + $row * ($w + $row_gap)}]
        set main [device sg13_lv_$kind {*}$options nf $n {*}[expr {$n > 1 ? {conn_gates 1} : {}}]]
        if {$dummies} {
            set first [expr {$x + 2 * $dummy_half}]
        } else {
            set first [expr {$x + [half_width $main] - $n * $c}]
        }
        set last [expr {$first + 2 * $n * $c}]
        set bottom [expr {$y0 - $w / 2.0}]
        set top [expr {$y0 + $w / 2.0}]

        # The kit centres a cell on its bounding box, which holds the gate contact on one side only
        place $main ${name}_$row [expr {$first + $n * $c}] [expr {$y0 + 0.095}]

        # Add the end dummies
        if {$dummies} {
            foreach side {west east} centre [list [expr {$first - $c}] [expr {$last + $c}]] {
                place $dummy ${name}_${row}_$side $centre [expr {$y0 - 0.095}] v
                rect m1 [expr {$centre - $c - 0.15}] [expr {$bottom - 0.325}] \
                    [expr {$centre + $c + 0.15}] [expr {$bottom + 0.2}]
                rect m2 [expr {$centre - $c - 0.145}] [expr {$bottom - 0.365}] \
                    [expr {$centre + $c + 0.145}] [expr {$bottom - 0.075}]
            }
        }

        # Strap the sources and drains
        set low [list [expr {$bottom + 0.3}] [expr {$y0 - 0.15}]]
        set high [list [expr {$y0 + 0.15}] [expr {$top - 0.3}]]
        set reach [expr {$w >= 4 ? $w / 2.0 - 0.6 : $w / 2.0}]
        for {set k 0} {$k <= $n} {incr k} {
            set column [expr {$first + 2 * $k * $c}]
            lassign [expr {$k % 2 ? $high : $low}] y1 y2
            set y1 [expr {max($y1 + 0.05, $y0 - $reach)}]
            set y2 [expr {min($y2 - 0.05, $y0 + $reach)}]
            via 2 [expr {$column - 0.1}] $y1 [expr {$column + 0.1}] $y2
        }
        set left [expr {$first - 0.145}]
        set right [expr {$last + 0.145}]
        wire $even m3 $left [lindex $low 0] $right [lindex $low 1]
        wire $odd m3 $left [lindex $high 0] $right [lindex $high 1]

        # Bring the gate bar up to its M3 strap
        set reach [expr {max(0.1, $l / 2.0 - 0.11)}]
        set bar [expr {$top + 0.22}]
        via 2 [expr {$first + $c - $reach}] [expr {$bar - 0.1}] [expr {$last - $c + $reach}] [expr {$bar + 0.1}]
        set strap_top [expr {$bar - 0.145 + $gate_strap}]
        wire $gate m3 $left [expr {$bar - 0.145}] $right $strap_top

        set edge [expr {$dummies ? $last + $c + $dummy_half : $x + 2 * [half_width $main]}]
        lappend rows_of($name) [dict create left $left right $right \
            low $low high $high gate [list [expr {$bar - 0.145}] $strap_top]]
    }
}

# A strap of a transistor row (low, high or gate): its left, right, bottom and top
proc left {name row part} {
    global rows_of
    return [dict get [lindex $rows_of($name) $row] left]
}
proc right {name row part} {
    global rows_of
    return [dict get [lindex $rows_of($name) $row] right]
}
proc bottom {name row part} {
    global rows_of
    return [lindex [dict get [lindex $rows_of($name) $row] $part] 0]
}
proc top {name row part} {
    global rows_of
    return [lindex [dict get [lindex $rows_of($name) $row] $part] 1]
}

# Draw a vertical M4 wire from y1 to y2 with its left edge at x
proc riser {net x width y1 y2} {
    wire $net m4 $x $y1 [expr {$x + $width}] $y2
}

# Draw a net's M5 bus from x1 to x2, at its height in the bus table (under the net's name
# or another one)
proc bus {net x1 x2 {row ""}} {
    global buses
    lassign [dict get $buses [expr {$row eq "" ? $net : $row}]] y height
    wire $net m5 $x1 $y $x2 [expr {$y + $height}]
}
proc bus_bottom {net} {
    global buses
    return [lindex [dict get $buses $net] 0]
}
proc bus_top {net} {
    global buses
    lassign [dict get $buses $net] y height
    return [expr {$y + $height}]
}

# Draw a tap strip with its Metal1, which is 0.05 um longer than the contact at both ends
proc tap {type net x1 y1 x2 y2} {
    set diffusion [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        wire $net m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
    } else {
        wire $net m1 [expr {$x1 + 0.07}] [expr {$y1 + 0.02}] [expr {$x2 - 0.07}] [expr {$y2 - 0.02}]
    }
}

# Bring a tap strip whose bottom edge is at y up to M3, under a riser
proc drop {net x1 x2 y} {
    wire $net m2 $x1 [expr {$y + 0.07}] $x2 [expr {$y + 0.93}]
    wire $net m3 $x1 [expr {$y + 0.07}] $x2 [expr {$y + 0.93}]
}



# Place every transistor
foreach {name kind w l fingers rows x y dummies even odd gate} $transistors {
    transistor $name $kind $w $l $fingers $rows $x $y $dummies $even $odd $gate
    puts [format "layout: placed %-7s in %d rows from x = %.2f to %.2f" $name $rows \
        [left $name 0 low] [right $name 0 low]]
}

# Place every resistor, with an M3 pad on each end: R1 at the top, R2 at the bottom
foreach {name w l x y top_net bottom_net} $resistors {
    place [device rppd w $w l $l guard 1 bar 0] $name $x $y
    set half [expr {$w / 2.0 - 0.07}]
    foreach net [list $top_net $bottom_net] end {1 -1} {
        set pad [expr {$y + $end * ($l / 2.0 + 0.24)}]
        via 2 [expr {$x - $half + 0.1}] [expr {$pad - 0.1}] [expr {$x + $half - 0.1}] [expr {$pad + 0.1}]
        wire $net m3 [expr {$x - $half}] [expr {$pad - 0.185}] [expr {$x + $half}] [expr {$pad + 0.185}]
    }
}

# Place the start-up switch
foreach {name kind w l x y} $switch {
    place [device sg13_lv_$kind w $w l $l guard 0 topc 1 botc 0 nf 1] $name $x $y
}

# Place every capacitor
foreach {name side x y top_net} $capacitors {
    place [device cap_cmim w $side l $side guard 0] $name $x $y
}

# Draw the wells and the taps
foreach {x1 y1 x2 y2} $wells {
    rect nwell $x1 $y1 $x2 $y2
}
foreach {type net x1 y1 x2 y2} $taps {
    tap $type $net $x1 $y1 $x2 $y2
}

# Place the coupling capacitor as nine pieces, their bottom plates joined on Metal5 and their
# top plates on TopMetal1
lassign $coupling side pitch cap_x cap_y
set piece [device cap_cmim w $side l $side guard 0]
set half [expr {$side / 2.0 + 0.6}]
set cap_right [expr {$cap_x + 3 * $pitch - 0.6}]
set cap_top [expr {$cap_y + 3 * $pitch - 0.6}]
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        place $piece XCc_[expr {3 * $row + $column + 1}] \
            [expr {$cap_x + $half + $column * $pitch}] [expr {$cap_y + $half + $row * $pitch}]
    }
}
wire gco m5 $cap_x $cap_y $cap_right $cap_top
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$cap_y + $half + $row * $pitch}]
    wire in m6 [expr {$cap_x + 0.8}] [expr {$y - 2.0}] [expr {$cap_right - 0.8}] [expr {$y + 2.0}]
}
wire in m6 [expr {$cap_x + 1.0}] [expr {$cap_y + $half}] [expr {$cap_x + 5.0}] [expr {$cap_top - $half}]

# Place the gate resistor as series segments, joined in turn at the top and the bottom, with
# gco at the bottom of the first and vco at the top of the last. Each joint is labelled with its
# schematic net, so that the merged netlist names each segment after its schematic device.
lassign $gate_resistor rg_w rg_l segments rg_x rg_y
set rg [device rhigh w $rg_w l $rg_l nx $segments guard 1 bar 0]
lassign [cell_box $rg] x1 y1 x2 y2
set rg_centre_x [expr {$rg_x - $x1}]
set rg_centre_y [expr {$rg_y - $y1}]
place $rg XRg $rg_centre_x $rg_centre_y
set head_top [expr {$rg_centre_y + $rg_l / 2.0 + 0.055}]
set head_bottom [expr {$rg_centre_y - $rg_l / 2.0 - 0.425}]
for {set k 0} {$k < $segments - 1} {incr k} {
    set x [expr {$rg_centre_x + ($k - ($segments - 1) / 2.0) * 0.98}]
    set y [expr {$k % 2 ? $head_bottom : $head_top}]
    set net rg[expr {$segments - 1 - $k}]
    wire $net m2 [expr {$x - 0.18}] $y [expr {$x + 0.98 + 0.18}] [expr {$y + 0.37}]
    box values ${x}um ${y}um [expr {$x + 0.98}]um [expr {$y + 0.37}]um
    label $net c m2
}
set rg_first [expr {$rg_centre_x - ($segments - 1) / 2.0 * 0.98}]
set rg_last [expr {$rg_centre_x + ($segments - 1) / 2.0 * 0.98}]

# Wire in: every row's gate strap, two risers, one of them up to the coupling capacitor
foreach x [list [left XM1 0 gate] [expr {[right XM1 3 gate] - 1.0}]] {
    riser in $x 1.0 [bottom XM1 0 gate] [top XM1 3 gate]
}
set x [left XM1 0 gate]
riser in $x 2.0 [top XM1 3 gate] 191.0
wire in m5 [expr {$x + 0.5}] 189.5 [expr {$x + 1.5}] 190.5
wire in m6 $x 189.0 [expr {$cap_x + 3.0}] 191.0

# Wire gco: the NMOS input's gates, the capacitor's bottom plates and the gate resistor, whose
# end is brought out beside its guard ring
set x [expr {$rg_x - 2.0}]
bus gco 5.8 [expr {$x + 1.0}]
foreach column {12.0 25.0 38.0 51.0} {
    riser gco $column 1.0 [bottom XM6 0 gate] [expr {[bus_bottom gco] + 1.0}]
}
wire gco m2 $x $head_bottom [expr {$rg_first + 0.18}] [expr {$head_bottom + 0.37}]
stack 2 4 [expr {$x + 0.5}] [expr {$head_bottom + 0.185}]
riser gco $x 1.0 100.0 [bus_top gco]

# Wire vco: the gate resistor's other end, and down the side of its ring to the start-up switch
wire vco m2 [expr {$rg_last - 0.18}] $head_top 141.3 [expr {$head_top + 0.37}]
stack 2 4 140.9 [expr {$head_top + 0.185}]
riser vco 140.5 0.8 100.0 [expr {$head_top + 0.5}]

# Wire the start-up switch: sources to their taps on Metal1, with their unused Metal2 pads grown
# to the minimum area, the other pads raised on Metal2 stubs to Metal3, and hold and nbias on Metal5
wire vss m1 41.41 55.2 41.71 59.9
wire vss m1 43.66 55.2 43.96 59.9
wire vdd m1 33.66 57.2 33.96 59.9
wire vdd m1 37.41 57.2 37.71 59.9
foreach {net x} {vdd 33.71  vdd 37.46  vss 41.46  vss 43.71} {
    wire $net m2 $x 59.2 [expr {$x + 0.2}] 60.125
}
drop vdd 36.0 36.6 56.4
drop vdd 36.0 36.6 72.0
riser vdd 36.0 0.6 56.47 72.93
wire out m3 [expr {[right XMfol 0 gate] - 0.5}] [bottom XMfol 0 gate] 34.7 [top XMfol 0 gate]
wire out m2 34.3 60.35 34.7 61.4
wire out m3 34.3 61.0 34.7 [top XMfol 0 gate]
wire sense m2 35.09 58.5 35.45 60.125
wire sense m2 52.09 58.5 52.45 60.125
wire sense m3 35.09 58.5 52.45 58.9
wire sense m2 37.82 60.35 38.18 61.6
wire sense m2 41.82 60.35 42.18 61.6
wire sense m3 37.82 61.2 42.18 61.6
wire sense m3 40.0 58.5 40.4 61.6
wire hold m2 38.34 57.6 38.70 60.125
wire hold m2 42.34 57.6 42.70 60.125
wire hold m3 38.34 57.6 42.70 58.0
stack 3 5 39.2 57.8
wire hold m5 38.9 57.4 124.8 58.2
riser hold 124.2 0.6 57.4 103.1
wire hold m2 124.3 102.6 124.7 103.1
stack 2 4 124.5 102.85
wire gco m2 123.80 100.0 124.16 102.0
wire gco m3 121.0 100.0 124.16 100.4
wire vco m2 124.84 100.0 125.20 102.0
wire vco m3 124.84 100.0 141.3 100.4
stack 2 5 48.0 60.375
wire nbias m5 47.7 60.0 91.31 60.8
riser nbias 90.71 0.6 60.0 65.0
foreach {net x y} {sense 40.2 59.5  hold 40.5 57.8} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c m3
}

# Wire vdd: the input device's sources, the resistors, the followers and the well
bus vdd 0.0 150.0
foreach x {7.0 15.0 23.0 33.0 41.0 47.5} {
    drop vdd $x [expr {$x + 1.5}] 162.2
    riser vdd $x 1.5 [bottom XM1 0 low] [bus_top vdd]
}
foreach {x y} {130.0 102.6  138.0 101.9  145.0 106.7} {
    riser vdd [expr {$x - 0.4}] 0.8 $y [bus_top vdd]
}
foreach name {XMb2fa XMb2fb} {
    set x [expr {[right $name 0 high] - 0.8}]
    drop vdd $x [expr {$x + 0.6}] 72.0
    riser vdd $x 0.6 [bottom $name 0 high] 73.0
}
drop vdd 30.0 30.6 72.0
riser vdd 30.0 0.6 72.07 [top XMfols 0 low]

# Wire d1: the input device's drains to the cascode's sources and the NMOS input's drains,
# along a spine between them
set spine [expr {[right XM1 0 high] + 1.0}]
riser d1 $spine 2.0 [bottom XM2 0 low] [top XM6 0 high]
foreach row {0 1 2 3} {
    wire d1 m3 [expr {[right XM1 $row high] - 0.5}] [bottom XM1 $row high] [expr {$spine + 2.0}] [top XM1 $row high]
}
foreach row {0 1} {
    wire d1 m3 $spine [bottom XM2 $row low] [expr {[left XM2 $row low] + 0.5}] [top XM2 $row low]
}

# Wire fold: cascode drains, sink drains, the NMOS cascode source and B1's sensing gate
set spine [expr {[right XM2 0 high] + 1.4}]
foreach row {0 1} {
    wire fold m3 [expr {[right XM2 $row high] - 0.5}] [bottom XM2 $row high] [expr {$spine + 1.5}] [top XM2 $row high]
}
wire fold m3 [expr {[right XMb1b 0 gate] - 0.5}] [bottom XMb1b 0 gate] [expr {$spine + 1.5}] [top XMb1b 0 gate]
bus fold 5.0 [expr {$spine + 1.5}]
riser fold $spine 1.5 [bottom XM5 0 high] [top XM2 1 high]
foreach x {9.0 21.0 41.0 57.0 73.0} {
    riser fold $x 1.0 [bottom XM5 0 high] [bus_top fold]
}
riser fold 5.0 1.0 [bus_bottom fold] [top XM3 0 low]

# Wire sink: the sink's sources to R5
bus sink 17.0 113.0
foreach x {17.0 33.0 49.0 65.0 81.0 97.0} {
    riser sink $x 1.0 [bus_bottom sink] [top XM5 3 low]
}
riser sink 112.0 1.0 [bus_bottom sink] 23.9

# Wire vss: R5, the NMOS sources, the substrate taps, the capacitors' bottom plates, and a
# TopMetal1 trunk up to the NMOS input, whose 0.85 mA would drop millivolts on Metal4
bus vss -5.0 156.0
riser vss 122.0 1.0 [bus_bottom vss] 20.45
foreach x {5.0 100.5} {
    drop vss $x [expr {$x + 1.0}] 3.2
    riser vss $x 1.0 [bus_bottom vss] 4.13
}
foreach name {XMb1m XMb1o XMb2sa XMb2sb XMb2m XMb2o} {
    set x [expr {[left $name 0 low] + 0.2}]
    drop vss $x [expr {$x + 0.6}] 54.4
    riser vss $x 0.6 54.47 [top $name 0 low]
}
set x [expr {[right XMfol 0 high] - 2.0}]
drop vss $x [expr {$x + 0.8}] 54.4
riser vss $x 0.8 54.47 [top XMfol 0 high]
rect m5 145.0 55.0 147.0 64.2
rect m5 150.0 [bus_bottom vss] 152.0 29.0
wire vss m5 -5.0 -2.0 -1.0 1.0
bus vss -5.0 65.0 top
wire vss m6 -5.0 -2.0 -1.0 167.0
foreach x {11.0 19.0 29.0 37.0 45.0 60.0} {
    drop vss $x [expr {$x + 1.5}] 166.0
    riser vss $x 1.5 [bus_bottom top] [top XM6 0 low]
}

# Wire out: the NMOS cascode and the load cascode drains, and the follower's gate
riser out [expr {[left XM4c 0 high] + 0.1}] 1.0 [bottom XM3 0 high] [top XM4c 0 high]
wire out m3 [expr {[right XM3 0 high] - 0.5}] [bottom XM3 0 high] 15.0 [top XM3 0 high]
riser out 14.0 1.0 [bottom XM3 0 high] [top XMfol 0 gate]
wire out m3 14.0 [bottom XMfol 0 gate] [expr {[left XMfol 0 gate] + 0.5}] [top XMfol 0 gate]

# Wire outb: the follower's source and well, and its current source's drains
wire outb m2 15.97 [bottom XMfol 0 low] 16.83 [top XMfol 0 low]
wire outb m3 15.97 [bottom XMfol 0 low] [expr {[left XMfol 0 low] + 0.5}] [top XMfol 0 low]
riser outb 20.0 1.0 [bottom XMfol 0 low] [top XMfols 0 high]

# Wire b1: B1's output pair and mirror drains and Cc3's top plate
set x [expr {[left XMb1o 0 high] + 1.3}]
riser b1 $x 1.0 [bottom XMb1o 0 high] [bus_top b1]
bus b1 $x 131.3
riser b1 [expr {[left XMb1b 0 high] + 0.5}] 1.0 [bus_bottom b1] [top XMb1b 0 high]
rect m6 129.3 42.0 131.3 71.0
via 5 130.0 69.69 130.62 70.31

# Wire loadc: the load's drains, the load cascode source and B2's follower gate
bus loadc 10.0 96.1
riser loadc 10.0 1.0 [bottom XM4c 0 low] [top XM4 1 high]
riser loadc 42.0 1.0 [bottom XM4 0 high] [top XM4 1 high]
set x [expr {[left XMb2fa 0 gate] - 1.6}]
wire loadc m3 $x [bottom XMb2fa 0 gate] [expr {[left XMb2fa 0 gate] + 0.1}] [top XMb2fa 0 gate]
riser loadc [expr {$x + 0.1}] 0.7 [bottom XMb2fa 0 gate] [bus_top loadc]

# Wire load: the load's sources to R4
bus load 20.0 130.4
foreach x {20.0 35.0 50.0} {
    riser load $x 1.0 [bottom XM4 0 low] [top XM4 1 low]
}
riser load 129.6 0.8 97.0 [bus_top load]

# Wire b2: B2's output pair and mirror drains and Cc4's top plate
set x [expr {[right XMb2a 0 high] - 1.0}]
riser b2 $x 0.6 [bottom XMb2a 0 high] [bus_top b2]
bus b2 $x 142.0
riser b2 120.0 0.7 [bottom XMb2o 0 high] [bus_top b2]
rect m6 140.0 70.0 142.0 88.3
via 5 140.69 87.19 141.31 87.81

# Wire b1s, b1t and b1d: B1's tail, pair and mirror
bus b1s 70.0 138.4
foreach x {70.0 92.0} {
    riser b1s $x 1.0 [bottom XMb1t 0 low] [top XMb1t 1 low]
}
riser b1s 137.6 0.8 97.7 [bus_top b1s]
wire b1t m3 [expr {[right XMb1a 0 low] - 0.5}] [bottom XMb1a 0 low] [expr {[left XMb1b 0 low] + 0.5}] [top XMb1a 0 low]
foreach x {77.0 83.0} {
    riser b1t $x 1.0 [bottom XMb1b 0 low] [top XMb1t 1 high]
}
wire b1d m3 [expr {[left XMb1m 0 high] + 0.2}] [expr {[top XMb1m 0 high] - 0.1}] \
    [expr {[right XMb1m 0 high] - 0.2}] [expr {[bottom XMb1m 0 gate] + 0.1}]
wire b1d m3 [expr {[right XMb1m 0 gate] - 0.2}] [bottom XMb1m 0 gate] [expr {[left XMb1o 0 gate] + 0.2}] [top XMb1m 0 gate]
riser b1d [expr {[left XMb1m 0 gate] + 0.6}] 1.0 [bottom XMb1m 0 gate] [top XMb1a 0 high]

# Wire b2s, b2t, b2a, b2b and b2d: B2's tail, pair, followers and mirror
bus b2s 98.0 145.4
riser b2s 98.0 1.0 [bottom XMb2t 0 low] [bus_top b2s]
riser b2s 144.6 0.8 [bus_bottom b2s] 93.3
set x [expr {[right XMb2t 0 high] + 0.5}]
wire b2t m3 [expr {[right XMb2t 0 high] - 0.5}] [bottom XMb2t 0 high] [expr {$x + 0.7}] [top XMb2t 0 high]
wire b2t m3 $x [bottom XMb2a 0 low] [expr {$x + 0.7}] [top XMb2t 0 high]
wire b2t m3 $x [bottom XMb2a 0 low] [expr {[right XMb2b 0 low] - 0.2}] [top XMb2a 0 low]
set x [expr {[left XMb2a 0 gate] + 0.95}]
riser b2a [expr {[right XMb2sa 0 high] - 0.75}] 0.6 [bottom XMb2sa 0 high] 66.2
riser b2a [expr {[left XMb2fa 0 low] + 0.2}] 0.6 [bottom XMb2fa 0 low] 66.2
wire b2a m3 [expr {[right XMb2sa 0 high] - 0.75}] 65.5 [expr {$x + 0.5}] 66.2
riser b2a $x 0.5 65.5 [top XMb2a 0 gate]
set x [expr {[right XMb2b 0 gate] - 0.8}]
riser b2b [expr {[left XMb2fb 0 low] + 0.2}] 0.6 [bottom XMb2fb 0 low] 67.2
riser b2b [expr {[left XMb2sb 0 high] + 0.2}] 0.6 [bottom XMb2sb 0 high] 67.2
wire b2b m3 [expr {[left XMb2fb 0 low] + 0.2}] 66.5 [expr {$x + 0.6}] 67.2
riser b2b $x 0.6 66.5 [top XMb2b 0 gate]
wire b2d m3 [expr {[left XMb2m 0 high] + 0.2}] [expr {[top XMb2m 0 high] - 0.1}] \
    [expr {[right XMb2m 0 high] - 0.2}] [expr {[bottom XMb2m 0 gate] + 0.1}]
wire b2d m3 [expr {[right XMb2m 0 gate] - 0.2}] [bottom XMb2m 0 gate] [expr {[left XMb2o 0 gate] + 0.2}] [top XMb2m 0 gate]
riser b2d [expr {[left XMb2b 0 high] + 0.2}] 0.6 [bottom XMb2m 0 gate] [top XMb2b 0 high]

# Wire the bias inputs: vcascp, vload, vsink and nbias
riser vcascp 84.0 1.0 [bottom XM2 0 gate] [top XM2 1 gate]
foreach row {0 1} {
    wire vload m3 [expr {[right XM4 $row gate] - 0.3}] [bottom XM4 $row gate] [expr {[left XMb1t $row gate] + 0.3}] [top XM4 $row gate]
}
riser vload [expr {[right XM4 0 gate] + 1.0}] 0.8 [bottom XM4 0 gate] [top XM4 1 gate]
riser vload 101.0 0.7 [bottom XMb2t 0 gate] [top XMb1t 0 gate]
riser vsink [expr {[left XM5 0 gate] + 0.3}] 1.0 [bottom XM5 0 gate] [top XM5 3 gate]
foreach name {XMb2sa XMb2sb} {
    set x [expr {[left $name 0 gate] - 1.6}]
    wire nbias m3 $x [bottom $name 0 gate] [expr {[left $name 0 gate] + 0.1}] [top $name 0 gate]
    riser nbias [expr {$x + 0.1}] 0.6 [bottom $name 0 gate] 65.0
}
set nbias_x [expr {[left XMb2sa 0 gate] - 1.5}]
wire nbias m3 $nbias_x 64.4 [expr {[left XMb2sb 0 gate] - 0.9}] 65.0

# Label the ports
set x [left XM1 0 gate]
pin in m4 $x 140.0 [expr {$x + 1.0}] 142.0 0
set x [expr {[left XM4c 0 high] + 0.1}]
pin out m4 $x 70.0 [expr {$x + 1.0}] 71.0 1
pin outb m4 20.0 70.0 21.0 71.0 2
pin b1 m5 110.0 [bus_bottom b1] 111.0 [bus_top b1] 3
pin g3 m3 4.0 [bottom XM3 0 gate] 5.0 [top XM3 0 gate] 4
pin b2 m5 125.0 [bus_bottom b2] 126.0 [bus_top b2] 5
pin g4c m3 6.0 [bottom XM4c 0 gate] 7.0 [top XM4c 0 gate] 6
set x [expr {[left XM5 0 gate] + 0.3}]
pin vsink m4 $x 30.0 [expr {$x + 1.0}] 31.0 7
pin vcascp m4 84.0 140.0 85.0 141.0 8
set x [expr {[right XM4 0 gate] + 1.0}]
pin vload m4 $x 103.0 [expr {$x + 0.8}] 104.0 9
set x [left XMb1a 0 gate]
pin vfold m3 $x [bottom XMb1a 0 gate] [expr {$x + 1.0}] [top XMb1a 0 gate] 10
set x [left XMb2fb 0 gate]
pin vloadc m3 $x [bottom XMb2fb 0 gate] [expr {$x + 0.6}] [top XMb2fb 0 gate] 11
set x [left XMfols 0 gate]
pin vfollow m3 $x [bottom XMfols 0 gate] [expr {$x + 1.0}] [top XMfols 0 gate] 12
pin vco m2 [expr {$rg_last - 0.18}] $head_top [expr {$rg_last + 0.5}] [expr {$head_top + 0.37}] 13
pin nbias m3 $nbias_x 64.4 [expr {$nbias_x + 1.0}] 65.0 14
pin vdd m5 70.0 [bus_bottom vdd] 72.0 [bus_top vdd] 15
pin vss m5 70.0 [bus_bottom vss] 72.0 [bus_top vss] 16

report_drc csa
write_cell csa $outdir
quit -noprompt
