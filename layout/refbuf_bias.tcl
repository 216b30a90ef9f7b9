# Bias generator

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "refbuf_bias: drawing"
load refbuf_bias
box values 0 0 0 0

set gap 2.0

# Draw the PMOS row: MP6 feeds the ncas diode, MP7 is the pcas diode and MS3
# pulls the start-up node up
set pmos_row [laret::device_row {type p origin {0 0} devices {
    {name MP6 w 1 l 2 fingers 7 gate pgate source VDD drain ncas}
    {name MP7 w 1 l 1 gate pcas source VDD drain pcas}
    {name MS3 w 0.35 l 60 gate VSS source VDD drain kick}
}} pmos]

# Draw the NMOS mirror beside it: MN3 is the reference, MN4 to MN6 the sinks
set nbank_x [expr {[lindex $pmos_row 2] + $gap}]
set nbank_ring [laret::cascode_mirror [list type n w 2 l 2 lc 1 ratio 2:2:2:2 \
    origin [list $nbank_x 0] ports {IOUT1 IOUT2 IOUT3 VSS} \
    labels {IIN ngate VCASC ncas IOUT1 IEFN1 IOUT2 IEFN2 IOUT3 IOTA1}] nbank]

# Draw the core, the start-up devices and the cascode gate devices in one row
set nrow_x [expr {[lindex $nbank_ring 2] + $gap}]
set nmos_row [laret::device_row [list type n origin [list $nrow_x 0] devices {
    {name MN1 w 4 l 2 gate ref source VSS drain drive}
    {name MN2 w 10 l 1 fingers 2 gate drive source ref drain pgate}
    {name MC1 w 4 l 4 gate drive source VSS drain VSS}
    {name MS2 w 1 l 1 gate ref source VSS drain kick}
    {name MS1 w 1 l 1 gate kick source VSS drain pgate}
    {name MS4 w 1 l 1 gate kick source VSS drain pcas}
    {name MN8 w 2 l 2 fingers 2 gate ngate source VSS drain pcas}
    {name MN7 w 1 l 2 gate ncas source VSS drain ncas}
}] nmos]

# Draw the string of six units, T0 tied to its dummy and T6 on ref
set string_x [expr {[lindex $nmos_row 2] + $gap}]
set string_ring [laret::rppd_string [list w 0.5 l 16 units 6 origin [list $string_x 0] \
    labels {T0 "" T6 ref} ports {}]]
set unit_pitch [expr {0.5 + [laret::rule rppd_space]}]
set unit_left [expr {$string_x + [laret::rule ptap_width] + [laret::rule rppd_margin]}]
set pad_low [expr {[laret::rule ptap_width] + [laret::rule rppd_margin] - [laret::rule rppd_pad_reach]}]
set pad_high [expr {$pad_low + [laret::rule rppd_pad_reach] + [laret::rule rppd_cut_high]}]
set inset [laret::rule rppd_metal_inset]
laret::paint_rect metal1 [list [expr {$unit_left + 0.5 - $inset}] $pad_low \
    [expr {$unit_left + $unit_pitch + $inset}] $pad_high]
set t6_x [expr {$unit_left + 6 * $unit_pitch + 0.25}]
set t6_y [expr {($pad_low + $pad_high) / 2.0}]

# Bridge the VSS rings
laret::bridge $nbank_ring $nmos_row 0 0
laret::bridge $nmos_row $string_ring 0 0

# Draw the PMOS mirror on top: MP0 is the reference, MP1 feeds MN1, MP2 to
# MP4 are the sources and MP5 feeds the NMOS mirror
set bottom_high [tcl::mathfunc::max [lindex $pmos_row 3] [lindex $nbank_ring 3] \
    [lindex $nmos_row 3] [lindex $string_ring 3]]
set channel_low [expr {$bottom_high + 1.0}]
set channel [laret::channel {VSS ref kick drive ncas ngate pcas pgate} $channel_low]
set channel_high [expr {[dict get $channel high] + 1.0}]
set pbank_ring [laret::cascode_mirror [list type p w 1 l 2 lc 1 ratio 15:15:7:7:7:7 \
    origin [list 0 $channel_high] ports {IOUT2 IOUT3 IOUT4 VDD} \
    labels {IIN pgate VCASC pcas IOUT1 drive IOUT2 IEFP1 IOUT3 IEFP2 IOUT4 IOTA2 IOUT5 ngate}] pbank]

# Strap the PMOS row ring to the PMOS mirror ring across the channel
set well [laret::rule ntap_well]
foreach x {4.0 40.0} {
    laret::paint_rect metal1 [list $x [expr {[lindex $pmos_row 3] - $well - 0.4}] \
        [expr {$x + 1.0}] [expr {$channel_high + $well + 0.4}]]
}

# Connect the PMOS row
set pmos_tracks [dict get $pmos tracks]
foreach {net x} {pgate 3.0 pcas 24.0 kick 60.0 ncas 12.0 VSS 80.0} {
    set rect [lindex [dict get $pmos_tracks $net] 0]
    laret::channel_drop channel $net [laret::track_point $rect $x] [laret::track_y $rect]
}

# Connect the NMOS mirror, its cascode gate bar through a via stack
set rect [dict get $nbank in]
laret::channel_drop channel ngate [laret::track_point $rect [expr {$nbank_x + 6.0}]] [laret::track_y $rect]
lassign [dict get $nbank vcasc] - bar_low - bar_high
set bar_x [expr {$nbank_x + 10.0}]
laret::stack_at $bar_x [expr {($bar_low + $bar_high) / 2.0}]
laret::channel_drop channel ncas $bar_x [expr {($bar_low + $bar_high) / 2.0}]

# Connect the NMOS row, each net on one of its tracks
set nmos_tracks [dict get $nmos tracks]
set x [expr {$nrow_x + 2.0}]
foreach {net which} {ref 0 drive 1 pgate 0 kick 1 pcas 0 ngate 0 ncas 0} {
    set rect [lindex [dict get $nmos_tracks $net] $which]
    set x [laret::track_point $rect $x]
    laret::channel_drop channel $net $x [laret::track_y $rect]
    set x [expr {$x + 1.6}]
}

# Take ref up from T6 of the string
laret::stack_at $t6_x $t6_y
laret::channel_drop channel ref $t6_x $t6_y

# Connect the PMOS mirror
foreach {net key x} {pgate in 30.0 drive out 34.0 ngate outs 38.0} {
    set rect [dict get $pbank $key]
    if {$key eq "outs"} {
        set rect [lindex $rect 4]
    }
    laret::channel_drop channel $net [laret::track_point $rect $x] [laret::track_y $rect]
}
lassign [dict get $pbank vcasc] - bar_low - bar_high
set bar_x 42.0
laret::stack_at $bar_x [expr {($bar_low + $bar_high) / 2.0}]
laret::channel_drop channel pcas $bar_x [expr {($bar_low + $bar_high) / 2.0}]

# Tie the VSS line to the NMOS mirror ring below it
set vss_x [expr {$nbank_x + 20.0}]
dict lappend channel drops VSS $vss_x
laret::wire metal2 [list $vss_x [dict get $channel lines VSS] $vss_x [expr {[lindex $nbank_ring 3] - 0.4}]]
laret::via1_at $vss_x [expr {[lindex $nbank_ring 3] - 0.4}]

# Draw the channel lines
laret::channel_lines $channel

# Write the layout
file mkdir build/gds
gds write build/gds/refbuf_bias.gds
puts "refbuf_bias: wrote build/gds/refbuf_bias.gds"
quit -noprompt
