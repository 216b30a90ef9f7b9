# REFN enhanced follower

lappend auto_path [file normalize lib]
package require laret

set gap 0.5
set margin 0.6
set half [expr {[laret::rule track] / 2.0}]
set pitch [laret::rule track_pitch]

# Draw one via2 centred on a point with its Metal2 and Metal3 pads
proc via2_at {x y} {
    set size [expr {[laret::rule via_size] / 2.0}]
    set pad [expr {$size + [laret::rule via_endcap]}]
    laret::paint_rect via2 [list [expr {$x - $size}] [expr {$y - $size}] \
        [expr {$x + $size}] [expr {$y + $size}]]
    laret::paint_rect metal2 [list [expr {$x - $pad}] [expr {$y - $pad}] \
        [expr {$x + $pad}] [expr {$y + $pad}]]
    laret::paint_rect metal3 [list [expr {$x - $pad}] [expr {$y - $pad}] \
        [expr {$x + $pad}] [expr {$y + $pad}]]
}

# Stack via1 and via2 on a Metal1 strip, with Metal2 large enough to stand alone
proc stack_at {x y} {
    laret::via1_at $x $y
    via2_at $x $y
    laret::paint_rect metal2 [list [expr {$x - 0.21}] [expr {$y - 0.21}] \
        [expr {$x + 0.21}] [expr {$y + 0.21}]]
}

# Paint a Manhattan wire through a list of points
proc wire {layer points} {
    global half
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} {
            break
        }
        laret::paint_rect $layer [list [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]]
    }
}

proc middle_of {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Place a row of fingers in columns from a left edge
proc finger_row {type w l gate_side llx y count} {
    global gap margin
    set span [expr {$l + 2 * [laret::rule diff_extension]}]
    set row {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$llx + $margin + $i * ($span + $gap)}]
        lappend row [laret::finger $type $w $l $gate_side $x $y]
    }
    return $row
}

# Tie the dummy fingers at both ends of a row to the ring beside them
proc tie_dummies {row l llx urx low high} {
    set reach [expr {$l / 2.0 + [laret::rule strip_offset] + [laret::rule strip_half]}]
    laret::paint_rect metal1 [list $llx $low [expr {[dict get [lindex $row 0] centre] + $reach}] $high]
    laret::paint_rect metal1 [list [expr {[dict get [lindex $row end] centre] - $reach}] $low $urx $high]
}

# Find the Metal2 tracks that a mirror draws, as y and the span of x on each
proc mirror_tracks {type w l ratio origin} {
    global gap margin pitch
    set device [dict get $laret::devices $type]
    set inset [expr {[laret::rule [dict get $device ring]_width] \
        + ([dict get $device well] ? [laret::rule ntap_well] : 0)}]
    lassign [laret::mirror_ratio $ratio] refs outs
    set kinds [concat dummy [laret::mirror_pattern $refs $outs] dummy]
    set llx [expr {[lindex $origin 0] + $inset}]
    set lly [expr {[lindex $origin 1] + $inset}]
    set span [expr {$l + 2 * [laret::rule diff_extension]}]
    set strip [expr {$l / 2.0 + [laret::rule strip_offset]}]
    set last [expr {[llength $kinds] - 1}]
    set inputs {}
    set outputs {}
    set ref 0
    foreach kind $kinds i [lsearch -all $kinds *] {
        set centre [expr {$llx + $margin + $span / 2.0 + $i * ($span + $gap)}]
        if {$kind eq "ref"} {
            lappend inputs [expr {$centre - $strip}]
            if {$ref == 0 || abs(2 * $i - $last) < abs(2 * $ref - $last)} {
                set ref $i
                set riser [expr {$centre + $strip + 0.55}]
            }
        } elseif {$kind eq "out"} {
            lappend outputs [expr {$centre - $strip}]
        }
    }
    set rail [expr {$lly + 1.0 + $w + 0.45}]
    return [dict create \
        in [list [expr {$rail + $pitch}] [tcl::mathfunc::min $riser {*}$inputs] \
            [tcl::mathfunc::max $riser {*}$inputs]] \
        out [list [expr {$rail + 2 * $pitch}] [tcl::mathfunc::min {*}$outputs] \
            [tcl::mathfunc::max {*}$outputs]]]
}

