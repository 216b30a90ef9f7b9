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

# Draw one via2 centred on a point with its Metal2 and Metal3 pads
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

# Draw a vertical wire of a given width
proc riser {layer x y0 y1 {width 0.3}} {
    set side [expr {$width / 2.0}]
    laret::paint_rect $layer [list [expr {$x - $side}] [expr {min($y0, $y1) - $side}] \
        [expr {$x + $side}] [expr {max($y0, $y1) + $side}]]
}

# Size the outer box of a mirror without cascode
proc mirror_size {type l w refs outs} {
    if {$type eq "n"} {
        set edge [laret::rule ptap_width]
    } else {
        set edge [expr {[laret::rule ntap_width] + [laret::rule ntap_well]}]
    }
    set count [expr {$refs + $outs + 2}]
    set span [expr {$l + 2 * [laret::rule diff_extension]}]
    set width [expr {2 * $edge + 1.2 + $count * $span + ($count - 1) * 0.5}]
    set height [expr {2 * $edge + 3.65 + $w}]
    return [list $width $height $edge]
}

# Draw a mirror and return its outer box with the heights of its input and
# output tracks
proc mirror {params} {
    set type [dict get $params type]
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set outer [laret::cascode_mirror [dict merge [list cascode 0 ports $rail] $params]]
    set edge [lindex [mirror_size $type 1 1 1 1] 2]
    set out_y [expr {[lindex $outer 3] - $edge - 1.0}]
    return [list $outer [expr {$out_y - 0.6}] $out_y]
}

# Carry a mirror track out of its ring on Metal2 to a point outside
proc exit_track {outer y x} {
    set centre [expr {([lindex $outer 0] + [lindex $outer 2]) / 2.0}]
    set inner [expr {$x < $centre ? $centre + 1.0 : $centre - 1.0}]
    laret::track metal2 $x $inner $y
}

# Floor plan, bottom up: MC1 (two rows), MC2, MB0:MB1, then the chain in two
# rows with M1 and M3:M4 below MB2/MB3, M7:M2 and M5:M6
lassign [mirror_size n 1 2 1 29] bias_width bias_height
lassign [mirror_size n 0.45 11 2 1] m34_width m34_height
lassign [mirror_size p 0.45 4 2 2] m56_width m56_height
lassign [mirror_size p 0.45 6 1 3] m72_width m72_height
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
set fingers {}
for {set i 0} {$i < 14} {incr i} {
    lappend fingers [laret::finger p 10 0.45 bottom \
        [expr {$llx + 0.6 + $i * $step}] $row_low]
}
set m1_ring [laret::guard_ring [list type ntap box [list $llx $lly $urx $ury] \
    width $ring label OUT]]

# Tie both dummies to the ring
set reach [expr {0.225 + [laret::rule strip_offset] + [laret::rule strip_half]}]
set first [dict get [lindex $fingers 0] centre]
set final [dict get [lindex $fingers end] centre]
laret::paint_rect metal1 [list $llx [expr {$row_low - 0.5}] [expr {$first + $reach}] $ury]
laret::paint_rect metal1 [list [expr {$final - $reach}] [expr {$row_low - 0.5}] $urx $ury]

# Join the gates to VG
set gate_first [dict get [lindex $fingers 1] centre]
set gate_final [dict get [lindex $fingers end-1] centre]
set bar_y [expr {$row_low - 0.32}]
laret::paint_rect metal1 [list [expr {$gate_first - 0.205}] [expr {$row_low - 0.5}] \
    [expr {$gate_final + 0.205}] [expr {$row_low - [laret::rule gate_pad_offset]}]]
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
set out_x [expr {$final - 0.025}]
laret::via1_at [expr {$llx - $ring / 2.0}] $out_y
laret::track metal2 [expr {$llx - $ring / 2.0}] $out_x $out_y
set d1_x [expr {$m1_width + $gap / 2.0}]
laret::track metal2 [dict get [lindex $fingers 1] right] $d1_x $d1_y

# Draw M3:M4 beside M1 and bring d1 across
lassign [mirror [list type n w 10 wout 11 l 0.45 ratio 2:1 origin [list $m34_x $chain_y] \
    labels {IIN d1 IOUT x5}]] m34 m34_in m34_out
exit_track $m34 $m34_in $d1_x
riser metal2 $d1_x $d1_y $m34_in

# Draw M5:M6 above M3:M4 and bring x5 up on the right
lassign [mirror [list type p w 4 l 0.45 ratio 2:2 origin [list $m56_x $top_y] \
    labels {IIN x5 IOUT x7}]] m56 m56_in m56_out
