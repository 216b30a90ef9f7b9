# REFP simple follower

lappend auto_path [file normalize lib]
package require laret

set gap 0.5
set margin 0.6
set half [expr {[laret::rule track] / 2.0}]
set pitch [laret::rule track_pitch]

# Draw one via2 centred on a point, with its Metal2 pad along a track and its
# Metal3 pad along a riser
proc via2_at {x y} {
    set cut [expr {[laret::rule via_size] / 2.0}]
    set pad [expr {$cut + [laret::rule via_endcap]}]
    laret::paint_rect via2 [list [expr {$x - $cut}] [expr {$y - $cut}] \
        [expr {$x + $cut}] [expr {$y + $cut}]]
    laret::paint_rect metal2 [list [expr {$x - $pad}] [expr {$y - $cut}] \
        [expr {$x + $pad}] [expr {$y + $cut}]]
    laret::paint_rect metal3 [list [expr {$x - $cut}] [expr {$y - $pad}] \
        [expr {$x + $cut}] [expr {$y + $pad}]]
}

# Stack via1 and via2 on a Metal1 strip, with Metal2 large enough to stand alone
proc stack_at {x y} {
    laret::via1_at $x $y
    via2_at $x $y
    laret::paint_rect metal2 [list [expr {$x - 0.21}] [expr {$y - 0.21}] \
        [expr {$x + 0.21}] [expr {$y + 0.21}]]
}

# Draw a vertical wire of a given width
proc riser {layer x y0 y1 {width 0.3}} {
    set side [expr {$width / 2.0}]
    laret::paint_rect $layer [list [expr {$x - $side}] [expr {min($y0, $y1) - $side}] \
        [expr {$x + $side}] [expr {max($y0, $y1) + $side}]]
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

# Find the tracks and the gate bar that a mirror without cascode draws, each
# as y and the span of x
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
    set centres {}
    set inputs {}
    set outputs {}
    set ref 0
    foreach kind $kinds i [lsearch -all $kinds *] {
        set centre [expr {$llx + $margin + $span / 2.0 + $i * ($span + $gap)}]
        lappend centres $centre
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
    set row_low [expr {$lly + 1.0}]
    set rail [expr {$row_low + $w + 0.45}]
    return [dict create \
        in [list [expr {$rail + $pitch}] [tcl::mathfunc::min $riser {*}$inputs] \
            [tcl::mathfunc::max $riser {*}$inputs]] \
        out [list [expr {$rail + 2 * $pitch}] [tcl::mathfunc::min {*}$outputs] \
            [tcl::mathfunc::max {*}$outputs]] \
        bar [list [expr {$row_low - 0.32}] [expr {[lindex $centres 1] - $l / 2.0 + 0.02}] \
            [expr {[lindex $centres end-1] + $l / 2.0 - 0.02}]] \
        riser $riser]
}

# Carry a mirror track out of its ring on Metal2 to a point outside
proc exit_track {outer y x} {
    set centre [expr {([lindex $outer 0] + [lindex $outer 2]) / 2.0}]
    set inner [expr {$x < $centre ? $centre + 1.0 : $centre - 1.0}]
    laret::track metal2 $x $inner $y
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
puts "refbuf_sfp: drawing"
load refbuf_sfp
box values 0 0 0 0
set ptap [laret::rule ptap_width]
set well [laret::rule ntap_well]
set ntap [expr {[laret::rule ntap_width] + $well}]
set space 1.0

# Keep NWells of different nets 2 um apart, because NW.b1 asks 1.8 um where the
# deck runs its connectivity rules.
set well_space 2.0

# Draw eighteen fingers of MC, 10 um by 5 um, with their gates on top
set lc 5
set spanc [expr {$lc + 2 * [laret::rule diff_extension]}]
set llx $ntap
set lly $ntap
set row_low [expr {$lly + 0.6}]
set row_high [expr {$row_low + 10}]
set capacitor [finger_row p 10 $lc top $llx $row_low 18]
set urx [expr {[dict get [lindex $capacitor end] centre] + $spanc / 2.0 + $margin}]
set ury [expr {$row_high + 1.0}]
set mc_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] label VDD]]

# Tie the sources and drains of MC to the lower side of its ring
foreach finger $capacitor {
    laret::strip_to $finger left $lly
    laret::strip_to $finger right $lly
}

# Join the gates of MC on one bar
set mc_bar_y [expr {$row_high + 0.32}]
laret::paint_rect metal1 [list [expr {[dict get [lindex $capacitor 0] centre] - $lc / 2.0 + 0.02}] \
    [expr {$row_high + [laret::rule gate_pad_offset]}] \
    [expr {[dict get [lindex $capacitor end] centre] + $lc / 2.0 - 0.02}] [expr {$row_high + 0.5}]]

