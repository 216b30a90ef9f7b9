# REFP simple follower

lappend auto_path [file normalize lib]
package require laret

set half [expr {[laret::rule track] / 2.0}]
set pitch [laret::rule track_pitch]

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
set llx $ntap
set lly $ntap
set row_low [expr {$lly + 0.6}]
set row_high [expr {$row_low + 10}]
set capacitor [laret::finger_row p 10 $lc top $llx $row_low 18]
set urx [laret::row_end $capacitor $lc]
set ury [expr {$row_high + 1.0}]
set mc_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] label VDD]]

# Tie the sources and drains of MC to the lower side of its ring
foreach finger $capacitor {
    laret::strip_to $finger left $lly
    laret::strip_to $finger right $lly
}

# Join the gates of MC on one bar
set mc_bar_y [laret::join_gates $capacitor $lc $row_high top]

# Draw M2:MD, 1:36, above MC
set m2_origin [list 0 [expr {[lindex $mc_ring 3] + $space}]]
set m2_ring [laret::cascode_mirror [list type p w 8 l 1 ratio 1:36 cascode 0 \
    origin $m2_origin labels {IIN g2 IOUT OUT} ports VDD] m2]

# Draw MB0:MB1, 1:2, right of M2:MD and level with its top
set mb_params {type n w 2 l 2 ratio 1:2 cascode 0 labels {IIN IBIAS IOUT g2} ports VSS}
lassign [laret::size cascode_mirror $mb_params] - mb_height
set mb_origin [list [expr {[lindex $m2_ring 2] + $well_space}] [expr {[lindex $m2_ring 3] - $mb_height}]]
set mb_ring [laret::cascode_mirror [dict merge $mb_params [list origin $mb_origin]] mb]

# Draw M1 as two rows of 26 columns that face each other across a VSS and an
# OUT track, with a dummy at each end of each row, in one well tied to OUT
set l1 0.45
set llx $ntap
set lly [expr {[lindex $m2_ring 3] + $well_space + $ntap}]
set lower_low [expr {$lly + 1.0}]
set vss_y [expr {$lower_low + 10 + 0.45}]
set out_y [expr {$vss_y + $pitch}]
set upper_low [expr {$out_y + 0.45}]
set upper_high [expr {$upper_low + 10}]
set lower [laret::finger_row p 10 $l1 bottom $llx $lower_low 26]
set upper [laret::finger_row p 10 $l1 top $llx $upper_low 26]
set urx [laret::row_end $lower $l1]
set ury [expr {$upper_high + 1.0}]
set m1_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] label OUT]]

# Tie the dummy columns to the ring
laret::tie_dummies $lower $l1 $llx $urx [expr {$lower_low - 0.5}] [expr {$upper_high + 0.5}]

# Join the gates of each row on a bar
set lower_bar_y [laret::gate_bar $lower $l1 $lower_low]
set upper_bar_y [laret::gate_bar $upper $l1 $upper_high top]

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
set vg_x [expr {[dict get [lindex $lower 1] centre] - 0.1}]
laret::stack_at $vg_x $lower_bar_y cross
laret::stack_at $vg_x $upper_bar_y cross
laret::wire metal3 [list $vg_x $lower_bar_y $vg_x $upper_bar_y] 0.4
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
set side_lower [laret::finger_row p 10 $lc top $llx $side_lower_low 10]
set side_upper [laret::finger_row p 10 $lc bottom $llx $side_upper_low 10]
set urx [laret::row_end $side_lower $lc]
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
set pad_offset [laret::rule gate_pad_offset]
set side_bar_low [expr {$side_lower_low + 10 + $pad_offset}]
set side_bar_high [expr {$side_upper_low - $pad_offset}]
set side_bar_y [expr {($side_bar_low + $side_bar_high) / 2.0}]
laret::paint_rect metal1 [list \
    [expr {[dict get [lindex $side_lower 0] centre] - $lc / 2.0 + 0.02}] $side_bar_low \
    [expr {[dict get [lindex $side_lower end] centre] + $lc / 2.0 - 0.02}] $side_bar_high]

