# OTA2 bench figures and hand calculation

source benches/follower_lib.tcl
set ota2_script benches/ota2_figures.tcl
set work build/tests/ota2
file delete -force $work
file mkdir $work

# Write the run log and both tables of one synthetic OTA2 run
proc write_ota2_run {folder settings} {
    set defaults {
        vcmin 1.65 cmfb 0.9 idd 40e-6 unit 9.8e-6 finger 10e-6 omit {} extra {}
        ac {{1e3 3} {1e6 3} {1e8 1} {1e10 0.01}} sign -1 im0 0
        sweep {{1.55 0.05} {1.65 0.9} {1.75 1.1} {2.45 1.15} {2.5 1.16}}
    }
    set s [dict merge $defaults $settings]

    # Balance point in the log
    set lines {}
    foreach {name key} {bal_vcmin vcmin bal_cmfb cmfb bal_idd idd bal_unit unit bal_finger finger} {
        if {$name ni [dict get $s omit]} {
            lappend lines "$name = [dict get $s $key]"
        }
    }
    lappend lines {*}[dict get $s extra]
    if {![dict exists $settings log]} {
        dict set s log [join $lines \n]
    }

    # Gain table, real but for the first point
    set rows [list " frequency re im"]
    set first 1
    foreach point [dict get $s ac] {
        lassign $point frequency magnitude
        set im [expr {$first ? [dict get $s im0] * $magnitude : 0.0}]
        lappend rows [format " %.8e  %.8e  %.8e" $frequency [expr {[dict get $s sign] * $magnitude}] $im]
        set first 0
    }
    write_text $folder/ota2_ac.dat "[join $rows \n]\n"

    # Sweep table
    set rows [list " v-sweep cmfb"]
    foreach point [dict get $s sweep] {
        lappend rows [format " %.8e  %.8e" {*}$point]
    }
    write_text $folder/ota2_sweep.dat "[join $rows \n]\n"

    damage_run $folder $s
}

run_figure_cases "ota2 figures" $ota2_script tests/cases/ota2_figures.txt $work write_ota2_run

# Run the bench at tt on the schematic
set bench_folder build/tests/ota2_tt
set bench_log [run_bench_at_corner ota2 $bench_folder cornerMOShv.lib mos_tt mos_tt 27]
lassign [run tclsh $ota2_script $bench_folder] status bench_output
puts $bench_output
set names {gain f3db_mhz vcmfb_v idiode_ua iunit_ua idd_ua vcmfb_start_v pull_mv}
set unprinted [report_printed "ota2 figures read the schematic run and print every figure" $status $bench_output $names]

# Read the cell's devices, and the bench's two sinks on CMFB
set netlist [file normalize build/netlist/refbuf_ota2.spice]
set read_ok [expr {![catch {follower::read_devices $netlist refbuf_ota2} cell_devices]}]
report "ota2 cell devices are read from the cell netlist" $read_ok "($cell_devices)"
if {!$read_ok} {
    set cell_devices {}
}
set handle [open build/benches/ota2.spice]
set bench_deck [read $handle]
close $handle
set sink_lines [regexp -all -inline -line {^(?:Vsink|XMload\d+)\s.*$} $bench_deck]
set sinks {}
foreach line $sink_lines {
    if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s} $line -> name d g s b model]} {
        dict set sinks [string toupper $name] [dict create d $d g $g s $s b $b model $model]
    }
}
report "ota2 bench has two sinks on CMFB and their drain source" \
    [expr {[llength $sink_lines] == 3 && [dict size $sinks] == 2}] "($sink_lines)"

# Print the operating point of every device at balance
set op_folder [file normalize build/tests/ota2_op]
fresh_run_folder $op_folder
set deck [list "OTA2 operating point at tt" ".lib cornerMOShv.lib mos_tt" ".temp 27" \
    ".include $netlist" "Vdd vdd 0 3.3" "Ib vdd ib 10u" "Vcmin vcmin 0 1.65" "Vcms vcms 0 1.65" \
    "xdut vdd 0 vcmin vcms cmfb ib refbuf_ota2" {*}$sink_lines ".control" "set num_threads=1" "op" \
    "let idd = -i(vdd)" "print idd"]
