# Bias generator figures, hand value and start-up

set bias_script benches/bias_figures.tcl
set work build/tests/bias
file delete -force $work
file mkdir $work

# Write the run log of one synthetic bias run
proc write_bias_run {folder settings} {
    set defaults {
        iefn1 10.0367e-6 iefn2 10.0367e-6 iefp1 10.0179e-6 iefp2 10.0179e-6
        iota1 10.0451e-6 iota2 10.0193e-6 idd 105e-6 vref 1.0645 omit {} extra {}
        held_op_efn1 9.6e-6 held_op_efn2 9.6e-6 held_op_efp1 9.5e-6 held_op_efp2 9.5e-6
        held_op_ota1 9.7e-6 held_op_ota2 9.4e-6 held_op_ref 1.1
    }

    # Let every start end exactly at its operating point unless a setting says otherwise
    set outputs {efn1 efn2 efp1 efp2 ota1 ota2}
    foreach output [concat $outputs ref] {
        set target [expr {$output eq "ref" ? "vref" : "i$output"}]
        foreach start {ramp2 ramp100} {
            dict set defaults ${start}_$output [dict get [dict merge $defaults $settings] $target]
        }
        dict set defaults held_$output [dict get [dict merge $defaults $settings] held_op_$output]
    }
    set s [dict merge $defaults $settings]
    set names {iefn1 iefn2 iefp1 iefp2 iota1 iota2 idd vref}
    foreach start {held_op ramp2 ramp100 held} {
        lappend names {*}[lmap output [concat $outputs ref] {string cat ${start}_ $output}]
    }
    set lines {}
    foreach name $names {
        if {$name ni [dict get $s omit]} {
            lappend lines "$name = [dict get $s $name]"
        }
    }
    lappend lines {*}[dict get $s extra]
    if {![dict exists $settings log]} {
        dict set s log [join $lines \n]
    }
    damage_run $folder $s
}

run_figure_cases "bias figures" $bias_script tests/cases/bias_figures.txt $work write_bias_run

# Run the bench at tt on the schematic
set bench_folder build/tests/bias_tt
run_bench_at_corner bias $bench_folder cornerMOShv.lib mos_tt mos_tt 27
lassign [run tclsh $bias_script $bench_folder] status bench_output
puts $bench_output
set outputs {efn1 efn2 efp1 efp2 ota1 ota2}
set names [concat [lmap output $outputs {string cat i $output _ua}] idd_ua \
    [lmap output $outputs {string cat ratio_ $output}] \
    start_ramp2_pct start_ramp100_pct start_held_pct start_ref_pct]
set unprinted [report_printed "bias figures read the schematic run and print every figure" \
    $status $bench_output $names]
set printed_all [expr {$status == 0 && ![llength $unprinted]}]

# The tt values in the figures script must still be those of the schematic.
if {$printed_all} {
    set stale {}
    foreach output $outputs {
        set ratio [printed $bench_output ratio_$output]
        if {abs($ratio - 1) > 1e-3} {
            lappend stale "$output $ratio"
        }
    }
    report "bias tt values in the figures script match the schematic to 0.1 %" \
        [expr {![llength $stale]}] "(ratios: $stale)"
}

# Corners of the specification: MOS library, resistor library, temperature and VDD
set bias_corners {
    tt           {mos_tt res_typ 27 3.3}
    ss_3v0_hot   {mos_ss res_wcs 125 3.0}
    ss_3v0_cold  {mos_ss res_wcs -40 3.0}
    ss_3v6_hot   {mos_ss res_bcs 125 3.6}
    ff_3v6_hot   {mos_ff res_bcs 125 3.6}
    ff_3v6_cold  {mos_ff res_bcs -40 3.6}
}

# Write the bench deck at a corner with its own supplies, control block and netlist edits
set bench_supply "dc \{vdd + held * (3.0 - vdd)\} pwl(0 \{held * 3.0\} \{ramp\} \{vdd + held * (3.0 - vdd)\})"
proc bias_deck {path corner supply control {dropped {}}} {
    global bench_supply
    lassign $corner mos res temp vdd
    set handle [open build/benches/bias.spice]
    set deck [read $handle]
    close $handle
    set edits [list ".lib cornerMOShv.lib mos_tt" ".lib cornerMOShv.lib $mos" \
        ".lib cornerRES.lib res_typ" ".lib cornerRES.lib $res\n.temp $temp" \
        ".param vdd=3.3" ".param vdd=$vdd" \
        "Vsupply vdd GND $bench_supply" "Vsupply vdd GND $supply" \
        "Vloads vloads GND $bench_supply" "Vloads vloads GND $supply"]
    set count 0
    foreach {from to} $edits {
        incr count [regsub -line "^[regsub -all {[][{}.\\()*+?^$|]} $from {\\&}]\$" $deck $to deck]
    }
    incr count [regsub {\n\.control\n.*?\n\.endc\n} $deck "\n$control\n" deck]
    foreach device $dropped {
        incr count [regsub -line -nocase "^$device .*\$" $deck "" deck]
    }
    write_text $path $deck
    return [expr {$count == 6 + [llength $dropped]}]
}

