# Laret common-centroid differential pair

namespace eval laret {}

proc laret::diff_pair_defaults {} {
    return {type "" w "" l "" fingers "" ring "" origin {0 0} label ""
        labels {} ports all ring_name ""}
}

proc laret::diff_pair_check {params} {
    variable devices
    set p [merge_params diff_pair [diff_pair_defaults] {type w l fingers} $params]

    # Check the type first because the minimum length depends on it
    set type [dict get $p type]
    if {![dict exists $devices $type]} {
        fail diff_pair type "must be n or p"
    }
    set device [dict get $devices $type]

    check_size diff_pair w [dict get $p w] [rule wmin]
    check_size diff_pair l [dict get $p l] [dict get $device lmin]
    set fingers [dict get $p fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        fail diff_pair fingers "must be an even whole number of 2 or more"
    }
    set ring_min [rule [dict get $device ring]_width]
    if {[dict get $p ring] eq ""} {
        dict set p ring $ring_min
    }
    check_size diff_pair ring [dict get $p ring] $ring_min

    check_origin diff_pair [dict get $p origin]

    # A ring named like a pair port would join the two nets through the labels.
    if {[dict get $p label] eq ""} {
        dict set p label [dict get $device rail]
    }
    set label [dict get $p label]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$} $label]} {
        fail diff_pair label "must be a net name without spaces"
    }
    if {$label in {GA GB DA DB S}} {
        fail diff_pair label "must differ from the ports GA GB DA DB S"
    }

    # Check the net names of the labels and the ports
    set drawn [list GA GB DA DB S $label]
    lassign [check_labels diff_pair $drawn [dict get $p labels] [dict get $p ports] 1] nets ports
    dict set p nets $nets
    dict set p ports $ports
    check_ring_name diff_pair [dict get $p ring_name] $nets pair
    return $p
}

# Side of the pair in one column of a row: row 1 reads A B B A A B ..., row 2
# the same with A and B exchanged
proc laret::diff_pair_side {column row} {
    set side [expr {(($column + 1) / 2) % 2 ? "B" : "A"}]
    if {$row == 2} {
        set side [expr {$side eq "A" ? "B" : "A"}]
    }
    return $side
}

# Lay out the columns, the risers, the channel tracks and the ring box of a
# checked pair
proc laret::diff_pair_frame {p} {
    variable devices
    dict with p {}
    set device [dict get $devices $type]
    set well [expr {[dict get $device well] ? [rule ntap_well] : 0}]
    set half [expr {[rule track] / 2.0}]
    set pitch [rule track_pitch]
    set strip [expr {$l / 2.0 + [rule strip_offset]}]

    # Place the risers outside the active columns
    set gap 0.5
    set margin 0.6
    set span [expr {$l + 2 * [rule diff_extension]}]
    set step [expr {$span + $gap}]
    set drain_reach [expr {2 * $strip + 0.55}]
    set gate_reach [expr {$strip + $drain_reach + 0.55}]
    set side_width [expr {max($step + $span / 2.0 + $margin, $gate_reach + $half + 0.3)}]

    # Space the columns, with a dummy column at each end
    set llx [expr {[lindex $origin 0] + $ring + $well}]
    set lly [expr {[lindex $origin 1] + $ring + $well}]
    set centres {}
    for {set column 0} {$column < $fingers} {incr column} {
        lappend centres [expr {$llx + $side_width + $column * $step}]
    }
    set first [lindex $centres 0]
    set last [lindex $centres end]
    set dummies [list [expr {$first - $step}] [expr {$last + $step}]]
    set urx [expr {$last + $side_width}]

    # Stack the gate channels, the rows and the middle channel
    set gate_far_low [expr {$lly + 0.6}]
    set gate_near_low [expr {$gate_far_low + $pitch}]
    set row1 [expr {$gate_near_low + 0.75}]
    set middle {}
    foreach name {DA1 DB1 S DA2 DB2} {
        dict set middle $name [expr {$row1 + $w + 0.45 + [dict size $middle] * $pitch}]
    }
    set row2 [expr {[dict get $middle DB2] + 0.45}]
    set gate_near_high [expr {$row2 + $w + 0.75}]
    set gate_far_high [expr {$gate_near_high + $pitch}]
    set ury [expr {$gate_far_high + 0.6}]
    set tracks [dict merge $middle [dict create \
        GB1 $gate_far_low GA1 $gate_near_low GB2 $gate_near_high GA2 $gate_far_high]]

    set frame {}
    foreach name {strip span step drain_reach gate_reach llx lly urx ury
            centres first last dummies row1 row2 tracks} {
        dict set frame $name [set $name]
    }
    return $frame
}

proc laret::diff_pair_extent {p} {
    return [frame_extent $p [diff_pair_frame $p]]
}

