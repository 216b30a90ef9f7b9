# Follower bench figures, hand calculation and old sizings

set figures_script benches/follower_figures.tcl
set work build/tests/follower
file delete -force $work
file mkdir $work

# Write every file of one synthetic run
proc write_synthetic_run {folder settings} {
    set defaults {
        quiet_from 55 clock 1 load_start 100 phases 4
        shape {0 0 0.02 700000 1 100000 2 5000 3 200 6 10 8.0833 10}
        spikes_n {} spikes_p {}
        step_n {2 3 8.5} step_p {0.5 0.25 9.9} open_n {1 1.5 8.5} open_p {1.4 1.2 9.9}
        rec_n 20 rec_p 8 pulled_mv 90
        z_n {peak 8.5 150 200} z_p {peak 7.7 250 260} z_from 1e6
        v0_n 1.29996 v0_p 2.00003 kick_n 2 kick_p -2
    }
    set s [dict merge $defaults $settings]
    set v0 [dict create n [dict get $s v0_n] p [dict get $s v0_p]]
    set sign {n 1 p -1}

    # Quiet stretch and first clock edge
    # V0 sits off the servo target and the outputs step by kick_n and kick_p mV
    # just after the clock edge, so that a V0 taken from the target or from a
    # window past the clock moves every error.
    set edge 60.05
    set phi1 [list {0 0} [list $edge 0] [list [expr {$edge + 0.05}] [dict get $s clock]]]
    set quiet {}
    foreach side {n p} {
        set level [dict get $v0 $side]
        lappend quiet [list [list 0 $level] [list [expr {$edge + 0.05}] $level] \
            [list [expr {$edge + 0.1}] [expr {$level + [dict get $s kick_$side] * 1e-3}]]]
    }
    write_waveforms $folder/follower_quiet.dat {phi1 quiet_n quiet_p supply_n supply_p} \
        [list $phi1 {*}$quiet {{0 460e-6}} {{0 760e-6}}] \
        [expr {$edge - [dict get $s quiet_from]}] [expr {$edge + 1}]

    # Measured phases 2 with the error shape and spikes
    set period 16.6667
    set width 8.0833
    set rises {}
    for {set k 0} {$k < [dict get $s phases]} {incr k} {
        lappend rises [expr {101 + $k * $period}]
    }
    set end [expr {[lindex $rises end] + $width + 0.5}]
    set phi2 [phase_clock $rises $width]
    set outputs {}
    foreach side {n p} {
        set base [list {0 0}]
        foreach rise $rises next [lrange $rises 1 end] {
            foreach {offset error} [dict get $s shape] {
                lappend base [list [expr {$rise + $offset}] [expr {[dict get $sign $side] * $error}]]
            }
            set hold [expr {$next eq "" ? $end : $next - 0.01}]
            lappend base [list $hold [lindex $base end 1]]
        }
        set parts [list $base]
        foreach spike [dict get $s spikes_$side] {
            lassign $spike phase anchor offset height
            set at [expr {[lindex $rises $phase] + ($anchor eq "fall" ? $width : 0) + $offset}]
            lappend parts [list [list [expr {$at - 0.001}] 0] [list $at $height] [list [expr {$at + 0.001}] 0]]
        }
        set volts {}
        foreach point [add_waveforms {*}$parts] {
            lappend volts [list [lindex $point 0] [expr {[dict get $v0 $side] + [lindex $point 1] * 1e-6}]]
        }
        lappend outputs $volts
    }
    write_waveforms $folder/follower_load.dat {phi2 load_n load_p} [list $phi2 {*}$outputs] \
        [dict get $s load_start] $end

    # Gate steps, held and open
    set step {{0 0} {9.995 0} {10.005 0.01} {49.995 0.01} {50.005 0}}
    foreach {file key} {follower_step.dat step follower_open.dat open} {
        set outputs {}
        foreach side {n p} {
            lassign [dict get $s ${key}_$side] up down move
            set low [dict get $v0 $side]
            set high [expr {$low + $move * 1e-3}]
            lappend outputs [list [list 0 $low] [list 10 $low] \
                [list 10.5 [expr {$high + $move * 1e-3 * $up / 100}]] [list 11 $high] [list 50 $high] \
                [list 50.5 [expr {$low - $move * 1e-3 * $down / 100}]] [list 51 $low]]
        }
        write_waveforms $folder/$file {step_n step_p out_n out_p} [list $step $step {*}$outputs] 0 90
    }

    # Pull against the follower and release
    set pull {{0 0} {9.975 0} {10.025 1} {29.975 1} {30.025 0}}
    set outputs {}
    foreach side {n p} {
        set low [dict get $v0 $side]
        set direction [dict get $sign $side]
        lappend outputs [list [list 0 $low] [list 10 $low] \
            [list 10.1 [expr {$low - $direction * [dict get $s pulled_mv] * 1e-3}]] \
            [list 30 [expr {$low - $direction * [dict get $s pulled_mv] * 1e-3}]] \
            [list 31 [expr {$low + $direction * [dict get $s rec_$side] * 1e-3}]] [list 33 $low]]
    }
    write_waveforms $folder/follower_recover.dat {pull out_n out_p} [list $pull {*}$outputs] 0 90

    # Output impedance from its shape on log frequency
    set handle [open $folder/follower_z.dat w]
    puts $handle " frequency z_n z_p"
    for {set i 0} {$i <= 200} {incr i} {
        set decade [expr {6 + $i / 50.0}]
        if {pow(10, $decade) < [dict get $s z_from] * (1 - 1e-9)} {
            continue
        }
        set row [format " %.12e" [expr {pow(10, $decade)}]]
        foreach side {n p} {
            set shape [dict get $s z_$side]
            if {[lindex $shape 0] eq "peak"} {
                lassign $shape - center base top
                set z [expr {$base + ($top - $base) * max(0, 1 - 4 * abs($decade - $center))}]
            } else {
                lassign $shape - low high
                set z [expr {$low + ($high - $low) * ($decade - 6) / 4}]
            }
            append row [format "  %.12e" $z]
        }
        puts $handle $row
    }
    close $handle
    damage_run $folder $s
}

