# Laret finger rows

namespace eval laret {}

# Draw a row of single fingers between two dummies in a ring at origin, every
# source on the rail track and each drain on the track of its net, the tracks
# stacked over the row in the order rail, nets. Give the outer box (outer),
# the active fingers (row), the Metal2 tracks by net (tracks) and the lower
# edge of the fingers (row_low). The gates are left to the caller.
proc laret::rail_row {type w l origin drains nets rail} {
    variable devices
    set half [expr {[rule track] / 2.0}]
    set pitch [rule track_pitch]
    set ring_type [dict get $devices $type ring]
    set inset [expr {$type eq "n" ? [rule ptap_width] \
        : [rule ntap_width] + [rule ntap_well]}]
    lassign $origin x y
    set llx [expr {$x + $inset}]
    set lly [expr {$y + $inset}]
    set row_low [expr {$lly + 1.0}]
    set row [finger_row $type $w $l bottom $llx $row_low [expr {[llength $drains] + 2}]]
    set tracks [dict create $rail [expr {$row_low + $w + 0.45}]]
    foreach net $nets {
        dict set tracks $net [expr {$row_low + $w + 0.45 + [dict size $tracks] * $pitch}]
    }
    set top [tcl::mathfunc::max {*}[dict values $tracks]]
    set urx [row_end $row $l]
    set ury [expr {$top + 1.0}]
    set outer [guard_ring [list type $ring_type box [list $llx $lly $urx $ury] label $rail]]
    tie_dummies $row $l $llx $urx [expr {$row_low - 0.5}] [expr {$top + 0.5}]

    # Take each source to the rail and each drain to its track
    set taps [dict create $rail [list [dict get [lindex $row 0] centre] [dict get [lindex $row end] centre]]]
    foreach finger [lrange $row 1 end-1] drain $drains {
        strip_to $finger right [expr {[dict get $tracks $rail] + $half}]
        via1_at [dict get $finger right] [dict get $tracks $rail]
        dict lappend taps $rail [dict get $finger right]
        strip_to $finger left [expr {[dict get $tracks $drain] + $half}]
        via1_at [dict get $finger left] [dict get $tracks $drain]
        dict lappend taps $drain [dict get $finger left]
    }
    via1_at [dict get [lindex $row 0] centre] [dict get $tracks $rail]
    via1_at [dict get [lindex $row end] centre] [dict get $tracks $rail]
    set rects {}
    dict for {net y} $tracks {
        set xs [dict get $taps $net]
        dict set rects $net [track metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
    }
    return [dict create outer $outer row [lrange $row 1 end-1] tracks $rects row_low $row_low]
}

# Draw one diode-connected finger between two dummies in a ring of its own,
# with llx lly the lower left corner inside the ring. The gate bar is on top,
# the source runs down to the ring and the drain up through the bar to
# drain_high. Give the outer box, the finger and the height of the bar.
proc laret::diode_finger {type w l llx lly drain_high label} {
    variable devices
    set ring_type [dict get $devices $type ring]
    set row_low [expr {$lly + 0.6}]
    set row [finger_row $type $w $l top $llx $row_low 3]
    set urx [row_end $row $l]
    set ury [expr {$drain_high + 1.0}]
    set outer [guard_ring [list type $ring_type box [list $llx $lly $urx $ury] label $label]]
    tie_dummies $row $l $llx $urx $lly $ury

    # Join the gate to the drain above the finger
    set finger [lindex $row 1]
    set bar_y [gate_bar $row $l [expr {$row_low + $w}] top]
    set drain [dict get $finger right]
    paint_rect metal1 [list [dict get $finger centre] [expr {$bar_y - 0.18}] \
        [expr {$drain + [rule strip_half]}] [expr {$bar_y + 0.18}]]
    strip_to $finger left $lly
    strip_to $finger right $drain_high
    return [list $outer $finger $bar_y]
}

# Draw a row of MOS capacitor fingers in a ring of their own with the outer
# box at origin, headroom um between the fingers and the upper side of the
# ring. Sources and drains run up to that side, which is the rail, and the
# gates are joined on a bar below. Give the outer box (outer), the height of
# the bar (bar_y) and the fingers (row).
proc laret::cap_row {type w l count origin headroom} {
    variable devices
    set device [dict get $devices $type]
    set edge [rule [dict get $device ring]_width]
    if {[dict get $device well]} {
        set edge [expr {$edge + [rule ntap_well]}]
    }
    lassign $origin x y
    set llx [expr {$x + $edge}]
    set lly [expr {$y + $edge}]
    set row_low [expr {$lly + 1.0}]
    set ury [expr {$row_low + $w + $headroom}]
    set row [finger_row $type $w $l bottom $llx $row_low $count]
    set urx [row_end $row $l]
    foreach finger $row {
        strip_to $finger left $ury
        strip_to $finger right $ury
    }
    set outer [guard_ring [list type [dict get $device ring] \
        box [list $llx $lly $urx $ury] label [dict get $device rail]]]
    set bar_y [join_gates $row $l $row_low]
    return [dict create outer $outer bar_y $bar_y row $row]
}
