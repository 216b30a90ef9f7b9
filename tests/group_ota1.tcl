# OTA1 bench figures and the hand check of gm

set ota1_script benches/ota1_figures.tcl
set work build/tests/ota1
file delete -force $work
file mkdir $work

# Conductance of one synthetic output at a voltage: flat between lo and hi,
# rising by g0 every 0.1 V outside, with trapezoid bumps
proc ota1_conductance {shape at} {
    lassign [lmap key {lo hi g0 bumps} {dict get $shape $key}] lo hi g0 bumps
    set g $g0
    if {$at > $hi} {
        set g [expr {$g0 * (1 + ($at - $hi) / 0.1)}]
    } elseif {$at < $lo} {
        set g [expr {$g0 * (1 + ($lo - $at) / 0.1)}]
    }
    foreach bump $bumps {
        lassign $bump start height
        set x [expr {$at - $start}]
        if {$x > 0 && $x < 0.06} {
            set rise [expr {min(1.0, $x / 0.02, (0.06 - $x) / 0.02)}]
            set g [expr {max($g, $g0 * (1 + ($height - 1) * $rise))}]
        }
    }
    return $g
}

# Write every file of one synthetic OTA1 run
proc write_ota1_run {folder settings} {
    set defaults {
        gn_target 2.35 gp_target 1.2 supply 156 skip {} extra {}
        gain_db 72 second 1.0 ugf_mhz 1.2 dips {}
        gm_ms 0.4 gm_from -1e-3 gm_to 1e-3
        n {lo 0.95 hi 2.70 g0 80e-9 rest 0 bumps {} to 3.25}
        p {lo 0.90 hi 2.75 g0 100e-9 rest 0 bumps {} to 3.25}
        gap 0
    }
    set s [dict merge $defaults $settings]
    foreach side {n p} {
        dict set s $side [dict merge [dict get $defaults $side] [dict get $s $side]]
    }

    # Log values, one of them left out when skip names it
    set log {}
    foreach {name value} [list gn_target [dict get $s gn_target] gp_target [dict get $s gp_target] \
            supply_ua [dict get $s supply]] {
        if {$name ne [dict get $s skip]} {
            lappend log "$name = $value"
        }
    }
    if {[dict get $s extra] ne ""} {
        lappend log [dict get $s extra]
    }
    if {![dict exists $settings log]} {
        dict set s log [join $log \n]
    }

    # Gain flat below 10 Hz, and the CF nodes falling as ugf / f with dips below 1
    set a0 [expr {pow(10, [dict get $s gain_db] / 20.0)}]
    set ugf [expr {[dict get $s ugf_mhz] * 1e6}]
    set handle [open $folder/ota1_ac.dat w]
    puts $handle " frequency gain filtered"
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {1e-3 * pow(10, $k / 5.0)}]
        set gain [expr {$k == 1 ? $a0 * [dict get $s second] : $a0 / sqrt(1 + pow($f / 10, 2))}]
        set filtered [expr {min($a0, $ugf / $f)}]
        foreach dip [dict get $s dips] {
            lassign $dip at value
            if {abs($f / ($at * 1e6) - 1) < 1e-6} {
                set filtered $value
            }
        }
        puts $handle [format " %.12e  %.12e  %.12e" $f $gain $filtered]
    }
    close $handle

    # Output currents around zero input
    set gm [expr {[dict get $s gm_ms] * 1e-3}]
    set handle [open $folder/ota1_gm.dat w]
    puts $handle " v-sweep current_n current_p"
    set from [dict get $s gm_from]
    for {set k 0} {$k <= 4} {incr k} {
        set v [expr {$from + $k * ([dict get $s gm_to] - $from) / 4}]
        puts $handle [format " %.12e  %.12e  %.12e" $v [expr {-$gm * $v / 2}] [expr {$gm * $v / 2 + 1e-9}]]
    }
    close $handle

    # Output sweeps, the current integrated from the conductance
    foreach side {n p} {
        set shape [dict get $s $side]
        set op [dict get $s g${side}_target]
        set volts {}
        set step 0.005
        set gap [dict get $s gap]
        for {set k 0} {0.2 + $k * $step <= [dict get $shape to] + 1e-9} {incr k} {
            set v [expr {0.2 + $k * $step}]
            if {$gap > 0 && $v > 1.5 + 1e-9 && $v < 1.5 + $gap - 1e-9} {
                continue
            }
            lappend volts $v
        }
        if {$gap > 0} {
            set volts [lsort -real -unique [concat $volts [expr {1.5 + $gap}]]]
        }
        set currents {0.0}
        foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] {
            set sum 0.0
            for {set j 0} {$j < 10} {incr j} {
                set at [expr {$v0 + ($j + 0.5) * ($v1 - $v0) / 10}]
                set sum [expr {$sum + [ota1_conductance $shape $at] * ($v1 - $v0) / 10}]
            }
            lappend currents [expr {[lindex $currents end] - $sum}]
        }
        set at_op 0.0
        foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
            if {$op >= $v0 && $op <= $v1} {
                set at_op [expr {$i0 + ($i1 - $i0) * ($op - $v0) / ($v1 - $v0)}]
            }
        }
        set handle [open $folder/ota1_swing_$side.dat w]
        puts $handle " v-sweep current_$side"
        foreach v $volts i $currents {
            puts $handle [format " %.12e  %.12e" $v [expr {$i - $at_op + [dict get $shape rest]}]]
        }
        close $handle
    }

    damage_run $folder $s
}

run_figure_cases "ota1 figures" $ota1_script tests/cases/ota1_figures.txt $work write_ota1_run

