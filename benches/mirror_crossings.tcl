#!/usr/bin/env tclsh
# Mirror bench at the crossings
#
# Runs once outside CI, after `signoff run signoff/laret.toml` has written the
# extracted netlists: tclsh benches/mirror_crossings.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source benches/crossings_common.tcl

# process, supply and temperature of each crossing
set crossings {
    ss_3v0_cold  ss 3.0 -40
    ff_3v0_hot   ff 3.0 125
    ff_3v0_cold  ff 3.0 -40
    sf_3v3_typ   sf 3.3 27
    fs_3v3_typ   fs 3.3 27
    sf_3v0_hot   sf 3.0 125
    fs_3v0_hot   fs 3.0 125
    sf_3v6_cold  sf 3.6 -40
    fs_3v6_cold  fs 3.6 -40
}

# Read the bench and the extracted cells
set netlists build/signoff/laret/netlists
foreach path [list build/benches/mirror.spice $netlists/laret_mirror_n.spice $netlists/laret_mirror_p.spice] {
    if {![file isfile $path]} {
        puts stderr "mirror_crossings: missing $path"
        exit 1
    }
}
set handle [open build/benches/mirror.spice]
set bench [split [read $handle] \n]
close $handle

set failed 0
puts [format "%-13s %10s %10s" crossing ratio_pct rout_mohm]
foreach {name process vdd temp} $crossings {
    # Replace the bench's corner with the crossing
    set deck {}
    foreach line $bench {
        if {[string match ".lib cornerMOShv.lib *" $line]} {
            set line ".lib cornerMOShv.lib mos_$process"
        } elseif {[string match ".param vdd=*" $line]} {
            set line ".param vdd=$vdd"
        }
        lappend deck $line
        if {[llength $deck] == 1} {
            lappend deck ".temp $temp" \
                ".include [file normalize $netlists/laret_mirror_n.spice]" \
                ".include [file normalize $netlists/laret_mirror_p.spice]"
        }
    }

    # Run the deck and its figures script
    set folder build/crossings/mirror/$name
    if {[catch {run_crossing $folder mirror "[join $deck \n]\n" [list benches/mirror_figures.tcl $folder $vdd]} output]} {
        puts [format "%-13s failed, %s" $name $output]
        incr failed
        continue
    }
    regexp -line {^ratio_err_pct = (\S+)} $output -> ratio
    regexp -line {^rout_mohm = (\S+)} $output -> rout
    puts [format "%-13s %10s %10s" $name $ratio $rout]
}
exit [expr {$failed > 0}]