proc laret::diff_pair_draw {p} {
    variable devices
    dict with p {}
    set frame [diff_pair_frame $p]
    dict with frame {}
    set device [dict get $devices $type]
    set half [expr {[rule track] / 2.0}]

    # Place both rows, gate pads outward
    set lower {}
    set upper {}
    foreach centre [concat [lindex $dummies 0] $centres [lindex $dummies 1]] {
        set x [expr {$centre - $span / 2.0}]
        lappend lower [finger $type $w $l bottom $x $row1]
        lappend upper [finger $type $w $l top $x $row2]
    }
    set lower [lrange $lower 1 end-1]
    set upper [lrange $upper 1 end-1]

    # Draw the guard ring, labelled as a port by the ring itself or as plain
    # text here
    set ring_net [dict get $nets $label]
    set ring_port [expr {$label in $ports}]
    set outer [guard_ring [list type [dict get $device ring] \
        box [list $llx $lly $urx $ury] width $ring label [expr {$ring_port ? $ring_net : ""}]]]
    set middle [expr {($llx + $urx) / 2.0}]
    if {!$ring_port} {
        net_label $ring_net metal1 [list [expr {$middle - 0.1}] [expr {$lly - $ring}] \
            [expr {$middle + 0.1}] $lly] 0
    }

    # Name the ring on its upper side with plain text
    if {$ring_name ne ""} {
        net_label $ring_name metal1 [list [expr {$middle - 0.1}] $ury \
            [expr {$middle + 0.1}] [expr {$ury + $ring}]] 0
    }

    # Tie both dummy columns to the ring
    set reach [expr {$strip + [rule strip_half]}]
    paint_rect metal1 [list $llx $lly [expr {[lindex $dummies 0] + $reach}] $ury]
    paint_rect metal1 [list [expr {[lindex $dummies 1] - $reach}] $lly $urx $ury]

    # Join both source strips of each column
    set taps {}
    for {set column 0} {$column < $fingers} {incr column} {
        set bottom [lindex $lower $column]
        set top [lindex $upper $column]
        set x [dict get $bottom left]
        paint_rect metal1 [list [expr {$x - [rule strip_half]}] [dict get $bottom strip_low] \
            [expr {$x + [rule strip_half]}] [dict get $top strip_high]]
        via1_at $x [dict get $tracks S]
        dict lappend taps S $x
    }

    # Take row 1 drains up and row 2 drains down to their tracks
    for {set column 0} {$column < $fingers} {incr column} {
        foreach row {1 2} finger [list [lindex $lower $column] [lindex $upper $column]] {
            set name D[diff_pair_side $column $row]$row
            set y [dict get $tracks $name]
            set x [dict get $finger right]
            strip_to $finger right [expr {$row == 1 ? $y + $half : $y - $half}]
            via1_at $x $y
            dict lappend taps $name $x
        }
    }

    # Take row 1 gates down and row 2 gates up to their tracks
    set stub [rule strip_half]
    for {set column 0} {$column < $fingers} {incr column} {
        foreach row {1 2} finger [list [lindex $lower $column] [lindex $upper $column]] {
            set name G[diff_pair_side $column $row]$row
            set y [dict get $tracks $name]
            set x [dict get $finger centre]
            lassign [dict get $finger pad] - pad_low - pad_high
            if {$row == 1} {
                paint_rect metal1 [list [expr {$x - $stub}] [expr {$y - $half}] \
                    [expr {$x + $stub}] $pad_high]
            } else {
                paint_rect metal1 [list [expr {$x - $stub}] $pad_low \
                    [expr {$x + $stub}] [expr {$y + $half}]]
            }
            via1_at $x $y
            dict lappend taps $name $x
        }
    }

    # Place the risers, each pair symmetric about its own taps
    set drain_left [expr {$first + $strip - $drain_reach}]
    set drain_right [expr {$last + $strip + $drain_reach}]
    set gate_left [expr {$first - $gate_reach}]
    set gate_right [expr {$last + $gate_reach}]

    # Run every track from its riser to its farthest tap
    set ends [dict create DA1 $drain_left DA2 $drain_left DB1 $drain_right DB2 $drain_right \
        GA1 $gate_left GA2 $gate_left GB1 $gate_right GB2 $gate_right]
    dict for {name end} $ends {
        track metal2 $end [expr {$end < $first ? [tcl::mathfunc::max {*}[dict get $taps $name]]
            : [tcl::mathfunc::min {*}[dict get $taps $name]]}] [dict get $tracks $name]
    }
    set source [track metal2 [tcl::mathfunc::min {*}[dict get $taps S]] \
        [tcl::mathfunc::max {*}[dict get $taps S]] [dict get $tracks S]]

    # Draw the risers and label them
    set risers [dict create \
        DA [list $drain_left DA1 DA2] DB [list $drain_right DB1 DB2] \
        GA [list $gate_left GA1 GA2] GB [list $gate_right GB1 GB2]]
    set result [dict create outer $outer]
    dict for {name riser} $risers {
        lassign $riser x from to
        set rect [list [expr {$x - $half}] [expr {[dict get $tracks $from] - $half}] \
            [expr {$x + $half}] [expr {[dict get $tracks $to] + $half}]]
        paint_rect metal2 $rect
        net_label [dict get $nets $name] metal2 $rect [expr {$name in $ports}]
        dict set result [string tolower $name] $rect
    }
    net_label [dict get $nets S] metal2 $source [expr {"S" in $ports}]
    dict set result s $source
    return $result
}

# Draw a pair and return its outer box. A variable named as the second
# argument receives the outer box (outer), the Metal2 rectangles of the
# drain and gate risers (da, db, ga, gb) and of the source track (s).
proc laret::diff_pair {params {tracks_name ""}} {
    set p [diff_pair_check $params]
    set tracks [diff_pair_draw $p]
    if {$tracks_name ne ""} {
        upvar 1 $tracks_name result
        set result $tracks
    }
    return [dict get $tracks outer]
}
