# Laret guard ring

namespace eval laret {}

proc laret::guard_ring_defaults {} {
    return {type "" box "" width "" label ""}
}

proc laret::guard_ring_check {params} {
    set p [merge_params guard_ring [guard_ring_defaults] {type box} $params]

    # Check type and width
    switch -- [dict get $p type] {
        ptap {set minimum [rule ptap_width]}
        ntap {set minimum [rule ntap_width]}
        default {fail guard_ring type "must be ptap or ntap"}
    }
    if {[dict get $p width] eq ""} {
        dict set p width $minimum
    }
    check_size guard_ring width [dict get $p width] $minimum

    # Check the clear area
    set box [dict get $p box]
    set valid [expr {![catch {llength $box} count] && $count == 4}]
    if {$valid} {
        foreach value $box {
            if {![is_number $value]} {set valid 0}
        }
    }
    if {$valid} {
        lassign $box llx lly urx ury
        set valid [expr {$llx < $urx && $lly < $ury}]
    }
    if {!$valid} {
        fail guard_ring box "must be four numbers llx lly urx ury with llx < urx and lly < ury"
    }

    set label [dict get $p label]
    if {$label ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$} $label]} {
        fail guard_ring label "must be a net name without spaces"
    }
    return $p
}

# Give the outer box that a checked ring covers, its NWell included
proc laret::guard_ring_extent {p} {
    lassign [dict get $p box] llx lly urx ury
    set width [dict get $p width]
    set well [expr {[dict get $p type] eq "ptap" ? 0 : [rule ntap_well]}]
    set outer [list [expr {$llx - $width}] [expr {$lly - $width}] \
        [expr {$urx + $width}] [expr {$ury + $width}]]
    if {$well > 0} {
        lassign $outer ollx olly ourx oury
        set outer [list [expr {$ollx - $well}] [expr {$olly - $well}] \
            [expr {$ourx + $well}] [expr {$oury + $well}]]
    }
    return [lmap value $outer {snap $value}]
}

proc laret::guard_ring_draw {p} {
    lassign [dict get $p box] llx lly urx ury
    set width [dict get $p width]
    if {[dict get $p type] eq "ptap"} {
        set diff hvpsd
        set contact hvpsc
        set well 0
    } else {
        set diff hvnsd
        set contact hvnsc
        set well [rule ntap_well]
    }
    set outer [list [expr {$llx - $width}] [expr {$lly - $width}] \
        [expr {$urx + $width}] [expr {$ury + $width}]]
    lassign $outer ollx olly ourx oury

    # Paint well under the ring and the clear area
    if {$well > 0} {
        set outer [list [expr {$ollx - $well}] [expr {$olly - $well}] \
            [expr {$ourx + $well}] [expr {$oury + $well}]]
        paint_rect nwell $outer
    }

    # Paint tap diffusion and Metal1 on four sides
    set sides [list \
        [list $ollx $olly $ourx $lly] \
        [list $ollx $ury $ourx $oury] \
        [list $ollx $lly $llx $ury] \
        [list $urx $lly $ourx $ury]]
    foreach side $sides {
        paint_rect $diff $side
        paint_rect metal1 $side
    }

    # Paint contact strips, keeping the side strips clear of the corners
    # so that no two cut arrays meet closer than the contact spacing.
    set inset [rule contact_surround]
    set gap 0.2
    set strips [list \
        [list [expr {$ollx + $inset}] [expr {$olly + $inset}] \
            [expr {$ourx - $inset}] [expr {$lly - $inset}]] \
        [list [expr {$ollx + $inset}] [expr {$ury + $inset}] \
            [expr {$ourx - $inset}] [expr {$oury - $inset}]] \
        [list [expr {$ollx + $inset}] [expr {$lly + $gap}] \
            [expr {$llx - $inset}] [expr {$ury - $gap}]] \
        [list [expr {$urx + $inset}] [expr {$lly + $gap}] \
            [expr {$ourx - $inset}] [expr {$ury - $gap}]]]
    foreach strip $strips {
        paint_rect $contact $strip
    }

    # Label the ring at the middle of its lower side
    set label [dict get $p label]
    if {$label ne ""} {
        set middle [expr {($llx + $urx) / 2.0}]
        port_label $label metal1 [list [expr {$middle - 0.1}] $olly \
            [expr {$middle + 0.1}] $lly]
    }

    return [guard_ring_extent $p]
}

proc laret::guard_ring {params} {
    set p [guard_ring_check $params]
    return [guard_ring_draw $p]
}
