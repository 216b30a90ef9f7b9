# Common-mode amplifier OTA2

lappend auto_path [file normalize lib]
package require laret

set half [expr {[laret::rule track] / 2.0}]
set ptap [laret::rule ptap_width]
set well [laret::rule ntap_well]
set ntap [expr {[laret::rule ntap_width] + $well}]
set space 1.0
set channel 1.6

# Open the cell
puts "refbuf_ota2: drawing"
load refbuf_ota2
box values 0 0 0 0

# Draw the tail mirror MB:MT, 1:2, IBIAS to s
set mt_ring [laret::cascode_mirror [list type n w 2 l 1 ratio 1:2 cascode 0 \
    origin {0 0} labels {IIN IBIAS IOUT s} ports {VSS IIN}] mt]

# Draw the offset mirror MB:MS, 1:2, IBIAS to CMFB
set ms_origin [list [expr {[lindex $mt_ring 2] + $space}] 0]
set ms_ring [laret::cascode_mirror [list type n w 2 l 1 ratio 1:2 cascode 0 \
    origin $ms_origin labels {IIN IBIAS IOUT CMFB} ports VSS] ms]

# Draw the output diode MD right of it, its drain up to the CMFB track
set ms_out_y [laret::track_y [dict get $ms out]]
set llx [expr {[lindex $ms_ring 2] + $space + $ptap}]
lassign [laret::diode_finger n 2 1 $llx $ptap [expr {$ms_out_y + $half}] VSS] md_ring md md_bar_y

# Join the IBIAS inputs of both mirrors in the gap between them
set ibias_x [expr {([lindex $mt_ring 2] + [lindex $ms_ring 0]) / 2.0}]
set ibias_y [laret::track_y [dict get $mt in]]
laret::exit_track $mt_ring $ibias_y $ibias_x
laret::exit_track $ms_ring $ibias_y $ibias_x

# Carry CMFB from the MS output to the MD drain
set md_drain [dict get $md right]
laret::exit_track $ms_ring $ms_out_y $md_drain
laret::via1_at $md_drain $ms_out_y

# Draw the input pair above the mirrors, VCMIN on side A and VCMS on side B
set bottom_high [tcl::mathfunc::max [lindex $mt_ring 3] [lindex $ms_ring 3] [lindex $md_ring 3]]
set pair_origin [list 0 [expr {$bottom_high + $space}]]
set pair_ring [laret::diff_pair [list type n w 5 l 1 fingers 6 origin $pair_origin \
    labels {GA VCMIN GB VCMS DA d1 DB d2 S s} ports {GA GB VSS}] pair]
set d1 [dict get $pair da]
set d2 [dict get $pair db]
set source [dict get $pair s]

# Bridge the VSS rings
laret::bridge $mt_ring $ms_ring 0 0
laret::bridge $ms_ring $md_ring 0 0
laret::bridge $mt_ring $pair_ring 0 0
laret::bridge $ms_ring $pair_ring 0 0

# Draw the dummy load MP0 on d1 above the pair, in its own VDD ring
set top_low [expr {[lindex $pair_ring 3] + $channel + $ntap}]
lassign [laret::diode_finger p 2 1 $ntap $top_low [expr {$top_low + 0.6 + 2 + 0.5}] VDD] mp0_ring mp0 mp0_bar_y

# Draw the PMOS mirror MP1:MP2, 1:4, d2 to CMFB, right of MP0
set mp_origin [list [expr {[lindex $mp0_ring 2] + $space}] [expr {$top_low - $ntap}]]
set mp_ring [laret::cascode_mirror [list type p w 2 l 1 ratio 1:4 cascode 0 \
    origin $mp_origin labels {IIN d2 IOUT CMFB} ports {VDD IOUT}] mp]
laret::bridge $mp0_ring $mp_ring $well $well

# Drop s from the pair's source track to the MT output
lassign [dict get $mt out] out_x0 - out_x1 -
lassign $source source_x0 - source_x1 -
set s_x [expr {(max($out_x0, $source_x0) + min($out_x1, $source_x1)) / 2.0}]
if {$s_x - $half < max($out_x0, $source_x0) || $s_x + $half > min($out_x1, $source_x1)} {
    error "refbuf_ota2: the s riser finds no place over both tracks"
}
set s_y [laret::track_y $source]
set mt_out_y [laret::track_y [dict get $mt out]]
laret::riser $s_x $s_y $mt_out_y

# Take d1 up from the pair to the MP0 drain, jogging in the channel
set jog_y [expr {[lindex $pair_ring 3] + $channel / 2.0}]
lassign $d1 d1_x0 d1_y0 d1_x1 d1_y1
set d1_x [expr {($d1_x0 + $d1_x1) / 2.0}]
set d1_y [expr {($d1_y0 + $d1_y1) / 2.0}]
set mp0_drain [dict get $mp0 right]
set mp0_y [expr {$top_low + 0.6 + 1.0}]
laret::via2_at $d1_x $d1_y
laret::stack_at $mp0_drain $mp0_y
laret::wire metal3 [list $d1_x $d1_y $d1_x $jog_y $mp0_drain $jog_y $mp0_drain $mp0_y]

# Take d2 up from the pair to the mirror input track
lassign $d2 d2_x0 d2_y0 d2_x1 d2_y1
set d2_x [expr {($d2_x0 + $d2_x1) / 2.0}]
set d2_y [expr {($d2_y0 + $d2_y1) / 2.0}]
lassign [dict get $mp in] in_x0 in_y0 in_x1 in_y1
set in_x [expr {($in_x0 + $in_x1) / 2.0}]
set in_y [expr {($in_y0 + $in_y1) / 2.0}]
if {$in_x <= $mp0_drain + 1.0} {
    error "refbuf_ota2: the d2 jog at $in_x meets the d1 jog"
}
laret::via2_at $d2_x $d2_y
laret::via2_at $in_x $in_y
laret::wire metal3 [list $d2_x $d2_y $d2_x $jog_y $in_x $jog_y $in_x $in_y]

# Carry CMFB out of the mirror on the right and drop it to the MS output
set cmfb_x [expr {[lindex $mp_ring 2] + 0.5}]
set mp_out_y [laret::track_y [dict get $mp out]]
if {$cmfb_x <= [lindex $ms_ring 2] + 0.5 || $cmfb_x >= $md_drain - 0.5} {
    error "refbuf_ota2: the CMFB riser at $cmfb_x misses the CMFB track"
}
laret::exit_track $mp_ring $mp_out_y $cmfb_x
laret::riser $cmfb_x $mp_out_y $ms_out_y

# Write the layout
file mkdir build/gds
gds write build/gds/refbuf_ota2.gds
puts "refbuf_ota2: wrote build/gds/refbuf_ota2.gds"
quit -noprompt
