# Laret cascode current mirror

namespace eval laret {}

proc laret::cascode_mirror_defaults {} {
    return {type "" w "" l "" ratio "" lc "" ring "" origin {0 0} cascode 1
        wout "" labels {} ports all ring_name "" gate bottom}
}

# Read a ratio N (1:N), A:B or A:B:C... as the reference finger count and
# the list of output finger counts
proc laret::mirror_ratio {ratio} {
    if {[string is integer -strict $ratio] && $ratio >= 1} {
        return [list 1 $ratio]
    }
    if {[regexp {^[0-9]+(:[0-9]+)+$} $ratio]} {
        set counts [lmap count [split $ratio :] {scan $count %d}]
        if {[tcl::mathfunc::min {*}$counts] >= 1} {
            return [list [lindex $counts 0] [lrange $counts 1 end]]
        }
    }
    fail cascode_mirror ratio "must be a whole number of 1 or more, or A:B or A:B:C... with whole numbers of 1 or more"
}

# Order the active columns as a mirror image about the middle column. Each
# half spreads its references evenly among its outputs, and a kind with an
# odd count puts one finger in the middle. With several outputs the kinds are
# ref, out1, out2 and so on.
proc laret::mirror_pattern {refs outs} {
    if {[llength $outs] > 1} {
        return [mirror_pattern_outputs $refs $outs]
    }
    set middle {}
    if {$refs % 2} {
        lappend middle ref
    }
    if {$outs % 2} {
        lappend middle out
    }
    set half_refs [expr {$refs / 2}]
    set total [expr {$half_refs + $outs / 2}]
    set half {}
    set placed 0
    for {set i 1} {$i <= $total} {incr i} {
        if {(2 * $i * $half_refs + $total) / (2 * $total) > $placed} {
            lappend half ref
            incr placed
        } else {
            lappend half out
        }
    }
    return [concat $half $middle [lreverse $half]]
}

