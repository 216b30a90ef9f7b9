# OTA1 bench figures and hand checks

source benches/follower_lib.tcl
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

# Magnitude of a conductance or current from the operating point
proc ota1_g {op name} {
    return [expr {abs([dict get $op $name])}]
}

# Share of its source node's current that a cascode passes, and its output
# conductance, given the conductance below its source node
proc ota1_cascode {op name below} {
    set forward [expr {[ota1_g $op ${name}_gm] + [ota1_g $op ${name}_gmb] + [ota1_g $op ${name}_gds]}]
    return [list [expr {$forward / ($forward + $below)}] \
        [expr {[ota1_g $op ${name}_gds] * $below / ($forward + $below)}]]
}

# Value of a netlist number such as 50p, or nothing
proc ota1_spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$mantissa * $scale}]
    }
    return ""
}

# Values after the scale in the row of a wrdata table at one scale value, or nothing
proc ota1_table_row {path at} {
    foreach line [lrange [read_lines $path] 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string is double -strict [lindex $fields 0]] && abs([lindex $fields 0] - $at) < 1e-9} {
            return [lrange $fields 1 end]
        }
    }
    return {}
}

# Say whether a value at the default reltol matches its value at reltol 1e-6
proc ota1_same {loose tight floor} {
    return [expr {[string is double -strict $loose] && [string is double -strict $tight]
        && abs($loose - $tight) <= 1e-4 * abs($tight) + $floor}]
}

# Print the operating point of the signal path where the servo left it, with
# every capacitance of the devices on GN and GP
set hand build/tests/ota1_hand
fresh_run_folder $hand
set handle [open build/benches/ota1.spice]
set deck [read $handle]
close $handle
set read_ok [expr {![catch {follower::read_devices build/benches/ota1.spice refbuf_ota1} cell_devices]}]
report "ota1 cell devices are read from the bench netlist" $read_ok "($cell_devices)"
if {!$read_ok} {
    set cell_devices {}
}
set path_devices {MA MB MCN MCP MSN MSP ML2N ML4N ML2P ML4P}
set output_devices {}
dict for {name device} $cell_devices {
    foreach terminal {d g s b} {
        if {[dict get $device $terminal] in {GN GP}} {
            lappend output_devices $name
            break
        }
    }
}
set absent {}
foreach name $path_devices {
    if {![dict exists $cell_devices $name]} {
        lappend absent $name
    }
}
set op_names {op_current_n op_current_p}
set probes "let op_current_n = i(vforce_n)\nlet op_current_p = i(vforce_p)\nprint op_current_n op_current_p\n"
foreach name [lsort -unique [concat $path_devices $output_devices]] {
    if {![dict exists $cell_devices $name]} {
        continue
    }
    set quantities [expr {$name in $output_devices ? $follower::quantities : {ids gm gmb gds}}]
    set inner [string map {sg13_hv_ nsg13_hv_} [dict get $cell_devices $name model]]
    foreach quantity $quantities {
        set vector [string tolower ${name}_$quantity]
        lappend op_names $vector
        append probes "let $vector = @n.x1.x[string tolower $name].$inner\[$quantity\]\nprint $vector\n"
    }
}
set inserted [regsub -line {^print held_d held_c supply_ua$} $deck "&\n$probes" deck]
write_text $hand/ota1.spice $deck
puts "  running the hand deck, [llength $op_names] values"
lassign [run_deck $hand ota1.spice] op_status op_log
set op {}
set unprinted {}
foreach name $op_names {
    set value [printed_spice $op_log $name]
    if {$value eq ""} {
        lappend unprinted $name
    }
    dict set op $name $value
}
set op_ok [expr {$read_ok && $inserted == 1 && $op_status == 0 && ![llength $absent] && ![llength $unprinted]}]
report "ota1 operating point of the signal path and the output capacitances is printed" $op_ok \
    "(exit $op_status, devices absent: $absent, not printed: [lrange $unprinted 0 9])"

# Compare gm, gain and unity gain with hand values from the operating point
set hand_db ""
set known [expr {$op_ok && [string is double -strict [dict get $figures gm_ms]]
    && [string is double -strict [dict get $figures gain_db]] && [string is double -strict [dict get $figures ugf_mhz]]}]
