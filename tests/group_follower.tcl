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
    }
    set s [dict merge $defaults $settings]
    set v0 {n 1.3 p 2.0}
    set sign {n 1 p -1}

    # Quiet stretch and first clock edge
    set edge 60.05
    set phi1 [list {0 0} [list $edge 0] [list [expr {$edge + 0.05}] [dict get $s clock]]]
    write_waveforms $folder/follower_quiet.dat {phi1 quiet_n quiet_p supply_n supply_p} \
        [list $phi1 [list [list 0 1.3]] [list [list 0 2.0]] {{0 460e-6}} {{0 760e-6}}] \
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

# Low-frequency |Z| from the bench's AC data
proc first_impedance {path side} {
    set lines [read_lines $path]
    set column [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] z_$side]
    set value [lindex [regexp -all -inline {\S+} [lindex $lines 1]] $column]
    return [expr {$column > 0 && [string is double -strict $value] ? $value : ""}]
}

# Compare the bench with the operating point of each cell, OUT held at its voltage
source benches/follower_lib.tcl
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
    } message]} {
        report "$cell operating point and its values" 0 "($message)"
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
}

# Old sizings, expected to ring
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
}
