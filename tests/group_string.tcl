# String EXTBlock step, bench figures and hand calculation

set work build/tests/string
file delete -force $work
file mkdir $work
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
report "PYTHON_EXE names a Python" [expr {$python ne ""}] "(PYTHON_EXE is not set)"

# Read the EXTBlock report of a GDS as {count shapes poly}
proc extblock_report {python path} {
    lassign [run $python tests/cases/extblock_cases.py report $path] status output
    set count ""
    set shapes {}
    set poly {}
    foreach line [split $output \n] {
        switch -- [lindex $line 0] {
            extblock {set count [lindex $line 1]}
            shape {lappend shapes [lrange $line 1 end]}
            poly {set poly [lrange $line 1 end]}
        }
    }
    return [list $count $shapes $poly]
}

proc same_box {got want} {
    if {[llength $got] != 4 || [llength $want] != 4} {
        return 0
    }
    foreach a $got b $want {
        if {![string is double -strict $a] || abs($a - $b) > 0.0005} {
            return 0
        }
    }
    return 1
}

# Add EXTBlock to the synthetic layouts
set cases $work/extblock
file mkdir $cases
lassign [run $python tests/cases/extblock_cases.py write $cases] status output
report "EXTBlock test layouts are written" [expr {$status == 0}] "(exit $status: $output)"
foreach {name count boxes} {
    single      1 {{-0.180 -0.180 0.680 5.040}}
    gap_inside  1 {{-0.180 -0.180 1.840 5.040}}
    gap_outside 2 {{-0.180 -0.180 0.680 5.040} {1.000 -0.180 1.860 5.040}}
} {
    set path $cases/$name.gds
    lassign [run $python layout/add_extblock.py $path] status output
    lassign [extblock_report $python $path] got_count shapes
    set ok [expr {$status == 0 && $got_count == $count}]
    foreach shape $shapes want $boxes {
        if {[lindex $shape 0] ne "box" || ![same_box [lrange $shape 1 end] $want]} {
            set ok 0
        }
    }
    report "add_extblock $name gives $count shape(s) at $boxes" $ok \
        "(exit $status: $output; got $got_count: $shapes)"
}
foreach {name words} {
    over_activ  {no rppd body}
    no_salblock {no rppd body}
    metal_only  {no rppd body}
    missing     {cannot read}
    garbled     {cannot read}
} {
    set path $cases/$name.gds
    if {$name eq "garbled"} {
        write_text $path "not a stream file\n"
    }
    lassign [run $python layout/add_extblock.py $path] status output
    report "add_extblock $name fails with '$words'" \
        [expr {$status == 1 && [string first $words $output] >= 0}] "(exit $status: $output)"
}
lassign [run $python layout/add_extblock.py] status output
report "add_extblock without a file fails" [expr {$status == 2}] "(exit $status: $output)"

# Check the built string: one EXTBlock 0.18 um round all its poly
lassign [extblock_report $python build/gds/laret_string.gds] count shapes poly
set ok [expr {$count == 1 && [llength $poly] == 4}]
if {$ok} {
    lassign $poly x0 y0 x1 y1
    set want [list [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]]
    set ok [expr {[lindex $shapes 0 0] eq "box" && [same_box [lrange [lindex $shapes 0] 1 end] $want]}]
}
report "laret_string.gds has one EXTBlock 0.18 um round its poly" $ok "(got $count: $shapes, poly $poly)"

# Run the figures script on every listed case
set figures_script benches/string_figures.tcl
foreach line [case_lines tests/cases/string_figures.txt] {
    lassign $line name vdd log expect
    set folder [file join $work figures $name]
    file mkdir $folder
    if {$log ne "missing"} {
        write_text [file join $folder run.log] "[join $log \n]\n"
    }
    judge_figures "string figures $name" $figures_script $folder $vdd $expect {ratio_err_pct r_error_pct}
}

# Take one parameter from a block of a model file
proc model_value {path start end name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set first [string first $start $text]
    set last [string first $end $text [expr {$first + 1}]]
    if {$first < 0 || $last < 0} {
        return ""
    }
    set block [string range $text $first $last]
    if {[regexp -line "^\\s*\[.+]\\s*(?:param\\s+)?$name\\s*=\\s*(\\S+)" $block -> value]} {
        return $value
    }
    return ""
}

# Read the rppd model and the corner sheet resistances
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set mod $models/resistors_mod.lib
set corner_lib $models/cornerRES.lib
set kit [dict create]
foreach name {rzspec xw tc1 tc2 tc1rc} {
    dict set kit $name [model_value $mod ".subckt rppd" ".ends rppd" $name]
}
set weff [model_value $mod ".subckt rppd" ".ends rppd" weff]
dict set kit dweff [expr {[regexp {^w\+(\S+)$} $weff -> offset] ? $offset : ""}]
foreach corner {typ wcs bcs} {
    dict set kit rsh_$corner [model_value $corner_lib ".LIB res_$corner" ".ENDL res_$corner" rsh_rppd]
}
set known 1
dict for {name value} $kit {
    if {![string is double -strict $value]} {
        set known 0
    }
}
report "rppd model values are read from the kit" $known "($kit)"