proc in_span {x track} {
    lassign $track y low high
    return [expr {$x >= $low - 1e-6 && $x <= $high + 1e-6}]
}

# Bridge two rings that face each other across a gap with Metal1
proc bridge {outer_a outer_b inset_a inset_b} {
    lassign $outer_a ax0 ay0 ax1 ay1
    lassign $outer_b bx0 by0 bx1 by1
    set ax0 [expr {$ax0 + $inset_a}]; set ay0 [expr {$ay0 + $inset_a}]
    set ax1 [expr {$ax1 - $inset_a}]; set ay1 [expr {$ay1 - $inset_a}]
    set bx0 [expr {$bx0 + $inset_b}]; set by0 [expr {$by0 + $inset_b}]
    set bx1 [expr {$bx1 - $inset_b}]; set by1 [expr {$by1 - $inset_b}]
    if {$ax1 <= $bx0} {
        set low [expr {max($ay0, $by0)}]
        set high [expr {min($ay1, $by1)}]
        laret::paint_rect metal1 [list [expr {$ax1 - 0.3}] $low [expr {$bx0 + 0.3}] $high]
    } else {
        set low [expr {max($ax0, $bx0)}]
        set high [expr {min($ax1, $bx1)}]
        laret::paint_rect metal1 [list $low [expr {$ay1 - 0.3}] $high [expr {$by0 + 0.3}]]
    }
}

# Open the cell
puts "refbuf_efn: drawing"
load refbuf_efn
box values 0 0 0 0
set ptap [laret::rule ptap_width]
set ntap [expr {[laret::rule ntap_width] + [laret::rule ntap_well]}]
set space 1.0

# Draw the follower M1, four fingers of 8 um between two dummies
set l1 0.45
set span1 [expr {$l1 + 2 * [laret::rule diff_extension]}]
set llx $ptap
set lly $ptap
set row_low [expr {$lly + 1.0}]
set follower [finger_row n 8 $l1 bottom $llx $row_low 6]
set out_y [expr {$row_low + 8 + 0.45}]
set d1_y [expr {$out_y + $pitch}]
set urx [expr {[dict get [lindex $follower end] centre] + $span1 / 2.0 + $margin}]
set ury [expr {$d1_y + 1.0}]
set m1_ring [laret::guard_ring [list type ptap box [list $llx $lly $urx $ury] label VSS]]
tie_dummies $follower $l1 $llx $urx [expr {$row_low - 0.5}] [expr {$d1_y + 0.5}]
set active [lrange $follower 1 end-1]

# Join the gates of M1 and bring VG out to the left
set first [dict get [lindex $active 0] centre]
set final [dict get [lindex $active end] centre]
laret::paint_rect metal1 [list [expr {$first - $l1 / 2.0 + 0.02}] [expr {$row_low - 0.5}] \
    [expr {$final + $l1 / 2.0 - 0.02}] [expr {$row_low - [laret::rule gate_pad_offset]}]]
set bar_y [expr {$row_low - 0.32}]
laret::via1_at $first $bar_y
set vg [laret::track metal2 -0.6 $first $bar_y]
lassign $vg - vg_low - vg_high
laret::port_label VG metal2 [list -0.75 $vg_low -0.15 $vg_high]

# Take the sources of M1 to OUT and the drains to d1
set sources {}
set drains {}
foreach finger $active {
    laret::strip_to $finger left [expr {$out_y + $half}]
    laret::via1_at [dict get $finger left] $out_y
    lappend sources [dict get $finger left]
    laret::strip_to $finger right [expr {$d1_y + $half}]
    laret::via1_at [dict get $finger right] $d1_y
    lappend drains [dict get $finger right]
}
laret::track metal2 [lindex $sources 0] [lindex $sources end] $out_y
laret::track metal2 [lindex $drains 0] [lindex $drains end] $d1_y
set m1_label [list [lindex $drains 0] [expr {$d1_y - $half}] [lindex $drains 1] [expr {$d1_y + $half}]]

