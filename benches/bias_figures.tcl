# Bias generator figures

source [file join [file dirname [info script]] figures_common.tcl]
source [file join [file dirname [info script]] wrdata_tables.tcl]

# Output currents at tt in uA, from signoff sim signoff/refbuf.toml bias --corner tt --schematic
# with the generator of commit 078a2a5
set typical {iefn1 10.0367 iefn2 10.0367 iefp1 10.0179 iefp2 10.0179 iota1 10.0451 iota2 10.0193}

# Parse the arguments
lassign [run_arguments {DIR folder}] folder

# Read the currents from the run log
check_log $folder
set log [read_text [file join $folder run.log]]
set currents {}
foreach name [concat [dict keys $typical] idd] {
    dict set currents $name [logged $log $name]
}

# Refuse an output that is off or reversed
dict for {name current} $currents {
    if {$current <= 0} {
        fail [format "%s is %.4g A, so that output gives no current to its user" $name $current]
    }
}

# Print the currents and each output's ratio to its tt value
dict for {name current} $currents {
    puts [format "%s_ua = %.6g" $name [expr {$current * 1e6}]]
}
dict for {name tt} $typical {
    puts [format "ratio_%s = %.5f" [string range $name 1 end] [expr {[dict get $currents $name] * 1e6 / $tt}]]
}

# Read each start's end values against their operating points. Both ramps
# end at the operating point of the bench, and the held start at the one
# of VDD = 3.0 V.
set outputs {efn1 efn2 efp1 efp2 ota1 ota2}
set targets {}
foreach output $outputs {
    dict set targets ramp2 $output [dict get $currents i$output]
    dict set targets ramp100 $output [dict get $currents i$output]
    dict set targets held $output [logged $log held_op_$output]
}
dict set targets ramp2 ref [logged $log vref]
dict set targets ramp100 ref [logged $log vref]
dict set targets held ref [logged $log held_op_ref]

# Print the worst output error of each start and the worst error of ref
set ref_worst 0.0
foreach start {ramp2 ramp100 held} {
    set worst 0.0
    foreach output [concat $outputs ref] {
        set target [dict get $targets $start $output]
        if {$target <= 0} {
            fail [format "the operating point of %s for the %s start is %.4g, not above 0" $output $start $target]
        }
        set error [expr {100 * abs([logged $log ${start}_$output] / $target - 1)}]
        if {$output eq "ref"} {
            set ref_worst [expr {max($ref_worst, $error)}]
        } else {
            set worst [expr {max($worst, $error)}]
        }
    }
    puts [format "start_%s_pct = %.4g" $start $worst]
}
puts [format "start_ref_pct = %.4g" $ref_worst]
