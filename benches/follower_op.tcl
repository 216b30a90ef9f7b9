#!/usr/bin/env tclsh
# Follower operating points
#
# Runs outside CI on the schematic netlists: tclsh benches/follower_op.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source benches/follower_lib.tcl

set runs {
    tt 1.0 ss_3v0_hot 1.0 ss_3v0_cold 1.0 ss_3v6_hot 1.0 ff_3v6_hot 1.0 ff_3v6_cold 1.0
    ss_3v0_hot 1.25 ss_3v0_cold 1.25 ss_3v6_hot 0.8 ss_3v6_hot 1.25 ff_3v6_hot 0.8 ff_3v6_hot 1.25
}

set work [file normalize build/follower_op]
file delete -force $work
file mkdir $work
set failed 0

foreach cell [dict keys $follower::cells] {
    set netlist [file normalize build/netlist/$cell.spice]
    set devices [follower::read_devices $netlist $cell]
    set source [dict get $follower::cells $cell source]
    puts "$cell"
    puts [format "  %-12s %5s %7s %7s %7s %7s %7s %7s %7s  %s" corner bias VG I1 kI1 IFIX I2 IDD gm1 "least VDS - VDSAT"]
    foreach {corner scale} $runs {
        set path $work/${cell}_${corner}_$scale.sp
        if {[catch {
            set printed [follower::run_deck $path [follower::op_deck $path $cell $netlist $devices $corner $scale]]
            set current {}
            foreach device [list M1 M4 $source M2] {
                lappend current [expr {abs([follower::value $printed $device ids]) * 1e6}]
            }
            lassign $current i1 ki1 ifix i2

            # Find the device nearest to the edge of saturation
            set least 1e9
            set nearest ""
            foreach name [dict keys $devices] {
                set margin [expr {abs([follower::value $printed $name vds]) - abs([follower::value $printed $name vdss])}]
                if {$margin < $least && abs([follower::value $printed $name ids]) > 1e-7} {
                    set least $margin
                    set nearest $name
                }
            }
            puts [format "  %-12s %5.2f %7.3f %7.1f %7.1f %7.1f %7.1f %7.1f %7.3f  %.2f V (%s)" \
                $corner $scale [dict get $printed vgate] $i1 $ki1 $ifix $i2 \
                [expr {[dict get $printed ivdd] * 1e6}] \
                [expr {[follower::value $printed M1 gm] * 1e3}] $least $nearest]
        } message]} {
            puts "  $corner $scale: $message"
            incr failed
        }
    }
}
exit [expr {$failed > 0}]
