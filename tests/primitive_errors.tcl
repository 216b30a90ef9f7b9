# Bad parameter cases
lappend auto_path [file normalize lib]
package require laret

set source [open tests/cases/bad_parameters.txt]
set number 0
while {[gets $source line] >= 0} {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
        continue
    }

    # Draw each case into a cell of its own
    lassign $line name procedure parameter params
    incr number
    load case_$number
    select top cell
    set before [box values]
    if {$procedure eq "size"} {
        set failed [catch {laret::size {*}$params} message]
    } else {
        set failed [catch {laret::$procedure $params} message]
    }
    select top cell
    set drawn [expr {[box values] ne $before || [llength [cellname list childinst case_$number]] > 0}]
    puts [list CASE $name $procedure $parameter $failed $drawn $message]

    # Ask for the size of a primitive with the same params
    if {$procedure in $laret::primitives} {
        set sized [catch {laret::size $procedure $params} size_message]
        puts [list SIZECASE $name $message $sized $size_message]
    }
}
close $source

# Draw good calls at each minimum
foreach {procedure params} {
    guard_ring {type ptap box {0 0 5 5}}
    guard_ring {type ntap box {0 0 5 5} width 1.0}
    cascode_mirror {type n w 6 l 1 ratio 4 lc 1}
    cascode_mirror {type n w 0.3 l 0.45 ratio 1 lc 0.45}
    cascode_mirror {type p w 12 l 0.4 ratio 4 lc 0.4 ring 1.0}
    cascode_mirror {type p w 2 l 0.4 ratio 8:4 cascode 0}
    cascode_mirror {type n w 10 l 0.45 ratio 2:1 wout 11 lc 0.45}
    cascode_mirror {type n w 10 l 0.45 ratio 2:1 wout 11 cascode 0 labels {IIN d1 IOUT x5} ports {} ring_name M3M4}
    cascode_mirror {type n w 1.5 l 0.45 ratio 1:1 cascode 0 labels {IIN x5 IOUT x7 VSS {}} ports IIN}
    cascode_mirror {type n w 1 l 0.45 ratio 1:5 cascode 0 labels {IIN x7 IOUT OUT} ring_name M2M7}
    cascode_mirror {type p w 0.35 l 0.7 ratio 1:14 cascode 0 origin {3 -2}}
    cascode_mirror {type p w 4 l 0.45 ratio 2:2 cascode 0 labels {IIN x5 IOUT x7}}
    cascode_mirror {type p w 6 l 0.45 ratio 1:3 cascode 0 labels {IIN x7 IOUT OUT}}
    cascode_mirror {type n w 2 l 1 ratio 1:29 cascode 0 labels {IIN nb1 IOUT nb3}}
    cascode_mirror {type n w 4 l 1 ratio 3:5 lc 1 wout 2}
    cascode_mirror {type p w 1 l 2 lc 1 ratio 15:15:7:7:7:7}
    cascode_mirror {type n w 2 l 2 lc 1 ratio 2:2:2:2 labels {IOUT1 a IOUT2 b IOUT3 c} ports VSS}
    cascode_mirror {type n w 2 l 1 ratio 3:1:2 cascode 0 labels {IOUT1 a IOUT2 b}}
    cascode_mirror {type n w 1 l 0.45 ratio 1:5 cascode 0 gate top labels {IIN x7 IOUT OUT} ports VSS ring_name M2M7}
    cascode_mirror {type n w 1.5 l 0.45 ratio 1:1 cascode 0 gate top origin {3 -2}}
    cascode_mirror {type p w 2 l 0.4 ratio 8:4 cascode 0 gate top ring 1.2}
    cascode_mirror {type n w 1 l 0.45 ratio 2:3 cascode 0 gate bottom}
    cascode_mirror {type n w 1 l 0.45 ratio 2:3 cascode 0 gate top}
    cascode_mirror {type n w 2 l 1 ratio 3:1:2 cascode 0 gate top wout 1 labels {IOUT1 a IOUT2 b}}
    rppd_string {w 0.5 l 0.5 units 1}
    rppd_string {w 0.5 l 0.5 units 2 taps 1 ring 0.78}
    rppd_string {w 0.5 l 16 units 8 taps {1 2 3 4 5 6 7} origin {-3 2.5}}
    rppd_string {w 0.5 l 16 units 6 labels {T0 {} T6 ref VSS VSS} ports {}}
    rppd_string {w 0.5 l 16 units 6 taps 3 labels {T3 mid VSS GND} ports {T3 VSS}}
    device_row {type n devices {{name M w 0.3 l 0.45 gate g source VSS drain d}}}
    device_row {type p ring 1.0 devices {{name M w 0.35 l 0.4 gate VSS source VDD drain d}} ports d}
    device_row {type n rail VSUB origin {2 -1} devices {{name M w 1 l 1 fingers 3 gate g source VSUB drain g}}}
    diff_pair {type n w 0.3 l 0.45 fingers 2}
    diff_pair {type p w 0.3 l 0.4 fingers 2 ring 1.0}
    diff_pair {type p w 20 l 0.5 fingers 4 label B}
    diff_pair {type n w 5 l 1 fingers 6 ring 0.78 origin {2 3} label VSUB}
    diff_pair {type n w 5 l 1 fingers 6 labels {GA VCMIN GB VCMS DA d1 DB d2 S s} ports {GA GB VSS}}
    diff_pair {type p w 20 l 0.5 fingers 4 label tail labels {GA INP GB INM DA {} DB {} S {} tail {}} ports {GA GB}}
    diff_pair {type p w 3 l 0.4 fingers 8 ring 1.5 origin {-2.5 4} labels {VDD B} ring_name M1M2}
    cmim_array {w 7 l 7 rows 2 columns 2}
    cmim_array {w 7 l 7 rows 2 columns 2 dummies 0}
    cmim_array {w 75 l 7 rows 2 columns 4 label VDUM}
    cmim_array {w 30 l 30 rows 4 columns 4 origin {-5 10}}
    cmim_array {w 12.5 l 9 rows 4 columns 6 origin {0.5 -1.5}}
    guard_ring {type ptap box {-3 2.5 4 9} width 1.5}
    guard_ring {type ntap box {1 1 2.2 7.9} width 1.3 label VDD}
    rppd_string {w 1 l 3 units 3 taps {1 2} ring 1.0 origin {0.5 -0.5}}
    device_row {type p origin {-4 3} ring 1.2 ring_name ROW devices {{name MA w 2 l 0.5 fingers 2 gate a source VDD drain b} {name MB w 1 l 1 gate b source a drain VDD}}}
} {
    # Ask for the size first, in a cell that must stay empty
    incr number
    load size_$number
    select top cell
    set before [box values]
    set sized [catch {laret::size $procedure $params} size]
    select top cell
    set drew [expr {[box values] ne $before || [llength [cellname list childinst size_$number]] > 0}]

    load good_$number
    set failed [catch {laret::$procedure $params} message]
    puts [list GOOD $procedure $params $failed $message]
    puts [list SIZE $procedure $params $sized $size $drew $message]
}
# Find the labels on the tracks that a mirror gives
load tracks_case
set outer [laret::cascode_mirror {type n w 2 l 1 ratio 1:21 cascode 0 origin {1 2} labels {IIN g2 IOUT OUT}} tracks]
foreach {key net} {in g2 out OUT} {
    laret::set_box {*}[dict get $tracks $key]
    select area
    lassign [what -list] layers labels
    select clear
    puts [list TRACKS $key $net [lmap label $labels {lindex $label 0}] [expr {"metal2" in $layers}] \
        [expr {[dict get $tracks outer] eq $outer}]]
}

