# REFP enhanced follower

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "refbuf_efp: drawing"
load refbuf_efp
box values 0 0 0 0

set gap 2.0
set span [expr {0.45 + 2 * [laret::rule diff_extension]}]
set step [expr {$span + 0.5}]
set half [expr {[laret::rule track] / 2.0}]

# Call laret::mirror by its short name, because the planted fault patch
# tests/faults/halve_n_followers.patch edits the M7:M2 call as it stands.
namespace import laret::mirror

# Floor plan, bottom up: MC1 (two rows), MC2, MB0:MB1, then the chain in two
# rows with M1 and M3:M4 below MB2/MB3, M7:M2 and M5:M6
lassign [laret::size cascode_mirror {type n w 2 l 1 ratio 1:29 cascode 0}] bias_width bias_height
lassign [laret::size cascode_mirror {type n w 10 wout 11 l 0.45 ratio 2:1 cascode 0}] m34_width m34_height
lassign [laret::size cascode_mirror {type p w 4 l 0.45 ratio 2:2 cascode 0}] m56_width m56_height
lassign [laret::size cascode_mirror {type p w 6 l 0.45 ratio 1:3 cascode 0}] m72_width m72_height
set cap_height [expr {2 * [laret::rule ptap_width] + 11.6}]
set m1_width [expr {2 * 1.62 + 1.2 + 14 * $span + 13 * 0.5}]
set m1_height [expr {2 * 1.62 + 12.05}]
set mb_width [expr {2 * 0.78 + 1.2 + 3 * $span + 2 * 0.5}]

set chain_y 0.0
set top_y [expr {$chain_y + $m1_height + $gap}]
set bias_y [expr {$chain_y - $gap - $bias_height}]
set mc2_y [expr {$bias_y - $gap - $cap_height}]
set mc1b_y [expr {$mc2_y - $gap - $cap_height}]
set mc1a_y [expr {$mc1b_y - $gap - $cap_height}]
set m34_x [expr {$m1_width + $gap}]
set m56_x [expr {$m34_x + $m34_width - $m56_width}]
set m72_x [expr {$m56_x - $gap - $m72_width}]

# Place the follower M1 with a dummy at each end in its own well tied to OUT
set ring 1.0
set llx [expr {1.62}]
set lly [expr {$chain_y + 1.62}]
set row_low [expr {$lly + 1.0}]
set d1_y [expr {$row_low + 10 + 0.45}]
set out_y [expr {$d1_y + 0.6}]
set urx [expr {$m1_width - 1.62}]
set ury [expr {$out_y + 1.0}]
set fingers [laret::finger_row p 10 0.45 bottom $llx $row_low 14]
set m1_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] \
    width $ring label OUT]]

# Tie both dummies to the ring
laret::tie_dummies $fingers 0.45 $llx $urx [expr {$row_low - 0.5}] $ury

# Join the gates to VG
set bar_y [laret::gate_bar $fingers 0.45 $row_low]
set gate_first [dict get [lindex $fingers 1] centre]
laret::via1_at [expr {$gate_first - 0.1}] $bar_y
set vg [laret::track metal2 -0.3 [expr {$gate_first - 0.1}] $bar_y]
laret::port_label VG metal2 [list -0.45 [lindex $vg 1] 0.0 [lindex $vg 3]]

# Take sources to the OUT track and drains to the d1 track
foreach finger [lrange $fingers 1 end-1] {
    laret::strip_to $finger left [expr {$out_y + $half}]
    laret::via1_at [dict get $finger left] $out_y
    laret::strip_to $finger right [expr {$d1_y + $half}]
    laret::via1_at [dict get $finger right] $d1_y
}
set out_x [expr {[dict get [lindex $fingers end] centre] - 0.025}]
laret::via1_at [expr {$llx - $ring / 2.0}] $out_y
laret::track metal2 [expr {$llx - $ring / 2.0}] $out_x $out_y
set d1_x [expr {$m1_width + $gap / 2.0}]
laret::track metal2 [dict get [lindex $fingers 1] right] $d1_x $d1_y

