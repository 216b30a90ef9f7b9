# MIM array wiring, bench figures and hand calculation

set work build/tests/cmim
file delete -force $work
file mkdir $work

# Draw the arrays for the wiring check
set drawn [draw_layouts array tests/cmim_layouts.tcl 7]

# Compare both halves of every array
dict for {name drawing} $drawn {
    lassign $drawing params outline
    lassign [measure_balance cmim [file join $work $name.gds]] status nets
    if {$status != 0 || [dict size $nets] != 4} {
        report "cmim $name wiring is measured" 0 "(exit $status: $nets)"
        continue
    }
    set differ [unequal_halves $nets {TA TB BA BB} {m5 tm1 topvia1 mim x y}]
    puts "  $name: TA [dict get $nets TA]"
    puts "  $name: BA [dict get $nets BA]"
    switch -glob -- $name {
        longer_ta {
            report "cmim $name: the wiring check finds the longer TopMetal1" \
                [expr {$differ eq [list "TA/TB tm1"]}] "(differs in: $differ)"
            continue
        }
        longer_bb {
            report "cmim $name: the wiring check finds the longer Metal5" \
                [expr {$differ eq [list "BA/BB m5"]}] "(differs in: $differ)"
            continue
        }
        skewed {
            report "cmim $name: the wiring check finds the halves apart" \
                [expr {$differ eq [list "TA/TB x"]}] "(differs in: $differ)"
            continue
        }
    }
    report "cmim $name: both halves have the same metal, vias and plate centroid" \
        [expr {$differ eq ""}] "(differs in: $differ)"

    # Check the plate area of a half and its centroid at the middle of the array
    set units [expr {[dict get $params rows] * [dict get $params columns] / 2}]
    set area [expr {$units * [dict get $params w] * [dict get $params l]}]
    lassign $outline x0 y0 x1 y1
    set ok [expr {abs([dict get $nets TA mim] - $area) < 1e-3
        && abs([dict get $nets TA x] - ($x0 + $x1) / 2.0) < 1e-3
        && abs([dict get $nets TA y] - ($y0 + $y1) / 2.0) < 1e-3}]
    report [format "cmim %s: each half has %g um2 of plate centred on the array" $name $area] $ok \
        "(measured [dict get $nets TA mim] um2 at [dict get $nets TA x] [dict get $nets TA y], outline $outline)"
}

# Refuse a missing, a garbled and a foreign GDS, and no arguments
write_text $work/garbled.gds "not a stream file\n"
foreach {case gds words} {
    missing build/tests/cmim/none.gds "missing"
    garbled build/tests/cmim/garbled.gds "cannot read"
    no_array build/gds/laret_ring_p.gds "no m5"
} {
    lassign [run klayout -zz -r tests/wiring_balance.py -rd kind=cmim -rd gds=$gds] status output
    report "cmim wiring fails on $case input" \
        [expr {$status != 0 && [string first $words $output] >= 0}] "(exit $status: $output)"
}
lassign [run klayout -zz -r tests/wiring_balance.py -rd kind=cmim] status output
report "cmim wiring without arguments fails" \
    [expr {$status != 0 && [string first "give -rd kind" $output] >= 0}] "(exit $status: $output)"
lassign [run klayout -zz -r tests/wiring_balance.py -rd kind=nokind -rd gds=build/gds/laret_cmim.gds] status output
report "wiring balance of an unknown kind fails" \
    [expr {$status != 0 && [string first "give -rd kind" $output] >= 0}] "(exit $status: $output)"

# Run the figures script on every listed case
set figures_script benches/cmim_figures.tcl
foreach line [case_lines tests/cases/cmim_figures.txt] {
    lassign $line name call log expect
    set folder [file join $work figures $name]
    file mkdir $folder
    if {$log ne "missing"} {
        write_text [file join $folder run.log] "[join $log \n]\n"
    }
    if {$call eq "none"} {
        lassign [run env -u SIGNOFF_DIR tclsh $figures_script] status output
    } else {
        lassign [run tclsh $figures_script $folder] status output
    }
    if {[lindex $expect 0] eq "fail"} {
        set words [lrange $expect 1 end]
        report "cmim figures $name fails with '$words'" \
            [expr {$status != 0 && [string first $words $output] >= 0}] "(exit $status: $output)"
        continue
    }
    set ok [expr {$status == 0}]
    foreach figure {c_error_pct ratio_err_pct} want $expect {
        set got [printed $output $figure]
        if {$got eq "" || abs($got - $want) >= 1e-3} {
            set ok 0
        }
    }
    report "cmim figures $name gives [join $expect { and }]" $ok "(exit $status: $output)"
}