# Check that the gate bar holds bar_y and the riser joins it to the input track
lassign [dict get $tracks bar] - bar_low - bar_high
set bar_y [dict get $tracks bar_y]
lassign [dict get $tracks riser] riser_x0 riser_low riser_x1 riser_high
lassign [dict get $tracks in] in_x0 - in_x1 in_high
foreach {key layer reaches} [list \
    bar metal1 [expr {$bar_low < $bar_y && $bar_y < $bar_high}] \
    riser metal2 [expr {$riser_low < $bar_y && $riser_high >= $in_high
        && $riser_x0 >= $in_x0 && $riser_x1 <= $in_x1}]] {
    laret::set_box {*}[dict get $tracks $key]
    select area
    lassign [what -list] layers
    select clear
    puts [list PART $key $layer [expr {$layer in $layers}] $reaches]
}

# Find the labels on the tracks of a mirror with its gate bar on top
load top_tracks_case
set outer [laret::cascode_mirror {type n w 1 l 0.45 ratio 2:3 cascode 0 gate top origin {1 2}
    labels {IIN x7 IOUT OUT}} top]
foreach {key net} {in x7 out OUT} {
    laret::set_box {*}[dict get $top $key]
    select area
    lassign [what -list] layers labels
    select clear
    puts [list TRACKS top_$key $net [lmap label $labels {lindex $label 0}] [expr {"metal2" in $layers}] \
        [expr {[dict get $top outer] eq $outer}]]
}

# Check that the top gate bar holds bar_y above the row and that the output track lies below it
lassign [dict get $top bar] - bar_low - bar_high
lassign [dict get $top out] - out_low - out_high
set bar_y [dict get $top bar_y]
laret::set_box {*}[dict get $top bar]
select area
lassign [what -list] layers
select clear
puts [list PART top_bar metal1 [expr {"metal1" in $layers}] \
    [expr {$bar_low < $bar_y && $bar_y < $bar_high && $out_high < $bar_low
        && [dict get $top riser] eq "" && [dict get $top rail_y] eq ""}]]