# Bring OUT down from M1 to the M2 drains on four Metal3 risers
set m2_step [expr {1 + 2 * [laret::rule diff_extension] + 0.5}]
set m2_out_low [expr {[lindex [dict get $m2 out] 0] + $half}]
set m2_out_y [laret::track_y [dict get $m2 out]]
foreach column {2 7 12 17} {
    set x [expr {$m2_out_low + ($column - 0.5) * $m2_step}]
    laret::via2_at $x $out_y cross
    laret::via2_at $x $m2_out_y cross
    laret::wire metal3 [list $x $m2_out_y $x $out_y] 0.6
}

# Join g2 from the MD input and the MB1 output in the gap between them
set g2_x [expr {([lindex $m2_ring 2] + [lindex $mb_ring 0]) / 2.0}]
set m2_in_y [laret::track_y [dict get $m2 in]]
set mb_out_y [laret::track_y [dict get $mb out]]
laret::exit_track $m2_ring $m2_in_y $g2_x
laret::exit_track $mb_ring $mb_out_y $g2_x
laret::wire metal2 [list $g2_x $m2_in_y $g2_x $mb_out_y]

# Carry g2 on up to the gate bar of the MC fingers beside M1
laret::via1_at $g2_x $side_bar_y
laret::wire metal2 [list $g2_x $mb_out_y $g2_x $side_bar_y]

# Drop g2 from the mirror gates to the gates of MC
set m2_bar_y [dict get $m2 bar_y]
set m2_bar_low [lindex [dict get $m2 bar] 0]
lassign [dict get $m2 riser] riser_x0 - riser_x1 -
set drop_x [expr {$m2_bar_low + (($riser_x0 + $riser_x1) / 2.0 - $m2_bar_low) / 2.0}]
laret::via1_at $drop_x $m2_bar_y
laret::via1_at $drop_x $mc_bar_y
laret::wire metal2 [list $drop_x $mc_bar_y $drop_x $m2_bar_y]

# Carry VSS from the end of the M1 drain track over MC on Metal3
set mb_side_y [expr {[lindex $mb_ring 3] - $ptap / 2.0}]
set mb_width [expr {[lindex $mb_ring 2] - [lindex $mb_ring 0]}]
set vss_x [lindex $drains end]
set vss_end [expr {[lindex $mb_ring 0] + 0.75 * $mb_width}]
laret::via2_at $vss_x $vss_y cross
laret::wire metal3 [list $vss_x $vss_y $vss_end $vss_y] 0.6

# Drop VSS to the upper side of the MB ring on three risers
foreach share {0.25 0.5 0.75} {
    set x [expr {[lindex $mb_ring 0] + $share * $mb_width}]
    laret::stack_at $x $mb_side_y cross
    laret::wire metal3 [list $x $mb_side_y $x $vss_y] 0.6
}

# Carry IBIAS out to the right edge and label it
set ibias_y [laret::track_y [dict get $mb in]]
set edge_x [expr {max([lindex $mc_ring 2], [lindex $side_ring 2]) - $half}]
set ibias [laret::exit_track $mb_ring $ibias_y $edge_x]
lassign $ibias - ibias_bottom ibias_high ibias_top
laret::port_label IBIAS metal2 [list [expr {$ibias_high - 0.45}] $ibias_bottom $ibias_high $ibias_top]

# Bridge the VDD rings of MC and M2:MD
laret::bridge $mc_ring $m2_ring $well $well
laret::bridge $m2_ring $side_ring $well $well

# Write the layout
file mkdir build/gds
gds write build/gds/refbuf_sfp.gds
puts "refbuf_sfp: wrote build/gds/refbuf_sfp.gds"
quit -noprompt