# Run the figures script on every synthetic case
run_figure_cases "follower figures" $figures_script tests/cases/follower_figures.txt $work write_synthetic_run

# Run the bench deck in a folder of its own, with some subcircuits replaced
proc run_bench {folder replacements} {
    fresh_run_folder $folder
    set handle [open build/benches/follower.spice]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list [lindex $lines 0]]
    dict for {cell path} $replacements {
        lappend deck ".include [file normalize $path]"
    }
    set skip 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell] && [dict exists $replacements $cell]} {
            set skip 1
        }
        if {!$skip} {
            lappend deck $line
        }
        if {$skip && [regexp -nocase {^\.ends} $line]} {
            set skip 0
        }
    }
    write_text $folder/follower.spice [join $deck \n]
    puts "  running the follower bench in $folder"
    set saved [pwd]
    cd $folder
    set start [clock milliseconds]
    lassign [run sh -c "PDK=ihp-sg13g2 ngspice -b follower.spice > run.log 2>&1"] status -
    cd $saved
    puts [format "  follower bench ran in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $status
}

# Bench at tt on the schematic netlists
set hand build/tests/follower_hand
set status [run_bench $hand {}]
report "follower bench runs on the schematic" [expr {$status == 0}] "(exit $status, see $hand/run.log)"
lassign [run tclsh $figures_script $hand] status bench_output
puts $bench_output
report "follower figures read the schematic run" [expr {$status == 0}] "(exit $status)"

