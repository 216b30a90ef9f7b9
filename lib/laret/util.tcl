# Laret shared helpers

namespace eval laret {
    variable grid 0.005

    # Collect kit rules shared by the primitives
    variable rules [dict create \
        contact_surround 0.07 \
        via_size 0.20 \
        via_endcap 0.05 \
        track 0.30 \
        track_pitch 0.60 \
        ptap_width 0.78 \
        ntap_width 1.0 \
        ntap_well 0.62 \
        pmos_well 0.62 \
        gate_pad_offset 0.14 \
        gate_pad_height 0.16 \
        strip_offset 0.19 \
        strip_half 0.13 \
        diff_extension 0.34 \
        poly_extension 0.18 \
        wmin 0.30 \
        rppd_wmin 0.50 \
        rppd_lmin 0.50 \
        rppd_head 0.43 \
        rppd_space 0.48 \
        rppd_margin 0.60 \
        rppd_metal_inset 0.02 \
        rppd_cut_high 0.23 \
        rppd_pad_reach 0.20 \
        cmim_min 7.0 \
        cmim_max 75.0 \
        cmim_plate 0.60 \
        cmim_top_inset 0.20 \
        cmim_m5_space 0.60 \
        cmim_m5_bus 1.0 \
        cmim_tm1_bus 1.64 \
        cmim_tm1_space 1.64 \
        cmim_tm1_edge 1.0 \
        cmim_layer_gap 0.50 \
        cmim_strap 2.0 \
        topvia1_pad 0.62]

    variable devices [dict create \
        n {cell sg13_hv_nmos lmin 0.45 ring ptap rail VSS well 0} \
        p {cell sg13_hv_pmos lmin 0.40 ring ntap rail VDD well 1}]

    variable primitives {guard_ring cascode_mirror diff_pair rppd_string cmim_array device_row}
}

proc laret::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc laret::fail {proc_name key reason} {
    return -code error -errorcode [list LARET PARAM $key] \
        "laret::$proc_name: parameter $key $reason"
}

# Merge caller keys over defaults and reject unknown or missing ones
proc laret::merge_params {proc_name defaults required params} {
    if {[catch {dict size $params}]} {
        fail $proc_name params "must be a dict of key value pairs"
    }
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            fail $proc_name $key "is not known"
        }
    }
    set merged [dict merge $defaults $params]
    foreach key $required {
        if {[dict get $merged $key] eq ""} {
            fail $proc_name $key "is required"
        }
    }
    return $merged
}

proc laret::is_number {value} {
    return [string is double -strict $value]
}

proc laret::check_size {proc_name key value minimum} {
    if {![is_number $value] || $value < $minimum - 1e-9} {
        fail $proc_name $key "must be a number of at least $minimum"
    }
}

proc laret::check_origin {proc_name origin} {
    if {[catch {llength $origin} count] || $count != 2
            || ![is_number [lindex $origin 0]] || ![is_number [lindex $origin 1]]} {
        fail $proc_name origin "must be two numbers x y"
    }
}

proc laret::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc laret::set_box {llx lly urx ury} {
    box values [snap $llx]um [snap $lly]um [snap $urx]um [snap $ury]um
}

proc laret::paint_rect {layer rect} {
    set_box {*}$rect
    paint $layer
}

# Draw one via1 centred on a point with its Metal1 and Metal2 pads
proc laret::via1_at {x y} {
    set half [expr {[rule via_size] / 2.0}]
    set pad [expr {$half + [rule via_endcap]}]
    paint_rect via1 [list [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]]
    paint_rect metal1 [list [expr {$x - $half}] [expr {$y - $pad}] \
        [expr {$x + $half}] [expr {$y + $pad}]]
    paint_rect metal2 [list [expr {$x - $pad}] [expr {$y - $half}] \
        [expr {$x + $pad}] [expr {$y + $half}]]
}

# Draw a horizontal track at least two track widths long
proc laret::track {layer x0 x1 y} {
    set half [expr {[rule track] / 2.0}]
    set low [expr {min($x0, $x1) - $half}]
    set high [expr {max($x0, $x1) + $half}]
    set short [expr {2 * [rule track] - ($high - $low)}]
    if {$short > 0} {
        set low [expr {$low - $short / 2.0}]
        set high [expr {$high + $short / 2.0}]
    }
    set rect [list $low [expr {$y - $half}] $high [expr {$y + $half}]]
    paint_rect $layer $rect
    return $rect
}