# Spread half of each kind evenly over one half, always placing the kind
# furthest behind its share, and put one finger of each odd kind in the middle
proc laret::mirror_pattern_outputs {refs outs} {
    set kinds [list ref]
    set counts [list $refs]
    set index 0
    foreach count $outs {
        lappend kinds out[incr index]
        lappend counts $count
    }
    set middle {}
    set halves {}
    foreach kind $kinds count $counts {
        if {$count % 2} {
            lappend middle $kind
        }
        lappend halves [expr {$count / 2}]
    }
    set total [tcl::mathfunc::max 1 [expr [join $halves +]]]
    set placed [lrepeat [llength $kinds] 0]
    set half {}
    for {set position 1} {$position <= [expr [join $halves +]]} {incr position} {
        set best -1
        set behind 0.0
        foreach kind $kinds share $halves done $placed {
            set lag [expr {double($share) * $position / $total - $done}]
            if {$done < $share && ($best < 0 || $lag > $behind + 1e-9)} {
                set best [lsearch -exact $kinds $kind]
                set behind $lag
            }
        }
        lappend half [lindex $kinds $best]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return [concat $half $middle [lreverse $half]]
}

proc laret::cascode_mirror_check {params} {
    variable devices
    set p [merge_params cascode_mirror [cascode_mirror_defaults] \
        {type w l ratio} $params]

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
    if {[dict get $p cascode] ni {0 1}} {
        fail cascode_mirror cascode "must be 0 or 1"
    }
    if {[dict get $p cascode] && [dict get $p lc] eq ""} {
        fail cascode_mirror lc "is required"
    }
    if {[dict get $p lc] ne ""} {
        check_size cascode_mirror lc [dict get $p lc] $lmin
    }
    if {[dict get $p gate] ni {bottom top}} {
        fail cascode_mirror gate "must be bottom or top"
    }
    if {[dict get $p gate] eq "top" && [dict get $p cascode]} {
        fail cascode_mirror gate "must be bottom with the cascode row"
    }
    lassign [mirror_ratio [dict get $p ratio]] refs outs
    dict set p refs $refs
    dict set p outs $outs
    if {[llength $outs] == 1} {
        dict set p output_names IOUT
    } else {
        set index 0
        dict set p output_names [lmap count $outs {string cat IOUT [incr index]}]
    }
    if {[dict get $p wout] eq ""} {
        dict set p wout [dict get $p w]
    }
    check_size cascode_mirror wout [dict get $p wout] [rule wmin]
    set ring_min [rule [dict get $device ring]_width]
    if {[dict get $p ring] eq ""} {
        dict set p ring $ring_min
    }
    check_size cascode_mirror ring [dict get $p ring] $ring_min

    check_origin cascode_mirror [dict get $p origin]

    # Check the net names of the labels and the ports
    set drawn [list [dict get $device rail] IIN {*}[dict get $p output_names]]
    if {[dict get $p cascode]} {
        lappend drawn VCASC
    }
    lassign [check_labels cascode_mirror $drawn [dict get $p labels] [dict get $p ports] 1] nets ports
    dict set p nets $nets
    dict set p ports $ports
    check_ring_name cascode_mirror [dict get $p ring_name] $nets mirror
    return $p
}

# Lay out the columns, the channel tracks and the ring box of a checked mirror
proc laret::cascode_mirror_frame {p} {
    variable devices
    dict with p {}
    set device [dict get $devices $type]
    set well [expr {[dict get $device well] ? [rule ntap_well] : 0}]
    set pitch [rule track_pitch]
    set count_outputs [llength $outs]

    # Order the columns, a dummy at each end, and note each output's index
    set pattern [mirror_pattern $refs $outs]
    set kinds [concat dummy [lmap kind $pattern {expr {[string match out* $kind] ? "out" : $kind}}] dummy]
    set slots [concat -1 [lmap kind $pattern {
        expr {$kind eq "out" ? 0 : [string match out* $kind] ? [string range $kind 3 end] - 1 : -1}
    }] -1]
    set widths {}
    foreach kind $kinds {
        lappend widths [expr {$kind eq "out" ? $wout : $w}]
    }
    lset widths 0 [lindex $widths 1]
    lset widths end [lindex $widths end-1]
    set wmax [expr {max($w, $wout)}]

    # Space the finger columns
    set gap 0.5
    set margin 0.6
    set lmax [expr {$cascode ? max($l, $lc) : $l}]
    set span [expr {$lmax + 2 * [rule diff_extension]}]
    set step [expr {$span + $gap}]
    set count [llength $kinds]
    set last [expr {$count - 1}]
    set llx [expr {[lindex $origin 0] + $ring + $well}]
    set lly [expr {[lindex $origin 1] + $ring + $well}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$llx + $margin + $span / 2.0 + $i * $step}]
    }

    # Take the input riser beside the reference nearest the middle
    set ref 0
    foreach i [lsearch -all $kinds ref] {
        if {$ref == 0 || abs(2 * $i - $last) < abs(2 * $ref - $last)} {
            set ref $i
        }
    }

    # Stack the output tracks under the row and the gate bar over it. The
    # row keeps at least 1 um from the ring below, as in the channel form.
    if {$gate eq "top"} {
        set mirror_low [expr {$lly + max(1.0, 0.9 + ($count_outputs - 1) * $pitch)}]
        set out_ys {}
        for {set j 0} {$j < $count_outputs} {incr j} {
            lappend out_ys [expr {$mirror_low - 0.45 - $j * $pitch}]
        }
        set mirror_high [expr {$mirror_low + $wmax}]
        set bar_low [expr {$mirror_high + [rule gate_pad_offset] + [rule gate_pad_height] - 0.04}]
        set in_y [expr {$bar_low + [rule track] / 2.0}]
        set top [expr {$bar_low + [rule track]}]
        set rail_y ""
        set urx [expr {[lindex $centres end] + $span / 2.0 + $margin}]
        set ury [expr {$top + 1.0}]
        set frame {}
        foreach name {kinds slots widths lmax span centres last ref llx lly urx ury
                mirror_low mirror_high bar_low rail_y in_y out_ys top} {
            dict set frame $name [set $name]
        }
        return $frame
    }

    # Stack the rows and channel tracks. Several references share a track
    # for their cascode sources, and each output has its own tail and output
    # tracks.
    set mirror_low [expr {$lly + 1.0}]
    set mirror_high [expr {$mirror_low + $wmax}]
    set rail_y [expr {$mirror_high + 0.45}]
    set in_y [expr {$rail_y + $pitch}]
    set next_y [expr {$in_y + $pitch}]
    set ref_mid_y ""
    set mid_ys {}
    if {$cascode} {
        if {$refs > 1} {
            set ref_mid_y $next_y
            set next_y [expr {$next_y + $pitch}]
        }
        for {set j 0} {$j < $count_outputs} {incr j} {
            lappend mid_ys $next_y
            set next_y [expr {$next_y + $pitch}]
        }
    }
    set out_ys {}
    for {set j 0} {$j < $count_outputs} {incr j} {
        lappend out_ys $next_y
        set next_y [expr {$next_y + $pitch}]
    }
    set top [expr {$next_y - $pitch}]
    if {$cascode} {
        set cascode_low [expr {$top + 0.45}]
        set cascode_high [expr {$cascode_low + $wmax}]
        set top $cascode_high
    }
    set urx [expr {[lindex $centres end] + $span / 2.0 + $margin}]
    set ury [expr {$top + 1.0}]

    set frame {}
    foreach name {kinds slots widths lmax span centres last ref llx lly urx ury
            mirror_low rail_y in_y ref_mid_y mid_ys out_ys top cascode_high} {
        if {[info exists $name]} {
            dict set frame $name [set $name]
        }
    }
    return $frame
}