# Read the MIM model and the corner area capacitances
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set kit {}
set handle [open $models/capacitors_mod.lib]
set text [read $handle]
close $handle
if {[regexp -line {^\.model\s+cmim_core\s+C\s*\((.*)\)\s*$} $text -> fields]} {
    foreach {name value} [regsub -all {\s*=\s*} $fields " "] {
        dict set kit [string tolower $name] $value
    }
}
set handle [open $models/cornerCAP.lib]
set text [read $handle]
close $handle
foreach corner {typ wcs bcs} {
    if {[regexp "\\.LIB cap_$corner\\n\\.param cap_carea = (\\S+)\\n" $text -> value]
            && ![catch {expr $value} area]} {
        dict set kit carea_$corner $area
    }
}
set known [expr {[dict exists $kit cj] && [dict get $kit cj] eq "cap_carea"}]
foreach name {cjsw tc1 tc2 tnom carea_typ carea_wcs carea_bcs} {
    if {![dict exists $kit $name] || ![string is double -strict [dict get $kit $name]]} {
        set known 0
    }
}
report "cap_cmim model values are read from the kit" $known "($kit)"

# Read the unit size from the test cell netlist
set handle [open build/netlist/laret_cmim.spice]
set netlist [read $handle]
close $handle
set sized [regexp -line {^XCA\[1\] TA BA cap_cmim w=(\S+)e-6 l=(\S+)e-6 m=1$} $netlist -> w l]
report "laret_cmim unit size is read" $sized

# Run the bench on the schematic netlist at each corner
set runs {}
foreach {corner lib temp} {tt typ 27 ss_3v0_hot wcs 125 ff_3v6_cold bcs -40} {
    set folder [file join build tests cmim_$corner]
    set log [run_bench_at_corner cmim $folder cornerCAP.lib cap_typ cap_$lib $temp]
    lassign [run tclsh $figures_script $folder] status output
    puts $output
    report "cmim figures read the schematic run at $corner" [expr {$status == 0}] "(exit $status)"
    dict set runs $corner [list $log $output $lib $temp]
}

# Run the tt deck again with reltol 1e-6 set before each AC run. Those runs
# rest on an operating point that the deck does not print, so the
# capacitances are compared instead.
set tight_folder build/tests/cmim_tt_reltol
fresh_run_folder $tight_folder
set handle [open build/tests/cmim_tt/cmim.spice]
set deck [read $handle]
close $handle
set tightened [regsub -all -line {^ac .*$} $deck "option reltol=1e-6\n&" deck]
write_text $tight_folder/cmim.spice $deck
puts "  running cmim.spice at tt at reltol 1e-6"
lassign [run_deck $tight_folder cmim.spice] tight_status tight_log
set apart {}
foreach name {c_array c_half_a c_half_b} {
    set loose [printed [lindex [dict get $runs tt] 0] $name]
    set tight [printed $tight_log $name]
    if {![string is double -strict $loose] || ![string is double -strict $tight]
            || abs($loose - $tight) > 1e-4 * abs($tight)} {
        lappend apart "$name '$loose' against '$tight'"
    }
}
report "cmim tt capacitances: 3 values match reltol 1e-6 within 0.01 %" \
    [expr {$tightened >= 1 && $tight_status == 0 && ![llength $apart]}] \
    "(exit $tight_status, reltol set before $tightened AC runs, apart: $apart)"

if {!$known || !$sized} {
    return
}

# Hand value of one half: eight units of area and perimeter, at a temperature
proc cmim_half {carea dt} {
    global kit w l
    set unit [expr {$carea * $w * $l + [dict get $kit cjsw] * 2 * ($w + $l)}]
    set scale [expr {1 + [dict get $kit tc1] * $dt + [dict get $kit tc2] * $dt * $dt}]
    return [expr {8 * $unit * $scale}]
}
set nominal [expr {16 * [dict get $kit carea_typ] * $w * $l}]
puts [format "cmim hand value of one half at tt, 27 C: %.6g F" [cmim_half [dict get $kit carea_typ] 0.0]]

dict for {corner run} $runs {
    lassign $run log output lib temp
    set values {}
    foreach name {c_half_a c_half_b c_array c_nominal} {
        dict set values $name [printed $log $name]
    }
    set value [printed $output c_error_pct]
    if {"" in [concat [dict values $values] [list $value]]} {
        report "cmim $corner run printed every value" 0 "($values $value)"
        continue
    }
    set hand [cmim_half [dict get $kit carea_$lib] [expr {$temp - [dict get $kit tnom]}]]
    foreach name {c_half_a c_half_b} {
        set got [dict get $values $name]
        report [format "cmim %s %s %.6g F within 0.1 %% of the hand value %.6g F" $corner $name $got $hand] \
            [expr {abs($got / $hand - 1) < 0.001}]
    }
    set hand_error [expr {100 * abs(2 * $hand / $nominal - 1)}]
    report [format "cmim %s c_error_pct %.4g within 0.01 of the hand value %.4g" $corner $value $hand_error] \
        [expr {abs($value - $hand_error) < 0.01}]
    if {$corner eq "tt"} {
        set printed_nominal [dict get $values c_nominal]
        report [format "bench c_nominal %.6g F within 0.1 %% of the hand value %.6g F" $printed_nominal $nominal] \
            [expr {abs($printed_nominal / $nominal - 1) < 0.001}]
    }
}