# Run the own follower deck on the schematic netlists
set apart_folder [file normalize build/tests/follower_apart]
fresh_run_folder $apart_folder
set deck [join [read_lines tests/cases/follower_apart.sp] \n]
set netlists [list @EFN@ [file normalize build/netlist/refbuf_efn.spice] @EFP@ [file normalize build/netlist/refbuf_efp.spice]]
write_text $apart_folder/follower_apart.sp "[string map $netlists $deck]\n"
puts "  running the own follower deck in $apart_folder"
set start [clock milliseconds]
lassign [run_deck $apart_folder follower_apart.sp] status log
puts [format "  own follower deck ran in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
set apart {}
set unprinted {}
foreach name {v0_n v0_p err_n_uv err_p_uv err4n4_n_uv err4n4_p_uv} {
    set value [printed_spice $log apart_$name]
    if {$value eq ""} {
        lappend unprinted $name
    }
    dict set apart $name $value
}
report "own follower deck runs and prints every figure" \
    [expr {$status == 0 && ![regexp -nocase {\merror\M} $log] && ![llength $unprinted]}] \
    "(exit $status, not printed: $unprinted: [string range $log end-400 end])"

# Show a printed number in a format, or as it came
proc follower_shown {value {form %.4g}} {
    return [expr {[string is double -strict $value] ? [format $form $value] : "'$value'"}]
}
puts "  own deck: V0 [follower_shown [dict get $apart v0_n] %.6f] V and [follower_shown [dict get $apart v0_p] %.6f] V,\
    err [follower_shown [dict get $apart err_n_uv]] uV and [follower_shown [dict get $apart err_p_uv]] uV,\
    err4n4 [follower_shown [dict get $apart err4n4_n_uv]] uV and [follower_shown [dict get $apart err4n4_p_uv]] uV"

# Hold the bench errors to the own deck
foreach name {err4n4_n_uv err4n4_p_uv err_n_uv err_p_uv} {
    set theirs [printed $bench_output $name]
    set ours [dict get $apart $name]
    set ok [expr {[string is double -strict $theirs] && [string is double -strict $ours] && $ours > 0
        && abs($theirs / $ours - 1) <= 0.2}]
    report "follower.$name [follower_shown $theirs] within 20 % of the own deck's [follower_shown $ours]" $ok
}

# Low-frequency |Z| from the bench's AC data
proc first_impedance {path side} {
    set lines [read_lines $path]
    set column [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] z_$side]
    set value [lindex [regexp -all -inline {\S+} [lindex $lines 1]] $column]
    return [expr {$column > 0 && [string is double -strict $value] ? $value : ""}]
}

# Compare the bench with the operating point of each cell, OUT held at its voltage
source benches/follower_lib.tcl
set load 2e-12
set step 0.7
set band 341.8e-6
foreach {side cell} {n refbuf_efn p refbuf_efp} {
    set netlist [file normalize build/netlist/$cell.spice]
    set path [file normalize $hand/${cell}_op.sp]
    if {[catch {
        set devices [follower::read_devices $netlist $cell]
        set printed [follower::run_deck $path [follower::op_deck $path $cell $netlist $devices tt 1.0]]

        # Supply current as the sum of the devices between VDD and another node
        set sum [expr {$side eq "p" ? 10e-6 : 0.0}]
        dict for {device terminals} $devices {
            if {([dict get $terminals d] eq "VDD") != ([dict get $terminals s] eq "VDD")} {
                set sum [expr {$sum + abs([follower::value $printed $device ids])}]
            }
        }

        # Output conductance (gm1 + gmb1) (1 + n k) + gds2, with the chain gain n k
        # taken node by node as gm of the next device over the node's conductance
        set v [lmap name {M1 M2 M3 M4 M5 M6 M7} {
            list [follower::value $printed $name gm] [follower::value $printed $name gds]
        }]
        lassign $v m1 m2 m3 m4 m5 m6 m7
        set source [dict get $follower::cells $cell source]
        set g_d1 [expr {[lindex $m3 0] + [lindex $m3 1] + [lindex $m1 1]}]
        set g_x5 [expr {[lindex $m5 0] + [lindex $m5 1] + [lindex $m4 1]}]
        set g_x7 [expr {[lindex $m7 0] + [lindex $m7 1] + [lindex $m6 1] \
            + [follower::value $printed $source gds]}]
        set chain [expr {[lindex $m4 0] / $g_d1 * [lindex $m6 0] / $g_x5 * [lindex $m2 0] / $g_x7}]
        set gm [lindex $m1 0]
        if {[dict get $devices M1 b] ne "OUT"} {
            set gm [expr {$gm + [follower::value $printed M1 gmb]}]
        }
        set z_hand [expr {1 / ($gm * (1 + $chain) + [lindex $m2 1])}]

        # Take the peak pull of the chain, n IFIX, with M1 and M6 off
        set ifix [expr {abs([follower::value $printed $source ids])}]
        set n [expr {[dict get $devices M2 width] / [dict get $devices M7 width]}]
    } message]} {
        report "$cell operating point and its values for iq, |Z| and settling" 0 "($message)"
        continue
    }
    set bench_iq [printed $bench_output iq_${side}_ua]
    set bench_z [first_impedance $hand/follower_z.dat $side]
    report "$cell bench iq and |Z| are printed" [expr {[string is double -strict $bench_iq] && $bench_z ne ""}] \
        "(iq '$bench_iq', |Z| '$bench_z')"
    if {![string is double -strict $bench_iq] || $bench_z eq ""} {
        continue
    }
    set sum [expr {$sum * 1e6}]
    report [format "%s iq %.4g uA within 1 %% of its devices' currents %.4g uA" $cell $bench_iq $sum] \
        [expr {abs($bench_iq / $sum - 1) < 0.01}]
    report [format "%s |Z| %.4g Ohm at 1 MHz within 10 %% of 1 / ((gm1 + gmb1) (1 + n k) + gds2) = %.4g Ohm (n k %.3g)" \
        $cell $bench_z $z_hand $chain] [expr {abs($bench_z / $z_hand - 1) < 0.10}]

    # Estimate the settling by hand
    # CL slews at n IFIX until |Z| times that current covers the rest of the
    # step, and then settles with the time constant |Z| CL. Both parts scale
    # with CL, so the window of 25 % shuts out a halved or doubled CL.
    set settle [printed $bench_output settle_${side}_ns]
    set linear [expr {min($step, $bench_z * $n * $ifix)}]
    if {$linear <= $band} {
        report "$cell settle_${side}_ns against the hand estimate" 0 \
            [format "(n IFIX %.4g uA cannot hold |Z| I above the band)" [expr {$n * $ifix * 1e6}]]
        continue
    }
    set tau [expr {$bench_z * $load}]
    set estimate [expr {$tau * (($step - $linear) / $linear + log($linear / $band)) * 1e9}]
    puts [format "  %s: slew at n IFIX = %.0f uA to %.1f mV from V0, then |Z| CL = %.3f ns, by hand %.3f ns (%.3f ns at CL / 2, %.3f ns at 2 CL)" \
        $cell [expr {$n * $ifix * 1e6}] [expr {$linear * 1e3}] [expr {$tau * 1e9}] $estimate [expr {$estimate / 2}] [expr {$estimate * 2}]]
    report [format "%s settle_%s_ns '%s' within 25 %% of the hand %.3f ns" $cell $side $settle $estimate] \
        [expr {[string is double -strict $settle] && abs($settle / $estimate - 1) <= 0.25}]
}