# Draw M3:M4 beside M1 and bring d1 across
lassign [mirror [list type n w 10 wout 11 l 0.45 ratio 2:1 origin [list $m34_x $chain_y] \
    labels {IIN d1 IOUT x5}]] m34 m34_in m34_out
laret::exit_track $m34 $m34_in $d1_x
laret::wire metal2 [list $d1_x $d1_y $d1_x $m34_in]

# Draw M5:M6 above M3:M4 and bring x5 up on the right
lassign [mirror [list type p w 4 l 0.45 ratio 2:2 origin [list $m56_x $top_y] \
    labels {IIN x5 IOUT x7}]] m56 m56_in m56_out
set x5_x [expr {[lindex $m34 2] + $gap / 2.0}]
laret::exit_track $m34 $m34_out $x5_x
laret::exit_track $m56 $m56_in $x5_x
laret::wire metal2 [list $x5_x $m34_out $x5_x $m56_in]

# Draw M7:M2 left of M5:M6 and join x7 in the gap between them
lassign [mirror [list type p w 6 l 0.45 ratio 1:3 origin [list $m72_x $top_y] \
    labels {IIN x7 IOUT ""}]] m72 m72_in m72_out
set x7_x [expr {[lindex $m56 0] - 0.5}]
laret::exit_track $m56 $m56_out $x7_x
laret::exit_track $m72 $m72_in $x7_x
laret::wire metal2 [list $x7_x $m56_out $x7_x $m72_in]

# Bring OUT down from M2 to the source track of M1 on Metal3
laret::exit_track $m72 $m72_out $out_x
laret::via2_at $out_x $m72_out cross
laret::via2_at $out_x $out_y cross
laret::wire metal3 [list $out_x $out_y $out_x $m72_out] 0.6

# Strap the VDD rings
laret::paint_rect metal1 [list [expr {[lindex $m72 2] - 1.0}] [expr {$top_y + 0.8}] \
    [expr {[lindex $m56 0] + 1.0}] [expr {$top_y + 1.4}]]

# Place MB2 and MB3 in their own ring left of M7:M2
set edge [laret::rule ptap_width]
set llx $edge
set lly [expr {$top_y + $edge}]
set row_low [expr {$lly + 1.0}]
set nb1_y [expr {$row_low + 6 + 0.45}]
set nb3_y [expr {$nb1_y + 0.6}]
set x7_y [expr {$nb3_y + 0.6}]
set urx [expr {$mb_width - $edge}]
set ury [expr {$x7_y + 1.0}]
set stack {}
foreach width {3 6 6} i {0 1 2} {
    lappend stack [laret::finger n $width 0.45 bottom \
        [expr {$llx + 0.6 + $i * $step}] $row_low]
}
set mb_ring [laret::guard_ring [list type ptap box [list $llx $lly $urx $ury] label VSS]]
lassign $stack mb2 mb3a mb3b

# Join the gates and tie the drain of MB2 to them
set mb_bar_y [laret::join_gates $stack 0.45 $row_low]
set bar_low [expr {$row_low - 0.5}]
set bar_high [expr {$row_low - [laret::rule gate_pad_offset]}]
laret::strip_to $mb2 right $bar_low
laret::paint_rect metal1 [list [dict get $mb2 centre] $bar_low \
    [expr {[dict get $mb2 right] + [laret::rule strip_half]}] $bar_high]

# Take sources to nb1 and nb3, and drains of MB3 to x7
laret::strip_to $mb2 left [expr {$nb1_y + $half}]
laret::via1_at [dict get $mb2 left] $nb1_y
foreach finger [list $mb3a $mb3b] {
    laret::strip_to $finger left [expr {$nb3_y + $half}]
    laret::via1_at [dict get $finger left] $nb3_y
    laret::strip_to $finger right [expr {$x7_y + $half}]
    laret::via1_at [dict get $finger right] $x7_y
}
set x7_left [expr {([lindex $mb_ring 2] + [lindex $m72 0]) / 2.0}]
laret::track metal2 [dict get $mb3a right] $x7_left $x7_y
laret::exit_track $m72 $m72_in $x7_left
laret::wire metal2 [list $x7_left $x7_y $x7_left $m72_in]

