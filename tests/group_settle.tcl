# Settle bench figures, and the bench against a deck of its own

set settle_script benches/settle_figures.tcl
set work build/tests/settle
file delete -force $work
file mkdir $work

# Write both tables and the log of one synthetic settle run
proc write_settle_run {folder settings} {
    set defaults {
        quiet_from 550 clock 1 clock_start 0 v0 0.700037 drift 12 step 300 quiet_shift 0 quiet_idd 2.74
        load_start 100 load_end 0.5 phases 4 width 8.0833
        early -64 final 137 recovered 900 phase {} spikes {} bumps {}
        idd_high 3.1 idd_low 2.5 idd_outside 9
    }
    set s [dict merge $defaults $settings]
    set v0 [dict get $s v0]

    # Write the quiet stretch around the first clock edge
    set edge 600.0
    set low [dict get $s clock_start]
    set phi1 [list [list 0 $low] [list [expr {$edge - 0.025}] $low] [list [expr {$edge + 0.025}] [dict get $s clock]]]
    set drift [dict get $s drift]
    set quiet {}
    foreach {offset error} [list -600 [expr {45 - $drift}] -500.01 [expr {45 - $drift}] -500 [expr {-$drift}] \
            -450 [expr {-$drift}] -50 -20 0 20 0.1 20 0.2 [expr {20 + [dict get $s step]}]] {
        lappend quiet [list [expr {$edge + $offset}] [expr {$v0 + ([dict get $s quiet_shift] + $error) * 1e-6}]]
    }
    set supply [list [list 0 [expr {[dict get $s quiet_idd] * 1e-3}]]]
    write_waveforms $folder/settle_quiet.dat {phi1 quiet_diff quiet_idd} [list $phi1 $quiet $supply] \
        [expr {$edge - [dict get $s quiet_from]}] [expr {$edge + 1}]

    # Place the phases 2 and the clock that marks them
    set period 16.6667
    set width [dict get $s width]
    set rises {}
    for {set k 0} {$k < [dict get $s phases]} {incr k} {
        lappend rises [expr {101 + $k * $period}]
    }
    set end [expr {[llength $rises] ? [lindex $rises end] + $width + [dict get $s load_end] : 120}]
    set phi2 [phase_clock $rises $width]

    # Shape the error of every phase, with its overrides
    set recovered [dict get $s recovered]
    set base [list [list 0 $recovered]]
    set phase 0
    foreach rise $rises {
        set early [dict get $s early]
        set final [dict get $s final]
        foreach override [dict get $s phase] {
            lassign $override at which value
            if {$at == $phase && $which eq "early"} {
                set early $value
            } elseif {$at == $phase} {
                set final $value
            }
        }
        if {$width > 5.5} {
            set shape [list 0 $recovered 0.02 -350000 1 -20000 3 -541.8 4 -141.8 \
                4.3 [expr {$early - 10}] 4.5 [expr {$early + 10}] 5 $final $width $final]
        } else {
            set shape [list 0 $recovered 0.02 -350000 1 -20000 2 -541.8 3 -141.8 3.5 $final $width $final]
        }
        lappend shape [expr {$width + 0.3}] $recovered
        foreach {offset error} $shape {
            lappend base [list [expr {$rise + $offset}] $error]
        }
        incr phase
    }

    # Add spikes near the falls and bumps after the rises
    set parts [list $base]
    foreach spike [dict get $s spikes] {
        lassign $spike phase offset height
        set at [expr {[lindex $rises $phase] + $width + $offset}]
        lappend parts [list [list [expr {$at - 0.001}] 0] [list $at $height] [list [expr {$at + 0.001}] 0]]
    }
    foreach bump [dict get $s bumps] {
        lassign $bump phase from peak to height
        set rise [lindex $rises $phase]
        lappend parts [list [list [expr {$rise + $from}] 0] [list [expr {$rise + $peak}] $height] \
            [list [expr {$rise + $to}] 0]]
    }
    set volts {}
    foreach point [add_waveforms {*}$parts] {
        lappend volts [list [lindex $point 0] [expr {$v0 + [lindex $point 1] * 1e-6}]]
    }

    # Draw the supply current, high in phase 2 and different outside the measured periods
    set outside [expr {[dict get $s idd_outside] * 1e-3}]
    set high [expr {[dict get $s idd_high] * 1e-3}]
    set low [expr {[dict get $s idd_low] * 1e-3}]
    set current [list [list 0 $outside]]
    if {[llength $rises]} {
        set first [lindex $rises 0]
        lappend current [list [expr {$first - 0.5}] $outside] [list [expr {$first - 0.4}] $low]
        foreach rise $rises {
            set fall [expr {$rise + $width}]
            lappend current [list [expr {$rise - 0.025}] $low] [list [expr {$rise + 0.025}] $high] \
                [list [expr {$fall - 0.025}] $high] [list [expr {$fall + 0.025}] $low]
        }
        lappend current [list [expr {$fall + 0.1}] $low] [list [expr {$fall + 0.2}] $outside]
    }
    write_waveforms $folder/settle_load.dat {phi2 load_diff load_idd} [list $phi2 $volts $current] \
        [dict get $s load_start] $end

    damage_run $folder $s
}

