# Main amplifier OTA1

lappend auto_path [file normalize lib]
package require laret

set half [expr {[laret::rule track] / 2.0}]
set pitch [laret::rule track_pitch]
set ptap [laret::rule ptap_width]
set space 1.0
set well_space 2.5

# Open the cell
puts "refbuf_ota1: drawing"
load refbuf_ota1
box values 0 0 0 0

# Draw the folding sinks and cascodes, two rows of twelve in one ring. The
# sinks sit on CMFB below, the cascodes on vcn above, and the channel holds
# VSS, fn, fp, GN and GP from the bottom.
set lf 1.0
set llx $ptap
set lly $ptap
set sink_low [expr {$lly + 1.0}]
set sinks [laret::finger_row n 2 $lf bottom $llx $sink_low 14]
set fold_y {}
foreach net {VSS fn fp GN GP} {
    dict set fold_y $net [expr {$sink_low + 2 + 0.45 + [dict size $fold_y] * $pitch}]
}
set cascode_low [expr {[dict get $fold_y GP] + 0.45}]
set cascodes [laret::finger_row n 3 $lf top $llx $cascode_low 14]
set urx [laret::row_end $sinks $lf]
set ury [expr {$cascode_low + 3 + 1.0}]
set fold_ring [laret::guard_ring [list type ptap box [list $llx $lly $urx $ury] label VSS]]
laret::tie_dummies $sinks $lf $llx $urx [expr {$sink_low - 0.5}] [expr {$cascode_low + 3 + 0.5}]

