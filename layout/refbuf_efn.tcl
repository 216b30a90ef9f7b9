# REFN enhanced follower

lappend auto_path [file normalize lib]
package require laret

set half [expr {[laret::rule track] / 2.0}]
set pitch [laret::rule track_pitch]

# Open the cell
puts "refbuf_efn: drawing"
load refbuf_efn
box values 0 0 0 0
set ptap [laret::rule ptap_width]
set ntap [expr {[laret::rule ntap_width] + [laret::rule ntap_well]}]
set space 1.0

# Draw the follower M1, four fingers of 8 um between two dummies
set l1 0.45
set llx $ptap
set lly $ptap
set row_low [expr {$lly + 1.0}]
set follower [laret::finger_row n 8 $l1 bottom $llx $row_low 6]
set out_y [expr {$row_low + 8 + 0.45}]
set d1_y [expr {$out_y + $pitch}]
set urx [laret::row_end $follower $l1]
set ury [expr {$d1_y + 1.0}]
set m1_ring [laret::guard_ring [list type ptap box [list $llx $lly $urx $ury] label VSS]]
laret::tie_dummies $follower $l1 $llx $urx [expr {$row_low - 0.5}] [expr {$d1_y + 0.5}]
set active [lrange $follower 1 end-1]

# Join the gates of M1 and bring VG out to the left
set bar_y [laret::gate_bar $follower $l1 $row_low]
set first [dict get [lindex $active 0] centre]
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

# Draw M5:M6, 1:1. The chain mirrors join their gates above the rows, so that
# no chain node runs on a Metal2 track beside a rail or beside the next node.
set m56_origin [list [expr {[lindex $m1_ring 2] + $space}] 0]
set m56_ring [laret::cascode_mirror [list type n w 1.5 l 0.45 ratio 1:1 cascode 0 \
    gate top origin $m56_origin labels {IIN x5 IOUT x7} ports VSS] m56]

# Draw M7:M2, 1:5, with a named ring
set m72_origin [list [expr {[lindex $m56_ring 2] + $space}] 0]
set m72_ring [laret::cascode_mirror [list type n w 1 l 0.45 ratio 1:5 cascode 0 \
    gate top origin $m72_origin labels {IIN x7 IOUT OUT} ports VSS ring_name M2M7] m72]

# Draw MR, one 10 um NMOS with its gate on top
set lr 10
set llx [expr {[lindex $m72_ring 2] + $space + $ptap}]
set lly $ptap
set row_low [expr {$lly + 1.0}]
set mr_row [laret::finger_row n 0.3 $lr top $llx $row_low 1]
set resistor [lindex $mr_row 0]
set mr_track [expr {$row_low - 0.45}]
set urx [laret::row_end $mr_row $lr]
set ury [expr {$row_low + 0.3 + 1.5}]
set mr_ring [laret::guard_ring [list type ptap box [list $llx $lly $urx $ury] label VSS]]
foreach side {left right} {
    laret::strip_to $resistor $side [expr {$mr_track - $half}]
    laret::stack_at [dict get $resistor $side] $mr_track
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
    gate top origin $m34_origin labels {IIN d1 IOUT x5} ports VDD] m34]

# Draw MB1 as two rows of seven fingers that face a shared x7 bar, with MB0 in the upper row
set lb 0.7
set wb 0.35
set llx [expr {[lindex $m34_ring 2] + $space + $ntap}]
set lly [expr {[tcl::mathfunc::max [lindex $m72_ring 3] [lindex $mr_ring 3]] + $space + $ntap}]
set row_low [expr {$lly + 1.0}]
set x7_y [expr {$row_low + $wb + 0.55}]
set upper_low [expr {$x7_y + 0.55}]
set lower [laret::finger_row p $wb $lb bottom $llx $row_low 9]
set upper [laret::finger_row p $wb $lb top $llx $upper_low 10]
set upper_bar_y [expr {$upper_low + $wb + 0.32}]
set ibias_y [expr {$upper_bar_y + 1.5 * $pitch}]
set urx [laret::row_end $upper $lb]
set ury [expr {max($ibias_y + 1.0, [lindex $m34_ring 1] + 1.0)}]
set mb_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] label VDD]]
set urx_bias $urx
set mb1 [concat [lrange $lower 1 7] [lrange $upper 1 7]]
set mb0 [lindex $upper 8]