set op_names {idd}
foreach {prefix devices} [list xdut. $cell_devices "" $sinks] {
    dict for {name device} $devices {
        set inner [string map {sg13_hv_ nsg13_hv_} [dict get $device model]]
        foreach quantity $follower::quantities {
            set vector [string tolower ${name}_$quantity]
            lappend op_names $vector
            lappend deck "let $vector = @n.${prefix}x[string tolower $name].$inner\[$quantity\]" "print $vector"
        }
    }
}
lappend deck ".endc" ".end"
write_text $op_folder/ota2_op.sp "[join $deck \n]\n"
puts "  running the operating-point deck, [llength $op_names] values"
lassign [run_deck $op_folder ota2_op.sp] op_status op_log
set printed_op {}
set op {}
foreach name $op_names {
    set value [printed_spice $op_log $name]
    if {$value ne ""} {
        dict set printed_op $name $value
        if {[regexp {_(ids|gm|gmb|gds)$} $name] || $name eq "idd"} {
            dict set op $name [expr {abs($value)}]
        }
    }
}
set absent {}
foreach name {M1 M2 MT MS MD MP0 MP1 MP2} {
    if {![dict exists $cell_devices $name]} {
        lappend absent $name
    }
}
set known [expr {$read_ok && $op_status == 0 && [dict size $printed_op] == [llength $op_names]
    && [dict size $sinks] == 2 && ![llength $absent]}]
report "ota2 operating point prints every device" $known \
    "(exit $op_status, read [dict size $printed_op] of [llength $op_names] values, devices absent: $absent)"

# Magnitude of the gain from VCMIN to CMFB at a frequency, with CMFB and d2
# coupled by gm(MP2) forward and by MP2's gate-drain charges both ways
proc ota2_response {frequency node_g node_c diode_g diode_c gm forward back} {
    set w [expr {2 * acos(-1) * $frequency}]
    set real [expr {$diode_g * $node_g - $w * $w * ($diode_c * $node_c - $back * $forward)}]
    set imag [expr {$w * ($diode_c * $node_g + $node_c * $diode_g - $back * $gm)}]
    return [expr {hypot($gm, $w * $forward) / hypot($real, $imag)}]
}

if {!($known && $status == 0 && ![llength $unprinted])} {
    foreach check {"gain within 5 % of the hand value" "idiode_ua within 1 % of MD" "idd_ua within 1 % of IBIAS and the PMOS currents"
            "f3db_mhz within 10 % of the hand value"} {
        report "ota2 $check" 0 "(no operating point or no bench figure)"
    }
} else {
    dict with op {}

    # VCMIN moves the tail node, and M2 passes its share into the MP1 diode.
    set pair [expr {$m1_gm * ($m2_gm + $m2_gmb) / ($m1_gm + $m1_gmb + $m2_gm + $m2_gmb + $mt_gds)}]
    set mirror [expr {$mp2_gm / ($mp1_gm + $mp1_gds + $m2_gds)}]
    set load [expr {$md_gm + $md_gds + $ms_gds + $mp2_gds}]
    set hand [expr {$pair * $mirror / $load}]
    set simple [expr {4 * $m2_gm / (2 * $md_gm)}]
    set gain [printed $bench_output gain]
    puts [format "  pair %.2f uS into MP1, mirror %.3f, CMFB node %.2f uS; 4 gm2 / (2 gmD) = %.3f" \
        [expr {$pair * 1e6}] $mirror [expr {$load * 1e6}] $simple]
    report [format "ota2 gain %.4g within 5 %% of the hand value %.4g at tt" $gain $hand] \
        [expr {abs($gain / $hand - 1) < 0.05}]

    # The sink units copy the diode finger, and the supply feeds IBIAS and the three PMOS devices.
    set finger [expr {[printed $bench_output idiode_ua] * 1e-6}]
    report [format "ota2 idiode_ua %.4g within 1 %% of MD at %.4g uA" [expr {$finger * 1e6}] \
        [expr {$md_ids * 1e6}]] [expr {abs($finger / $md_ids - 1) < 0.01}]
    set supply [expr {10e-6 + $mp0_ids + $mp1_ids + $mp2_ids}]
    set idd_ua [printed $bench_output idd_ua]
    report [format "ota2 idd_ua %.4g within 1 %% of IBIAS and the PMOS currents, %.4g uA" $idd_ua \
        [expr {$supply * 1e6}]] [expr {abs($idd_ua * 1e-6 / $supply - 1) < 0.01}]

    # The diode nodes CMFB (MD) and d2 (MP1) have poles within a factor of two
    # of each other, so neither alone gives the -3 dB point. Both nodes are
    # solved together, with every capacitance from the operating point.
    set node_c 0.0
    set diode_c 0.0
    dict for {name device} $cell_devices {
        set node_c [expr {$node_c + [follower::node_capacitance $printed_op $name $device CMFB]}]
        set diode_c [expr {$diode_c + [follower::node_capacitance $printed_op $name $device d2]}]
    }
    dict for {name device} $sinks {
        set node_c [expr {$node_c + [follower::node_capacitance $printed_op $name $device cmfb]}]
    }
    set diode_g [expr {$mp1_gm + $mp1_gds + $m2_gds}]
    set forward [expr {-([dict get $printed_op mp2_cdg] + [dict get $printed_op mp2_cgdol])}]
    set back [expr {-([dict get $printed_op mp2_cgd] + [dict get $printed_op mp2_cgdol])}]
    set poles {}
    foreach {label g c} [list CMFB $load $node_c d2 $diode_g $diode_c] {
        lappend poles [format "%s %.2f uS over %.2f fF, %.1f MHz" $label [expr {$g * 1e6}] [expr {$c * 1e15}] \
            [expr {$g / (2 * acos(-1) * $c) / 1e6}]]
    }
    puts "  [join $poles {; }]"

    # Find the -3 dB point against 1 kHz by bisection on log frequency
    set level [expr {[ota2_response 1e3 $load $node_c $diode_g $diode_c $mp2_gm $forward $back] / sqrt(2)}]
    set low 1e3
    set high 1e11
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[ota2_response $middle $load $node_c $diode_g $diode_c $mp2_gm $forward $back] > $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set hand_pole [expr {$low / 1e6}]
    set pole [printed $bench_output f3db_mhz]
    report [format "ota2 f3db_mhz %.4g within 10 %% of the hand value %.4g MHz from CMFB and d2" $pole $hand_pole] \
        [expr {abs($pole / $hand_pole - 1) < 0.10}]
}