proc laret::port_label {name layer rect} {
    set_box {*}$rect
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a generated cell with its lower left corner at x y, and stop if the
# kit drew a different outline (width height) than the routing expects
proc laret::place_generated {cell x y expected} {
    set_box $x $y $x $y
    set use [getcell $cell]
    set saved [units]
    units microns
    lassign [box values] x0 y0 x1 y1
    units {*}$saved
    set drawn [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    foreach want $expected got $drawn {
        if {abs($want - $got) > 0.004} {
            error "laret: $cell is $drawn um, expected $expected um"
        }
    }
    return $use
}

# Place one finger from the kit generator and flatten it in place
proc laret::finger {type w l gate_side x y} {
    variable devices
    set device [dict get $devices $type]
    set topc [expr {$gate_side eq "top"}]
    set botc [expr {$gate_side eq "bottom"}]
    set cell [magic::gencell_makecell sg13g2::[dict get $device cell] \
        w $w l $l nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 \
        topc $topc botc $botc doports 0]

    # Find the generated outline around the diffusion
    set ext [rule poly_extension]
    set pad_side [expr {[rule gate_pad_offset] + [rule gate_pad_height] \
        + [rule contact_surround]}]
    if {[dict get $device well]} {
        set well [rule pmos_well]
        set offset [list $well $well $well $well]
    } elseif {$gate_side eq "top"} {
        set offset [list 0 $ext 0 $pad_side]
    } else {
        set offset [list 0 $pad_side 0 $ext]
    }
    set width [expr {$l + 2 * [rule diff_extension]}]
    lassign $offset left bottom right top
    set expected [list [expr {$width + $left + $right}] \
        [expr {$w + $bottom + $top}]]
    set use [place_generated $cell [expr {$x - $left}] [expr {$y - $bottom}] $expected]

    # Flatten the finger so that the thick-oxide marker is generated once
    # over the whole cell rather than per subcell.
    flatten -doinplace $use

    # Return the finger geometry in um
    set centre [expr {$x + $width / 2.0}]
    set strip [expr {$l / 2.0 + [rule strip_offset]}]
    set inset [rule contact_surround]
    if {$gate_side eq "top"} {
        set pad_low [expr {$y + $w + [rule gate_pad_offset]}]
    } else {
        set pad_low [expr {$y - [rule gate_pad_offset] - [rule gate_pad_height]}]
    }
    set pad_half [expr {$l / 2.0 - 0.02}]
    return [dict create \
        centre $centre \
        diff [list $x $y [expr {$x + $width}] [expr {$y + $w}]] \
        left [expr {$centre - $strip}] \
        right [expr {$centre + $strip}] \
        strip_low [expr {$y + $inset}] \
        strip_high [expr {$y + $w - $inset}] \
        pad [list [expr {$centre - $pad_half}] $pad_low \
            [expr {$centre + $pad_half}] [expr {$pad_low + [rule gate_pad_height]}]]]
}

# Extend a finger's source or drain strip in Metal1 to a height
proc laret::strip_to {finger side y} {
    set x [dict get $finger $side]
    set half [rule strip_half]
    set low [expr {min($y, [dict get $finger strip_low])}]
    set high [expr {max($y, [dict get $finger strip_high])}]
    paint_rect metal1 [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
}

proc laret::is_net_name {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$} $name]
}

# Write a label as a port or as plain text, or not at all for an empty name
proc laret::net_label {name layer rect port} {
    if {$name eq ""} {
        return
    }
    if {$port} {
        port_label $name $layer $rect
    } else {
        set_box {*}$rect
        label $name c $layer
    }
}

# Check a primitive's labels dict and ports list against the labels it draws,
# and give the net of every drawn label and the list of ports. With distinct
# set, two labels may not name one net.
proc laret::check_labels {proc_name drawn labels ports distinct} {
    if {[catch {dict size $labels}]} {
        fail $proc_name labels "must be a dict of label and net name pairs"
    }
    set nets {}
    foreach name $drawn {
        dict set nets $name $name
    }
    dict for {name net} $labels {
        if {$name ni $drawn} {
            fail $proc_name labels "names $name, which is not one of the drawn labels $drawn"
        }
        if {$net ne "" && ![is_net_name $net]} {
            fail $proc_name labels "gives $name the net \"$net\", which is not a net name without spaces"
        }
        dict set nets $name $net
    }
    set named [lsearch -all -inline -not -exact [dict values $nets] ""]
    if {$distinct && [llength [lsort -unique $named]] != [llength $named]} {
        fail $proc_name labels "gives one net to two labels"
    }
    if {$ports eq "all"} {
        set ports $drawn
    }
    if {[catch {llength $ports}]} {
        fail $proc_name ports "must be a list of labels"
    }
    foreach name $ports {
        if {![dict exists $nets $name] || [dict get $nets $name] eq ""} {
            fail $proc_name ports "names $name, which is not a drawn label"
        }
    }
    return [list $nets $ports]
}

# Give the width and height of the outer box that a primitive would draw
# from these params, after the primitive's own checks, without drawing
proc laret::size {{primitive ""} args} {
    variable primitives
    if {$primitive eq ""} {
        fail size primitive "is required"
    }
    if {$primitive ni $primitives} {
        fail size primitive "must be one of $primitives"
    }
    if {[llength $args] != 1} {
        fail size params "must be one dict of parameters after the primitive"
    }
    set p [${primitive}_check [lindex $args 0]]
    lassign [${primitive}_extent $p] llx lly urx ury
    return [list [snap [expr {$urx - $llx}]] [snap [expr {$ury - $lly}]]]
}

# Check a ring name against the nets that a primitive labels
proc laret::check_ring_name {proc_name ring_name nets what} {
    if {$ring_name ne "" && ![is_net_name $ring_name]} {
        fail $proc_name ring_name "must be a name without spaces"
    }
    if {$ring_name ne "" && $ring_name in [dict values $nets]} {
        fail $proc_name ring_name "must differ from the nets of the $what"
    }
}

# Give the outer box of the ring around a primitive's frame
proc laret::frame_extent {p frame} {
    variable devices
    set ring [dict get $devices [dict get $p type] ring]
    set box [lmap key {llx lly urx ury} {dict get $frame $key}]
    return [guard_ring_extent [guard_ring_check [list type $ring box $box width [dict get $p ring]]]]
}
