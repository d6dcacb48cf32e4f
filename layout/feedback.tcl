# Feedback cell layout

source [file join [file dirname [info script]] draw.tcl]
set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# Sizes
set copies 10
set fast_copies 4
set width 2
set length 5
set cap_side 8.1

# Row order, common centroid about Mf, with a shorted dummy at each end.
# The fast copies take the outer places, so the slow copies keep theirs next to Mf.
set left [expr {$copies / 2}]
set fast_left [expr {$fast_copies / 2}]
set order [concat dummy [lrepeat $fast_left pzf] [lrepeat $left pz] f \
    [lrepeat [expr {$copies - $left}] pz] [lrepeat [expr {$fast_copies - $fast_left}] pzf] dummy]

load feedback -silent
units microns

# Make the device cells
set nmos [device sg13_lv_nmos w $width l $length nf 1 guard 0]
set cap [device cap_cmim w $cap_side l $cap_side guard 0]

# Measure the transistor cell, whose channel runs along y once turned by 90
load $nmos
select top cell
set bbox [box values]
load feedback -silent
set cell_x [lindex $bbox 2]
set cell_y [lindex $bbox 3]
set pad [expr {$cell_x - 0.15}]
set strip [expr {$cell_y - 0.15}]
# Neighbours share their gate contact strip, so the pitch is the cell height less one poly contact
set pitch [expr {2 * $cell_y - 0.30}]

# Place the row, turned so that every source is at the top and every drain at the bottom.
# The dummies keep their own gate, tied to vss, so their pitch clears the poly and metal spacing.
set dummy_pitch [expr {2 * $cell_y + 0.30}]
set xs {}
set previous ""
set copy 0
set fast 0
foreach kind $order {
    if {$previous eq ""} {
        set x 0
    } elseif {$kind eq "dummy" || $previous eq "dummy"} {
        set x [expr {$x + $dummy_pitch}]
    } else {
        set x [expr {$x + $pitch}]
    }
    lappend xs $x
    switch $kind {
        dummy {place $nmos Mdummy[llength $xs] $x 0 90}
        f     {place $nmos XMf $x 0 90}
        pz    {incr copy; place $nmos XMpz$copy $x 0 90}
        pzf   {incr fast; place $nmos XMpzf$fast $x 0 90}
    }
    set previous $kind
}
set row_right [expr {[lindex $xs end] + $cell_y}]
set first_copy [lindex $xs [lsearch $order pz]]
set last_copy [lindex $xs [lindex [lsearch -all $order pz] end]]
set first_fast [lindex $xs 1]
set last_fast [lindex $xs end-1]

# Place Cf beside the row, with the via stacks of both plates in the gap, clear of the MIM
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap_x [expr {$row_right + 3.0 + $cap_half}]
set stack_x [expr {$row_right + 2.0}]
place $cap XCf $cap_x 0

# Set the bus heights
set out_y [expr {$pad + 0.05}]
set pz_y [expr {-$pad - 0.05}]
set in_y [expr {-$pad - 1.9}]
set tap_y [expr {$in_y - 1.4}]
set pzf_y [expr {$tap_y - 1.4}]

# Wire out: every source but the dummies', then Cf's bottom plate
rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$out_y - 0.3}] [expr {$stack_x + 0.5}] [expr {$out_y + 0.3}]
foreach x [lrange $xs 1 end-1] {
    via 2 [expr {$x - 0.4}] [expr {$pad - 0.1}] [expr {$x + 0.4}] [expr {$pad + 0.1}]
}
stack 3 5 $stack_x $out_y
rect m5 [expr {$stack_x - 0.5}] [expr {$out_y - 0.3}] [expr {$cap_x - $cap_half + 0.5}] [expr {$out_y + 0.3}]

# Wire pz: the copies' drains
rect m3 [expr {$first_copy - 0.45}] [expr {$pz_y - 0.3}] [expr {$last_copy + 0.45}] [expr {$pz_y + 0.3}]
foreach x $xs kind $order {
    if {$kind eq "pz"} {
        via 2 [expr {$x - 0.4}] [expr {-$pad - 0.1}] [expr {$x + 0.4}] [expr {-$pad + 0.1}]
    }
}

