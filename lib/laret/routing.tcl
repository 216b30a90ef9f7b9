# Routing helpers for cells drawn from the primitives

namespace eval laret {}

# Draw one via2 centred on a point with square Metal2 and Metal3 pads. With
# pads cross, the Metal2 pad runs along x and the Metal3 pad along y, each as
# narrow as the cut, for a via where a track meets a riser.
proc laret::via2_at {x y {pads square}} {
    set size [expr {[rule via_size] / 2.0}]
    set pad [expr {$size + [rule via_endcap]}]
    paint_rect via2 [list [expr {$x - $size}] [expr {$y - $size}] \
        [expr {$x + $size}] [expr {$y + $size}]]
    if {$pads eq "cross"} {
        paint_rect metal2 [list [expr {$x - $pad}] [expr {$y - $size}] \
            [expr {$x + $pad}] [expr {$y + $size}]]
        paint_rect metal3 [list [expr {$x - $size}] [expr {$y - $pad}] \
            [expr {$x + $size}] [expr {$y + $pad}]]
        return
    }
    paint_rect metal2 [list [expr {$x - $pad}] [expr {$y - $pad}] \
        [expr {$x + $pad}] [expr {$y + $pad}]]
    paint_rect metal3 [list [expr {$x - $pad}] [expr {$y - $pad}] \
        [expr {$x + $pad}] [expr {$y + $pad}]]
}

# Stack via1 and via2 on a Metal1 strip, with Metal2 large enough to stand alone
proc laret::stack_at {x y {pads square}} {
    via1_at $x $y
    via2_at $x $y $pads
    paint_rect metal2 [list [expr {$x - 0.21}] [expr {$y - 0.21}] \
        [expr {$x + 0.21}] [expr {$y + 0.21}]]
}

# Paint a Manhattan wire through a list of points, of track width unless given
proc laret::wire {layer points {width ""}} {
    if {$width eq ""} {
        set width [rule track]
    }
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} {
            break
        }
        paint_rect $layer [list [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]]
    }
}

# Give the centre line of a horizontal track from its rectangle
proc laret::track_y {rect} {
    lassign $rect - low - high
    return [expr {($low + $high) / 2.0}]
}

# Carry a track out of a ring on Metal2, from 1 um past the middle of the
# ring to a point outside
proc laret::exit_track {outer y x} {
    set centre [expr {([lindex $outer 0] + [lindex $outer 2]) / 2.0}]
    set inner [expr {$x < $centre ? $centre + 1.0 : $centre - 1.0}]
    return [track metal2 $x $inner $y]
}

# Place a row of fingers in columns from the inner left edge of a ring
proc laret::finger_row {type w l gate_side llx y count} {
    set span [expr {$l + 2 * [rule diff_extension]}]
    set row {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$llx + 0.6 + $i * ($span + 0.5)}]
        lappend row [finger $type $w $l $gate_side $x $y]
    }
    return $row
}

# Give the inner right edge of a ring around a finger row
proc laret::row_end {row l} {
    set span [expr {$l + 2 * [rule diff_extension]}]
    return [expr {[dict get [lindex $row end] centre] + $span / 2.0 + 0.6}]
}

# Tie the dummy fingers at both ends of a row to the ring beside them
proc laret::tie_dummies {row l llx urx low high} {
    set reach [expr {$l / 2.0 + [rule strip_offset] + [rule strip_half]}]
    paint_rect metal1 [list $llx $low [expr {[dict get [lindex $row 0] centre] + $reach}] $high]
    paint_rect metal1 [list [expr {[dict get [lindex $row end] centre] - $reach}] $low $urx $high]
}

# Join the gates of a list of fingers with a Metal1 bar below or above them,
# and give the height of the bar
proc laret::join_gates {fingers l edge {side bottom}} {
    set low [expr {[dict get [lindex $fingers 0] centre] - $l / 2.0 + 0.02}]
    set high [expr {[dict get [lindex $fingers end] centre] + $l / 2.0 - 0.02}]
    if {$side eq "top"} {
        paint_rect metal1 [list $low [expr {$edge + [rule gate_pad_offset]}] $high [expr {$edge + 0.5}]]
        return [expr {$edge + 0.32}]
    }
    paint_rect metal1 [list $low [expr {$edge - 0.5}] $high [expr {$edge - [rule gate_pad_offset]}]]
    return [expr {$edge - 0.32}]
}