set x5_x [expr {[lindex $m34 2] + $gap / 2.0}]
exit_track $m34 $m34_out $x5_x
exit_track $m56 $m56_in $x5_x
riser metal2 $x5_x $m34_out $m56_in

# Draw M7:M2 left of M5:M6 and join x7 in the gap between them
lassign [mirror [list type p w 6 l 0.45 ratio 1:3 origin [list $m72_x $top_y] \
    labels {IIN x7 IOUT ""}]] m72 m72_in m72_out
set x7_x [expr {[lindex $m56 0] - 0.5}]
exit_track $m56 $m56_out $x7_x
exit_track $m72 $m72_in $x7_x
riser metal2 $x7_x $m56_out $m72_in

# Bring OUT down from M2 to the source track of M1 on Metal3
exit_track $m72 $m72_out $out_x
via2_at $out_x $m72_out
via2_at $out_x $out_y
riser metal3 $out_x $out_y $m72_out 0.6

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
set mb_bar_y [expr {$row_low - 0.32}]
set bar_low [expr {$row_low - 0.5}]
set bar_high [expr {$row_low - [laret::rule gate_pad_offset]}]
laret::paint_rect metal1 [list [expr {[dict get $mb2 centre] - 0.205}] $bar_low \
    [expr {[dict get $mb3b centre] + 0.205}] $bar_high]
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
exit_track $m72 $m72_in $x7_left
riser metal2 $x7_left $x7_y $m72_in

# Run the bias trunks on Metal3 down the left edge
set ibias_x -2.0
set nb1_x -3.0
set nb3_x -4.0
laret::via1_at [expr {[dict get $mb2 centre] - 0.1}] $mb_bar_y
foreach {y x from} [list $mb_bar_y $ibias_x [expr {[dict get $mb2 centre] - 0.1}] \
        $nb1_y $nb1_x [dict get $mb2 left] $nb3_y $nb3_x [dict get $mb3b left]] {
    laret::track metal2 $x $from $y
    via2_at $x $y
}

# Draw MB0:MB1 under the chain
lassign [mirror [list type n w 2 l 1 ratio 1:29 origin [list 0 $bias_y] \
    labels {IIN nb1 IOUT nb3}]] bias bias_in bias_out
exit_track $bias $bias_in $nb1_x
via2_at $nb1_x $bias_in
exit_track $bias $bias_out $nb3_x
via2_at $nb3_x $bias_out

# Draw the capacitor rows, MC2 on IBIAS and MC1 on nb1
proc cap_row {y trunk} {
    set edge [laret::rule ptap_width]
    set span [expr {5 + 2 * [laret::rule diff_extension]}]
    set llx $edge
    set lly [expr {$y + $edge}]
    set row_low [expr {$lly + 1.0}]
    set urx [expr {$llx + 1.2 + 12 * $span + 11 * 0.5}]
    set ury [expr {$row_low + 10.6}]
    set fingers {}
    for {set i 0} {$i < 12} {incr i} {
        set finger [laret::finger n 10 5 bottom \
            [expr {$llx + 0.6 + $i * ($span + 0.5)}] $row_low]
        laret::strip_to $finger left $ury
        laret::strip_to $finger right $ury
        lappend fingers $finger
    }
    set outer [laret::guard_ring [list type ptap box [list $llx $lly $urx $ury] label VSS]]
    set first [dict get [lindex $fingers 0] centre]
    set final [dict get [lindex $fingers end] centre]
    laret::paint_rect metal1 [list [expr {$first - 2.48}] [expr {$row_low - 0.5}] \
        [expr {$final + 2.48}] [expr {$row_low - [laret::rule gate_pad_offset]}]]
    set bar_y [expr {$row_low - 0.32}]
    laret::via1_at [expr {$first - 2.3}] $bar_y
    laret::track metal2 $trunk [expr {$first - 2.3}] $bar_y
    via2_at $trunk $bar_y
    return [list $outer $bar_y]
}
lassign [cap_row $mc2_y $ibias_x] mc2 mc2_bar
lassign [cap_row $mc1b_y $nb1_x] mc1b mc1b_bar
lassign [cap_row $mc1a_y $nb1_x] mc1a mc1a_bar

# Draw the trunks and label IBIAS
riser metal3 $ibias_x $mc2_bar $mb_bar_y 0.4
riser metal3 $nb1_x $mc1a_bar $nb1_y 0.4
riser metal3 $nb3_x $bias_out $nb3_y 0.4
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