# Draw M2:MD, 1:36, above MC
set m2_origin [list 0 [expr {[lindex $mc_ring 3] + $space}]]
set m2_ring [laret::cascode_mirror [list type p w 8 l 1 ratio 1:36 cascode 0 \
    origin $m2_origin labels {IIN g2 IOUT OUT} ports VDD]]
set m2 [mirror_tracks p 8 1 1:36 $m2_origin]

# Draw MB0:MB1, 1:2, right of M2:MD and level with its top
set mb_height [expr {2 * $ptap + 1.0 + 2 + 0.45 + 2 * $pitch + 1.0}]
set mb_origin [list [expr {[lindex $m2_ring 2] + $well_space}] [expr {[lindex $m2_ring 3] - $mb_height}]]
set mb_ring [laret::cascode_mirror [list type n w 2 l 2 ratio 1:2 cascode 0 \
    origin $mb_origin labels {IIN IBIAS IOUT g2} ports VSS]]
set mb [mirror_tracks n 2 2 1:2 $mb_origin]

# Draw M1 as two rows of 26 columns that face each other across a VSS and an
# OUT track, with a dummy at each end of each row, in one well tied to OUT
set l1 0.45
set span1 [expr {$l1 + 2 * [laret::rule diff_extension]}]
set llx $ntap
set lly [expr {[lindex $m2_ring 3] + $well_space + $ntap}]
set lower_low [expr {$lly + 1.0}]
set vss_y [expr {$lower_low + 10 + 0.45}]
set out_y [expr {$vss_y + $pitch}]
set upper_low [expr {$out_y + 0.45}]
set upper_high [expr {$upper_low + 10}]
set lower [finger_row p 10 $l1 bottom $llx $lower_low 26]
set upper [finger_row p 10 $l1 top $llx $upper_low 26]
set urx [expr {[dict get [lindex $lower end] centre] + $span1 / 2.0 + $margin}]
set ury [expr {$upper_high + 1.0}]
set m1_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] label OUT]]

# Tie the dummy columns to the ring
set reach [expr {$l1 / 2.0 + [laret::rule strip_offset] + [laret::rule strip_half]}]
set block_low [expr {$lower_low - 0.5}]
set block_high [expr {$upper_high + 0.5}]
laret::paint_rect metal1 [list $llx $block_low \
    [expr {[dict get [lindex $lower 0] centre] + $reach}] $block_high]
laret::paint_rect metal1 [list [expr {[dict get [lindex $lower end] centre] - $reach}] \
    $block_low $urx $block_high]

# Join the gates of each row on a bar
set first [dict get [lindex $lower 1] centre]
set final [dict get [lindex $lower end-1] centre]
set bar_left [expr {$first - $l1 / 2.0 + 0.02}]
set bar_right [expr {$final + $l1 / 2.0 - 0.02}]
set pad_offset [laret::rule gate_pad_offset]
laret::paint_rect metal1 [list $bar_left $block_low $bar_right [expr {$lower_low - $pad_offset}]]
laret::paint_rect metal1 [list $bar_left [expr {$upper_high + $pad_offset}] $bar_right $block_high]
set lower_bar_y [expr {$lower_low - 0.32}]
set upper_bar_y [expr {$upper_high + 0.32}]

# Run each source strip and each drain strip through the gap between the rows
set sources {}
set drains {}
foreach low [lrange $lower 1 end-1] high [lrange $upper 1 end-1] {
    laret::strip_to $low left [expr {$out_y + $half}]
    laret::strip_to $high left [expr {$out_y - $half}]
    laret::via1_at [dict get $low left] $out_y
    lappend sources [dict get $low left]
    laret::strip_to $low right [expr {$vss_y + $half}]
    laret::strip_to $high right [expr {$vss_y - $half}]
    laret::via1_at [dict get $low right] $vss_y
    lappend drains [dict get $low right]
}

# Tie the OUT track to the ring and draw the VSS track
set ring_x [expr {$llx - [laret::rule ntap_width] / 2.0}]
laret::via1_at $ring_x $out_y
laret::track metal2 $ring_x [lindex $sources end] $out_y
laret::track metal2 [lindex $drains 0] [lindex $drains end] $vss_y

# Join the two gate bars on Metal3 and bring VG out to the left edge
set vg_x [expr {$first - 0.1}]
stack_at $vg_x $lower_bar_y
stack_at $vg_x $upper_bar_y
riser metal3 $vg_x $lower_bar_y $upper_bar_y 0.4
set vg [laret::track metal2 [expr {[lindex $m1_ring 0] + $half}] $vg_x $lower_bar_y]
lassign $vg vg_low vg_bottom - vg_top
laret::port_label VG metal2 [list $vg_low $vg_bottom [expr {$vg_low + 0.45}] $vg_top]

