# Laret cascode current mirror

namespace eval laret {}

proc laret::cascode_mirror_defaults {} {
    return {type "" w "" l "" ratio "" lc "" ring "" origin {0 0}}
}

proc laret::cascode_mirror_check {params} {
    variable devices
    set p [merge_params cascode_mirror [cascode_mirror_defaults] \
        {type w l ratio lc} $params]

    # Check the type first because the minimum lengths depend on it
    set type [dict get $p type]
    if {![dict exists $devices $type]} {
        fail cascode_mirror type "must be n or p"
    }
    set device [dict get $devices $type]
    set lmin [dict get $device lmin]

    # Keep w at 0.3 um or more, above the kit's 0.15 um, because the routing
    # assumes the generator's straight contacts rather than its dogbones.
    check_size cascode_mirror w [dict get $p w] [rule wmin]
    check_size cascode_mirror l [dict get $p l] $lmin
    check_size cascode_mirror lc [dict get $p lc] $lmin
    set ratio [dict get $p ratio]
    if {![string is integer -strict $ratio] || $ratio < 1} {
        fail cascode_mirror ratio "must be a whole number of 1 or more"
    }
    set ring_min [rule [dict get $device ring]_width]
    if {[dict get $p ring] eq ""} {
        dict set p ring $ring_min
    }
    check_size cascode_mirror ring [dict get $p ring] $ring_min

    check_origin cascode_mirror [dict get $p origin]
    return $p
}

proc laret::cascode_mirror_draw {p} {
    variable devices
    dict with p {}
    set device [dict get $devices $type]
    set rail [dict get $device rail]
    set well [expr {[dict get $device well] ? [rule ntap_well] : 0}]
    set half [expr {[rule track] / 2.0}]
    set pitch [rule track_pitch]

    # Space the finger columns
    set gap 0.5
    set margin 0.6
    set lmax [expr {max($l, $lc)}]
    set span [expr {$lmax + 2 * [rule diff_extension]}]
    set step [expr {$span + $gap}]
    set count [expr {$ratio + 3}]
    set ref [expr {1 + $ratio / 2}]
    set last [expr {$count - 1}]
    set llx [expr {[lindex $origin 0] + $ring + $well}]
    set lly [expr {[lindex $origin 1] + $ring + $well}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$llx + $margin + $span / 2.0 + $i * $step}]
    }

    # Stack the rows and channel tracks
    set mirror_low [expr {$lly + 1.0}]
    set mirror_high [expr {$mirror_low + $w}]
    set rail_y [expr {$mirror_high + 0.45}]
    set in_y [expr {$rail_y + $pitch}]
    set mid_y [expr {$in_y + $pitch}]
    set out_y [expr {$mid_y + $pitch}]
    set cascode_low [expr {$out_y + 0.45}]
    set cascode_high [expr {$cascode_low + $w}]
    set urx [expr {[lindex $centres end] + $span / 2.0 + $margin}]
    set ury [expr {$cascode_high + 1.0}]

    # Place mirror and cascode fingers
    set mirror {}
    set cascode {}
    foreach centre $centres {
        lappend mirror [finger $type $w $l bottom \
            [expr {$centre - $l / 2.0 - [rule diff_extension]}] $mirror_low]
        lappend cascode [finger $type $w $lc top \
            [expr {$centre - $lc / 2.0 - [rule diff_extension]}] $cascode_low]
    }

    # Draw the guard ring as the rail
    set outer [guard_ring [list type [dict get $device ring] \
        box [list $llx $lly $urx $ury] width $ring label $rail]]

    # Tie each dummy column to the ring
    set reach [expr {$lmax / 2.0 + [rule strip_offset] + [rule strip_half]}]
    set block_low [expr {$mirror_low - 0.5}]
    set block_high [expr {$cascode_high + 0.5}]
    paint_rect metal1 [list $llx $block_low \
        [expr {[lindex $centres 0] + $reach}] $block_high]
    paint_rect metal1 [list [expr {[lindex $centres end] - $reach}] $block_low \
        $urx $block_high]

    # Join gates of each row
    set first [lindex $centres 1]
    set final [lindex $centres end-1]
    set gate_bar [list [expr {$first - $l / 2.0 + 0.02}] $block_low \
        [expr {$final + $l / 2.0 - 0.02}] [expr {$mirror_low - [rule gate_pad_offset]}]]
    paint_rect metal1 $gate_bar
    set cascode_bar [list [expr {$first - $lc / 2.0 + 0.02}] \
        [expr {$cascode_high + [rule gate_pad_offset]}] \
        [expr {$final + $lc / 2.0 - 0.02}] $block_high]
    paint_rect metal1 $cascode_bar

    # Connect sources and drains of the active fingers
    set bias {}
    set outputs {}
    set tail {}
    for {set i 1} {$i < $last} {incr i} {
        set lower [lindex $mirror $i]
        set upper [lindex $cascode $i]
        strip_to $lower right [expr {$rail_y + $half}]
        via1_at [dict get $lower right] $rail_y

        # Join mirror drain and cascode source
        strip_to $lower left [expr {$mid_y + $half}]
        strip_to $upper left [expr {$mid_y - $half}]
        set x0 [expr {min([dict get $lower left], [dict get $upper left])}]
        set x1 [expr {max([dict get $lower left], [dict get $upper left])}]
        paint_rect metal1 [list [expr {$x0 - [rule strip_half]}] [expr {$mid_y - $half}] \
            [expr {$x1 + [rule strip_half]}] [expr {$mid_y + $half}]]

        if {$i == $ref} {
            strip_to $upper right [expr {$in_y - $half}]
            via1_at [dict get $upper right] $in_y
        } else {
            strip_to $upper right [expr {$out_y - $half}]
            via1_at [dict get $upper right] $out_y
            via1_at [dict get $upper left] $mid_y
            lappend tail [dict get $upper left]
            lappend outputs [dict get $upper right]
        }
    }

    # Run the rail track in two halves around the input riser
    set split [dict get [lindex $mirror $ref] right]
    set resume [dict get [lindex $mirror [expr {$ref + 1}]] right]
    via1_at [lindex $centres 0] $rail_y
    via1_at [lindex $centres end] $rail_y
    track metal2 [expr {[lindex $centres 0] - 0.05}] $split $rail_y
    track metal2 $resume [expr {[lindex $centres end] + 0.05}] $rail_y

    # Bring the input up from the mirror gates
    set riser [expr {$split + 0.55}]
    set bar_y [expr {$mirror_low - 0.32}]
    via1_at $riser $bar_y
    paint_rect metal2 [list [expr {$riser - $half}] [expr {$bar_y - 0.15}] \
        [expr {$riser + $half}] [expr {$in_y + $half}]]
    set input [track metal2 [dict get [lindex $cascode $ref] right] $riser $in_y]

    # Draw the tail and output tracks
    track metal2 [tcl::mathfunc::min {*}$tail] [tcl::mathfunc::max {*}$tail] $mid_y
    set output [track metal2 [tcl::mathfunc::min {*}$outputs] \
        [tcl::mathfunc::max {*}$outputs] $out_y]

    # Label ports
    port_label IIN metal2 $input
    port_label IOUT metal2 $output
    port_label VCASC metal1 $cascode_bar

    return $outer
}

proc laret::cascode_mirror {params} {
    set p [cascode_mirror_check $params]
    return [cascode_mirror_draw $p]
}
