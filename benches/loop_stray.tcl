# Sense-node stray capacitance study

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source benches/loop_lib.tcl

set corners {
    tt          {mos tt res typ temp 27 vdd 3.3}
    ss_3v0_hot  {mos ss res wcs temp 125 vdd 3.0}
    ss_3v0_cold {mos ss res wcs temp -40 vdd 3.0}
    ss_3v6_hot  {mos ss res bcs temp 125 vdd 3.6}
    ff_3v6_hot  {mos ff res bcs temp 125 vdd 3.6}
    ff_3v6_cold {mos ff res bcs temp -40 vdd 3.6}
}
set corner [expr {[llength $argv] ? [lindex $argv 0] : "ff_3v6_cold"}]
if {![dict exists $corners $corner]} {
    puts stderr "usage: tclsh benches/loop_stray.tcl \[corner\], with corner one of [dict keys $corners]"
    exit 2
}

# Write the corner's header as signoff writes it
set work [file normalize build/loop_stray/$corner]
file delete -force $work
file mkdir $work
dict with corners $corner {}
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
loop::write $work/header.spice [join [list "* $corner" \
    ".lib $models/cornerMOSlv.lib mos_$mos" ".lib $models/cornerMOShv.lib mos_$mos" \
    ".lib $models/cornerRES.lib res_$res" ".lib $models/cornerCAP.lib cap_$res" \
    ".lib $models/cornerHBT.lib hbt_typ" ".lib $models/cornerDIO.lib dio_$mos" \
    ".include $models/sg13g2_bondpad.lib" ".option seed=1" ".temp $temp" ".param vdd=$vdd"] \n]\n
set handle [open build/netlist/refbuf.spice]
set netlist [read $handle]
close $handle

# Run each variant: the drawn 0.5 pF across R5 and R6 or none, and a stray capacitor on VCMS
puts "stray capacitance on VCMS at $corner, build/netlist/refbuf.spice"
puts [format "%-10s %8s %10s %10s %10s %10s" across stray fc_dm_mhz pm_dm_deg fc_cm_mhz pm_cm_deg]
set failed 0
foreach across {0.5p none} {
    foreach stray {0 0.1p 0.2p} {
        set folder $work/across_${across}_stray_$stray
        file mkdir $folder
        file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
        cd $folder

        # Edit a copy of the netlist
        set text $netlist
        set sides $loop::drawn
        set edits 0
        if {$across eq "none"} {
            incr edits [regsub -all -line -nocase {^XC[56] .*$\n} $text {} text]
            dict set sides p elements {XR3[1] XR5[1]}
            dict set sides n elements {XR2[1] XR6[12]}
        }
        if {$stray ne "0"} {
            incr edits [regsub -line -nocase {^XR6\[12\] .*$} $text "&\nCstray VCMS VSS $stray" text]
        }
        set wanted [expr {($across eq "none" ? 2 : 0) + ($stray ne "0" ? 1 : 0)}]
        if {$edits != $wanted} {
            puts stderr "the variant $across, $stray made $edits edits, not $wanted"
            incr failed
            continue
        }

        # Break the loops and read both margins
        if {[catch {
            lassign [loop::break_netlist $text $sides] broken
            loop::write loop_netlist.spice $broken
            set margins [loop::margins $work/header.spice [file normalize loop_netlist.spice]]
        } message]} {
            puts stderr "$across, $stray: $message"
            incr failed
            continue
        }
        lassign [dict get $margins dm] -> fc_dm pm_dm
        lassign [dict get $margins cm] -> fc_cm pm_cm
        puts [format "%-10s %8s %10.4g %10.2f %10.4g %10.2f" $across $stray \
            [expr {$fc_dm / 1e6}] $pm_dm [expr {$fc_cm / 1e6}] $pm_cm]
    }
}
exit [expr {$failed > 0}]