# Find the labels on each output track of a mirror with three outputs
load outputs_case
set outer [laret::cascode_mirror {type n w 2 l 1 lc 1 ratio 2:2:1:3 origin {1 2}
    labels {IIN g IOUT1 a IOUT2 b IOUT3 c}} outputs]
foreach rect [dict get $outputs outs] net {a b c} {
    laret::set_box {*}$rect
    select area
    lassign [what -list] layers labels
    select clear
    puts [list TRACKS out$net $net [lmap label $labels {lindex $label 0}] [expr {"metal2" in $layers}] \
        [expr {[dict get $outputs outer] eq $outer}]]
}

# Give the ports and the labels of the current cell
proc ports_and_labels {} {
    set ports {}
    set index [port first]
    while {$index >= 0} {
        lappend ports [port $index name]
        set index [port $index next]
    }
    select top cell
    select area
    set labels [lmap label [lindex [what -list] 1] {lindex $label 0}]
    select clear
    return [list [lsort $ports] [lsort $labels]]
}

# Find the labels on the risers and the source track that a pair gives
load pair_tracks_case
set outer [laret::diff_pair {type n w 5 l 1 fingers 4 origin {1 2}
    labels {GA INP GB INM DA d1 DB d2 S s} ports {GA GB VSS} ring_name PAIR} pair]
foreach {key net} {ga INP gb INM da d1 db d2 s s} {
    laret::set_box {*}[dict get $pair $key]
    select area
    lassign [what -list] layers labels
    select clear
    puts [list TRACKS pair_$key $net [lmap label $labels {lindex $label 0}] [expr {"metal2" in $layers}] \
        [expr {[dict get $pair outer] eq $outer}]]
}
puts [list PORTS pair_renamed {INM INP VSS} {INM INP PAIR VSS d1 d2 s} {*}[ports_and_labels]]

# List the ports and labels of a pair by default and with labels left out
load pair_default_case
laret::diff_pair {type p w 3 l 0.4 fingers 2}
puts [list PORTS pair_default {DA DB GA GB S VDD} {DA DB GA GB S VDD} {*}[ports_and_labels]]
load pair_unlabelled_case
laret::diff_pair {type p w 3 l 0.4 fingers 2 label tail labels {DA {} DB {} S {} tail {}} ports {GA GB}}
puts [list PORTS pair_unlabelled {GA GB} {GA GB} {*}[ports_and_labels]]
load pair_plain_ring_case
laret::diff_pair {type n w 3 l 0.45 fingers 2 labels {VSS VSUB} ports {GA GB DA DB S}}
puts [list PORTS pair_plain_ring {DA DB GA GB S} {DA DB GA GB S VSUB} {*}[ports_and_labels]]

# Check the routing helpers
load helper_case
set rect {0 0 5 0.3}
puts [list HELPER "on_track inside" [laret::on_track 0.15 $rect]]
puts [list HELPER "on_track past the end" [expr {![laret::on_track 0.14 $rect]}]]
puts [list HELPER "on_track with a stack margin" [expr {![laret::on_track 0.2 $rect 0.21] && [laret::on_track 4.79 $rect 0.21]}]]
puts [list HELPER "check_on names the missed track" [expr {[catch {laret::check_on 6 $rect "the test track"} message]
    && [string match "laret: the riser at 6 misses the test track*" $message]}]]
puts [list HELPER "track_point keeps 1 um from the ends" [expr {[laret::track_point $rect 0.2] == 1.0
    && [laret::track_point $rect 9] == 4.0 && [laret::track_point $rect 2.5] == 2.5}]]
puts [list HELPER "track_point takes the middle of a short track" [expr {[laret::track_point {0 0 1.5 0.3} 0] == 0.75}]]
set channel [laret::channel {A B C} 10]
puts [list HELPER "channel stacks its lines" [expr {[dict get $channel lines] eq {A 10.15 B 10.75 C 11.35}
    && abs([dict get $channel high] - 11.5) < 1e-9}]]
laret::channel_drop channel A 1.0 2.0
puts [list HELPER "channel_drop refuses a column within 0.8 um" [expr {[catch {laret::channel_drop channel B 1.7 2.0} message]
    && [string match "laret: the B drop at 1.7 is too close to the A drop at 1.0" $message]}]]
laret::channel_drop channel B 1.8 2.0
puts [list HELPER "channel_lines stops on a line without a drop" [expr {[catch {laret::channel_lines $channel} message]
    && $message eq "laret: the channel line of C has no drop"}]]

puts "END"
quit -noprompt