# Read values printed by print or meas as "name = value"
proc deck_values {log names} {
    set values {}
    foreach name $names {
        set value [printed_spice $log $name]
        if {$value ne ""} {
            dict set values $name $value
        }
    }
    return $values
}

# Operating point at every corner, with the hand value of the reference current at tt
set control [join {
    .control "set num_threads=1" op
    "let vgs = v(xdut.ref)"
    "let iref = @n.xdut.xmn2.nsg13_hv_nmos\[ids\]"
    "let isense = @n.xdut.xmn1.nsg13_hv_nmos\[ids\]"
    "let ikick = @n.xdut.xms1.nsg13_hv_nmos\[ids\]"
    "let icascode = @n.xdut.xms4.nsg13_hv_nmos\[ids\]"
    "let ileak = abs(@n.xdut.xms3.nsg13_hv_pmos\[ids\])"
    "let iout = i(vefn1)"
    "print vgs iref isense ikick icascode ileak iout" .endc
} \n]
dict for {corner settings} $bias_corners {
    set op_folder [file normalize build/tests/bias_op/$corner]
    fresh_run_folder $op_folder
    set written [bias_deck $op_folder/bias_op.spice $settings "\{vdd\}" $control]
    lassign [run_deck $op_folder bias_op.spice] op_status op_log
    set op [deck_values $op_log {vgs iref isense ikick icascode ileak iout}]
    set known [expr {$written && $op_status == 0 && [dict size $op] == 7}]

    # The start-up checks mean something only in the running state, so an
    # operating point with less than 1 uA in the core fails here.
    set running [expr {$known && [dict get $op iref] > 1e-6}]
    report "bias operating point at $corner prints the core's values with the generator running" $running \
        "(exit $op_status, read $op)"
    if {!$running} {
        continue
    }
    dict with op {}

    # Six rppd units of 16 um by 0.5 um at the kit's typical 260 ohm a square, with 70 ohm heads
    if {$corner eq "tt"} {
        set unit [expr {260.0 * 16e-6 / (0.5e-6 + 0.006e-6) + 2 * 35e-6 / 0.5e-6}]
        set hand [expr {$vgs / (6 * $unit)}]
        puts [format "  VGS %.4f V, R %.2f kOhm, hand %.3f uA, simulated %.3f uA" $vgs \
            [expr {6 * $unit / 1e3}] [expr {$hand * 1e6}] [expr {$iref * 1e6}]]
        report [format "bias reference current %.3f uA within 5 %% of VGS / R = %.3f uA at tt" \
            [expr {$iref * 1e6}] [expr {$hand * 1e6}]] [expr {abs($iref / $hand - 1) < 0.05}]
        report [format "bias sensing device carries %.3f uA, within 2 %% of the reference current" \
            [expr {$isense * 1e6}]] [expr {abs($isense / $iref - 1) < 0.02}]
        report [format "bias output %.3f uA within 2 %% of 7/15 of the reference current" [expr {$iout * 1e6}]] \
            [expr {abs($iout / ($iref * 7 / 15) - 1) < 0.02}]
    }

    # The start-up circuit must be off once the generator runs.
    foreach {name current} [list pgate $ikick pcas $icascode] {
        report [format "bias start-up pull-down on %s carries %.3g A at %s, under 1 nA" $name $current $corner] \
            [expr {abs($current) < 1e-9}]
    }
    report [format "bias start-up sense branch MS3 draws %.3f uA at %s, under 1 uA" [expr {$ileak * 1e6}] $corner] \
        [expr {$ileak < 1e-6}]
}