# Tie the dummies to the ring, the one that ends the lower row below MB0
laret::tie_dummies $upper $lb $llx $urx [expr {$row_low - 0.5}] [expr {$ibias_y + 0.5}]
set reach [expr {$lb / 2.0 + [laret::rule strip_offset] + [laret::rule strip_half]}]
set lower_tie [dict get [lindex $lower end] centre]
laret::paint_rect metal1 [list [expr {$lower_tie - $reach}] [expr {$row_low - 0.5}] \
    $urx [expr {$row_low + $wb + 0.1}]]

# Join the MB sources on a VDD track over each row, tied to the ring at the right
# end. The source strips reach 0.1 um past their 0.35 um fingers towards x7, so
# that each via has the Metal1 area it needs and each track keeps the Metal2
# space to the b1 vias.
set lower_vdd_y [expr {$row_low + $wb - 0.05}]
set upper_vdd_y [expr {$upper_low + 0.05}]
foreach finger [lrange $lower 1 7] {
    laret::strip_to $finger right [expr {$lower_vdd_y + $half}]
    laret::via1_at [dict get $finger right] $lower_vdd_y
}
laret::via1_at $lower_tie $lower_vdd_y
laret::track metal2 [dict get [lindex $lower 1] right] $lower_tie $lower_vdd_y
foreach finger [concat [lrange $upper 1 7] [list $mb0]] {
    laret::strip_to $finger right [expr {$upper_vdd_y - $half}]
    laret::via1_at [dict get $finger right] $upper_vdd_y
}
set upper_tie [dict get [lindex $upper end] centre]
laret::via1_at $upper_tie $upper_vdd_y
laret::track metal2 [dict get [lindex $upper 1] right] $upper_tie $upper_vdd_y

# Join the MB1 drains on a narrow Metal1 x7 bar between the rows, which keeps it
# away from the ends of the MB1 gates on b1
foreach finger $mb1 {
    laret::strip_to $finger left $x7_y
}
set x7_left [dict get [lindex $lower 1] left]
laret::paint_rect metal1 [list [expr {$x7_left - [laret::rule strip_half]}] [expr {$x7_y - 0.1}] \
    [expr {[dict get [lindex $lower 7] left] + [laret::rule strip_half]}] [expr {$x7_y + 0.1}]]

# Draw the gate bars of both rows on b1
set mb_bar_y [laret::gate_bar $lower $lb $row_low]
laret::join_gates [lrange $upper 1 7] $lb [expr {$upper_low + $wb}] top
set link_x [dict get [lindex $upper 7] centre]
laret::stack_at $link_x $mb_bar_y
laret::stack_at $link_x $upper_bar_y
laret::wire metal3 [list $link_x $mb_bar_y $link_x $upper_bar_y]

# Draw MC, the 20 um by 10 um PMOS capacitor, as two fingers of 10 um, right of the bias row
set mc_x [expr {max([lindex $mr_ring 2], [lindex $mb_ring 2]) + $space}]
set mc [laret::cap_row p 10 10 2 [list $mc_x 0] 1.0]
set mc_ring [dict get $mc outer]
set capacitor [dict get $mc row]
set mc_bar_y [dict get $mc bar_y]
set mc_gate_x [dict get [lindex $capacitor 0] centre]
laret::stack_at $mc_gate_x $mc_bar_y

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
laret::stack_at [dict get $mb0 left] $ibias_y