run_figure_cases "settle figures" $settle_script tests/cases/settle_figures.txt $work write_settle_run

# Tell whether a value lies within a share of its target
proc settle_within {value target share} {
    return [expr {[string is double -strict $value] && [string is double -strict $target] && $target != 0
        && abs($value / $target - 1) <= $share}]
}

# Show a figure with five digits, or quoted as it came
proc settle_shown {value} {
    if {[string is double -strict $value]} {
        return [format %.5g $value]
    }
    return '$value'
}

# Check the judge at the edges of both limits
foreach {value target share expect} {
    1.199 1 0.2 1   1.201 1 0.2 0   80.1 100 0.2 1   79.9 100 0.2 0
    2.0398 2 0.02 1   2.0402 2 0.02 0   "" 2 0.02 0   1 "" 0.2 0   0 0 0.2 0
} {
    report "settle judge gives $expect for '$value' against '$target' within [expr {$share * 100}] %" \
        [expr {[settle_within $value $target $share] == $expect}]
}

# Run the bench at tt on the schematic netlists
set bench_folder build/tests/settle_tt
fresh_run_folder $bench_folder
if {[catch {file copy build/benches/settle.spice $bench_folder/settle.spice} message]} {
    puts "  $message"
}
puts "  running the settle bench in $bench_folder"
set start [clock milliseconds]
lassign [run_deck $bench_folder settle.spice] status log
puts [format "  settle bench ran in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
report "settle bench runs at tt on the schematic" [expr {$status == 0}] "(exit $status: [string range $log end-400 end])"
lassign [run tclsh $settle_script $bench_folder] status bench_output
puts $bench_output
report_printed "settle figures read the bench run and print error_uv, error_4n4_uv and idd_ma" \
    $status $bench_output {error_uv error_4n4_uv idd_ma}
set bench {}
foreach name {error_uv error_4n4_uv idd_ma} {
    dict set bench $name [printed $bench_output $name]
}

# Run the deck of its own, with its own load, clock and measures
set apart_folder [file normalize build/tests/settle_apart]
fresh_run_folder $apart_folder
set deck [join [read_lines tests/cases/settle_apart.sp] \n]
write_text $apart_folder/settle_apart.sp \
    "[string map [list @NETLIST@ [file normalize build/netlist/refbuf.spice]] $deck]\n"
puts "  running the own settle deck in $apart_folder"
set start [clock milliseconds]
lassign [run_deck $apart_folder settle_apart.sp] status log
puts [format "  own settle deck ran in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
set apart {}
set unprinted {}
foreach name {v0 error_uv error_4n4_uv idd_ma falling_4n4_uv phase1_end_uv} {
    set value [printed_spice $log apart_$name]
    if {$value eq ""} {
        lappend unprinted $name
    }
    dict set apart $name $value
}
report "own settle deck runs and prints every figure" \
    [expr {$status == 0 && ![regexp -nocase {\merror\M} $log] && ![llength $unprinted]}] \
    "(exit $status, not printed: $unprinted: [string range $log end-400 end])"
puts "  own deck: V0 [settle_shown [dict get $apart v0]] V, error_uv [settle_shown [dict get $apart error_uv]],\
    error_4n4_uv [settle_shown [dict get $apart error_4n4_uv]], idd_ma [settle_shown [dict get $apart idd_ma]]"
puts "  own deck on the wrong edges: [settle_shown [dict get $apart falling_4n4_uv]] uV 4.4 ns after the fall\
    of phase 2, [settle_shown [dict get $apart phase1_end_uv]] uV at the end of phase 1"

# Hold the bench figures to the own deck
foreach {name share} {error_uv 0.2 error_4n4_uv 0.2 idd_ma 0.02} {
    set theirs [dict get $bench $name]
    set ours [dict get $apart $name]
    report "settle.$name [settle_shown $theirs] within [expr {$share * 100}] % of the own deck's [settle_shown $ours]" \
        [settle_within $theirs $ours $share]
}

# Check that a phase 2 taken on its falling edge would fail
# The end of phase 1 sits at nearly the loaded steady state, as does the end
# of phase 2, so only error_4n4_uv can tell the edges apart.
set falling [dict get $apart falling_4n4_uv]
report "own deck's error 4.4 ns after the fall, [settle_shown $falling] uV, lies outside 20 % of settle.error_4n4_uv" \
    [expr {[string is double -strict $falling] && [string is double -strict [dict get $bench error_4n4_uv]]
        && ![settle_within [dict get $bench error_4n4_uv] $falling 0.2]}]

# Write a copy of the buffer with a 0 V source in series with the VDD pin of every cell
set op_folder [file normalize build/tests/settle_op]
fresh_run_folder $op_folder
set cells {}
set inside 0
set netlist {}
foreach line [read_lines build/netlist/refbuf.spice] {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match -nocase ".subckt refbuf" [lrange $fields 0 1]]} {
        set inside 1
    } elseif {[string match -nocase ".ends*" [lindex $fields 0]]} {
        set inside 0
    }
    if {$inside && [string match -nocase x* [lindex $fields 0]] && [lindex $fields 1] eq "VDD"} {
        set cell [string tolower [lindex $fields 0]]
        lappend cells $cell
        lappend netlist [join [lreplace $fields 1 1 vdd_$cell]] "Vsupply_$cell VDD vdd_$cell 0"
    } else {
        lappend netlist $line
    }
}
write_text $op_folder/refbuf_split.spice "[join $netlist \n]\n"
set deck [join [read_lines tests/cases/settle_op.sp] \n]
write_text $op_folder/settle_op.sp "[string map [list @NETLIST@ $op_folder/refbuf_split.spice @CELLS@ $cells] $deck]\n"

