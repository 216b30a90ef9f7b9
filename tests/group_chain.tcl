# Chain poles of the enhanced followers

source benches/follower_lib.tcl

# Chain nodes in order with the diode device that sets each. Both cells name
# their devices alike: M1 follower, M2 sink, M7 unit, M3 sense and M4 copy.
set nodes {d1 M3 x5 M5 x7 M7}
set pi 3.14159265

# Phase lag at a frequency, interpolated on log frequency
proc lag_at {path frequency} {
    set previous ""
    foreach row [read_lines $path] {
        lassign [regexp -all -inline {\S+} $row] f lag
        if {![string is double -strict $f] || ![string is double -strict $lag]} {
            return ""
        }
        if {$previous ne "" && $f >= $frequency} {
            lassign $previous f0 lag0
            set share [expr {log($frequency / $f0) / log($f / $f0)}]
            return [expr {$lag0 + $share * ($lag - $lag0)}]
        }
        set previous [list $f $lag]
    }
    return ""
}

set work [file normalize build/tests/chain]
fresh_run_folder $work

foreach cell [dict keys $follower::cells] {
    set netlist [file normalize build/netlist/$cell.spice]
    if {[catch {follower::read_devices $netlist $cell} devices]} {
        report "$cell chain: devices read" 0 "($devices)"
        continue
    }
    set first [lindex $nodes 0]
    set last [lindex $nodes end-1]
    lassign [lmap name {M2 M7 M4 M3} {dict get $devices $name width}] sink unit copy sense
    set n [expr {$sink / $unit}]
    set k [expr {$copy / $sense}]

    foreach corner {tt ss_3v0_hot} {
        # Inject into the first node and watch the phase of the last
        set path $work/${cell}_$corner.sp
        set deck [follower::op_deck $path $cell $netlist $devices $corner 1.0 \
            [list "Iinj 0 xdut.$first dc 0 ac 1"]]
        lappend deck "ac dec 40 10meg 10g" "let lag = -cph(v(xdut.$last))" \
            "wrdata ${cell}_${corner}_lag.dat lag"
        if {[catch {follower::run_deck $path $deck} printed]} {
            report "$cell chain at $corner: ngspice runs" 0 "($printed)"
            continue
        }

        # Hand pole of each node from the operating point
        set sum 0.0
        set taus {}
        set summary {}
        if {[catch {
            foreach {node diode} $nodes {
                lassign [follower::node_tau $printed $devices $node $diode] tau capacitance conductance
                set sum [expr {$sum + $tau}]
                lappend taus $tau
                lappend summary [format "%s %.1f fF %.3f mS %.2f GHz" $node [expr {$capacitance * 1e15}] \
                    [expr {$conductance * 1e3}] [expr {1 / (2 * $pi * $tau) / 1e9}]]
            }
            set gm1 [follower::value $printed M1 gm]
        } message]} {
            report "$cell chain at $corner: every operating-point value printed" 0 "($message)"
            continue
        }
        report "$cell chain at $corner: every operating-point value printed" 1
        set hand [expr {1 / (2 * $pi * $sum) / 1e9}]
        set need2 [expr {2 * $gm1 * (1 + $n * $k) / 2e-12 / (2 * $pi) / 1e9}]
        puts [format "  %s %s: %s" $cell $corner [join $summary ", "]]
        puts [format "  %s %s: equivalent pole %.3f GHz by hand; n %.3g, k %.3g, gm1 %.3f mS, rule needs %.3f GHz at 2 pF and %.3f GHz at 4 pF" \
            $cell $corner $hand $n $k [expr {$gm1 * 1e3}] $need2 [expr {$need2 / 2}]]

        # Compare the phase lag at the hand pole with the sum of the node lags
        set lag_hand 0.0
        foreach tau $taus {
            set lag_hand [expr {$lag_hand + atan($tau / $sum)}]
        }
        set lag_ac [lag_at $work/${cell}_${corner}_lag.dat [expr {$hand * 1e9}]]
        if {$lag_ac eq ""} {
            report "$cell chain at $corner: AC phase read" 0
            continue
        }
        report [format "%s chain at %s: AC lag %.1f deg at %.3f GHz within 20 %% of the hand %.1f deg" $cell $corner \
            [expr {$lag_ac * 180 / $pi}] $hand [expr {$lag_hand * 180 / $pi}]] \
            [expr {abs($lag_ac / $lag_hand - 1) < 0.20}]
    }
}