# Bridge the VSS rings and the VDD rings
laret::bridge $m1_ring $m56_ring 0 0
laret::bridge $m56_ring $m72_ring 0 0
laret::bridge $m72_ring $mr_ring 0 0
laret::bridge $m34_ring $mb_ring [laret::rule ntap_well] [laret::rule ntap_well]
laret::bridge $mb_ring $mc_ring [laret::rule ntap_well] [laret::rule ntap_well]

# Route d1 from the M1 drains up across M3:M4 to its gate bar
set x [dict get [lindex $active 2] right]
laret::stack_at $x $d1_y
set y [dict get $m34 bar_y]
laret::check_on $x [dict get $m34 bar] "the M3:M4 gate bar" 0.21
laret::wire metal3 [list $x $d1_y $x $y]
laret::stack_at $x $y

# Route x5 from the M4 output down to the M5 input
set x [expr {([lindex [dict get $m56 in] 0] + [lindex [dict get $m56 in] 2]) / 2.0}]
set y [laret::track_y [dict get $m56 in]]
set target [dict get $m34 out]
laret::check_on $x $target "the M4 output track"
laret::riser $x $y [laret::track_y $target]

# Route x7 from the M6 output to the left end of the M7:M2 gate bar. The M6
# output has one drain, at the middle of its short track. The link rises over
# that drain and runs along the bar, so that it crosses no other net of the two
# mirrors. It runs 0.1 um below the bar's middle, where it clears the via of
# the x5 riser beside M6 by the Metal3 space.
lassign [dict get $m56 out] m6_x0 - m6_x1 -
set m6_x [expr {($m6_x0 + $m6_x1) / 2.0}]
set m6_y [laret::track_y [dict get $m56 out]]
set bar_x [expr {[lindex [dict get $m72 bar] 0] + 0.21}]
set link_y [expr {[dict get $m72 bar_y] - 0.1}]
laret::via2_at $m6_x $m6_y
laret::wire metal3 [list $m6_x $m6_y $m6_x $link_y $bar_x $link_y]
laret::stack_at $bar_x [dict get $m72 bar_y]

# Route x7 from the M7 input through the ring gap and up the first MB1 drain to
# the x7 bar
lassign [dict get $m72 in] m7_x0 - m7_x1 -
set x7_x [expr {($m7_x0 + $m7_x1) / 2.0}]
set m7_y [laret::track_y [dict get $m72 in]]
set jog_y [expr {[tcl::mathfunc::max [lindex $m72_ring 3] [lindex $mr_ring 3]] + $space / 2.0}]
laret::via2_at $x7_x $m7_y
laret::wire metal3 [list $x7_x $m7_y $x7_x $jog_y $x7_left $jog_y $x7_left $x7_y]
laret::stack_at $x7_left $x7_y

# Route OUT under the cell from the M1 sources to the M2 drains
set x [dict get [lindex $active 1] left]
set m2_x [expr {[lindex [dict get $m72 out] 2] - $half}]
set m2_y [laret::track_y [dict get $m72 out]]
set under [expr {-$space}]
laret::stack_at $x $out_y
laret::via2_at $m2_x $m2_y
laret::wire metal3 [list $x $out_y $x $under $m2_x $under $m2_x $m2_y]
laret::port_label OUT metal3 [list [expr {$x + 1.0}] [expr {$under - $half}] \
    [expr {$x + 1.6}] [expr {$under + $half}]]

# Route b1 from MR along the lower gate bar of MB1 to the gate of MC
set b1_x [dict get $resistor right]
if {$b1_x < $urx_bias} {
    error "refbuf_efn: b1 riser at $b1_x lies under the bias row"
}
laret::wire metal3 [list $link_x $mb_bar_y $b1_x $mb_bar_y $b1_x $mr_track $mc_gate_x $mr_track \
    $mc_gate_x $mc_bar_y]

# Route IBIAS from the MR source up to MB0
set ibias_x [dict get $resistor left]
laret::wire metal3 [list $ibias_x $mr_track $ibias_x $ibias_y [dict get $mb0 left] $ibias_y]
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