# Old sizings, expected to ring
set ringing {}
foreach sizing {follower_n24_k8 follower_n8_k3_8} {
    set folder build/tests/$sizing
    set status [run_bench $folder [list refbuf_efn tests/cases/$sizing.spice]]
    lassign [run tclsh $figures_script $folder] figures_status output
    set overshoot [printed $output os_n_pct]
    set error [printed $output err_n_uv]
    puts "  $sizing at tt, 2 pF: os_n_pct $overshoot %, err_n_uv $error uV"
    report "$sizing runs and its figures are printed" \
        [expr {$status == 0 && $figures_status == 0 && $overshoot ne "" && $error ne ""}] \
        "(exit $status and $figures_status: $output)"
    report "$sizing rings at tt with 2 pF (os_n_pct $overshoot % above 5 %)" \
        [expr {[string is double -strict $overshoot] && $overshoot > 5}]
    dict set ringing $sizing $output
}

# Check the overshoot of the old sizing with n = 24 against its own peak of |Z|
# Near its peak the output is a parallel tank of CL and the chain's inductive
# admittance, so Q = |Z|pk 2 pi fpk CL and zeta = 1 / (2 Q). A second-order
# step then overshoots by exp(-pi zeta / sqrt(1 - zeta^2)).
set output [dict get $ringing follower_n24_k8]
set overshoot [printed $output os_n_pct]
set peak [printed $output zpk_n_ohm]
set frequency [printed $output fpk_n_mhz]
if {[string is double -strict $peak] && [string is double -strict $frequency] && [string is double -strict $overshoot]} {
    set q [expr {$peak * 2 * acos(-1) * $frequency * 1e6 * $load}]
    set zeta [expr {1 / (2 * $q)}]
    set expected [expr {$zeta < 1 ? 100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta)) : 0.0}]
    puts [format "  follower_n24_k8: |Z| peaks at %.1f Ohm at %.1f MHz, Q %.3f, zeta %.3f, so %.2f %% by hand" \
        $peak $frequency $q $zeta $expected]
    report [format "follower_n24_k8 os_n_pct %s %% within 25 %% of the %.2f %% that the peak of |Z| gives" $overshoot $expected] \
        [expr {$expected > 0 && abs($overshoot / $expected - 1) <= 0.25}]
} else {
    report "follower_n24_k8 os_n_pct, zpk_n_ohm and fpk_n_mhz are printed" 0 "($output)"
}