# Join the gates of the active fingers of a row, between its dummies
proc laret::gate_bar {row l edge {side bottom}} {
    return [join_gates [lrange $row 1 end-1] $l $edge $side]
}

# Bridge two rings that face each other across a gap with Metal1
proc laret::bridge {outer_a outer_b inset_a inset_b} {
    lassign $outer_a ax0 ay0 ax1 ay1
    lassign $outer_b bx0 by0 bx1 by1
    set ax0 [expr {$ax0 + $inset_a}]; set ay0 [expr {$ay0 + $inset_a}]
    set ax1 [expr {$ax1 - $inset_a}]; set ay1 [expr {$ay1 - $inset_a}]
    set bx0 [expr {$bx0 + $inset_b}]; set by0 [expr {$by0 + $inset_b}]
    set bx1 [expr {$bx1 - $inset_b}]; set by1 [expr {$by1 - $inset_b}]
    if {$ax1 <= $bx0} {
        set low [expr {max($ay0, $by0)}]
        set high [expr {min($ay1, $by1)}]
        paint_rect metal1 [list [expr {$ax1 - 0.3}] $low [expr {$bx0 + 0.3}] $high]
    } else {
        set low [expr {max($ax0, $bx0)}]
        set high [expr {min($ax1, $bx1)}]
        paint_rect metal1 [list $low [expr {$ay1 - 0.3}] $high [expr {$by0 + 0.3}]]
    }
}

# Tell whether x lies on a track or bar, at least margin inside its ends. The
# margin is half the Metal2 pad that lands there, 0.15 um for a via2 unless
# given, and 0.21 um for a stack from laret::stack_at.
proc laret::on_track {x rect {margin ""}} {
    if {$margin eq ""} {
        set margin [expr {[rule track] / 2.0}]
    }
    lassign $rect low - high -
    return [expr {$x >= $low + $margin - 1e-6 && $x <= $high - $margin + 1e-6}]
}

# Stop when a riser misses a track or bar that it must land on
proc laret::check_on {x rect what {margin ""}} {
    if {![on_track $x $rect $margin]} {
        error "laret: the riser at $x misses $what $rect"
    }
}

# Give a point on a track near x, at least inset inside its ends, or the
# middle of a track too short for that
proc laret::track_point {rect x {inset 1.0}} {
    lassign $rect x0 - x1 -
    set low [expr {$x0 + $inset}]
    set high [expr {$x1 - $inset}]
    if {$low > $high} {
        return [expr {($x0 + $x1) / 2.0}]
    }
    return [expr {min(max($x, $low), $high)}]
}

# Join two heights at x with a Metal3 riser and a via2 at each end
proc laret::riser {x from to} {
    via2_at $x $from
    via2_at $x $to
    wire metal3 [list $x $from $x $to]
}

# Stack one line for each net a track pitch apart from a lower edge up, and
# give the channel as a dict of the line heights (lines), the columns taken so
# far as net and x pairs (drops) and the upper edge of the top line (high)
proc laret::channel {nets low} {
    set half [expr {[rule track] / 2.0}]
    set pitch [rule track_pitch]
    set lines {}
    set y [expr {$low + $half}]
    foreach net $nets {
        dict set lines $net $y
        set y [expr {$y + $pitch}]
    }
    return [dict create lines $lines drops {} high [expr {$y - $pitch + $half}]]
}

# Drop a net from a point to its channel line on Metal3, and keep every drop
# on a column of its own, 0.8 um clear of the others
proc laret::channel_drop {channel_name net x y} {
    upvar 1 $channel_name channel
    foreach {other used} [dict get $channel drops] {
        if {abs($used - $x) < 0.8} {
            error "laret: the $net drop at $x is too close to the $other drop at $used"
        }
    }
    dict lappend channel drops $net $x
    riser $x $y [dict get $channel lines $net]
}

# Draw every line of a channel on Metal2 from its first to its last column
proc laret::channel_lines {channel} {
    dict for {net y} [dict get $channel lines] {
        set xs [lmap {name x} [dict get $channel drops] {expr {$name eq $net ? $x : [continue]}}]
        if {![llength $xs]} {
            error "laret: the channel line of $net has no drop"
        }
        track metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    }
}