# Wire pzf: the fast copies' drains, down across the in bus on narrow Metal2
rect m3 [expr {$first_fast - 0.3}] [expr {$pzf_y - 0.3}] [expr {$last_fast + 0.3}] [expr {$pzf_y + 0.3}]
foreach x $xs kind $order {
    if {$kind eq "pzf"} {
        rect m2 [expr {$x - 0.15}] [expr {$pzf_y - 0.2}] [expr {$x + 0.15}] [expr {-$pad + 0.1}]
        via 2 [expr {$x - 0.3}] [expr {$pzf_y - 0.2}] [expr {$x + 0.3}] [expr {$pzf_y + 0.2}]
    }
}

# Wire in: Mf's drain under the pz bus, then up to Cf's top plate
set f_x [lindex $xs [lsearch $order f]]
rect m2 [expr {$f_x - 0.3}] [expr {$in_y - 0.2}] [expr {$f_x + 0.3}] [expr {-$pad + 0.1}]
via 2 [expr {$f_x - 0.3}] [expr {$in_y - 0.2}] [expr {$f_x + 0.3}] [expr {$in_y + 0.2}]
rect m3 [expr {$f_x - 0.3}] [expr {$in_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$in_y + 0.5}]
rect m5 [expr {$stack_x - 0.5}] [expr {$in_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$in_y + 0.5}]
stack 3 6 $stack_x $in_y
rect m6 [expr {$stack_x - 1.0}] [expr {$in_y - 1.0}] [expr {$cap_x - 1.0}] [expr {$in_y + 1.0}]
rect m6 [expr {$cap_x - 3.0}] [expr {$in_y - 1.0}] [expr {$cap_x - 1.0}] 0

# Tie the substrate under the row
ptap [expr {[lindex $xs 0] - 0.5}] [expr {$tap_y - 0.15}] [expr {$cap_x + $cap_half}] [expr {$tap_y + 0.15}]

# Shield the in bus on both sides with grounded Metal3.
# Both pole-zero nodes follow the CSA output, so their coupling to in is a feedback path beside Cf
# that costs CSA loop gain.
set shield_y [expr {($pz_y - 0.3 + $in_y + 0.5) / 2.0}]
set shield_left [expr {$first_copy - 0.45}]
rect m3 $shield_left [expr {$shield_y - 0.2}] [expr {$stack_x + 0.5}] [expr {$shield_y + 0.2}]
rect m3 $shield_left [expr {$tap_y - 0.2}] [expr {$stack_x + 0.5}] [expr {$tap_y + 0.2}]
rect m3 $shield_left [expr {$tap_y - 0.2}] [expr {$shield_left + 0.3}] [expr {$shield_y + 0.2}]
foreach x $xs kind $order {
    if {$kind eq "pz" || $kind eq "f"} {
        stack 1 3 $x $tap_y
    }
}

# Short each dummy's source, drain and gate to the tap
foreach x [list [lindex $xs 0] [lindex $xs end]] {
    set gate_edge [expr {$x - $strip - 0.105}]
    rect m1 $gate_edge [expr {$pad - 0.4}] [expr {$x + 0.43}] [expr {$pad + 0.15}]
    rect m1 $gate_edge [expr {$tap_y - 0.15}] [expr {$x + 0.43}] [expr {-$pad + 0.4}]
}

# Label the ports
set gate_x [expr {[lindex $xs 1] - $strip}]
pin in m3 [expr {$f_x + 1.0}] [expr {$in_y - 0.5}] [expr {$f_x + 2.0}] [expr {$in_y + 0.5}] 0
pin out m3 [expr {[lindex $xs 0] - 0.3}] [expr {$out_y - 0.3}] [expr {[lindex $xs 0] + 0.3}] [expr {$out_y + 0.3}] 1
pin pz m3 [expr {$first_copy - 0.45}] [expr {$pz_y - 0.3}] [expr {$first_copy + 0.45}] [expr {$pz_y + 0.3}] 2
pin vgf m2 [expr {$gate_x - 0.14}] -1.0 [expr {$gate_x + 0.14}] 1.0 3
pin vss m1 [expr {[lindex $xs 0] - 0.5}] [expr {$tap_y - 0.15}] [expr {[lindex $xs 0] + 0.5}] [expr {$tap_y + 0.15}] 4
pin pzf m3 [expr {$first_fast - 0.3}] [expr {$pzf_y - 0.3}] [expr {$first_fast + 0.3}] [expr {$pzf_y + 0.3}] 5

report_drc feedback
write_cell feedback $outdir
quit -noprompt
