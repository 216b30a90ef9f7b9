# Mirror bench figures and hand calculation

set figures_script benches/mirror_figures.tcl
set work build/tests/mirror
file delete -force $work
file mkdir $work

# Write a sweep file from a start, stop, step and a linear error
proc write_sweep {path start stop step low high {garble ""}} {
    set handle [open $path w]
    set count [expr {int(floor(($stop - $start) / $step + 1e-6))}]
    for {set i 0} {$i <= $count} {incr i} {
        set voltage [expr {$i == $count ? $stop : $start + $i * $step}]
        set error [expr {$low + ($high - $low) * $i / max($count, 1)}]
        if {$i == $count / 2 && $garble ne ""} {
            puts $handle $garble
        } else {
            puts $handle [format " %.10e  %.10e " $voltage $error]
        }
    }
    close $handle
}

# Run the figures script on every listed case
foreach line [case_lines tests/cases/mirror_figures.txt] {
    lassign $line name vdd sweep_n sweep_p log expect
    set folder [file join $work $name]
    file mkdir $folder
    foreach mirror {n p} sweep [list $sweep_n $sweep_p] {
        set path [file join $folder mirror_$mirror.dat]
        switch -- [lindex $sweep 0] {
            missing {}
            empty {write_text $path ""}
            default {write_sweep $path {*}$sweep}
        }
    }
    if {$log ne "missing"} {
        write_text [file join $folder run.log] "ngspice run\n[join $log \n]\n"
    }
    judge_figures "mirror figures $name" $figures_script $folder $vdd $expect {ratio_err_pct rout_mohm}
}

# Run the bench on the schematic at tt, outside signoff
set hand [file join build tests mirror_hand]
fresh_run_folder $hand
set handle [open build/benches/mirror.spice]
set bench [split [read $handle] \n]
close $handle
set deck [join [linsert $bench 1 \
    ".include ../../netlist/laret_mirror_n.spice" \
    ".include ../../netlist/laret_mirror_p.spice"] \n]
write_text $hand/mirror.spice $deck
set handle [open tests/cases/mirror_op.sp]
set op_deck [read $handle]
close $handle
write_text $hand/mirror_op.sp $op_deck

set saved [pwd]
cd $hand
lassign [run env PDK=ihp-sg13g2 ngspice -b mirror.spice] bench_status bench_log
write_text run.log $bench_log
lassign [run env PDK=ihp-sg13g2 ngspice -b mirror_op.sp] op_status op_log
cd $saved
report "mirror bench runs on the schematic" [expr {$bench_status == 0}] "(exit $bench_status)"
report "mirror operating point runs" [expr {$op_status == 0}] "(exit $op_status)"

lassign [run tclsh $figures_script $hand 3.3] status output
puts $output
report "mirror figures read the schematic run" [expr {$status == 0}] "(exit $status)"

# Take one value of the op log, or fail the comparison
proc op_value {log name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]
            && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# Take the ratio error at one output voltage from a sweep
proc error_at {path voltage} {
    if {![file isfile $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split [string trim $text] \n] {
        lassign [regexp -all -inline {\S+} $line] at error
        if {[string is double -strict $at] && abs($at - $voltage) < 1e-6} {
            return $error
        }
    }
    return ""
}

# Read the operating point of both mirrors
set op_names {}
foreach mirror {n p} {
    foreach name {gm4 gmb4 gds4 gds2 id2 id1 vds1 vds2} {
        lappend op_names ${name}_$mirror
    }
}
set op {}
foreach name $op_names {
    dict set op $name [op_value $op_log $name]
}
set op_known [expr {$op_status == 0 && "" ni [dict values $op]}]

# Check that the op did not stop short of the true point
lassign [tight_run build/tests/mirror_tight mirror_op.sp $op_deck $op_names] tight_ran tight detail
if {!$op_known || !$tight_ran} {
    report "mirror_op.sp is compared with reltol 1e-7" 0 "(default: $op, tight: $detail, $tight)"
} else {
    report_op_moves "mirror_op.sp" $op $tight

    # The drain voltages differ by about 1 mV in the p mirror, so their
    # difference needs a tighter look than each voltage alone.
    foreach mirror {n p} {
        set loose [expr {[dict get $op vds2_$mirror] - [dict get $op vds1_$mirror]}]
        set exact [expr {[dict get $tight vds2_$mirror] - [dict get $tight vds1_$mirror]}]
        report [format "mirror_op.sp: Vds2 - Vds1 of the %s mirror, %.5g mV, within 1 %% of %.5g mV at reltol 1e-7" \
            $mirror [expr {$loose * 1e3}] [expr {$exact * 1e3}]] [expr {abs($loose - $exact) <= 0.01 * abs($exact)}]
    }
}

# Check the bench's figures at 1.65 V, where the hand values apply, at reltol 1e-7
set bench_names {rout_n_mohm rout_p_mohm}
lassign [tight_run build/tests/mirror_tight_bench mirror.spice $deck $bench_names] tight_ran tight detail
set loose {}
foreach name $bench_names {
    dict set loose $name [op_value $bench_log $name]
}
foreach mirror {n p} {
    dict set loose error_$mirror [error_at [file join $hand mirror_$mirror.dat] 1.65]
    dict set tight error_$mirror [error_at build/tests/mirror_tight_bench/mirror_$mirror.dat 1.65]
}
if {!$tight_ran || "" in [dict values $loose] || "" in [dict values $tight]} {
    report "mirror bench is compared with reltol 1e-7" 0 "(default: $loose, tight: $detail, $tight)"
} else {
    report_op_moves "mirror bench at 1.65 V" $loose $tight
}

# Compare each mirror at 1.65 V with the operating point
foreach mirror {n p} {
    set values {}
    foreach name {gm4 gmb4 gds4 gds2 id2 vds1 vds2} {
        dict set values $name [dict get $op ${name}_$mirror]
    }
    set bench_rout [op_value $bench_log rout_${mirror}_mohm]
    set bench_error [error_at [file join $hand mirror_$mirror.dat] 1.65]
    set known [expr {$bench_rout ne "" && $bench_error ne ""
        && "" ni [dict values $values]}]
    report "mirror $mirror figures and operating point are all printed" $known \
        "(bench rout '$bench_rout', error '$bench_error', op $values)"
    if {!$known} {
        continue
    }
    dict with values {}

    # Output resistance of the cascode, ro2 + ro4 + (gm4 + gmb4) ro4 ro2
    set rout [expr {(1.0 / $gds2 + 1.0 / $gds4 + ($gm4 + $gmb4) / ($gds4 * $gds2)) / 1e6}]
    report [format "mirror %s rout %.4g MOhm within 10 %% of the hand value %.4g MOhm" \
        $mirror $bench_rout $rout] [expr {abs($bench_rout / $rout - 1) < 0.10}]

    # Ratio from the drain-source difference of the output and reference mirror devices
    set from_vds [expr {100 * abs($vds2 - $vds1) * $gds2 / abs($id2)}]
    report [format "mirror %s ratio error %.4g %% within 25 %% of (Vds2 - Vds1) gds2 / Id2 = %.4g %%" \
        $mirror $bench_error $from_vds] \
        [expr {abs($bench_error - $from_vds) <= 0.25 * $from_vds}]
}