if {!$known} {
    foreach check {"gm within 10 % of the pair gm" "gm within 2 % of the pair gm passed by the cascodes"
            "pair carries half the 60 uA tail" "gain_db within 1 dB of the hand value" "ugf_mhz within 5 % of gm / (2 pi C)"} {
        report "ota1 $check" 0 "(no operating point or no bench figure)"
    }
} else {
    set gm_bench [expr {[dict get $figures gm_ms] * 1e-3}]
    set pair [expr {([ota1_g $op ma_gm] + [ota1_g $op mb_gm]) / 2}]

    # Each output is a Norton source, gm / 2 of its input device times its cascode's
    # share, into both cascodes in parallel, each gds Gs / (gm + gmb + gds + Gs) over
    # the conductance Gs below it. V(GP) - V(GN) adds the gains of the two outputs.
    set shares {}
    set hand_gain 0.0
    foreach {side input cascode sink load source} {n ma mcn msn ml4n ml2n p mb mcp msp ml4p ml2p} {
        set below [expr {[ota1_g $op ${sink}_gds] + [ota1_g $op ${input}_gds]}]
        lassign [ota1_cascode $op $cascode $below] share folded
        lassign [ota1_cascode $op $load [ota1_g $op ${source}_gds]] - mirrored
        lappend shares $share
        set hand_gain [expr {$hand_gain + [ota1_g $op ${input}_gm] * $share / 2 / ($folded + $mirrored)}]
        set swept "unread"
        regexp "G[string toupper $side] conductance (\\S+) nS" $output -> swept
        puts [format "  G%s: %.2f nS through the NMOS cascode and %.2f nS through the PMOS cascode, %s nS in the sweep, share %.4f" \
            [string toupper $side] [expr {$folded * 1e9}] [expr {$mirrored * 1e9}] $swept $share]
    }
    set through [expr {$pair * ([lindex $shares 0] + [lindex $shares 1]) / 2}]
    puts [format "ota1 gm: bench %.4f mS, pair %.4f mS, passed by the cascodes %.4f mS" \
        [expr {$gm_bench * 1e3}] [expr {$pair * 1e3}] [expr {$through * 1e3}]]
    report "ota1 gm within 10 % of the pair gm" [expr {abs($gm_bench / $pair - 1) <= 0.10}]
    report "ota1 gm within 2 % of the pair gm passed by the cascodes" [expr {abs($gm_bench / $through - 1) <= 0.02}]

    # Check that each side of the pair carries half the tail
    set current [expr {([ota1_g $op ma_ids] + [ota1_g $op mb_ids]) / 2}]
    report "ota1 pair carries half the 60 uA tail within 5 %" [expr {abs($current / 30e-6 - 1) <= 0.05}] \
        "([format %.3f [expr {$current * 1e6}]] uA)"

    # Compare the gain with the sum over both outputs
    set gain_db [dict get $figures gain_db]
    set hand_db [expr {20 * log10($hand_gain)}]
    report [format "ota1 gain_db %.2f within 1 dB of the hand value %.2f dB" $gain_db $hand_db] \
        [expr {abs($gain_db - $hand_db) <= 1.0}]

    # Above the output pole each output current flows into CF, so the CF
    # nodes cross unity at gm / (2 pi C). CF comes from the netlist and the
    # output node's own capacitance from the operating point. RF moves the
    # crossing by less than 0.01 %.
    set own {}
    foreach node {GN GP} {
        set total 0.0
        foreach name $output_devices {
            set total [expr {$total + [follower::node_capacitance $op $name [dict get $cell_devices $name] $node]}]
        }
        dict set own $node $total
    }
    set filters {}
    foreach side {n p} {
        if {[regexp -line "^Cf_$side\\s+\\S+\\s+\\S+\\s+(\\S+)" $deck -> text]} {
            lappend filters [ota1_spice_value $text]
        }
    }
    if {[llength $filters] != 2 || "" in $filters} {
        report "ota1 ugf_mhz within 5 % of gm / (2 pi C)" 0 "(no CF_n and Cf_p values in build/benches/ota1.spice: $filters)"
    } else {
        set filter [expr {([lindex $filters 0] + [lindex $filters 1]) / 2}]
        set capacitance [expr {$filter + ([dict get $own GN] + [dict get $own GP]) / 2}]
        set hand_ugf [expr {$through / (2 * acos(-1) * $capacitance) / 1e6}]
        set ugf [dict get $figures ugf_mhz]
        puts [format "  CF %.4g pF, own capacitance %.2f fF on GN and %.2f fF on GP" [expr {$filter * 1e12}] \
            [expr {[dict get $own GN] * 1e15}] [expr {[dict get $own GP] * 1e15}]]
        report [format "ota1 ugf_mhz %.4g within 5 %% of gm / (2 pi C) = %.4g MHz" $ugf $hand_ugf] \
            [expr {abs($ugf / $hand_ugf - 1) <= 0.05}]
    }
}

