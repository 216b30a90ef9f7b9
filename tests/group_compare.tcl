# Compare bench figures, and the bench against the follower bench

set compare_script benches/compare_figures.tcl
set work build/tests/compare
file delete -force $work
file mkdir $work

# Write both files of one synthetic compare run
proc write_compare_run {folder settings} {
    set defaults {
        quiet_from 55 clock 1 load_start 100 phases 4 width 8.0833
        iq_efn 450 iq_efp 750 iq_sfn 460 iq_sfp 752
        v0_efn 1.29995 v0_efp 1.99996 v0_sfn 1.29998 v0_sfp 1.99999
        efn {2 4} efp {-90 -8} sfn {5700 600} sfp {-1300 -500}
        phase_efn {} phase_efp {} phase_sfn {} phase_sfp {}
        spikes_efn {} spikes_efp {} spikes_sfn {} spikes_sfp {}
    }
    set s [dict merge $defaults $settings]
    set cells {efn efp sfn sfp}
    set kick {efn 0.7 efp -0.7 sfn 0.7 sfp -0.7}

    # Quiet stretch and first clock edge
    set edge 60.05
    set columns [list [list {0 0} [list $edge 0] [list [expr {$edge + 0.05}] [dict get $s clock]]]]
    foreach cell $cells {
        lappend columns [list [list 0 [dict get $s v0_$cell]]]
    }
    foreach cell $cells {
        lappend columns [list [list 0 [expr {[dict get $s iq_$cell] * 1e-6}]]]
    }
    write_waveforms $folder/compare_quiet.dat \
        [list phi1 {*}[lmap cell $cells {string cat quiet_ $cell}] {*}[lmap cell $cells {string cat supply_ $cell}]] \
        $columns [expr {$edge - [dict get $s quiet_from]}] [expr {$edge + 1}]

    # Phases 2 and the clock that marks them
    set period 16.6667
    set width [dict get $s width]
    set rises {}
    for {set k 0} {$k < [dict get $s phases]} {incr k} {
        lappend rises [expr {101 + $k * $period}]
    }
    set end [expr {[llength $rises] ? [lindex $rises end] + $width + 0.5 : 120}]
    set phi2 [phase_clock $rises $width]

    # Error of each output in every phase, with its overrides and spikes
    set outputs {}
    foreach cell $cells {
        set base [list {0 0}]
        set phase 0
        foreach rise $rises next [lrange $rises 1 end] {
            lassign [dict get $s $cell] early final
            foreach override [dict get $s phase_$cell] {
                lassign $override at which value
                if {$at == $phase && $which eq "early"} {
                    set early $value
                } elseif {$at == $phase} {
                    set final $value
                }
            }
            set fall [expr {$rise + $width}]
            if {$width > 5} {
                set shape [list 0 0 0.02 [expr {[dict get $kick $cell] * 1e6}] 4.3 $early 4.5 $early \
                    [expr {$width - 0.55}] $final $width $final]
            } else {
                set shape [list 0 0 0.02 [expr {[dict get $kick $cell] * 1e6}] 0.5 $final $width $final]
            }
            foreach {offset error} $shape {
                lappend base [list [expr {$rise + $offset}] $error]
            }
            lappend base [list [expr {$next eq "" ? $end : $next - 0.01}] $final]
            incr phase
        }
        set parts [list $base]
        foreach spike [dict get $s spikes_$cell] {
            lassign $spike phase offset height
            set at [expr {[lindex $rises $phase] + $width + $offset}]
            lappend parts [list [list [expr {$at - 0.001}] 0] [list $at $height] [list [expr {$at + 0.001}] 0]]
        }
        set volts {}
        foreach point [add_waveforms {*}$parts] {
            lappend volts [list [lindex $point 0] [expr {[dict get $s v0_$cell] + [lindex $point 1] * 1e-6}]]
        }
        lappend outputs $volts
    }
    write_waveforms $folder/compare_load.dat [list phi2 {*}[lmap cell $cells {string cat load_ $cell}]] \
        [list $phi2 {*}$outputs] [dict get $s load_start] $end

    damage_run $folder $s
}

run_figure_cases "compare figures" $compare_script tests/cases/compare_figures.txt $work write_compare_run

# Both benches at tt on the schematic netlists
set compare_folder build/tests/compare_tt
set follower_folder build/tests/compare_follower_tt
run_bench_at_corner compare $compare_folder cornerMOShv.lib mos_tt mos_tt 27
lassign [run tclsh $compare_script $compare_folder] status compare_output
puts $compare_output
set names {}
foreach pair {enhanced simple} {
    lappend names err_${pair}_uv err4n4_${pair}_uv
    foreach side {n p} {
        lappend names err_${pair}_${side}_uv err4n4_${pair}_${side}_uv iq_${pair}_${side}_ua
    }
}
lappend names iq_ratio enhanced_faster
report_printed "compare figures read the schematic run and print every figure" $status $compare_output $names

run_bench_at_corner follower $follower_folder cornerMOShv.lib mos_tt mos_tt 27
lassign [run tclsh benches/follower_figures.tcl $follower_folder] status follower_output
report "follower figures read the schematic run" [expr {$status == 0}] "(exit $status: $follower_output)"

# Compare the enhanced followers of both benches, which share the cells and the load model
foreach {compare follower tolerance} {
    err_enhanced_n_uv err_n_uv 0.1 err_enhanced_p_uv err_p_uv 0.1
    err4n4_enhanced_n_uv err4n4_n_uv 0.1 err4n4_enhanced_p_uv err4n4_p_uv 0.1
    iq_enhanced_n_ua iq_n_ua 0.001 iq_enhanced_p_ua iq_p_ua 0.001
} {
    set ours [printed $compare_output $compare]
    set theirs [printed $follower_output $follower]
    set ok [expr {[string is double -strict $ours] && [string is double -strict $theirs] && $theirs > 0
        && abs($ours / $theirs - 1) <= $tolerance}]
    report "compare $compare '$ours' within [expr {$tolerance * 100}] % of follower $follower '$theirs'" $ok
}