# Take the last value printed under a name in an ngspice log
proc log_value {log name} {
    set value ""
    foreach line [split $log \n] {
        regexp "^$name\\s*=\\s*(\\S+)\\s*\$" $line -> value
    }
    return [expr {[string is double -strict $value] ? $value : ""}]
}

# Run the bench on the schematic netlist at each corner
set runs {}
set w 0.5e-6
set l 16e-6
set units 8
set vdd 3.3
foreach {corner lib temp} {tt typ 27 ss_3v0_hot wcs 125 ff_3v6_cold bcs -40} {
    set folder [file join build tests string_$corner]
    set log [run_bench_at_corner string $folder cornerRES.lib res_typ res_$lib $temp]
    lassign [run tclsh $figures_script $folder $vdd] status output
    puts $output
    report "string figures read the schematic run at $corner" [expr {$status == 0}] "(exit $status)"
    dict set runs $corner [list $log $output $lib $temp]

    # Run the same deck with reltol 1e-6 set just before its op, and hold the
    # operating point to 0.01 %
    set tight_folder ${folder}_reltol
    fresh_run_folder $tight_folder
    set handle [open $folder/string.spice]
    set deck [read $handle]
    close $handle
    set tightened [regsub -all -line {^op$} $deck "option reltol=1e-6\n&" deck]
    write_text $tight_folder/string.spice $deck
    puts "  running string.spice at $corner at reltol 1e-6"
    lassign [run_deck $tight_folder string.spice] tight_status tight_log
    set apart {}
    foreach name {v_end v_middle i_string} {
        set loose [log_value $log $name]
        set tight [log_value $tight_log $name]
        puts "  $name $loose at the default reltol, $tight at reltol 1e-6"
        if {$loose eq "" || $tight eq "" || abs($loose - $tight) > 1e-4 * abs($tight)} {
            lappend apart "$name '$loose' against '$tight'"
        }
    }
    report "string $corner operating point: 3 values match reltol 1e-6 within 0.01 %" \
        [expr {$tightened >= 1 && $tight_status == 0 && ![llength $apart]}] \
        "(exit $tight_status, reltol set before $tightened operating points, apart: $apart)"
}
if {!$known} {
    return
}

# Hand value of the string: body over the widened strip and two heads
proc string_hand {rsh dt} {
    global kit w l units
    dict with kit {}
    set body [expr {$rsh * $l / ($w + $dweff + $xw * 1e-6) * (1 + $tc1 * $dt + $tc2 * $dt * $dt)}]
    set heads [expr {2 * $rzspec / $w * (1 + $tc1rc * $dt)}]
    return [expr {$units * ($body + $heads)}]
}
set nominal [string_hand [dict get $kit rsh_typ] 0.0]
puts [format "string hand value at tt, 27 C: %.6g Ohm" $nominal]

dict for {corner run} $runs {
    lassign $run log output lib temp
    set v_end [log_value $log v_end]
    set v_middle [log_value $log v_middle]
    set current [log_value $log i_string]
    set printed_nominal [log_value $log r_nominal]
    set value [printed $output r_error_pct]
    if {"" in [list $v_end $v_middle $current $printed_nominal $value]} {
        report "string $corner run printed every value" 0 "($v_end $v_middle $current $printed_nominal $value)"
        continue
    }
    set resistance [expr {$v_end / $current}]
    set hand [string_hand [dict get $kit rsh_$lib] [expr {$temp - 27.0}]]
    set hand_error [expr {100 * abs($hand / $nominal - 1)}]
    report [format "string %s R %.6g Ohm within 1 %% of the hand value %.6g Ohm" $corner $resistance $hand] \
        [expr {abs($resistance / $hand - 1) < 0.01}]
    report [format "string %s r_error_pct %.4g within 0.1 of the hand value %.4g" $corner $value $hand_error] \
        [expr {abs($value - $hand_error) < 0.1}]
    report [format "string %s middle tap %.6g V within 0.1 %% of half the string" $corner $v_middle] \
        [expr {abs($v_middle / ($v_end / 2) - 1) < 0.001}]
    if {$corner eq "tt"} {
        report [format "bench r_nominal %.6g Ohm within 0.1 %% of the hand value %.6g Ohm" $printed_nominal $nominal] \
            [expr {abs($printed_nominal / $nominal - 1) < 0.001}]
    }
}