# Draw M5:M6, 1:1
set m56_origin [list [expr {[lindex $m1_ring 2] + $space}] 0]
set m56_ring [laret::cascode_mirror [list type n w 1.5 l 0.45 ratio 1:1 cascode 0 \
    origin $m56_origin labels {IIN x5 IOUT x7} ports VSS]]
set m56 [mirror_tracks n 1.5 0.45 1:1 $m56_origin]

# Draw M7:M2, 1:5, with a named ring
set m72_origin [list [expr {[lindex $m56_ring 2] + $space}] 0]
set m72_ring [laret::cascode_mirror [list type n w 1 l 0.45 ratio 1:5 cascode 0 \
    origin $m72_origin labels {IIN x7 IOUT OUT} ports VSS ring_name M2M7]]
set m72 [mirror_tracks n 1 0.45 1:5 $m72_origin]

# Draw MR, one 10 um NMOS with its gate on top
set lr 10
set spanr [expr {$lr + 2 * [laret::rule diff_extension]}]
set llx [expr {[lindex $m72_ring 2] + $space + $ptap}]
set lly $ptap
set row_low [expr {$lly + 1.0}]
set resistor [lindex [finger_row n 0.3 $lr top $llx $row_low 1] 0]
set mr_track [expr {$row_low - 0.45}]
set urx [expr {$llx + $margin + $spanr + $margin}]
set ury [expr {$row_low + 0.3 + 1.5}]
set mr_ring [laret::guard_ring [list type ptap box [list $llx $lly $urx $ury] label VSS]]
foreach side {left right} {
    laret::strip_to $resistor $side [expr {$mr_track - $half}]
    stack_at [dict get $resistor $side] $mr_track
}
lassign [dict get $resistor pad] pad_x0 pad_y0 pad_x1 pad_y1
set mr_gate_x [dict get $resistor centre]
set mr_gate_y [expr {$pad_y1 + 0.3}]
laret::paint_rect metal1 [list [expr {$mr_gate_x - 0.5}] $pad_y0 [expr {$mr_gate_x + 0.5}] [expr {$mr_gate_y + 0.2}]]
laret::via1_at $mr_gate_x $mr_gate_y

# Draw M3:M4, 8:4, above M1 and M5:M6
set bottom_high [tcl::mathfunc::max [lindex $m1_ring 3] [lindex $m56_ring 3] [lindex $m72_ring 3]]
set m34_origin [list 0 [expr {$bottom_high + $space}]]
set m34_ring [laret::cascode_mirror [list type p w 2 l 0.4 ratio 8:4 cascode 0 \
    origin $m34_origin labels {IIN d1 IOUT x5} ports VDD]]
set m34 [mirror_tracks p 2 0.4 8:4 $m34_origin]

# Draw MB1 as two rows of seven fingers that face a shared x7 track, with MB0 in the upper row
set lb 0.7
set wb 0.35
set spanb [expr {$lb + 2 * [laret::rule diff_extension]}]
set llx [expr {[lindex $m34_ring 2] + $space + $ntap}]
set lly [expr {[tcl::mathfunc::max [lindex $m72_ring 3] [lindex $mr_ring 3]] + $space + $ntap}]
set row_low [expr {$lly + 1.0}]
set x7_y [expr {$row_low + $wb + 0.45}]
set vdd_y [expr {$x7_y + 2 * $pitch}]
set upper_low [expr {$vdd_y + 0.45}]
set lower [finger_row p $wb $lb bottom $llx $row_low 9]
set upper [finger_row p $wb $lb top $llx $upper_low 10]
set upper_bar_y [expr {$upper_low + $wb + 0.32}]
set ibias_y [expr {$upper_bar_y + 1.5 * $pitch}]
set urx [expr {[dict get [lindex $upper end] centre] + $spanb / 2.0 + $margin}]
set ury [expr {max($ibias_y + 1.0, [lindex $m34_ring 1] + 1.0)}]
set mb_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] label VDD]]
set urx_bias $urx
set mb1 [concat [lrange $lower 1 7] [lrange $upper 1 7]]
set mb0 [lindex $upper 8]