# Draw the other twenty fingers of MC right of M1, in two rows whose gates face
# each other across one bar
set llx [expr {[lindex $m1_ring 2] + $well_space + $ntap}]
set lly [expr {[lindex $m1_ring 1] + $ntap}]
set ury [expr {[lindex $m1_ring 3] - $ntap}]
set side_lower_low [expr {$lly + 1.0}]
set side_upper_low [expr {$ury - 1.0 - 10}]
set side_lower [finger_row p 10 $lc top $llx $side_lower_low 10]
set side_upper [finger_row p 10 $lc bottom $llx $side_upper_low 10]
set urx [expr {[dict get [lindex $side_lower end] centre] + $spanc / 2.0 + $margin}]
set side_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] label VDD]]

# Tie the sources and drains of each row to the nearer side of the ring
foreach finger $side_lower {
    laret::strip_to $finger left $lly
    laret::strip_to $finger right $lly
}
foreach finger $side_upper {
    laret::strip_to $finger left $ury
    laret::strip_to $finger right $ury
}

# Join the gates of both rows on the bar between them
set side_bar_low [expr {$side_lower_low + 10 + $pad_offset}]
set side_bar_high [expr {$side_upper_low - $pad_offset}]
set side_bar_y [expr {($side_bar_low + $side_bar_high) / 2.0}]
laret::paint_rect metal1 [list \
    [expr {[dict get [lindex $side_lower 0] centre] - $lc / 2.0 + 0.02}] $side_bar_low \
    [expr {[dict get [lindex $side_lower end] centre] + $lc / 2.0 - 0.02}] $side_bar_high]

# Bring OUT down from M1 to the M2 drains on four Metal3 risers
set m2_step [expr {1 + 2 * [laret::rule diff_extension] + $gap}]
lassign [dict get $m2 out] m2_out_y m2_out_low m2_out_high
foreach column {2 7 12 17} {
    set x [expr {$m2_out_low + ($column - 0.5) * $m2_step}]
    via2_at $x $out_y
    via2_at $x $m2_out_y
    riser metal3 $x $m2_out_y $out_y 0.6
}

# Join g2 from the MD input and the MB1 output in the gap between them
set g2_x [expr {([lindex $m2_ring 2] + [lindex $mb_ring 0]) / 2.0}]
set m2_in_y [lindex [dict get $m2 in] 0]
set mb_out_y [lindex [dict get $mb out] 0]
exit_track $m2_ring $m2_in_y $g2_x
exit_track $mb_ring $mb_out_y $g2_x
riser metal2 $g2_x $m2_in_y $mb_out_y

# Carry g2 on up to the gate bar of the MC fingers beside M1
laret::via1_at $g2_x $side_bar_y
riser metal2 $g2_x $mb_out_y $side_bar_y

# Drop g2 from the mirror gates to the gates of MC
lassign [dict get $m2 bar] m2_bar_y m2_bar_low m2_bar_high
set drop_x [expr {$m2_bar_low + ([dict get $m2 riser] - $m2_bar_low) / 2.0}]
laret::via1_at $drop_x $m2_bar_y
laret::via1_at $drop_x $mc_bar_y
riser metal2 $drop_x $mc_bar_y $m2_bar_y

# Carry VSS from the end of the M1 drain track over MC on Metal3
set mb_side_y [expr {[lindex $mb_ring 3] - $ptap / 2.0}]
set mb_width [expr {[lindex $mb_ring 2] - [lindex $mb_ring 0]}]
set vss_x [lindex $drains end]
set vss_end [expr {[lindex $mb_ring 0] + 0.75 * $mb_width}]
via2_at $vss_x $vss_y
laret::paint_rect metal3 [list [expr {$vss_x - 0.3}] [expr {$vss_y - 0.3}] \
    [expr {$vss_end + 0.3}] [expr {$vss_y + 0.3}]]

# Drop VSS to the upper side of the MB ring on three risers
foreach share {0.25 0.5 0.75} {
    set x [expr {[lindex $mb_ring 0] + $share * $mb_width}]
    stack_at $x $mb_side_y
    riser metal3 $x $mb_side_y $vss_y 0.6
}

# Carry IBIAS out to the right edge and label it
set ibias_y [lindex [dict get $mb in] 0]
set edge_x [expr {max([lindex $mc_ring 2], [lindex $side_ring 2]) - $half}]
set ibias [exit_track $mb_ring $ibias_y $edge_x]
lassign $ibias - ibias_bottom ibias_high ibias_top
laret::port_label IBIAS metal2 [list [expr {$ibias_high - 0.45}] $ibias_bottom $ibias_high $ibias_top]

# Bridge the VDD rings of MC and M2:MD
bridge $mc_ring $m2_ring $well $well
bridge $m2_ring $side_ring $well $well

# Write the layout
file mkdir build/gds
gds write build/gds/refbuf_sfp.gds
puts "refbuf_sfp: wrote build/gds/refbuf_sfp.gds"
quit -noprompt
