# Bias generator figures, hand value and start-up

set bias_script benches/bias_figures.tcl
set work build/tests/bias
file delete -force $work
file mkdir $work

# Write the run log of one synthetic bias run
proc write_bias_run {folder settings} {
    set defaults {
        iefn1 10.0367e-6 iefn2 10.0367e-6 iefp1 10.0179e-6 iefp2 10.0179e-6
        iota1 10.0451e-6 iota2 10.0193e-6 idd 105e-6 omit {} extra {}
    }
    set s [dict merge $defaults $settings]
    set lines {}
    foreach name {iefn1 iefn2 iefp1 iefp2 iota1 iota2 idd} {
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
set unprinted {}
foreach name [concat [lmap output $outputs {string cat i $output _ua}] idd_ua \
        [lmap output $outputs {string cat ratio_ $output}]] {
    if {![string is double -strict [printed $bench_output $name]]} {
        lappend unprinted $name
    }
}
set printed_all [expr {$status == 0 && ![llength $unprinted]}]
report "bias figures read the schematic run and print every figure" $printed_all \
    "(exit $status, not printed: $unprinted)"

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
proc bias_deck {path corner supply control {dropped {}}} {
    lassign $corner mos res temp vdd
    set handle [open build/benches/bias.spice]
    set deck [read $handle]
    close $handle
    set edits [list ".lib cornerMOShv.lib mos_tt" ".lib cornerMOShv.lib $mos" \
        ".lib cornerRES.lib res_typ" ".lib cornerRES.lib $res\n.temp $temp" \
        ".param vdd=3.3" ".param vdd=$vdd" \
        "Vsupply vdd GND \{vdd\}" "Vsupply vdd GND $supply" \
        "Vloads vloads GND \{vdd\}" "Vloads vloads GND $supply"]
    set count 0
    foreach {from to} $edits {
        incr count [regsub -line "^[regsub -all {[][{}.\\]} $from {\\&}]\$" $deck $to deck]
    }
    incr count [regsub {\n\.control\n.*?\n\.endc\n} $deck "\n$control\n" deck]
    foreach device $dropped {
        incr count [regsub -line -nocase "^$device .*\$" $deck "" deck]
    }
    write_text $path $deck
    return [expr {$count == 6 + [llength $dropped]}]
}

# Run a deck in its own folder and return its exit status and log
proc run_deck {folder name} {
    set saved [pwd]
    cd $folder
    lassign [run env PDK=ihp-sg13g2 ngspice -b $name] status log
    write_text run.log $log
    cd $saved
    return [list $status $log]
}

# Read values printed by print or meas as "name = value"
proc deck_values {log names} {
    set values {}
    foreach name $names {
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Hand value of the reference current at tt
set op_folder [file normalize build/tests/bias_op]
fresh_run_folder $op_folder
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
set written [bias_deck $op_folder/bias_op.spice [dict get $bias_corners tt] "\{vdd\}" $control]
lassign [run_deck $op_folder bias_op.spice] op_status op_log
set op [deck_values $op_log {vgs iref isense ikick icascode ileak iout}]
set known [expr {$written && $op_status == 0 && [dict size $op] == 7}]
report "bias operating point prints the core's values" $known "(exit $op_status, read [dict keys $op])"

if {$known} {
    dict with op {}

    # Six rppd units of 16 um by 0.5 um at the kit's typical 260 ohm a square, with 70 ohm heads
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

    # The start-up circuit must be off once the generator runs.
    foreach {name current} [list pgate $ikick pcas $icascode] {
        report [format "bias start-up pull-down on %s carries %.3g A, under 1 nA, after start-up" $name $current] \
            [expr {abs($current) < 1e-9}]
    }
    report [format "bias start-up sense branch draws %.3g A, under 1 uA, after start-up" $ileak] \
        [expr {$ileak < 1e-6}]
}

# Start-up from two VDD ramps and from every node at 0 V with VDD held at 3.0 V
set names {ref efn1 efn2 efp1 efp2 ota1 ota2}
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
    }
}

# Kept case: hold the drive node low, then let it go, with and without the start-up circuit
set case tests/cases/bias_held_off.sp
set held {}
foreach {label dropped} {with {} without {XMS1 XMS2 XMS3 XMS4}} {
    set folder [file normalize build/tests/bias_held/$label]
    fresh_run_folder $folder
    set written [bias_deck $folder/held.spice [dict get $bias_corners tt] "\{vdd\}" \
        [join [read_lines $case] \n] $dropped]
    lassign [run_deck $folder held.spice] status log
    set values [deck_values $log [lmap output $outputs {string cat end_ $output}]]
    set ran [expr {$written && $status == 0 && [dict size $values] == [llength $outputs]}]
    report "bias held-off case runs $label the start-up circuit" $ran \
        "(exit $status, deck edited $written, read [dict size $values] values)"
    dict set held $label [expr {$ran ? $values : {}}]
}
if {[dict size [dict get $held with]] && [dict size [dict get $held without]]} {
    set on [lmap output $outputs {expr {[dict get $held with end_$output] > 9e-6}}]
    set stayed [lmap output $outputs {expr {abs([dict get $held without end_$output]) < 1e-9}}]
    report "bias turns on after the hold with the start-up circuit" [expr {0 ni $on}] "([dict get $held with])"
    report "bias stays off after the hold without the start-up circuit" [expr {0 ni $stayed}] \
        "([dict get $held without])"
}
