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