# Hold the balance point against the bench's VCMS sweep through it
set vcmin [printed_spice $bench_log bal_vcmin]
set balance [printed_spice $bench_log bal_cmfb]
set swept ""
if {[string is double -strict $vcmin]} {
    foreach line [lrange [read_lines $bench_folder/ota2_sweep.dat] 1 end] {
        lassign [regexp -all -inline {\S+} $line] at value
        if {[string is double -strict $at] && abs($at - $vcmin) < 1e-9} {
            set swept $value
        }
    }
}
set ok [expr {[string is double -strict $swept] && [string is double -strict $balance]}]
set apart [expr {$ok ? [format "%.2f uV apart" [expr {($swept - $balance) * 1e6}]] : "not read"}]
report "ota2 VCMS sweep at VCMIN gives CMFB within 0.01 % of the balance point, $apart" \
    [expr {$ok && abs($swept - $balance) <= 1e-4 * abs($balance)}] "(sweep '$swept' V, balance '$balance' V)"

# Run the bench and the operating-point deck again with reltol 1e-6 set just
# before each op, and hold every operating-point value to 0.01 % of its value there
foreach {label loose_folder deck_name loose_log names} [list \
    "bench operating points" $bench_folder ota2.spice $bench_log {bal_vcmin bal_cmfb bal_idd bal_unit bal_finger} \
    "operating-point deck" $op_folder ota2_op.sp $op_log $op_names] {
    set tight_folder build/tests/ota2_reltol/[file rootname $deck_name]
    fresh_run_folder $tight_folder
    set handle [open $loose_folder/$deck_name]
    set tight_deck [read $handle]
    close $handle
    set tightened [regsub -all -line {^op$} $tight_deck "option reltol=1e-6\n&" tight_deck]
    write_text $tight_folder/$deck_name $tight_deck
    puts "  running $deck_name at reltol 1e-6"
    lassign [run_deck $tight_folder $deck_name] tight_status tight_log
    set apart {}
    foreach name $names {
        set loose [printed_spice $loose_log $name]
        set tight [printed_spice $tight_log $name]
        if {![string is double -strict $loose] || ![string is double -strict $tight]
                || abs($loose - $tight) > 1e-4 * abs($tight)} {
            lappend apart "$name '$loose' against '$tight'"
        }
    }
    report "ota2 $label: [llength $names] values match reltol 1e-6" \
        [expr {$tightened >= 1 && $tight_status == 0 && ![llength $apart]}] \
        "(exit $tight_status, reltol set before $tightened operating points, apart: [lrange $apart 0 9])"
    if {$label eq "bench operating points"} {
        foreach name $names {
            puts [format "  %s %s at the default reltol, %s at reltol 1e-6" $name \
                [printed_spice $loose_log $name] [printed_spice $tight_log $name]]
        }
    }
}
