# Chain poles of the enhanced followers

# cell, output voltage, gate start, the chain nodes in order with the diode
# device that sets each, and the follower, sink and reference devices
set chains {
    refbuf_efn {out 1.3 gate 2.3 nodes {d1 M3 x5 M5 x7 M7} follower M1 sink M2 unit M7 sense M3 copy M4}
    refbuf_efp {out 2.0 gate 1.1 nodes {d1 M3 x5 M5 x7 M7} follower M1 sink M2 unit M7 sense M3 copy M4}
}
set corners {
    tt         {process tt vdd 3.3 temp 27}
    ss_3v0_hot {process ss vdd 3.0 temp 125}
}
set quantities {gm gds cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgsol cgdol cjd cjs}

# Read the devices of a subcircuit: name, terminals, total width
proc read_devices {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> name d g s b model params]} {
            set w [expr {[regsub {u$} [dict get [params $params] w] {} ] * 1.0}]
            set m [dict get [params $params] m]
            dict set devices [string toupper $name] [dict create d $d g $g s $s b $b \
                model $model width [expr {$w * $m}] m $m]
        }
    }
    return $devices
}

proc params {text} {
    set result {}
    foreach pair $text {
        lassign [split $pair =] key value
        dict set result $key $value
    }
    return $result
}

# Capacitance from one device to everything outside a node
proc node_capacitance {device values node} {
    set inside {}
    foreach terminal {d g s b} {
        if {[dict get $device $terminal] eq $node} {
            lappend inside $terminal
        }
    }
    set total 0.0
    foreach t $inside {
        set total [expr {$total + [dict get $values c$t$t]}]
        foreach u $inside {
            if {$u ne $t} {
                set total [expr {$total - [dict get $values c$t$u]}]
            }
        }
    }
    foreach {a b overlap} {g s cgsol g d cgdol d b cjd s b cjs} {
        if {(($a in $inside) + ($b in $inside)) == 1} {
            set total [expr {$total + [dict get $values $overlap]}]
        }
    }
    return $total
}

# Phase lag at a frequency, interpolated on log frequency
proc lag_at {path frequency} {
    if {![file isfile $path]} {
        return ""
    }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set previous ""
    foreach row $rows {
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

set work build/tests/chain
file delete -force $work
file mkdir $work
file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $work/.spiceinit

foreach {cell setup} $chains {
    set netlist [file normalize build/netlist/$cell.spice]
    if {[catch {read_devices $netlist $cell} devices] || [dict size $devices] == 0} {
        report "$cell chain: devices read from $netlist" 0 "($devices)"
        continue
    }
    set out [dict get $setup out]
    set nodes [dict get $setup nodes]
    set first [lindex $nodes 0]
    set last [lindex $nodes end-1]
    set ibias [expr {$cell eq "refbuf_efn" ? "Ib ib 0 10u" : "Ib vdd ib 10u"}]

    # Ratios from the drawn widths
    set n [expr {[dict get $devices [dict get $setup sink] width] / [dict get $devices [dict get $setup unit] width]}]
    set k [expr {[dict get $devices [dict get $setup copy] width] / [dict get $devices [dict get $setup sense] width]}]

    foreach {corner values} $corners {
        dict with values {}
        set deck [list "Chain probe of $cell at $corner" \
            ".lib cornerMOShv.lib mos_$process" ".temp $temp" ".include $netlist" \
            "Vdd vdd 0 $vdd" $ibias "xdut vdd 0 vg ib out $cell" \
            "Vout out 0 $out" "Vbase vbase 0 [dict get $setup gate]"]

        # Hold the gate where the output current is zero, then inject into the first node
        lappend deck "Hserv vs vbase Vout -1e4" "Rhold vs vh 1meg" "Chold vh 0 1u" \
            "Vac vg vh dc 0" "Iinj 0 xdut.$first dc 0 ac 1" ".control" "set num_threads=1" "op" \
            "let iout = i(vout)" "print iout"
        foreach name [dict keys $devices] {
            set inner [string map {sg13_hv_ nsg13_hv_} [dict get $devices $name model]]
            foreach quantity $quantities {
                lappend deck "let [string tolower ${name}_$quantity] = @n.xdut.x[string tolower $name].$inner\[$quantity\]" \
                    "print [string tolower ${name}_$quantity]"
            }
        }
        lappend deck "ac dec 40 10meg 10g" "let lag = -cph(v(xdut.$last))" \
            "wrdata [file rootname [file tail $cell]]_${corner}_lag.dat lag" ".endc" ".end"
        set path $work/${cell}_$corner.sp
        set handle [open $path w]
        puts $handle [join $deck \n]
        close $handle

        set saved [pwd]
        cd $work
        set name [file rootname [file tail $path]]
        lassign [run sh -c "PDK=ihp-sg13g2 timeout 300 ngspice -b $name.sp > $name.log 2> $name.err"] status -
        set log ""
        if {[file exists $name.log]} {
            set handle [open $name.log]
            set log [read $handle]
            close $handle
        }
        cd $saved
        if {$status != 0} {
            report "$cell chain at $corner: ngspice runs" 0 "(exit $status)"
            continue
        }

        # Collect every printed value
        set printed {}
        foreach line [split $log \n] {
            if {[regexp {^(\S+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
                dict set printed $name $value
            }
        }
        set complete [dict exists $printed iout]
        foreach name [dict keys $devices] {
            foreach quantity $quantities {
                if {![dict exists $printed [string tolower ${name}_$quantity]]} {
                    set complete 0
                }
            }
        }
        report "$cell chain at $corner: every operating-point value printed" $complete
        if {!$complete} {
            continue
        }

        # Hand pole of each node from the operating point
        set sum 0.0
        set taus {}
        set summary {}
        foreach {node diode} $nodes {
            set capacitance 0.0
            dict for {name device} $devices {
                set values {}
                foreach quantity $quantities {
                    dict set values $quantity [dict get $printed [string tolower ${name}_$quantity]]
                }
                set capacitance [expr {$capacitance + [node_capacitance $device $values $node]}]
            }
            set diode [string tolower $diode]
            set conductance [expr {[dict get $printed ${diode}_gm] + [dict get $printed ${diode}_gds]}]
            set tau [expr {$capacitance / $conductance}]
            set sum [expr {$sum + $tau}]
            lappend taus $tau
            lappend summary [format "%s %.1f fF %.3f mS %.2f GHz" $node [expr {$capacitance * 1e15}] \
                [expr {$conductance * 1e3}] [expr {1 / (2 * 3.14159265 * $tau) / 1e9}]]
        }
        set hand [expr {1 / (2 * 3.14159265 * $sum) / 1e9}]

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
        set gm1 [dict get $printed [string tolower [dict get $setup follower]]_gm]
        set need2 [expr {2 * $gm1 * (1 + $n * $k) / 2e-12 / (2 * 3.14159265) / 1e9}]
        set need4 [expr {$need2 / 2}]
        puts [format "  %s %s: %s" $cell $corner [join $summary ", "]]
        puts [format "  %s %s: equivalent pole %.3f GHz by hand; n %.3g, k %.3g, gm1 %.3f mS, rule needs %.3f GHz at 2 pF and %.3f GHz at 4 pF" \
            $cell $corner $hand $n $k [expr {$gm1 * 1e3}] $need2 $need4]
        report [format "%s chain at %s: AC lag %.1f deg at %.3f GHz within 20 %% of the hand %.1f deg" $cell $corner \
            [expr {$lag_ac * 57.2958}] $hand [expr {$lag_hand * 57.2958}]] \
            [expr {abs($lag_ac / $lag_hand - 1) < 0.20}]
    }
}