# Start-up from two VDD ramps and from every node at 0 V with VDD held at 3.0 V
set names {ref efn1 efn2 efp1 efp2 ota1 ota2}
set own_starts {}
set probes {ref v(xdut.ref) efn1 i(vefn1) efn2 i(vefn2) efp1 i(vefp1) efp2 i(vefp2) ota1 i(vota1) ota2 i(vota2)}
set starts {
    ramp_2us    {"dc {vdd} pwl(0 0 2u {vdd})" "tran 5n 20u" 20u}
    ramp_100us  {"dc {vdd} pwl(0 0 100u {vdd})" "tran 20n 150u" 150u}
    held_3v0    {"dc 3.0" "tran 5n 20u uic" 20u}
}
dict for {corner settings} $bias_corners {
    dict for {start spec} $starts {
        lassign $spec supply analysis stop
        set folder [file normalize build/tests/bias_start/${corner}_$start]
        fresh_run_folder $folder
        set lines [list .control "set num_threads=1" $analysis]
        dict for {name probe} $probes {
            lappend lines "meas tran end_$name find $probe at=$stop"
        }
        lappend lines op
        dict for {name probe} $probes {
            lappend lines "let op_$name = $probe" "print op_$name"
        }
        lappend lines .endc
        set written [bias_deck $folder/start.spice $settings $supply [join $lines \n]]
        lassign [run_deck $folder start.spice] status log
        set values [deck_values $log [concat [lmap name $names {string cat end_ $name}] \
            [lmap name $names {string cat op_ $name}]]]
        set label "bias starts at $corner from $start"
        if {!$written || $status != 0 || [dict size $values] != 2 * [llength $names]} {
            report $label 0 "(exit $status, deck edited $written, read [dict size $values] values)"
            continue
        }

        # The core's node settles exactly, and the outputs to within the creep of the transient.
        set off {}
        foreach name $names {
            set final [dict get $values end_$name]
            set target [dict get $values op_$name]
            set limit [expr {$name eq "ref" ? 0.005 : 0.03}]
            if {$target <= 0 || abs($final / $target - 1) > $limit} {
                lappend off [format "%s %.4g against %.4g" $name $final $target]
            }
        }
        report $label [expr {![llength $off]}] "(off: [join $off {, }])"

        # Keep the worst errors at tt for the bench's start figures
        if {$corner eq "tt"} {
            set worst 0.0
            foreach name [lrange $names 1 end] {
                set worst [expr {max($worst, 100 * abs([dict get $values end_$name] / [dict get $values op_$name] - 1))}]
            }
            dict set own_starts $start $worst
            dict lappend own_starts ref [expr {100 * abs([dict get $values end_ref] / [dict get $values op_ref] - 1)}]
        }
    }
}

# The bench's start figures at tt against these decks, written apart from it,
# within 0.05 % of the output current and 0.001 % of ref
if {$printed_all && [dict size $own_starts] == 4} {
    foreach {start figure tolerance} {ramp_2us start_ramp2_pct 0.05 ramp_100us start_ramp100_pct 0.05
            held_3v0 start_held_pct 0.05 ref start_ref_pct 0.001} {
        set own [expr {$start eq "ref" ? [tcl::mathfunc::max {*}[dict get $own_starts ref]] : [dict get $own_starts $start]}]
        set bench [printed $bench_output $figure]
        report [format "bias bench %s %.4g %% at tt agrees with the start-up deck's %.4g %%" $figure $bench $own] \
            [expr {[string is double -strict $bench] && abs($bench - $own) <= $tolerance}]
    }
} else {
    report "bias bench start figures at tt can be compared with the start-up decks" 0 \
        "(bench printed all: $printed_all, starts read: [dict keys $own_starts])"
}