# Tie the dummies to the ring
set reach [expr {$lb / 2.0 + [laret::rule strip_offset] + [laret::rule strip_half]}]
laret::paint_rect metal1 [list $llx [expr {$row_low - 0.5}] \
    [expr {[dict get [lindex $upper 0] centre] + $reach}] [expr {$ibias_y + 0.5}]]
laret::paint_rect metal1 [list [expr {[dict get [lindex $lower end] centre] - $reach}] \
    [expr {$row_low - 0.5}] $urx [expr {$x7_y + 0.3}]]
laret::paint_rect metal1 [list [expr {[dict get [lindex $upper end] centre] - $reach}] \
    [expr {$row_low - 0.5}] $urx [expr {$ibias_y + 0.5}]]

# Join the MB sources on a VDD track between the rows
foreach finger [lrange $lower 1 7] {
    laret::strip_to $finger right [expr {$vdd_y + $half}]
}
foreach finger [concat [lrange $upper 1 7] [list $mb0]] {
    laret::strip_to $finger right [expr {$vdd_y - $half}]
}
set sources {}
foreach finger [concat [lrange $upper 1 7] [list $mb0]] {
    laret::via1_at [dict get $finger right] $vdd_y
    lappend sources [dict get $finger right]
}
set tie_x [dict get [lindex $upper 0] centre]
laret::via1_at $tie_x $vdd_y
laret::track metal2 $tie_x [lindex $sources end] $vdd_y

# Join the MB1 drains on x7
set drains {}
foreach finger $mb1 {
    laret::strip_to $finger left $x7_y
}
foreach finger [lrange $upper 1 7] {
    laret::via1_at [dict get $finger left] $x7_y
    lappend drains [dict get $finger left]
}
laret::track metal2 [lindex $drains 0] [lindex $drains end] $x7_y

# Draw the gate bars of both rows on b1
set mb_bar_y [expr {$row_low - 0.32}]
set bar_low [expr {[dict get [lindex $upper 1] centre] - $lb / 2.0 + 0.02}]
set bar_high [expr {[dict get [lindex $upper 7] centre] + $lb / 2.0 - 0.02}]
laret::paint_rect metal1 [list $bar_low [expr {$row_low - 0.5}] $bar_high \
    [expr {$row_low - [laret::rule gate_pad_offset]}]]
laret::paint_rect metal1 [list $bar_low [expr {$upper_low + $wb + [laret::rule gate_pad_offset]}] \
    $bar_high [expr {$upper_low + $wb + 0.5}]]
set link_x [dict get [lindex $upper 7] centre]
stack_at $link_x $mb_bar_y
stack_at $link_x $upper_bar_y
wire metal3 [list $link_x $mb_bar_y $link_x $upper_bar_y]

# Draw MC, the 20 um by 10 um PMOS capacitor, as two fingers of 10 um, right of the bias row
set lc 10
set llx [expr {max([lindex $mr_ring 2], [lindex $mb_ring 2]) + $space + $ntap}]
set lly $ntap
set row_low [expr {$lly + 1.0}]
set capacitor [finger_row p 10 $lc bottom $llx $row_low 2]
set spanc [expr {$lc + 2 * [laret::rule diff_extension]}]
set urx [expr {[dict get [lindex $capacitor end] centre] + $spanc / 2.0 + $margin}]
set ury [expr {$row_low + 10 + 1.0}]
set mc_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] label VDD]]
foreach finger $capacitor {
    laret::strip_to $finger left $ury
    laret::strip_to $finger right $ury
}
set mc_bar_y [expr {$row_low - 0.32}]
laret::paint_rect metal1 [list [expr {[dict get [lindex $capacitor 0] centre] - $lc / 2.0 + 0.02}] \
    [expr {$row_low - 0.5}] [expr {[dict get [lindex $capacitor end] centre] + $lc / 2.0 - 0.02}] \
    [expr {$row_low - [laret::rule gate_pad_offset]}]]
set mc_gate_x [dict get [lindex $capacitor 0] centre]
stack_at $mc_gate_x $mc_bar_y

# Tie the gate of MR to the VDD ring of MC
set mc_side_x [expr {[lindex $mc_ring 0] + [laret::rule ntap_well] + [laret::rule ntap_width] / 2.0}]
laret::via1_at $mc_side_x $mr_gate_y
laret::track metal2 $mr_gate_x $mc_side_x $mr_gate_y