# Run the bias trunks on Metal3 down the left edge
set ibias_x -2.0
set nb1_x -3.0
set nb3_x -4.0
laret::via1_at [expr {[dict get $mb2 centre] - 0.1}] $mb_bar_y
foreach {y x from} [list $mb_bar_y $ibias_x [expr {[dict get $mb2 centre] - 0.1}] \
        $nb1_y $nb1_x [dict get $mb2 left] $nb3_y $nb3_x [dict get $mb3b left]] {
    laret::track metal2 $x $from $y
    laret::via2_at $x $y cross
}

# Draw MB0:MB1 under the chain
lassign [mirror [list type n w 2 l 1 ratio 1:29 origin [list 0 $bias_y] \
    labels {IIN nb1 IOUT nb3}]] bias bias_in bias_out
laret::exit_track $bias $bias_in $nb1_x
laret::via2_at $nb1_x $bias_in cross
laret::exit_track $bias $bias_out $nb3_x
laret::via2_at $nb3_x $bias_out cross

# Draw the capacitor rows, MC2 on IBIAS and MC1 on nb1, each gate bar taken
# left to its trunk
foreach {name y trunk} [list mc2 $mc2_y $ibias_x mc1b $mc1b_y $nb1_x mc1a $mc1a_y $nb1_x] {
    set cap [laret::cap_row n 10 5 12 [list 0 $y] 0.6]
    set cap_bar [dict get $cap bar_y]
    set tap_x [expr {[dict get [lindex [dict get $cap row] 0] centre] - 2.3}]
    laret::via1_at $tap_x $cap_bar
    laret::track metal2 $trunk $tap_x $cap_bar
    laret::via2_at $trunk $cap_bar cross
    set $name [dict get $cap outer]
    set ${name}_bar $cap_bar
}

# Draw the trunks and label IBIAS
laret::wire metal3 [list $ibias_x $mc2_bar $ibias_x $mb_bar_y] 0.4
laret::wire metal3 [list $nb1_x $mc1a_bar $nb1_x $nb1_y] 0.4
laret::wire metal3 [list $nb3_x $bias_out $nb3_x $nb3_y] 0.4
laret::port_label IBIAS metal3 [list [expr {$ibias_x - 0.2}] [expr {$top_y - 1.0}] \
    [expr {$ibias_x + 0.2}] [expr {$top_y - 0.6}]]

# Strap the VSS rings
laret::paint_rect metal1 [list [expr {$m34_x + 2.0}] [expr {$chain_y - $gap - 0.4}] \
    [expr {$m34_x + 3.0}] [expr {$chain_y + 0.4}]]
foreach {low high} [list $mc1a $mc1b $mc1b $mc2 $mc2 $bias] {
    foreach x {10.0 60.0} {
        laret::paint_rect metal1 [list $x [expr {[lindex $low 3] - 0.4}] \
            [expr {$x + 1.0}] [expr {[lindex $high 1] + 0.4}]]
    }
}
set strap_x -0.9
laret::paint_rect metal1 [list $strap_x [expr {$bias_y + 2.0}] [expr {$strap_x + 0.4}] \
    [expr {$top_y + 5.5}]]
foreach y [list [expr {$bias_y + 2.0}] [expr {$top_y + 5.0}]] {
    laret::paint_rect metal1 [list $strap_x $y 0.4 [expr {$y + 0.5}]]
}

# Write the layout
file mkdir build/gds
gds write build/gds/refbuf_efp.gds
puts "refbuf_efp: wrote build/gds/refbuf_efp.gds"
quit -noprompt