# Connect each column to its side, A for the GN half and B for the GP half
set sides {A B B A A B B A A B B A}
set fold_taps [dict create VSS [list [dict get [lindex $sinks 0] centre] [dict get [lindex $sinks end] centre]]]
laret::via1_at [dict get [lindex $sinks 0] centre] [dict get $fold_y VSS]
laret::via1_at [dict get [lindex $sinks end] centre] [dict get $fold_y VSS]
foreach sink [lrange $sinks 1 end-1] cascode [lrange $cascodes 1 end-1] side $sides {
    set fold [expr {$side eq "A" ? "fn" : "fp"}]
    set out [expr {$side eq "A" ? "GN" : "GP"}]
    foreach {finger strip net direction} [list $sink left VSS 1 $sink right $fold 1 \
            $cascode left $fold -1 $cascode right $out -1] {
        set y [dict get $fold_y $net]
        laret::strip_to $finger $strip [expr {$y + $direction * $half}]
        laret::via1_at [dict get $finger $strip] $y
        dict lappend fold_taps $net [dict get $finger $strip]
    }
}
set fold_tracks {}
dict for {net y} $fold_y {
    set xs [dict get $fold_taps $net]
    dict set fold_tracks $net [laret::track metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
}

# Join the sink gates on CMFB and the cascode gates on vcn
laret::gate_bar $sinks $lf $sink_low
set first [expr {[dict get [lindex $sinks 1] centre] - $lf / 2.0 + 0.02}]
set last [expr {[dict get [lindex $sinks end-1] centre] + $lf / 2.0 - 0.02}]
laret::port_label CMFB metal1 [list $first [expr {$sink_low - 0.5}] \
    $last [expr {$sink_low - [laret::rule gate_pad_offset]}]]
set fold_vcn_y [laret::join_gates [lrange $cascodes 1 end-1] $lf [expr {$cascode_low + 3}] top]
set fold_vcn_bar [list $first [expr {$fold_vcn_y - 0.15}] $last [expr {$fold_vcn_y + 0.15}]]
laret::port_label GN metal2 [dict get $fold_tracks GN]
laret::port_label GP metal2 [dict get $fold_tracks GP]

# Draw the input pair above the folding rows, its well on the tail. Only the
# gates are labelled, as the inputs, because the folding tracks and the tail
# mirror name the other nets.
set lp 0.5
set pair_origin [list 0 [expr {[lindex $fold_ring 3] + $space}]]
set pair_ring [laret::diff_pair [list type p w 20 l $lp fingers 4 label tail origin $pair_origin \
    labels {GA INP GB INM DA "" DB "" S "" tail ""} ports {GA GB}] pair]
set da [dict get $pair da]
set db [dict get $pair db]
set source [dict get $pair s]

# Tie the pair's sources to the dummy column left of them, which is the ring
# and the body of the pair
set s_y [laret::track_y $source]
set s_first [expr {[lindex $source 0] + $half}]
set strip [expr {$lp / 2.0 + [laret::rule strip_offset]}]
set step [expr {$lp + 2 * [laret::rule diff_extension] + 0.5}]
set dummy_x [expr {$s_first + $strip - $step}]
set reach [expr {$strip + [laret::rule strip_half]}]
laret::paint_rect metal1 [list [expr {$dummy_x + $reach - 0.1}] [expr {$s_y - $half}] $s_first [expr {$s_y + $half}]]

# Drop fn and fp from the pair's drain risers to the folding tracks
foreach {rect net} [list $da fn $db fp] {
    set x [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
    set y [laret::track_y [dict get $fold_tracks $net]]
    set target [dict get $fold_tracks $net]
    if {![laret::on_track $x $target 0.21]} {
        laret::track metal2 $x [expr {$x < [lindex $target 0] ? [lindex $target 0] + $half : [lindex $target 2] - $half}] $y
    }
    laret::riser $x $s_y $y
}
laret::set_box {*}[dict get $fold_tracks fn]
label fn c metal2
laret::set_box {*}[dict get $fold_tracks fp]
label fp c metal2

# Draw the NMOS bias row right of the pair: MN0 is the vcn diode, MN1 sinks
# the load references on pb and MN2 feeds the vcp diode
set x0 [expr {[lindex $pair_ring 2] + $well_space}]
set nbias [laret::rail_row n 0.5 4 [list $x0 [lindex $pair_origin 1]] \
    {pb vcn vcp vcn pb} {vcn pb vcp} VSS]
set nbias_row [dict get $nbias row]
set nbias_tracks [dict get $nbias tracks]
set nbias_bar_y [laret::join_gates $nbias_row 4 [dict get $nbias row_low]]
set diode_x [dict get [lindex $nbias_row 2] centre]
laret::stack_at $diode_x $nbias_bar_y
laret::riser $diode_x $nbias_bar_y [laret::track_y [dict get $nbias_tracks vcn]]

# Draw the two PMOS cascode loads, the GN load below the GP load
set load_gn [laret::cascode_mirror [list type p w 10 l 1 lc 0.5 ratio 1:6 \
    origin [list $x0 [expr {[lindex [dict get $nbias outer] 3] + $space}]] \
    labels {IIN pb IOUT "" VCASC vcp VDD ""} ports {}] gn_load]
set load_gp [laret::cascode_mirror [list type p w 10 l 1 lc 0.5 ratio 1:6 \
    origin [list $x0 [expr {[lindex $load_gn 3] + $space}]] \
    labels {IIN "" IOUT "" VCASC "" VDD ""} ports {}] gp_load]

# Draw the PMOS bias row above the loads: MB1 copies IBIAS into vcn and MB2
# is the vcp diode
set pbias [laret::rail_row p 4 2 [list $x0 [expr {[lindex $load_gp 3] + $space}]] \
    {vcn vcp} {vcn vcp} VDD]
lassign [dict get $pbias row] mb1 mb2
set pbias_tracks [dict get $pbias tracks]
lassign [dict get $mb2 pad] pad_x0 pad_y0 pad_x1 pad_y1
laret::strip_to $mb2 left $pad_y0
laret::paint_rect metal1 [list [expr {[dict get $mb2 left] - [laret::rule strip_half]}] $pad_y0 $pad_x1 $pad_y1]
set mb1_bar_y [laret::join_gates [list $mb1] 2 [dict get $pbias row_low]]

# Draw the tail mirror on top, MB0 the diode on IBIAS and MT six copies
set tail_ring [laret::cascode_mirror [list type p w 4 l 2 ratio 1:6 cascode 0 \
    origin [list $x0 [expr {[lindex [dict get $pbias outer] 3] + $space}]] \
    labels {IIN IBIAS IOUT tail} ports {IIN VDD}] tail]

# Bridge the VDD rings and the VSS rings
set inset [laret::rule ntap_well]
laret::bridge $load_gn $load_gp $inset $inset
laret::bridge $load_gp [dict get $pbias outer] $inset $inset
laret::bridge [dict get $pbias outer] $tail_ring $inset $inset
laret::bridge $fold_ring [dict get $nbias outer] 0 0

# Route GN and GP from the load outputs down to the cascode drains. The
# long risers stand 2 um apart over the loads: GN, GP, vcn, pb and vcp.
set riser_x [dict create GN [expr {$x0 + 6.5}] GP [expr {$x0 + 8.5}] vcn [expr {$x0 + 10.5}] \
    vcp [expr {$x0 + 14.5}] gate [expr {$x0 + 3.5}]]
foreach {net load} {GN gn_load GP gp_load} {
    set x [dict get $riser_x $net]
    set from [dict get [set $load] out]
    set to [dict get $fold_tracks $net]
    laret::check_on $x $from "the $net load output" 0.21
    laret::check_on $x $to "the $net cascode drains" 0.21
    laret::riser $x [laret::track_y $from] [laret::track_y $to]
}

# Route pb from both load inputs down to the MN1 drains
set pb_x [expr {([lindex [dict get $gn_load in] 0] + [lindex [dict get $gn_load in] 2]) / 2.0}]
set pb_y [laret::track_y [dict get $nbias_tracks pb]]
laret::track metal2 $pb_x [lindex [dict get $nbias_tracks pb] 2] $pb_y
laret::riser $pb_x [laret::track_y [dict get $gp_load in]] $pb_y
laret::via2_at $pb_x [laret::track_y [dict get $gn_load in]]

# Route vcp from the MB2 diode down the cascode gates of both loads to MN2
set vcp_x [dict get $riser_x vcp]
set vcp_y [laret::track_y [dict get $nbias_tracks vcp]]
set top_y [laret::track_y [dict get $pbias_tracks vcp]]
laret::track metal2 $vcp_x [lindex [dict get $nbias_tracks vcp] 2] $vcp_y
laret::track metal2 [lindex [dict get $pbias_tracks vcp] 0] $vcp_x $top_y
laret::riser $vcp_x $top_y $vcp_y
foreach load {gn_load gp_load} {
    lassign [dict get [set $load] bar] bar_x0 - bar_x1 -
    set y [expr {[lindex [dict get [set $load] outer] 3] - $inset - [laret::rule ntap_width] - 1.0 + 0.32}]
    laret::check_on $vcp_x [list [expr {$bar_x0 + 0.25}] [expr {$y - 0.15}] [expr {$bar_x1 - 0.25}] [expr {$y + 0.15}]] \
        "the cascode gate bar" 0.21
    laret::stack_at $vcp_x $y
}

# Route vcn from MB1 down to the MN0 diode and on to the cascode gates
set vcn_x [dict get $riser_x vcn]
set vcn_y [laret::track_y [dict get $nbias_tracks vcn]]
set top_y [laret::track_y [dict get $pbias_tracks vcn]]
laret::track metal2 $vcn_x [lindex [dict get $nbias_tracks vcn] 2] $vcn_y
laret::track metal2 [lindex [dict get $pbias_tracks vcn] 0] $vcn_x $top_y
laret::riser $vcn_x $top_y $vcn_y
set gate_x [dict get $riser_x gate]
laret::check_on $gate_x $fold_vcn_bar "the cascode gate bar" 0.21
laret::track metal2 $gate_x [lindex [dict get $nbias_tracks vcn] 2] $vcn_y
laret::stack_at $gate_x $fold_vcn_y
laret::via2_at $gate_x $vcn_y
laret::wire metal3 [list $gate_x $fold_vcn_y $gate_x $vcn_y]

# Route IBIAS from the MB1 gate up to the tail mirror input
set mb1_x [dict get $mb1 centre]
set in_y [laret::track_y [dict get $tail in]]
laret::stack_at $mb1_x $mb1_bar_y
laret::track metal2 $mb1_x [lindex [dict get $tail in] 2] $in_y
laret::via2_at $mb1_x $in_y
laret::wire metal3 [list $mb1_x $mb1_bar_y $mb1_x $in_y]

# Route the tail from the mirror output over to the pair sources
set tail_x [expr {[lindex [dict get $tail out] 0] + $half}]
set out_y [laret::track_y [dict get $tail out]]
set s_x [expr {([lindex $source 0] + [lindex $source 2]) / 2.0}]
laret::via2_at $tail_x $out_y
laret::via2_at $s_x $s_y
laret::wire metal3 [list $tail_x $out_y $s_x $out_y $s_x $s_y]

# Label vcn, the one inner net that no primitive named
laret::set_box {*}[dict get $nbias_tracks vcn]
label vcn c metal2

# Write the layout
file mkdir build/gds
gds write build/gds/refbuf_ota1.gds
puts "refbuf_ota1: wrote build/gds/refbuf_ota1.gds"
quit -noprompt
