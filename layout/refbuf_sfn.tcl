# REFN simple follower

lappend auto_path [file normalize lib]
package require laret

# Size the follower and the bypass capacitor
set m1_fingers 16
set m1_width 9.5
set l1 0.45
set mc_fingers 6
set mc_width 10
set lc 5

set half [expr {[laret::rule track] / 2.0}]
set pitch [laret::rule track_pitch]
set ptap [laret::rule ptap_width]
set ntap [expr {[laret::rule ntap_width] + [laret::rule ntap_well]}]
set space 1.0
set channel 2.4

# Open the cell
puts "refbuf_sfn: drawing"
load refbuf_sfn
box values 0 0 0 0

# Draw the sink M2 and its diode MD, 1:21
set m2_ring [laret::cascode_mirror [list type n w 2 l 1 ratio 1:21 cascode 0 \
    origin {0 0} labels {IIN g2 IOUT OUT} ports {VSS IOUT}] m2]

# Draw MB0:MB1, 1:2, beside it
set mb_origin [list [expr {[lindex $m2_ring 2] + $space}] 0]
set mb_ring [laret::cascode_mirror [list type p w 1 l 2 ratio 1:2 cascode 0 \
    origin $mb_origin labels {IIN IBIAS IOUT g2} ports {VDD IIN}] mb]

# Draw the follower M1 above the sink, between two dummies
set row_bottom [expr {max([lindex $m2_ring 3], [lindex $mb_ring 3]) + $channel}]
set llx $ptap
set lly [expr {$row_bottom + $ptap}]
set row_low [expr {$lly + 1.0}]
set follower [laret::finger_row n $m1_width $l1 bottom $llx $row_low [expr {$m1_fingers + 2}]]
set out_y [expr {$row_low + $m1_width + 0.45}]
set vdd_y [expr {$out_y + $pitch}]
set urx [laret::row_end $follower $l1]
set ury [expr {$vdd_y + 1.0}]
set m1_ring [laret::guard_ring [list type ptap box [list $llx $lly $urx $ury] label VSS]]
laret::tie_dummies $follower $l1 $llx $urx [expr {$row_low - 0.5}] [expr {$vdd_y + 0.5}]
set active [lrange $follower 1 end-1]

# Take the sources of M1 to OUT and the drains to VDD
foreach finger $active {
    laret::strip_to $finger left [expr {$out_y + $half}]
    laret::via1_at [dict get $finger left] $out_y
    laret::strip_to $finger right [expr {$vdd_y + $half}]
    laret::via1_at [dict get $finger right] $vdd_y
}
laret::track metal2 [dict get [lindex $active 0] left] [dict get [lindex $active end] left] $out_y

# Join the gates of M1 and bring VG out to the left edge
set bar_y [laret::gate_bar $follower $l1 $row_low]
set first [dict get [lindex $active 0] centre]
laret::via1_at $first $bar_y
set vg [laret::track metal2 -0.6 $first $bar_y]
laret::port_label VG metal2 [list -0.75 [lindex $vg 1] -0.15 [lindex $vg 3]]

# Draw the bypass capacitor MC right of M1, gates on g2 and plates on VSS
set mc_origin [list [expr {[lindex $m1_ring 2] + $space}] $row_bottom]
set mc [laret::cap_row n $mc_width $lc $mc_fingers $mc_origin 1.0]
set mc_ring [dict get $mc outer]
set capacitor [dict get $mc row]
set mc_y [dict get $mc bar_y]

# Bridge the VSS rings
laret::bridge $m2_ring $m1_ring 0 0
laret::bridge $m1_ring $mc_ring 0 0

# Route OUT from the M1 sources down to the M2 drains
lassign [dict get $m2 out] out_x0 out_low out_x1 out_high
set m2_out_y [expr {($out_low + $out_high) / 2.0}]
set x ""
foreach finger $active {
    set left [dict get $finger left]
    if {$left >= $out_x0 + 0.25 && $left <= $out_x1 - 0.25} {
        set x $left
        break
    }
}
if {$x eq ""} {
    error "refbuf_sfn: no M1 source lies over the M2 output track"
}
laret::riser $x $out_y $m2_out_y

# Route g2 in the channel from the M2 input to the MB1 output and the MC gate
set g2_y [expr {[lindex $m2_ring 3] + $channel / 2.0}]
lassign [dict get $m2 in] in_x0 in_y0 in_x1 in_y1
set in_x [expr {$in_x0 + 0.25}]
set in_y [expr {($in_y0 + $in_y1) / 2.0}]
lassign [dict get $mb out] mb_x0 mb_y0 mb_x1 mb_y1
set mb_x [expr {$mb_x0 + 0.25}]
set mb_y [expr {($mb_y0 + $mb_y1) / 2.0}]
set mc_x [dict get [lindex $capacitor 0] centre]
laret::via2_at $in_x $in_y
laret::via2_at $mb_x $mb_y
laret::stack_at $mc_x $mc_y
laret::wire metal3 [list $in_x $in_y $in_x $g2_y $mb_x $g2_y $mb_x $mb_y]
laret::wire metal3 [list $mc_x $mc_y $mc_x $g2_y]
if {$mc_x <= $in_x || $mc_x >= $mb_x} {
    error "refbuf_sfn: the MC gate riser at $mc_x leaves the g2 channel wire"
}

# Route VDD from the M1 drains over MC and down to the MB ring
set ring_x [expr {[lindex $mb_ring 2] - [laret::rule ntap_well] - [laret::rule ntap_width] / 2.0}]
set ring_y [expr {[lindex $mb_ring 3] - [laret::rule ntap_well] - [laret::rule ntap_width] / 2.0}]
if {$ring_x <= [lindex $mc_ring 2] + 0.5} {
    error "refbuf_sfn: the VDD riser at $ring_x falls on the MC ring"
}
laret::track metal2 [dict get [lindex $active 0] right] $ring_x $vdd_y
laret::via2_at $ring_x $vdd_y
laret::stack_at $ring_x $ring_y
laret::wire metal3 [list $ring_x $vdd_y $ring_x $ring_y]

# Label the inner net
laret::set_box [expr {$in_x - 0.1}] [expr {$g2_y - 0.1}] [expr {$in_x + 0.1}] [expr {$g2_y + 0.1}]
label g2 c metal3

# Write the layout
file mkdir build/gds
gds write build/gds/refbuf_sfn.gds
puts "refbuf_sfn: wrote build/gds/refbuf_sfn.gds"
quit -noprompt
