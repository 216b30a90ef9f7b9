# Laret row of wired devices

namespace eval laret {}

proc laret::device_row_defaults {} {
    return {type "" devices "" ring "" origin {0 0} rail "" ports {} ring_name ""}
}

proc laret::device_row_check {params} {
    variable devices
    set p [merge_params device_row [device_row_defaults] {type devices} $params]

    # Check the type first because the minimum lengths depend on it
    set type [dict get $p type]
    if {![dict exists $devices $type]} {
        fail device_row type "must be n or p"
    }
    set device [dict get $devices $type]
    if {[dict get $p rail] eq ""} {
        dict set p rail [dict get $device rail]
    }
    if {![is_net_name [dict get $p rail]]} {
        fail device_row rail "must be a net name without spaces"
    }

    # Check every device and fill in its finger count
    set list [dict get $p devices]
    if {[catch {llength $list} count] || $count == 0} {
        fail device_row devices "must be a list of one or more device dicts"
    }
    set checked {}
    foreach entry $list {
        if {[catch {dict size $entry}]} {
            fail device_row devices "holds \"$entry\", which is not a dict"
        }
        set entry [dict merge {fingers 1} $entry]
        foreach key [dict keys $entry] {
            if {$key ni {name w l fingers gate source drain}} {
                fail device_row devices "gives the key $key, which is not one of name w l fingers gate source drain"
            }
        }
        foreach key {name w l gate source drain} {
            if {![dict exists $entry $key] || [dict get $entry $key] eq ""} {
                fail device_row devices "lacks $key in \"$entry\""
            }
        }
        set name [dict get $entry name]
        if {![is_number [dict get $entry w]] || [dict get $entry w] < [rule wmin] - 1e-9} {
            fail device_row devices "gives $name a w under [rule wmin] um or not a number"
        }
        if {![is_number [dict get $entry l]] || [dict get $entry l] < [dict get $device lmin] - 1e-9} {
            fail device_row devices "gives $name an l under [dict get $device lmin] um or not a number"
        }
        set fingers [dict get $entry fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            fail device_row devices "gives $name a finger count that is not a whole number of 1 or more"
        }
        foreach key {gate source drain} {
            if {![is_net_name [dict get $entry $key]]} {
                fail device_row devices "gives $name the $key net \"[dict get $entry $key]\", which is not a net name"
            }
        }
        if {[dict get $entry source] eq [dict get $entry drain]
                && [dict get $entry source] ne [dict get $p rail]} {
            fail device_row devices "joins source and drain of $name off the rail"
        }
        lappend checked $entry
    }
    dict set p devices $checked

    set ring_min [rule [dict get $device ring]_width]
    if {[dict get $p ring] eq ""} {
        dict set p ring $ring_min
    }
    check_size device_row ring [dict get $p ring] $ring_min
    check_origin device_row [dict get $p origin]
    if {[catch {llength [dict get $p ports]}]} {
        fail device_row ports "must be a list of nets"
    }
    set ring_name [dict get $p ring_name]
    if {$ring_name ne "" && ![is_net_name $ring_name]} {
        fail device_row ring_name "must be a name without spaces"
    }
    return $p
}

# Sort the connections of the row into gate tracks below it, drain and
# source tracks above it, and the rail
proc laret::device_row_plan {p} {
    set rail [dict get $p rail]
    set below {}
    set above {}
    foreach entry [dict get $p devices] {
        dict with entry {}
        set diode [expr {$gate ne $rail && ($gate eq $drain || $gate eq $source)}]
        if {$gate ne $rail && $gate ni $below} {
            lappend below $gate
        }
        foreach net [list $source $drain] {
            if {$net ne $rail && !($diode && $net eq $gate) && $net ni $above} {
                lappend above $net
            }
        }
    }
    set both [lmap net $below {expr {$net in $above ? $net : [continue]}}]
    return [list $below $above $both]
}

# Stack the tracks and place the fingers and risers of a checked row
proc laret::device_row_frame {p} {
    set device [dict get $::laret::devices [dict get $p type]]
    dict with p {}
    set well [expr {[dict get $device well] ? [rule ntap_well] : 0}]
    set half [expr {[rule track] / 2.0}]
    set pitch [rule track_pitch]
    lassign [device_row_plan $p] below above both

    # Stack the gate tracks under the row and the others over it
    set llx [expr {[lindex $origin 0] + $ring + $well}]
    set lly [expr {[lindex $origin 1] + $ring + $well}]
    set gate_ys {}
    set y [expr {$lly + 0.6 + $half}]
    foreach net [lreverse $below] {
        set gate_ys [linsert $gate_ys 0 $y]
        set y [expr {$y + $pitch}]
    }
    set row_low [expr {[llength $below] ? [lindex $gate_ys 0] + 0.9 : $lly + 1.0}]
    set wmax [tcl::mathfunc::max {*}[lmap entry $devices {dict get $entry w}]]
    set y [expr {$row_low + $wmax + 0.45}]
    set track_ys {}
    foreach net $above {
        lappend track_ys $y
        set y [expr {$y + $pitch}]
    }
    set ury [expr {[llength $above] ? [lindex $track_ys end] + $half + 0.6 : $row_low + $wmax + 1.0}]

    # Step the fingers from the left, each in its own diffusion
    set x [expr {$llx + 0.6}]
    set lefts {}
    foreach entry $devices {
        for {set i 0} {$i < [dict get $entry fingers]} {incr i} {
            set l [dict get $entry l]
            lappend lefts $x
            set x [expr {$x + $l + 2 * [rule diff_extension] + 0.5}]
        }
    }
    set riser_xs {}
    set x [expr {$x - 0.5 + 0.6}]
    foreach net $both {
        lappend riser_xs [expr {$x + 0.15}]
        set x [expr {$x + 0.8}]
    }
    set urx [expr {[llength $both] ? $x - 0.5 + 0.6 : $x}]

    set frame {}
    foreach name {below above both llx lly gate_ys row_low track_ys ury lefts riser_xs urx} {
        dict set frame $name [set $name]
    }
    return $frame
}

