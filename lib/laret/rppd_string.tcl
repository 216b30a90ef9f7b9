# Laret rppd resistor string

namespace eval laret {}

proc laret::rppd_string_defaults {} {
    return {w "" l "" units "" taps {} ring "" origin {0 0} labels {} ports all}
}

proc laret::rppd_string_check {params} {
    set p [merge_params rppd_string [rppd_string_defaults] {w l units} $params]

    # Check the unit size against the kit's rppd minima
    check_size rppd_string w [dict get $p w] [rule rppd_wmin]
    check_size rppd_string l [dict get $p l] [rule rppd_lmin]
    set units [dict get $p units]
    if {![string is integer -strict $units] || $units < 1} {
        fail rppd_string units "must be a whole number of 1 or more"
    }

    # Check that every tap names a join between two units
    set taps [dict get $p taps]
    if {$units > 1} {
        set reason "must be a list of joins from 1 to [expr {$units - 1}]"
    } else {
        set reason "must be empty for a single unit"
    }
    if {[catch {llength $taps}]} {
        fail rppd_string taps $reason
    }
    foreach tap $taps {
        if {![string is integer -strict $tap] || $tap < 1 || $tap > $units - 1} {
            fail rppd_string taps $reason
        }
    }
    dict set p taps [lsort -integer -unique [lmap tap $taps {expr {$tap}}]]

    if {[dict get $p ring] eq ""} {
        dict set p ring [rule ptap_width]
    }
    check_size rppd_string ring [dict get $p ring] [rule ptap_width]

    check_origin rppd_string [dict get $p origin]

    # Check the net names of the labels and the ports
    set drawn [concat T0 [lmap tap [dict get $p taps] {string cat T $tap}] T$units VSS]
    lassign [check_labels rppd_string $drawn [dict get $p labels] [dict get $p ports] 0] nets ports
    dict set p nets $nets
    dict set p ports $ports
    return $p
}

# Place one rppd unit from the kit generator, poly at x y, and flatten it
proc laret::rppd_unit {w l x y} {
    # Ask for single head contacts (bar 0), because the kit's rules refuse
    # bar contacts on rppd heads (CntB.h1).
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
        guard 0 bar 0 vias 0 doports 0]
    set expected [list $w [expr {$l + 2 * [rule rppd_head]}]]
    set use [place_generated $cell $x $y $expected]
    flatten -doinplace $use
}

# Frame the row of units and dummies of a checked string inside its ring
proc laret::rppd_string_frame {p} {
    dict with p {}
    set margin [rule rppd_margin]
    set pitch [expr {$w + [rule rppd_space]}]
    set length [expr {$l + 2 * [rule rppd_head]}]
    set count [expr {$units + 2}]
    set llx [expr {[lindex $origin 0] + $ring}]
    set lly [expr {[lindex $origin 1] + $ring}]
    set urx [expr {$llx + 2 * $margin + ($count - 1) * $pitch + $w}]
    set ury [expr {$lly + 2 * $margin + $length}]
    set bottom [expr {$lly + $margin}]
    set top [expr {$bottom + $length}]
    set lefts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lefts [expr {$llx + $margin + $i * $pitch}]
    }
    return [dict create llx $llx lly $lly urx $urx ury $ury bottom $bottom top $top lefts $lefts]
}

proc laret::rppd_string_extent {p} {
    set frame [rppd_string_frame $p]
    set box [lmap key {llx lly urx ury} {dict get $frame $key}]
    return [guard_ring_extent [guard_ring_check [list type ptap box $box width [dict get $p ring]]]]
}

proc laret::rppd_string_draw {p} {
    dict with p {}
    set frame [rppd_string_frame $p]
    dict with frame {}

    # Place the units, the dummies at both ends
    foreach x $lefts {
        rppd_unit $w $l $x $bottom
    }

    # Cover each head contact with a pad that reaches past the poly end
    set inset [rule rppd_metal_inset]
    set reach [rule rppd_pad_reach]
    set cut_high [rule rppd_cut_high]
    set pads [dict create \
        bottom [list [expr {$bottom - $reach}] [expr {$bottom + $cut_high}]] \
        top [list [expr {$top - $cut_high}] [expr {$top + $reach}]]]
    foreach x $lefts {
        foreach end {bottom top} {
            lassign [dict get $pads $end] y0 y1
            paint_rect metal1 [list [expr {$x + $inset}] $y0 [expr {$x + $w - $inset}] $y1]
        }
    }

    # Tie both heads of each dummy to the ring
    set first [lindex $lefts 0]
    set last [lindex $lefts end]
    foreach end {bottom top} {
        lassign [dict get $pads $end] y0 y1
        paint_rect metal1 [list $llx $y0 [expr {$first + $w - $inset}] $y1]
        paint_rect metal1 [list [expr {$last + $inset}] $y0 $urx $y1]
    }

    # Join the units in turn at the top and the bottom
    for {set join 1} {$join < $units} {incr join} {
        set end [expr {$join % 2 ? "top" : "bottom"}]
        lassign [dict get $pads $end] y0 y1
        set x0 [expr {[lindex $lefts $join] + $inset}]
        set x1 [expr {[lindex $lefts [expr {$join + 1}]] + $w - $inset}]
        paint_rect metal1 [list $x0 $y0 $x1 $y1]
        if {$join in $taps} {
            set middle [expr {($x0 + $x1) / 2.0}]
            net_label [dict get $nets T$join] metal1 [list [expr {$middle - 0.1}] $y0 \
                [expr {$middle + 0.1}] $y1] [expr {"T$join" in $ports}]
        }
    }

    # Label both ends of the string
    set end_last [expr {$units % 2 ? "top" : "bottom"}]
    foreach name [list T0 T$units] unit [list 1 $units] end [list bottom $end_last] {
        lassign [dict get $pads $end] y0 y1
        set x [lindex $lefts $unit]
        net_label [dict get $nets $name] metal1 \
            [list [expr {$x + $inset}] $y0 [expr {$x + $w - $inset}] $y1] [expr {$name in $ports}]
    }

    # Draw the ring that ties the dummies and the substrate, labelled as a
    # port by the ring itself or as plain text here
    set rail [dict get $nets VSS]
    set rail_port [expr {"VSS" in $ports}]
    set outer [guard_ring [list type ptap box [list $llx $lly $urx $ury] \
        width $ring label [expr {$rail_port ? $rail : ""}]]]
    if {!$rail_port} {
        set middle [expr {($llx + $urx) / 2.0}]
        net_label $rail metal1 [list [expr {$middle - 0.1}] [expr {$lly - $ring}] \
            [expr {$middle + 0.1}] $lly] 0
    }
    return $outer
}

proc laret::rppd_string {params} {
    set p [rppd_string_check $params]
    return [rppd_string_draw $p]
}