# Hold the operating point against the bench's own sweeps through it, which
# reach the same point by stepping from a neighbouring one
set targets {}
foreach name {gn_target gp_target} {
    dict set targets $name [printed_spice $op_log $name]
}
foreach {label table target sides} {
    "input sweep" ota1_gm.dat "" {n p}
    "GN sweep" ota1_swing_n.dat gn_target {n}
    "GP sweep" ota1_swing_p.dat gp_target {p}
} {
    set at [expr {$target eq "" ? 0.0 : [dict get $targets $target]}]
    set row [expr {[string is double -strict $at] ? [ota1_table_row $hand/$table $at] : {}}]
    set ok [expr {$op_ok && [llength $row] == [llength $sides]}]
    set seen {}
    foreach side $sides swept $row {
        set held [dict get $op op_current_$side]
        lappend seen [format "%s %s A in the sweep, %s A in the op" $side $swept $held]
        if {$ok && ![ota1_same $swept $held 1e-9]} {
            set ok 0
        }
    }
    set shown [expr {[string is double -strict $at] ? [format %g $at] : "unknown"}]
    puts "  $label at $shown V: [join $seen {, }]"
    report "ota1 $label at $shown V gives the operating point's held-output currents within 1 nA" $ok \
        "([join $seen {, }])"
}

# Plant a single-ended gain in a copy of the bench, which the gain check must refuse
set planted build/tests/ota1_single_ended
fresh_run_folder $planted
lassign [run patch -o $planted/ota1.spice build/benches/ota1.spice tests/cases/ota1_single_ended.patch] \
    patch_status patch_output
puts "  running the bench with tests/cases/ota1_single_ended.patch"
lassign [run_deck $planted ota1.spice] planted_status planted_log
lassign [run tclsh $ota1_script $planted] planted_figures planted_output
set single [printed $planted_output gain_db]
report "ota1 gain check refuses the single-ended gain_db $single against the hand value [expr {$hand_db eq "" ? "" : [format %.2f $hand_db]}] dB" \
    [expr {$patch_status == 0 && $planted_status == 0 && $planted_figures == 0 && [string is double -strict $single]
        && [string is double -strict $hand_db] && abs($single - $hand_db) > 1.0}] \
    "(patch exit $patch_status, deck exit $planted_status, figures exit $planted_figures: $patch_output $planted_output)"

# Check that each swing edge of the schematic run lies where every device of
# that output branch is saturated
set branches {n {xml2n pmos xml4n pmos xmcn nmos xmsn nmos} p {xml2p pmos xml4p pmos xmcp nmos xmsp nmos}}
set edges_deck $deck
set probes ""
set margin_names {}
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
            lappend margin_names ${side}_${end}_$device
        }
        append probes "alter vforce_$side dc = g${side}_target\n"
    }
}
set inserted [regsub -line {^alter vservo dc = 0$} $edges_deck "&\n$probes" edges_deck]
write_text $hand/ota1_edges.spice $edges_deck
puts "  running the edge deck"
lassign [run_deck $hand ota1_edges.spice] edge_status edge_log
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

# Run the edge deck again with reltol 1e-6 set just before each op, where no
# option of the deck's own can undo it. Its first operating point is the
# bench's and the hand deck's, and the others lie at the swing edges.
set tight_folder build/tests/ota1_reltol
fresh_run_folder $tight_folder
set tight_deck $edges_deck
set tightened [regsub -all -line {^op$} $tight_deck "option reltol=1e-6\n&" tight_deck]
write_text $tight_folder/ota1_edges.spice $tight_deck
puts "  running the edge deck at reltol 1e-6"
lassign [run_deck $tight_folder ota1_edges.spice] tight_status tight_log
set tight_ran [expr {$tightened >= 1 && $tight_status == 0}]
report "ota1 edge deck runs at reltol 1e-6" $tight_ran "(exit $tight_status, reltol set before $tightened operating points)"

# Hold every operating-point value to 0.01 % of its value at reltol 1e-6,
# or to 1 nA for the held-output currents and 0.1 mV for the margins
foreach {label loose_log names} [list \
    "bench operating point" $log {held_d held_c supply_ua} \
    "hand deck operating point" $op_log $op_names \
    "swing-edge operating points" $edge_log $margin_names] {
    set apart {}
    foreach name $names {
        set loose [printed_spice $loose_log $name]
        set tight [printed_spice $tight_log $name]
        set floor [expr {[string match op_current_* $name] ? 1e-9 : $name in $margin_names ? 1e-4 : 0.0}]
        if {![ota1_same $loose $tight $floor]} {
            lappend apart "$name '$loose' against '$tight'"
        }
    }
    report "ota1 $label: [llength $names] values match reltol 1e-6" \
        [expr {$tight_ran && [llength $names] && ![llength $apart]}] "(apart: [lrange $apart 0 9])"
}
foreach name {held_d held_c supply_ua op_current_n op_current_p} {
    puts [format "  %s %s at the default reltol, %s at reltol 1e-6" $name \
        [printed_spice $op_log $name] [printed_spice $tight_log $name]]
}