proc laret::cascode_mirror_extent {p} {
    return [frame_extent $p [cascode_mirror_frame $p]]
}

# Draw a mirror's guard ring as its rail, label the rail on the lower side
# and write the ring's name on the upper side
proc laret::mirror_ring {p box} {
    variable devices
    dict with p {}
    lassign $box llx lly urx ury
    set device [dict get $devices $type]
    set rail [dict get $device rail]
    set outer [guard_ring [list type [dict get $device ring] box $box width $ring label ""]]
    set middle [expr {($llx + $urx) / 2.0}]
    net_label [dict get $nets $rail] metal1 [list [expr {$middle - 0.1}] \
        [expr {$lly - $ring}] [expr {$middle + 0.1}] $lly] [expr {$rail in $ports}]
    if {$ring_name ne ""} {
        net_label $ring_name metal1 [list [expr {$middle - 0.1}] $ury \
            [expr {$middle + 0.1}] [expr {$ury + $ring}]] 0
    }
    return $outer
}

proc laret::cascode_mirror_draw {p} {
    variable devices
    if {[dict get $p gate] eq "top"} {
        return [cascode_mirror_draw_top $p]
    }
    dict with p {}
    set frame [cascode_mirror_frame $p]
    dict with frame {}
    set device [dict get $devices $type]
    set rail [dict get $device rail]
    set half [expr {[rule track] / 2.0}]
    set count_outputs [llength $outs]

    # Place mirror and cascode fingers
    set mirror {}
    set cascode_row {}
    foreach centre $centres width $widths {
        lappend mirror [finger $type $width $l bottom \
            [expr {$centre - $l / 2.0 - [rule diff_extension]}] $mirror_low]
        if {$cascode} {
            lappend cascode_row [finger $type $width $lc top \
                [expr {$centre - $lc / 2.0 - [rule diff_extension]}] \
                [expr {$cascode_high - $width}]]
        }
    }

    # Draw the guard ring as the rail
    set outer [mirror_ring $p [list $llx $lly $urx $ury]]

    # Tie each dummy column to the ring
    set reach [expr {$lmax / 2.0 + [rule strip_offset] + [rule strip_half]}]
    set block_low [expr {$mirror_low - 0.5}]
    set block_high [expr {$top + 0.5}]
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
    if {$cascode} {
        set cascode_bar [list [expr {$first - $lc / 2.0 + 0.02}] \
            [expr {$cascode_high + [rule gate_pad_offset]}] \
            [expr {$final + $lc / 2.0 - 0.02}] $block_high]
        paint_rect metal1 $cascode_bar
    }

    # Connect sources and drains of the active fingers
    set inputs {}
    set ref_tail {}
    set outputs [lrepeat $count_outputs {}]
    set tails [lrepeat $count_outputs {}]
    for {set i 1} {$i < $last} {incr i} {
        set lower [lindex $mirror $i]
        set kind [lindex $kinds $i]
        set slot [lindex $slots $i]
        strip_to $lower right [expr {$rail_y + $half}]
        via1_at [dict get $lower right] $rail_y

        # Take the drain straight to its track without a cascode
        if {!$cascode} {
            set y [expr {$kind eq "ref" ? $in_y : [lindex $out_ys $slot]}]
            strip_to $lower left [expr {$y + $half}]
            via1_at [dict get $lower left] $y
            if {$kind eq "ref"} {
                lappend inputs [dict get $lower left]
            } else {
                lset outputs $slot [concat [lindex $outputs $slot] [dict get $lower left]]
            }
            continue
        }

        # Join mirror drain and cascode source on the column's tail height
        set upper [lindex $cascode_row $i]
        if {$kind eq "ref"} {
            set mid_y [expr {$refs > 1 ? $ref_mid_y : [lindex $mid_ys 0]}]
        } else {
            set mid_y [lindex $mid_ys $slot]
        }
        strip_to $lower left [expr {$mid_y + $half}]
        strip_to $upper left [expr {$mid_y - $half}]
        set x0 [expr {min([dict get $lower left], [dict get $upper left])}]
        set x1 [expr {max([dict get $lower left], [dict get $upper left])}]
        paint_rect metal1 [list [expr {$x0 - [rule strip_half]}] [expr {$mid_y - $half}] \
            [expr {$x1 + [rule strip_half]}] [expr {$mid_y + $half}]]

        if {$kind eq "ref"} {
            strip_to $upper right [expr {$in_y - $half}]
            via1_at [dict get $upper right] $in_y
            lappend inputs [dict get $upper right]
            if {$refs > 1} {
                via1_at [dict get $upper left] $mid_y
                lappend ref_tail [dict get $upper left]
            }
        } else {
            set out_y [lindex $out_ys $slot]
            strip_to $upper right [expr {$out_y - $half}]
            via1_at [dict get $upper right] $out_y
            via1_at [dict get $upper left] $mid_y
            lset tails $slot [concat [lindex $tails $slot] [dict get $upper left]]
            lset outputs $slot [concat [lindex $outputs $slot] [dict get $upper right]]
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
    set riser_rect [list [expr {$riser - $half}] [expr {$bar_y - 0.15}] \
        [expr {$riser + $half}] [expr {$in_y + $half}]]
    paint_rect metal2 $riser_rect
    set input [track metal2 [tcl::mathfunc::min $riser {*}$inputs] \
        [tcl::mathfunc::max $riser {*}$inputs] $in_y]

    # Draw the tail and output tracks
    if {[llength $ref_tail]} {
        track metal2 [tcl::mathfunc::min {*}$ref_tail] [tcl::mathfunc::max {*}$ref_tail] $ref_mid_y
    }
    set output_rects {}
    for {set j 0} {$j < $count_outputs} {incr j} {
        if {$cascode} {
            set tail [lindex $tails $j]
            track metal2 [tcl::mathfunc::min {*}$tail] [tcl::mathfunc::max {*}$tail] [lindex $mid_ys $j]
        }
        set xs [lindex $outputs $j]
        lappend output_rects [track metal2 [tcl::mathfunc::min {*}$xs] \
            [tcl::mathfunc::max {*}$xs] [lindex $out_ys $j]]
    }

    # Label the nets
    net_label [dict get $nets IIN] metal2 $input [expr {"IIN" in $ports}]
    foreach name $output_names rect $output_rects {
        net_label [dict get $nets $name] metal2 $rect [expr {$name in $ports}]
    }
    if {$cascode} {
        net_label [dict get $nets VCASC] metal1 $cascode_bar [expr {"VCASC" in $ports}]
    }

    # Give the tracks, the gate bar and the input riser as rectangles
    set tracks [dict create outer $outer in $input out [lindex $output_rects 0] \
        outs $output_rects rail_y $rail_y bar_y $bar_y bar $gate_bar riser $riser_rect \
        vcasc [expr {$cascode ? $cascode_bar : ""}]]
    return $tracks
}

# Draw a mirror without cascode whose gate bar lies above the row. The
# sources run straight down into the ring and the output tracks lie under
# the row, so the gate net carries no Metal2 track beside the rail.
proc laret::cascode_mirror_draw_top {p} {
    variable devices
    dict with p {}
    set frame [cascode_mirror_frame $p]
    dict with frame {}
    set device [dict get $devices $type]
    set rail [dict get $device rail]
    set half [expr {[rule track] / 2.0}]
    set count_outputs [llength $outs]

    # Place the fingers level at their gate side
    set mirror {}
    foreach centre $centres width $widths {
        lappend mirror [finger $type $width $l top \
            [expr {$centre - $l / 2.0 - [rule diff_extension]}] [expr {$mirror_high - $width}]]
    }

    # Draw the guard ring as the rail
    set outer [mirror_ring $p [list $llx $lly $urx $ury]]

    # Tie each dummy column to the ring
    set reach [expr {$lmax / 2.0 + [rule strip_offset] + [rule strip_half]}]
    set block_low [expr {$mirror_low - 0.5}]
    paint_rect metal1 [list $llx $block_low [expr {[lindex $centres 0] + $reach}] $top]
    paint_rect metal1 [list [expr {[lindex $centres end] - $reach}] $block_low $urx $top]

    # Join the gates on a bar that overlaps the tops of their pads, so that it
    # keeps 0.33 um rather than 0.21 um from the ends of the source and output
    # strips. The bar also reaches over a reference drain at the left end.
    set bar_left [expr {[lindex $centres 1] - $l / 2.0 + 0.02}]
    if {[lindex $kinds 1] eq "ref"} {
        set bar_left [expr {[dict get [lindex $mirror 1] left] - [rule strip_half]}]
    }
    set gate_bar [list $bar_left $bar_low [expr {[lindex $centres end-1] + $l / 2.0 - 0.02}] $top]
    paint_rect metal1 $gate_bar

    # Take sources into the ring, reference drains up into the gate bar and
    # output drains down to their tracks
    set outputs [lrepeat $count_outputs {}]
    for {set i 1} {$i < $last} {incr i} {
        set finger [lindex $mirror $i]
        strip_to $finger right $lly
        if {[lindex $kinds $i] eq "ref"} {
            # Fill between the drain and the gate pad, where a Metal1 notch
            # would otherwise stay under the bar
            strip_to $finger left $bar_low
            paint_rect metal1 [list [expr {[dict get $finger left] - [rule strip_half]}] \
                [expr {$mirror_high + [rule gate_pad_offset]}] \
                [expr {[dict get $finger centre] + $l / 2.0 - 0.02}] $bar_low]
            continue
        }
        set slot [lindex $slots $i]
        set y [lindex $out_ys $slot]
        strip_to $finger left [expr {$y - $half}]
        via1_at [dict get $finger left] $y
        lset outputs $slot [concat [lindex $outputs $slot] [dict get $finger left]]
    }

    # Land the input on the gate bar beside the reference nearest the middle
    set landing [expr {[dict get [lindex $mirror $ref] right] + 0.55}]
    via1_at $landing $in_y
    set input [track metal2 $landing $landing $in_y]

    # Draw the output tracks
    set output_rects {}
    for {set j 0} {$j < $count_outputs} {incr j} {
        set xs [lindex $outputs $j]
        lappend output_rects [track metal2 [tcl::mathfunc::min {*}$xs] \
            [tcl::mathfunc::max {*}$xs] [lindex $out_ys $j]]
    }

    # Label the nets
    net_label [dict get $nets IIN] metal2 $input [expr {"IIN" in $ports}]
    foreach name $output_names rect $output_rects {
        net_label [dict get $nets $name] metal2 $rect [expr {$name in $ports}]
    }

    return [dict create outer $outer in $input out [lindex $output_rects 0] \
        outs $output_rects rail_y "" bar_y $in_y bar $gate_bar riser "" vcasc ""]
}

# Draw a mirror and return its outer box. A variable named as the second
# argument receives the outer box, the Metal2 rectangles of the input and
# output tracks (in, out, and outs with one for each output), the heights of
# the rail track and the gate bar (rail_y, bar_y), the Metal1 rectangles of the
# mirror gate bar (bar) and of the cascode gate bar (vcasc, empty without the
# cascode row) and the Metal2 rectangle of the input riser (riser). With gate
# top, in is the short landing on the gate bar, and rail_y and riser are empty.
proc laret::cascode_mirror {params {tracks_name ""}} {
    set p [cascode_mirror_check $params]
    set tracks [cascode_mirror_draw $p]
    if {$tracks_name ne ""} {
        upvar 1 $tracks_name result
        set result $tracks
    }
    return [dict get $tracks outer]
}

# Draw a mirror without its cascode row, with the rail as its only port
# unless the params name others, and give its outer box with the heights of
# its input and output tracks
proc laret::mirror {params} {
    variable devices
    if {[catch {dict size $params}]} {
        fail mirror params "must be a dict of key value pairs"
    }
    set rail VSS
    if {[dict exists $params type] && [dict exists $devices [dict get $params type]]} {
        set rail [dict get $devices [dict get $params type] rail]
    }
    set outer [cascode_mirror [dict merge [list cascode 0 ports $rail] $params] tracks]
    return [list $outer [track_y [dict get $tracks in]] [track_y [dict get $tracks out]]]
}

namespace eval laret {
    namespace export mirror
}