# Run the bench at tt on the schematic and read every figure
set bench_folder build/tests/ota1_tt
set log [run_bench_at_corner ota1 $bench_folder cornerMOShv.lib mos_tt mos_tt 27]
lassign [run tclsh $ota1_script $bench_folder] status output
puts $output
set figures {}
foreach name {gain_db gm_ms ugf_mhz gn_low_v gn_high_v gp_low_v gp_high_v idd_ua} {
    dict set figures $name [printed $output $name]
}
report "ota1 figures read the schematic run and print every figure" \
    [expr {$status == 0 && "" ni [dict values $figures]}] "(exit $status, $figures)"

# Print the operating point of the pair and the cascodes where the servo left it
set hand build/tests/ota1_hand
fresh_run_folder $hand
set handle [open build/benches/ota1.spice]
set deck [read $handle]
close $handle
set probes {}
foreach {name device type} {ma xma pmos mb xmb pmos cn xmcn nmos cp xmcp nmos sn xmsn nmos sp xmsp nmos} {
    foreach quantity {gm gmb gds ids} {
        append probes "let ${name}_$quantity = @n.x1.$device.nsg13_hv_$type\[$quantity\]\nprint ${name}_$quantity\n"
    }
}
set inserted [regsub -line {^print held_d held_c supply_ua$} $deck "&\n$probes" deck]
write_text $hand/ota1.spice $deck
set saved [pwd]
cd $hand
lassign [run env PDK=ihp-sg13g2 ngspice -b ota1.spice] op_status op_log
cd $saved
set op {}
foreach {name device type} {ma xma pmos mb xmb pmos cn xmcn nmos cp xmcp nmos sn xmsn nmos sp xmsp nmos} {
    foreach quantity {gm gmb gds ids} {
        dict set op ${name}_$quantity [printed $op_log ${name}_$quantity]
    }
}
set op_ok [expr {$inserted == 1 && $op_status == 0 && "" ni [dict values $op]}]
report "ota1 operating point of the pair and cascodes is printed" $op_ok "(exit $op_status, $op)"

# Compare gm with the pair's gm, and with the share of the pair current that
# the cascode passes while the output is held
if {$op_ok && [string is double -strict [dict get $figures gm_ms]]} {
    set gm_bench [expr {[dict get $figures gm_ms] * 1e-3}]
    set pair [expr {([dict get $op ma_gm] + [dict get $op mb_gm]) / 2}]
    set shares {}
    foreach {cascode sink pair_side} {cn sn ma cp sp mb} {
        set forward [expr {[dict get $op ${cascode}_gm] + [dict get $op ${cascode}_gmb] + [dict get $op ${cascode}_gds]}]
        lappend shares [expr {$forward / ($forward + [dict get $op ${sink}_gds] + [dict get $op ${pair_side}_gds])}]
    }
    set through [expr {$pair * ([lindex $shares 0] + [lindex $shares 1]) / 2}]
    puts [format "ota1 gm: bench %.4f mS, pair %.4f mS, passed by the cascodes %.4f mS" \
        [expr {$gm_bench * 1e3}] [expr {$pair * 1e3}] [expr {$through * 1e3}]]
    report "ota1 gm within 10 % of the pair gm" [expr {abs($gm_bench / $pair - 1) <= 0.10}]
    report "ota1 gm within 2 % of the pair gm passed by the cascodes" [expr {abs($gm_bench / $through - 1) <= 0.02}]

    # Check that each side of the pair carries half the tail
    set current [expr {(abs([dict get $op ma_ids]) + abs([dict get $op mb_ids])) / 2}]
    report "ota1 pair carries half the 60 uA tail within 5 %" [expr {abs($current / 30e-6 - 1) <= 0.05}] \
        "([format %.3f [expr {$current * 1e6}]] uA)"
}

# Check that each swing edge of the schematic run lies where every device of
# that output branch is saturated
set branches {n {xml2n pmos xml4n pmos xmcn nmos xmsn nmos} p {xml2p pmos xml4p pmos xmcp nmos xmsp nmos}}
set edges_deck $deck
set probes ""
foreach {side name} {n GN p GP} {
    foreach end {low high} {
        set edge [dict get $figures g${side}_${end}_v]
        if {![string is double -strict $edge]} {
            continue
        }
        append probes "alter vforce_$side dc = $edge\nop\n"
        foreach {device type} [dict get $branches $side] {
            append probes "let margin = abs(@n.x1.$device.nsg13_hv_$type\[vds\]) - abs(@n.x1.$device.nsg13_hv_$type\[vdss\])\n"
            append probes "let ${side}_${end}_$device = margin\nprint ${side}_${end}_$device\n"
        }
        append probes "alter vforce_$side dc = g${side}_target\n"
    }
}
set inserted [regsub -line {^alter vservo dc = 0$} $edges_deck "&\n$probes" edges_deck]
write_text $hand/ota1_edges.spice $edges_deck
cd $hand
lassign [run env PDK=ihp-sg13g2 ngspice -b ota1_edges.spice] edge_status edge_log
cd $saved
foreach {side name} {n GN p GP} {
    foreach end {low high} {
        set margins {}
        foreach {device type} [dict get $branches $side] {
            lappend margins [printed $edge_log ${side}_${end}_$device]
        }
        set ok [expr {$inserted == 1 && $edge_status == 0 && [llength $margins] == 4 && "" ni $margins}]
        foreach margin $margins {
            if {$ok && $margin < 0} {
                set ok 0
            }
        }
        report "ota1 $name $end edge keeps vds above vdss in its branch" $ok "(margins $margins V)"
    }
}
