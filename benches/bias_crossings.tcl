#!/usr/bin/env tclsh
# Bias bench at the crossings
#
# Runs once outside CI on the schematic netlist, after `make netlists benches`:
# PDK=ihp-sg13g2 tclsh benches/bias_crossings.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source benches/crossings_common.tcl

# MOS corner, resistor corner, supply and temperature of each crossing
# The tt row checks that the swap reproduces the tt currents held in bias_figures.tcl.
set crossings {
    tt_3v3_typ        tt typ 3.3  27
    sf_3v3_typ        sf typ 3.3  27
    fs_3v3_typ        fs typ 3.3  27
    sf_3v0_cold       sf typ 3.0 -40
    sf_3v0_hot        sf typ 3.0 125
    sf_3v6_cold       sf typ 3.6 -40
    sf_3v6_hot        sf typ 3.6 125
    fs_3v0_cold       fs typ 3.0 -40
    fs_3v0_hot        fs typ 3.0 125
    fs_3v6_cold       fs typ 3.6 -40
    fs_3v6_hot        fs typ 3.6 125
    ff_3v0_hot        ff typ 3.0 125
    ff_wcs_3v0_hot    ff wcs 3.0 125
    ff_wcs_3v0_cold   ff wcs 3.0 -40
    ff_wcs_3v6_hot    ff wcs 3.6 125
    ff_wcs_3v6_cold   ff wcs 3.6 -40
    ss_bcs_3v0_hot    ss bcs 3.0 125
    ss_bcs_3v0_cold   ss bcs 3.0 -40
}
set outputs {efn1 efn2 efp1 efp2 ota1 ota2}
set low 0.8
set high 1.25

# Check the inputs
if {![info exists env(PDK_ROOT)]} {
    puts stderr "bias_crossings: PDK_ROOT is not set"
    exit 1
}
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
foreach path [list build/benches/bias.spice benches/bias_figures.tcl $models/.spiceinit \
        $models/models/cornerMOShv.lib $models/models/cornerRES.lib] {
    if {![file isfile $path]} {
        puts stderr "bias_crossings: missing $path"
        exit 1
    }
}

# Read the bench
set handle [open build/benches/bias.spice]
set bench [read $handle]
close $handle
foreach pattern {{^\.lib cornerMOShv\.lib mos_tt$} {^\.lib cornerRES\.lib res_typ$} {^\.param vdd=3\.3$}} {
    if {[regexp -all -line $pattern $bench] != 1} {
        puts stderr "bias_crossings: build/benches/bias.spice does not hold exactly one line matching $pattern"
        exit 1
    }
}

set rows {}
set failed 0
set outside 0
foreach {name mos res vdd temp} $crossings {
    puts "bias_crossings: running $name (mos_$mos, res_$res, $vdd V, $temp C)"

    # Swap the corners, supply and temperature
    set deck $bench
    regsub -line {^\.lib cornerMOShv\.lib mos_tt$} $deck ".lib cornerMOShv.lib mos_$mos\n.temp $temp" deck
    regsub -line {^\.lib cornerRES\.lib res_typ$} $deck ".lib cornerRES.lib res_$res" deck
    regsub -line {^\.param vdd=3\.3$} $deck ".param vdd=$vdd" deck

    # Run the deck and its figures script
    set folder build/crossings/bias/$name
    if {[catch {run_crossing $folder bias $deck [list benches/bias_figures.tcl $folder]} figures]} {
        puts stderr "bias_crossings: $name: $figures"
        incr failed
        continue
    }

    # Collect the currents and ratios
    set row [list $name $mos $res $vdd $temp]
    set marks {}
    foreach output $outputs {
        if {![regexp -line "^i${output}_ua = (\\S+)\$" $figures -> current]} {
            puts stderr "bias_crossings: no i${output}_ua at $name"
            incr failed
            continue 2
        }
        lappend row [format %.3f $current]
    }
    foreach output $outputs {
        if {![regexp -line "^ratio_$output = (\\S+)\$" $figures -> ratio]} {
            puts stderr "bias_crossings: no ratio_$output at $name"
            incr failed
            continue 2
        }
        set mark ""
        if {$ratio < $low || $ratio > $high} {
            set mark *
            incr outside
        }
        lappend row [format %.3f%s $ratio $mark]
    }
    lappend rows $row
}

# Print the table
set header {crossing mos res vdd temp}
foreach output $outputs {
    lappend header i${output}_ua
}
foreach output $outputs {
    lappend header r_$output
}
set layout "%-16s %-3s %-3s %4s %4s [join [lrepeat 12 %9s] { }]"
puts ""
puts [format $layout {*}$header]
foreach row $rows {
    puts [format $layout {*}$row]
}
puts ""
puts "bias_crossings: [llength $rows] of [expr {[llength $crossings] / 5}] crossings ran,\
    $outside ratios outside $low to $high (marked *), $failed failed"
exit [expr {$failed > 0}]