# Make MB0 a diode and take its drain up to IBIAS
lassign [dict get $mb0 pad] pad_x0 pad_y0 pad_x1 pad_y1
laret::strip_to $mb0 left $pad_y0
laret::paint_rect metal1 [list [expr {[dict get $mb0 left] - [laret::rule strip_half]}] $pad_y0 \
    $pad_x1 $pad_y1]
laret::strip_to $mb0 left [expr {$ibias_y + $half}]
stack_at [dict get $mb0 left] $ibias_y

# Bridge the VSS rings and the VDD rings
bridge $m1_ring $m56_ring 0 0
bridge $m56_ring $m72_ring 0 0
bridge $m72_ring $mr_ring 0 0
bridge $m34_ring $mb_ring [laret::rule ntap_well] [laret::rule ntap_well]
bridge $mb_ring $mc_ring [laret::rule ntap_well] [laret::rule ntap_well]

# Route d1 from the M1 drains up to the M3 input
set x [dict get [lindex $active 2] right]
stack_at $x $d1_y
set target [dict get $m34 in]
if {![in_span $x $target]} {
    error "refbuf_efn: d1 riser at $x misses the M3 input track $target"
}
wire metal3 [list $x $d1_y $x [lindex $target 0]]
via2_at $x [lindex $target 0]

# Route x5 from the M4 output down to the M5 input
lassign [dict get $m56 in] y low high
set x $low
set target [dict get $m34 out]
if {![in_span $x $target]} {
    error "refbuf_efn: x5 riser at $x misses the M4 output track $target"
}
via2_at $x $y
wire metal3 [list $x $y $x [lindex $target 0]]
via2_at $x [lindex $target 0]

# Route x7 from the M6 output to the M7 input and the MB1 drains
lassign [dict get $m72 in] in_y in_low in_high
lassign [dict get $m56 out] y low high
set x7_x $in_low
via2_at $high $y
via2_at $x7_x $in_y
via2_at [dict get [lindex $mb1 0] left] $x7_y
wire metal3 [list $high $y $x7_x $y]
wire metal3 [list $x7_x $in_y $x7_x $x7_y [dict get [lindex $mb1 0] left] $x7_y]

# Route OUT under the cell from the M1 sources to the M2 drains
set x [dict get [lindex $active 1] left]
lassign [dict get $m72 out] y low high
set under [expr {-$space}]
stack_at $x $out_y
via2_at $high $y
wire metal3 [list $x $out_y $x $under $high $under $high $y]
laret::port_label OUT metal3 [list [expr {$x + 1.0}] [expr {$under - $half}] \
    [expr {$x + 1.6}] [expr {$under + $half}]]

# Route b1 from MR along the lower gate bar of MB1 to the gate of MC
set b1_x [dict get $resistor right]
if {$b1_x < $urx_bias} {
    error "refbuf_efn: b1 riser at $b1_x lies under the bias row"
}
wire metal3 [list $link_x $mb_bar_y $b1_x $mb_bar_y $b1_x $mr_track $mc_gate_x $mr_track \
    $mc_gate_x $mc_bar_y]

# Route IBIAS from the MR source up to MB0
set ibias_x [dict get $resistor left]
wire metal3 [list $ibias_x $mr_track $ibias_x $ibias_y [dict get $mb0 left] $ibias_y]
laret::port_label IBIAS metal3 [list [expr {$ibias_x + 1.0}] [expr {$ibias_y - $half}] \
    [expr {$ibias_x + 1.6}] [expr {$ibias_y + $half}]]

# Label the inner nets
laret::set_box {*}$m1_label
label d1 c metal2
laret::set_box [expr {$b1_x - 0.1}] [expr {$mr_track - 0.1}] [expr {$b1_x + 0.1}] [expr {$mr_track + 0.1}]
label b1 c metal3

# Write the layout
file mkdir build/gds
gds write build/gds/refbuf_efn.gds
puts "refbuf_efn: wrote build/gds/refbuf_efn.gds"
quit -noprompt