proc laret::device_row_extent {p} {
    set frame [device_row_frame $p]
    set ring [dict get $::laret::devices [dict get $p type] ring]
    set box [lmap key {llx lly urx ury} {dict get $frame $key}]
    return [guard_ring_extent [guard_ring_check [list type $ring box $box width [dict get $p ring]]]]
}

proc laret::device_row_draw {p} {
    set device [dict get $::laret::devices [dict get $p type]]
    dict with p {}
    set frame [device_row_frame $p]
    dict with frame {}
    set half [expr {[rule track] / 2.0}]
    set strip_half [rule strip_half]

    # Place the fingers from the left
    set placed {}
    set index 0
    foreach entry $devices {
        for {set i 0} {$i < [dict get $entry fingers]} {incr i} {
            set x [lindex $lefts $index]
            incr index
            lappend placed [list $entry [finger $type [dict get $entry w] [dict get $entry l] bottom $x $row_low]]
        }
    }

    # Draw the ring as the rail
    set outer [guard_ring [list type [dict get $device ring] \
        box [list $llx $lly $urx $ury] width $ring label ""]]
    set middle [expr {($llx + $urx) / 2.0}]
    net_label $rail metal1 [list [expr {$middle - 0.1}] [expr {$lly - $ring}] \
        [expr {$middle + 0.1}] $lly] [expr {$rail in $ports}]
    if {$ring_name ne ""} {
        net_label $ring_name metal1 [list [expr {$middle - 0.1}] $ury \
            [expr {$middle + 0.1}] [expr {$ury + $ring}]] 0
    }

    # Wire each finger to its tracks or to the rail
    set gate_points [dict create]
    set track_points [dict create]
    foreach item $placed {
        lassign $item entry finger
        dict with entry {}
        set centre [dict get $finger centre]

        # Join a diode's gate to its drain or source strip under the finger
        set diode ""
        if {$gate ne $rail && $gate eq $drain} {
            set diode right
        } elseif {$gate ne $rail && $gate eq $source} {
            set diode left
        }
        set pad_high [lindex [dict get $finger pad] 3]
        if {$gate eq $rail} {
            paint_rect metal1 [list [expr {$centre - $strip_half}] $lly \
                [expr {$centre + $strip_half}] $pad_high]
        } elseif {$diode ne ""} {
            set gate_y [lindex $gate_ys [lsearch -exact $below $gate]]
            set strip [dict get $finger $diode]
            if {$diode eq "right"} {
                set x0 [expr {$centre - 0.1}]
                set x1 [expr {$strip + $strip_half}]
            } else {
                set x0 [expr {$strip - $strip_half}]
                set x1 [expr {$centre + 0.1}]
            }
            paint_rect metal1 [list $x0 [expr {$gate_y - $half}] $x1 \
                [expr {[dict get $finger strip_low] + 0.2}]]
            set via_x [expr {($x0 + $x1) / 2.0}]
            via1_at $via_x $gate_y
            dict lappend gate_points $gate $via_x
        } else {
            set gate_y [lindex $gate_ys [lsearch -exact $below $gate]]
            paint_rect metal1 [list [expr {$centre - $strip_half}] [expr {$gate_y - $half}] \
                [expr {$centre + $strip_half}] $pad_high]
            via1_at $centre $gate_y
            dict lappend gate_points $gate $centre
        }

        # Take source and drain up to their tracks, or to the ring's upper side
        foreach side {left right} net [list $source $drain] {
            if {$side eq $diode} {
                continue
            }
            set strip [dict get $finger $side]
            if {$net eq $rail} {
                strip_to $finger $side $ury
                continue
            }
            set track_y [lindex $track_ys [lsearch -exact $above $net]]
            strip_to $finger $side [expr {$track_y + $half}]
            via1_at $strip $track_y
            dict lappend track_points $net $strip
        }
    }

    # Join each net that has tracks on both sides with a Metal3 riser
    foreach net $both riser $riser_xs {
        dict lappend gate_points $net $riser
        dict lappend track_points $net $riser
        set gate_y [lindex $gate_ys [lsearch -exact $below $net]]
        set track_y [lindex $track_ys [lsearch -exact $above $net]]
        via2_at $riser $gate_y
        via2_at $riser $track_y
        wire metal3 [list $riser $gate_y $riser $track_y]
    }

    # Draw and label the tracks
    set tracks [dict create]
    foreach {sources ys nets} [list $gate_points $gate_ys $below $track_points $track_ys $above] {
        foreach net $nets y $ys {
            set xs [dict get $sources $net]
            set rect [track metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
            if {![dict exists $tracks $net]} {
                net_label $net metal2 $rect [expr {$net in $ports}]
            }
            dict lappend tracks $net $rect
        }
    }
    return [dict create outer $outer tracks $tracks]
}

# Draw a row of individually wired fingers in one guard ring and return its
# outer box. A variable named as the second argument receives the outer box
# (outer) and a dict from each net to its Metal2 tracks (tracks), the gate
# track first for a net on both sides of the row.
proc laret::device_row {params {result_name ""}} {
    set p [device_row_check $params]
    set result [device_row_draw $p]
    if {$result_name ne ""} {
        upvar 1 $result_name drawn
        set drawn $result
    }
    return [dict get $result outer]
}