# Kept case at every corner: hold the drive node low, then let it go, with and
# without the start-up circuit. With it, every output must reach 0.9 of the
# operating point that the same deck prints after its transient. Without it,
# every output must stay under 1 nA.
set case tests/cases/bias_held_off.sp
set ends [lmap output $outputs {string cat end_ $output}]
set points [lmap output $outputs {string cat op_ $output}]
dict for {corner settings} $bias_corners {
    foreach {circuit dropped} {with {} without {XMS1 XMS2 XMS3 XMS4}} {
        set folder [file normalize build/tests/bias_held/${corner}_$circuit]
        fresh_run_folder $folder
        set written [bias_deck $folder/held.spice $settings "\{vdd\}" [join [read_lines $case] \n] $dropped]
        lassign [run_deck $folder held.spice] status log
        set values [deck_values $log [concat hold_ref on_ref $ends $points]]
        set needed [concat hold_ref $ends [expr {$circuit eq "with" ? [list on_ref {*}$points] : {}}]]
        set label "bias at $corner [expr {$circuit eq "with" ? "turns on" : "stays off"}]\
            after the hold $circuit the start-up circuit"
        set missing {}
        foreach name $needed {
            if {![dict exists $values $name]} {
                lappend missing $name
            }
        }
        if {!$written || $status != 0 || [llength $missing]} {
            report $label 0 "(exit $status, deck edited $written, not read: $missing)"
            continue
        }

        # The hold must keep the core off, with ref below 10 mV.
        set held [expr {[dict get $values hold_ref] < 0.01}]
        set figures [format "ref %.3g V in the hold" [dict get $values hold_ref]]
        if {[dict exists $values on_ref]} {
            append figures [format ", ref through 0.5 V at %.3g us" [expr {[dict get $values on_ref] * 1e6}]]
        }

        # Compare every output with its own operating point, or with 1 nA
        if {$circuit eq "with"} {
            set lowest 1e9
            foreach output $outputs {
                set final [dict get $values end_$output]
                set target [dict get $values op_$output]
                set share [expr {$target > 0 ? $final / $target : 0.0}]
                set lowest [expr {min($lowest, $share)}]
                append figures [format ", %s %.4g of %.4g A" $output $final $target]
            }
            report [format "%s, lowest output %.4f of its operating point, above 0.9" $label $lowest] \
                [expr {$held && $lowest > 0.9}] "($figures)"
        } else {
            set highest 0.0
            foreach output $outputs {
                set final [dict get $values end_$output]
                set highest [expr {max($highest, abs($final))}]
                append figures [format ", %s %.4g A" $output $final]
            }
            report [format "%s, highest output %.3g A, under 1 nA" $label $highest] \
                [expr {$held && $highest < 1e-9}] "($figures)"
        }
    }
}