# Take the supply current of every cell at the operating point
puts "  running the operating point of [llength $cells] cells ($cells) in $op_folder"
lassign [run_deck $op_folder settle_op.sp] status log
set total [printed_spice $log idd_total]
set sum 0.0
set unprinted {}
foreach cell $cells {
    set value [printed_spice $log idd_$cell]
    if {$value eq ""} {
        lappend unprinted $cell
        continue
    }
    puts [format "  %s draws %.2f uA" $cell [expr {$value * 1e6}]]
    set sum [expr {$sum + $value}]
}
set ok [expr {$status == 0 && ![regexp -nocase {\merror\M} $log] && [llength $cells]
    && ![llength $unprinted] && [string is double -strict $total]}]
report "operating point prints the supply current of every cell" $ok \
    "(exit $status, [llength $cells] cells, not printed: $unprinted: [string range $log end-400 end])"
report [format "cell currents add up to %.2f uA, within 0.1 %% of the supply's %s uA" [expr {$sum * 1e6}] \
    [settle_shown [expr {[string is double -strict $total] ? $total * 1e6 : $total}]]] \
    [expr {$ok && [settle_within $sum $total 0.001]}]

# Hold idd_ma to the cells' sum at the operating point
# The switched load takes 2 pF x 0.7 V from REFP every period and gives as
# much to REFN, 84 uA each at 60 MHz. Each follower's VDD current moves by a
# part of its own 84 uA, up for REFP and down for REFN, so the loaded mean
# must stay within 84 uA of the unloaded sum.
set share [expr {2e-12 * 0.7 * 60e6}]
set idd [dict get $bench idd_ma]
report [format "settle.idd_ma %s within %.0f uA of the cells' sum at the operating point, %.4f mA" \
    [settle_shown $idd] [expr {$share * 1e6}] [expr {$sum * 1e3}]] \
    [expr {$ok && [string is double -strict $idd] && abs($idd * 1e-3 - $sum) <= $share}]