# Low-frequency gain, unity-gain frequency and phase margin of a loop gain
# given as rows of frequency, magnitude and phase in radians
proc loop_margin {rows} {
    if {[llength $rows] < 2} {
        error "fewer than two points"
    }
    set previous ""
    set offset 0.0
    foreach row $rows {
        if {[llength $row] != 3} {
            error "row '$row' does not hold frequency, magnitude and phase"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "not a number ($value)"
            }
        }
        lassign $row frequency magnitude phase

        # Unwrap the phase against the point before
        if {$previous ne ""} {
            set phase [expr {$phase + $offset}]
            set last [lindex $previous 2]
            while {$phase - $last > acos(-1)} {
                set phase [expr {$phase - 2 * acos(-1)}]
                set offset [expr {$offset - 2 * acos(-1)}]
            }
            while {$phase - $last < -acos(-1)} {
                set phase [expr {$phase + 2 * acos(-1)}]
                set offset [expr {$offset + 2 * acos(-1)}]
            }
        } else {
            set degrees [expr {$phase * 180 / acos(-1)}]
            if {$magnitude <= 1} {
                error "the loop gain starts at $magnitude, not above 1"
            }
            if {abs($degrees) > 10} {
                error [format "the loop gain starts at %.1f degrees, not within 10 degrees of 0" $degrees]
            }
            set low $magnitude
        }

        # Interpolate the first fall below 1 on log magnitude against log frequency
        if {$previous ne "" && $magnitude < 1} {
            lassign $previous f0 m0 p0
            set share [expr {log($m0) / (log($m0) - log($magnitude))}]
            set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            set margin [expr {180 + ($p0 + $share * ($phase - $p0)) * 180 / acos(-1)}]
            return [list $low $crossing $margin]
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "the loop gain never falls below 1 up to [lindex $rows end 0] Hz"
}

# Check the margin procedure on made-up loops
set pi [expr {acos(-1)}]
set single {}
foreach frequency {1e3 1e5 1e6 1e7 1e8 1e9} {
    set h [expr {100.0 / hypot(1, $frequency / 1e6)}]
    lappend single [list $frequency $h [expr {-atan($frequency / 1e6)}]]
}
set margin_cases [list \
    single_pole $single {ok 100 ~} \
    just_above_one [list {1e3 1.001 0} {1e4 0.5 -1.0}] {ok 1.001 ~} \
    starts_at_one [list {1e3 1.0 0} {1e4 0.5 -1.0}] {fail "starts at 1.0"} \
    phase_inside [list [list 1e3 10 [expr {9.9 * $pi / 180}]] {1e4 0.5 -1.0}] {ok 10 ~} \
    phase_past [list [list 1e3 10 [expr {10.1 * $pi / 180}]] {1e4 0.5 -1.0}] {fail "not within 10 degrees"} \
    phase_past_negative [list [list 1e3 10 [expr {-10.1 * $pi / 180}]] {1e4 0.5 -1.0}] {fail "not within 10 degrees"} \
    never_crosses [list {1e3 10 0} {1e4 1.0 -1.0}] {fail "never falls below 1"} \
    one_point [list {1e3 10 0}] {fail "fewer than two points"} \
    short_row [list {1e3 10 0} {1e4 0.5}] {fail "does not hold"} \
    garbled [list {1e3 10 0} {1e4 0.5x -1}] {fail "not a number (0.5x)"} \
]
foreach {name rows expect} $margin_cases {
    set status [catch {loop_margin $rows} result]
    if {[lindex $expect 0] eq "fail"} {
        report "bias loop margin $name fails with '[lindex $expect 1]'" \
            [expr {$status == 1 && [string first [lindex $expect 1] $result] >= 0}] "($result)"
    } else {
        report "bias loop margin $name reads a low gain of [lindex $expect 1]" \
            [expr {$status == 0 && abs([lindex $result 0] / [lindex $expect 1] - 1) < 1e-4}] "($result)"
    }
}

# Single pole of 100 at 1 MHz: unity gain near 100 MHz, and the wrapped phase of a third point
lassign [loop_margin $single] low crossing margin
report [format "bias loop margin of a single pole is %.1f degrees at %.4g Hz" $margin $crossing] \
    [expr {abs($crossing / 99.995e6 - 1) < 0.1 && abs($margin - 90.6) < 1}]
set wrapped [list {1e3 10 0} {1e4 5 -3.0} [list 1e5 0.5 [expr {-3.2 + 2 * $pi}]]]
lassign [loop_margin $wrapped] low crossing margin
report [format "bias loop margin unwraps the phase past -180 degrees (%.2f)" $margin] \
    [expr {abs($margin - (180 + (-3.0 + (-3.2 + 3.0) * log(5) / (log(5) - log(0.5))) * 180 / $pi)) < 1e-6}]
set twice [list {1e3 10 0} {1e4 0.5 -1.0} {1e5 2 -1.5} {1e6 0.1 -2.5}]
lassign [loop_margin $twice] low crossing margin
report [format "bias loop margin takes the first of two crossings (%.4g Hz)" $crossing] \
    [expr {$crossing < 1e4}]

# Loop gain of the VGS = I R loop, broken at the gate of MN2 by a large inductor.
# The sweep starts at 1 kHz, where the inductor no longer couples the two sides.
foreach corner {tt ss_3v0_cold ff_3v6_hot} {
    set folder [file normalize build/tests/bias_loop/$corner]
    fresh_run_folder $folder
    set control [join {
        .control "set num_threads=1" "set wr_singlescale" "ac dec 50 1k 10g"
        "let loop = -v(xdut.drive) / v(xdut.drivex)" "wrdata loop.dat mag(loop) ph(loop)" .endc
    } \n]
    set written [bias_deck $folder/loop.spice [dict get $bias_corners $corner] "\{vdd\}" $control]
    set handle [open $folder/loop.spice]
    set deck [read $handle]
    close $handle
    incr written [regsub -line {^XMN2 pgate drive ref } $deck {XMN2 pgate drivex ref } deck]
    incr written [regsub -line {^\.control$} $deck \
        "Lbreak xdut.drive xdut.drivex 1e6\nCbreak xdut.drivex inject 1\nVinject inject 0 dc 0 ac 1\n.control" deck]
    write_text $folder/loop.spice $deck
    lassign [run_deck $folder loop.spice] status log
    set rows {}
    foreach line [read_lines $folder/loop.dat] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    if {$written != 3 || $status != 0 || [catch {loop_margin $rows} result]} {
        report "bias loop gain at $corner" 0 "(exit $status, deck edited $written: [expr {$status ? {} : $result}])"
        continue
    }
    lassign $result low crossing margin
    report [format "bias loop at %s: gain %.1f, unity at %.3g MHz, phase margin %.1f degrees, at least 60" \
        $corner $low [expr {$crossing / 1e6}] $margin] [expr {$margin >= 60}]
}

# Compliance: every output with 1.0 V across it at VDD = 3.0 V, against its diode load.
# Both decks tighten reltol, because at the default an operating point with the
# outputs held by sources stopped 3.6 % away from the DC sweep through the same point.
set original [join {
    .control "set num_threads=1" "option reltol=1e-5" op
    "let iefn1 = i(vefn1)" "let iefn2 = i(vefn2)" "let iefp1 = i(vefp1)"
    "let iefp2 = i(vefp2)" "let iota1 = i(vota1)" "let iota2 = i(vota2)"
    "print iefn1 iefn2 iefp1 iefp2 iota1 iota2" .endc
} \n]
set currents {iefn1 iefn2 iefp1 iefp2 iota1 iota2}
foreach corner {ss_3v0_cold ss_3v0_hot} {
    set results {}
    foreach load {diode held} {
        set folder [file normalize build/tests/bias_compliance/${corner}_$load]
        fresh_run_folder $folder
        set written [bias_deck $folder/compliance.spice [dict get $bias_corners $corner] "\{vdd\}" $original]
        if {$load eq "held"} {
            set handle [open $folder/compliance.spice]
            set deck [read $handle]
            close $handle
            foreach {from to} {
                "Vefn1 efn1 iefn1 0" "Vefn1 sinkpin iefn1 0" "Vefn2 efn2 iefn2 0" "Vefn2 sinkpin iefn2 0"
                "Vota1 ota1 iota1 0" "Vota1 sinkpin iota1 0" "Vefp1 iefp1 efp1 0" "Vefp1 iefp1 sourcepin 0"
                "Vefp2 iefp2 efp2 0" "Vefp2 iefp2 sourcepin 0" "Vota2 iota2 ota2 0" "Vota2 iota2 sourcepin 0"
            } {
                incr written [regsub -line "^$from\$" $deck $to deck]
            }
            incr written [regsub -line {^\.control$} $deck \
                "Vsinkpin sinkpin 0 1.0\nVsourcepin sourcepin 0 \{vdd - 1.0\}\n.control" deck]
            write_text $folder/compliance.spice $deck
            set written [expr {$written == 8}]
        }
        lassign [run_deck $folder compliance.spice] status log
        set values [deck_values $log $currents]
        if {!$written || $status != 0 || [dict size $values] != [llength $currents]} {
            report "bias compliance deck with $load loads runs at $corner" 0 \
                "(exit $status, deck edited $written, read [dict keys $values])"
        }
        dict set results $load $values
    }
    if {[dict size [dict get $results diode]] == 6 && [dict size [dict get $results held]] == 6} {
        set worst 0.0
        foreach name $currents {
            set shift [expr {abs([dict get $results held $name] / [dict get $results diode $name] - 1)}]
            set worst [expr {max($worst, $shift)}]
        }
        report [format "bias outputs with 1.0 V across them at %s stay within %.3f %% of their diode loads, under 1 %%" \
            $corner [expr {$worst * 100}]] [expr {$worst < 0.01}]
    }
}

# The bench's operating point against one at reltol 1e-6, because the PSP
# models let an op stop short of the true point at the default tolerance
set folder [file normalize build/tests/bias_reltol]
fresh_run_folder $folder
set control [join {
    .control "set num_threads=1" op
    "let loose_efn1 = i(vefn1)" "let loose_efp1 = i(vefp1)" "let loose_ota1 = i(vota1)" "let loose_ota2 = i(vota2)"
    "print loose_efn1 loose_efp1 loose_ota1 loose_ota2"
    "option reltol=1e-6" op
    "let tight_efn1 = i(vefn1)" "let tight_efp1 = i(vefp1)" "let tight_ota1 = i(vota1)" "let tight_ota2 = i(vota2)"
    "print tight_efn1 tight_efp1 tight_ota1 tight_ota2" .endc
} \n]
set written [bias_deck $folder/reltol.spice [dict get $bias_corners tt] "\{vdd\}" $control]
lassign [run_deck $folder reltol.spice] status log
set names [concat [lmap output {efn1 efp1 ota1 ota2} {string cat loose_ $output}] \
    [lmap output {efn1 efp1 ota1 ota2} {string cat tight_ $output}]]
set values [deck_values $log $names]
if {!$written || $status != 0 || [dict size $values] != 8} {
    report "bias operating point at reltol 1e-6 runs" 0 "(exit $status, deck edited $written, read [dict keys $values])"
} else {
    foreach output {efn1 efp1 ota1 ota2} {
        set loose [dict get $values loose_$output]
        set tight [dict get $values tight_$output]
        report [format "bias %s in the bench's operating point, %.6g A, within 0.01 %% of %.6g A at reltol 1e-6" \
            $output $loose $tight] [expr {abs($loose / $tight - 1) < 1e-4}]
    }
}
