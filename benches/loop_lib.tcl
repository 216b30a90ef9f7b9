# Loop gain and step tools

namespace eval loop {
    # Elements that hang on each replica output in the schematic, moved onto the load node.
    # An extracted netlist names them differently, so this list must be revised with the layout.
    variable drawn {
        p {net FBP replica refbuf_rfp load fbp_load source Vinject_p elements {XR3[1] XR5[1] XC5}}
        n {net FBN replica refbuf_rfn load fbn_load source Vinject_n elements {XR2[1] XR6[12] XC6}}
    }
    variable cell refbuf
    variable sweep "ac dec 50 1 100meg"
    variable band {10e6 30e6}
}

# Tell whether a field is a plain number, which "string is double" alone
# does not, since it takes nan and inf
proc loop::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Give the node positions of an element line's tokens
proc loop::node_indices {tokens} {
    set count [llength $tokens]
    switch -- [string tolower [string index [lindex $tokens 0] 0]] {
        x {
            set last 0
            while {$last + 1 < $count && [string first = [lindex $tokens $last+1]] < 0} {
                incr last
            }
            set width [expr {$last - 1}]
        }
        m {set width 4}
        q {set width 3}
        e - g {set width 4}
        default {set width 2}
    }
    set indices {}
    for {set i 1} {$i <= $width && $i < $count} {incr i} {
        lappend indices $i
    }
    return $indices
}

# Move every element on a replica output, other than the replica, onto the
# output's load node, and insert an injection source between the two. Return
# the edited text and the number of edits.
proc loop::break_netlist {text {sides ""}} {
    variable drawn
    variable cell
    if {$sides eq ""} {
        set sides $drawn
    }

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Find the buffer's subcircuit
    set first ""
    set last ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            if {$first ne ""} {
                error "two subcircuits named $cell"
            }
            set first $i
        } elseif {$first ne "" && $last eq "" && [regexp -nocase {^\.ends} $line]} {
            set last $i
        }
    }
    if {$first eq "" || $last eq ""} {
        error "no subcircuit $cell"
    }

    # Refuse load nodes that the netlist already uses
    foreach side [dict keys $sides] {
        set load [dict get $sides $side load]
        if {[regexp -nocase "(^|\\s)${load}(\\s|\$)" $text]} {
            error "the netlist already has a node $load"
        }
    }

    # Move the elements of each side
    set edits 0
    dict for {side setting} $sides {
        dict with setting {}
        set moved {}
        set replicas 0
        for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
            set tokens [regexp -all -inline {\S+} [lindex $lines $i]]
            if {![llength $tokens] || [string match {[*.]*} [lindex $tokens 0]]} {
                continue
            }
            set indices [node_indices $tokens]
            set hits {}
            foreach index $indices {
                if {[string equal -nocase [lindex $tokens $index] $net]} {
                    lappend hits $index
                }
            }
            if {![llength $hits]} {
                continue
            }
            set name [lindex $tokens 0]
            set model [lindex $tokens [lindex $indices end]+1]
            if {[string match -nocase x* $name] && [string equal -nocase $model $replica]} {
                incr replicas
                continue
            }
            foreach index $hits {
                lset tokens $index $load
            }
            lset lines $i [join $tokens " "]
            lappend moved $name
            incr edits
        }
        if {$replicas != 1} {
            error "found $replicas instances of $replica on $net, not one"
        }
        set missing {}
        foreach name $elements {
            if {[lsearch -exact -nocase $moved $name] < 0} {
                lappend missing $name
            }
        }
        set unexpected {}
        foreach name $moved {
            if {[lsearch -exact -nocase $elements $name] < 0} {
                lappend unexpected $name
            }
        }
        if {[llength $missing] || [llength $unexpected]} {
            error "on $net, missing: [join $missing {, }]; not expected: [join $unexpected {, }]"
        }
    }

    # Insert the injection sources before the end of the subcircuit.
    # A voltage injection alone is enough here. Each replica drives its output
    # from about 0.35 kOhm into 67 kOhm or more of divider and sense network,
    # so the measured ratio T (1 + Zs/Zl) + Zs/Zl lies within about 1 % of the
    # loop gain T at the crossing.
    set sources {}
    dict for {side setting} $sides {
        dict with setting {}
        lappend sources "$source $load $net dc 0 ac \{inject_$side\}"
        incr edits
    }
    set lines [lreplace $lines $last -1 {*}$sources]
    return [list [join $lines \n] $edits]
}

# Read a wrdata table of complex vectors: frequency, then real and imaginary
# parts of each vector. Return rows of frequency and {re im} pairs.
proc loop::read_complex {path count} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 1 + 2 * $count} {
            error "line $number of $path holds [llength $fields] fields, not [expr {1 + 2 * $count}]"
        }
        foreach field $fields {
            if {![number $field]} {
                error "not a number ($field) on line $number of $path"
            }
        }
        set row [list [lindex $fields 0]]
        for {set k 0} {$k < $count} {incr k} {
            lappend row [lrange $fields [expr {1 + 2 * $k}] [expr {2 + 2 * $k}]]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    return $rows
}

# Loop gain -(y_p + sign y_n) / (x_p + sign x_n) from rows of frequency,
# returned outputs y and load-side x. Return rows of frequency, magnitude and
# phase in degrees.
proc loop::gain {rows sign} {
    set result {}
    foreach row $rows {
        lassign $row frequency yp yn xp xn
        set yr [expr {[lindex $yp 0] + $sign * [lindex $yn 0]}]
        set yi [expr {[lindex $yp 1] + $sign * [lindex $yn 1]}]
        set xr [expr {[lindex $xp 0] + $sign * [lindex $xn 0]}]
        set xi [expr {[lindex $xp 1] + $sign * [lindex $xn 1]}]
        set scale [expr {$xr * $xr + $xi * $xi}]
        if {$scale == 0} {
            error "no signal on the load side at $frequency Hz"
        }
        set re [expr {-($yr * $xr + $yi * $xi) / $scale}]
        set im [expr {-($yi * $xr - $yr * $xi) / $scale}]
        lappend result [list $frequency [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180 / acos(-1)}]]
    }
    return $result
}

# Low-frequency gain, crossing frequency and phase margin of a loop gain
# given as rows of frequency, magnitude and phase in degrees. Where the gain
# falls through 1 more than once, the lowest margin and its crossing are taken.
proc loop::margin {rows} {
    if {[llength $rows] < 2} {
        error "fewer than two points"
    }
    set crossings {}
    set previous {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "row '$row' does not hold frequency, magnitude and phase"
        }
        foreach value $row {
            if {![number $value]} {
                error "not a number ($value)"
            }
        }
        lassign $row frequency magnitude phase
        if {$frequency <= 0 || $magnitude <= 0} {
            error "row '$row' has a frequency or magnitude that is not positive"
        }

        # Place the first phase in [-270, 90) degrees, so that a loop of the
        # wrong sign starts at -180 and reads as a margin near -90 degrees
        if {![llength $previous]} {
            if {$magnitude <= 1} {
                error [format "the loop gain starts at %.4g, not above 1" $magnitude]
            }
            set low $magnitude
            set phase [expr {fmod(fmod($phase + 270, 360) + 360, 360) - 270}]
            set previous [list $frequency $magnitude $phase]
            continue
        }

        # Unwrap the phase against the point before
        lassign $previous f0 m0 p0
        if {$frequency <= $f0} {
            error "the frequency does not rise at $frequency Hz"
        }
        set phase [expr {$phase - 360 * round(($phase - $p0) / 360.0)}]

        # Interpolate each fall through 1 on log magnitude against log frequency
        if {$m0 >= 1 && $magnitude < 1} {
            set share [expr {log($m0) / (log($m0) - log($magnitude))}]
            set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            lappend crossings [list $crossing [expr {180 + $p0 + $share * ($phase - $p0)}]]
        }
        set previous [list $frequency $magnitude $phase]
    }
    lassign $previous frequency magnitude
    if {![llength $crossings]} {
        error "the loop gain never falls below 1 up to $frequency Hz"
    }
    if {$magnitude >= 1} {
        error [format "the loop gain rises above 1 again and ends at %.4g at %g Hz" $magnitude $frequency]
    }
    lassign [lindex [lsort -real -index 1 $crossings] 0] crossing margin
    return [list $low $crossing $margin]
}

# Largest excursion of an evenly sampled record after a band-pass from low
# to high, and the frequency of its largest component in that band. The
# record is shifted to start at 0 and tilted to end at 0, so that its
# periodic extension has no jump.
proc loop::band_peak {times values low high} {
    set count [llength $values]
    if {$count < 16 || [llength $times] != $count} {
        error "a record of $count values and [llength $times] times, not at least 16 of each"
    }
    foreach value [concat $times $values] {
        if {![number $value]} {
            error "not a number ($value)"
        }
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "the times do not rise"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $times $i] - [lindex $times $i-1] - $step) > 1e-3 * $step} {
            error "the record is not evenly sampled at [lindex $times $i] s"
        }
    }

    # Shift and tilt the record
    set first [lindex $values 0]
    set rise [expr {[lindex $values end] - $first}]
    set record {}
    set i 0
    foreach value $values {
        lappend record [expr {$value - $first - $rise * $i / ($count - 1.0)}]
        incr i
    }

    # Take the DFT bins inside the band
    set length [expr {$count * $step}]
    set from [expr {int(ceil($low * $length - 1e-9))}]
    set to [expr {int(floor($high * $length + 1e-9))}]
    if {$from < 1 || $to > $count / 2 || $from > $to} {
        error [format "the band %g Hz to %g Hz does not fit a record of %d points %g s apart" $low $high $count $step]
    }
    set pi [expr {acos(-1)}]
    set bins {}
    set largest 0.0
    set strongest 0.0
    for {set k $from} {$k <= $to} {incr k} {
        set turn [expr {2 * $pi * $k / $count}]
        set c [expr {cos($turn)}]
        set s [expr {sin($turn)}]
        set wr 1.0
        set wi 0.0
        set re 0.0
        set im 0.0
        foreach value $record {
            set re [expr {$re + $value * $wr}]
            set im [expr {$im - $value * $wi}]
            set next [expr {$wr * $c - $wi * $s}]
            set wi [expr {$wr * $s + $wi * $c}]
            set wr $next
        }
        lappend bins [list $k $re $im]
        set amplitude [expr {2 * hypot($re, $im) / $count}]
        if {$amplitude > $largest} {
            set largest $amplitude
            set strongest [expr {$k / $length}]
        }
    }

    # Rebuild the band and find its largest excursion
    set band [lrepeat $count 0.0]
    foreach bin $bins {
        lassign $bin k re im
        set turn [expr {2 * $pi * $k / $count}]
        set c [expr {cos($turn)}]
        set s [expr {sin($turn)}]
        set wr [expr {2.0 / $count}]
        set wi 0.0
        for {set i 0} {$i < $count} {incr i} {
            lset band $i [expr {[lindex $band $i] + $re * $wr - $im * $wi}]
            set next [expr {$wr * $c - $wi * $s}]
            set wi [expr {$wr * $s + $wi * $c}]
            set wr $next
        }
    }
    set peak 0.0
    foreach value $band {
        set peak [expr {max($peak, abs($value))}]
    }
    return [list $peak $strongest]
}

# Run a deck with ngspice in the current folder, keep its log, and fail on
# an exit status or an error line. PDK is set here because the kit's
# .spiceinit finds its OSDI models through it.
proc loop::simulate {deck} {
    global env
    set env(PDK) ihp-sg13g2
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set pattern {(?n)^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open input file|^Undefined parameter|^Too (few|many) parameters}
    if {[regexp $pattern $text line]} {
        error "ngspice failed on $deck ([string trim $line]); see $log"
    }
    if {$status} {
        error "ngspice failed on $deck ($message); see $log"
    }
    return $text
}

# Write a text file
proc loop::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Deck around the buffer: supplies, VREFIN through 100 Ohm, VCMIN and 2 pF on each output
proc loop::deck {title header netlist vcmin control {extra {}}} {
    variable cell
    return [join [list "* $title" ".include \"$header\"" ".include \"$netlist\"" {*}$extra \
        "Vsupply vdd 0 \{vdd\}" "Vrefin vrefin_source 0 0.7" "Rdrive vrefin_source vrefin 100" \
        "Vcmin vcmin 0 $vcmin" "xdut vdd 0 vrefin vcmin refp refn $cell" \
        "Cload_p refp 0 2p" "Cload_n refn 0 2p" \
        .control "set num_threads=1" "set wr_singlescale" {*}$control .endc .end] \n]\n
}

# Run the differential and common-mode injections on a broken netlist and
# return their loop gains, each as low-frequency gain, crossing and margin
proc loop::margins {header broken} {
    variable sweep
    set results {}
    foreach {mode sign} {dm -1 cm 1} {
        set control [list $sweep "wrdata loop_$mode.dat v(xdut.fbp) v(xdut.fbn) v(xdut.fbp_load) v(xdut.fbn_load)"]
        set extra [list ".param inject_p=1 inject_n=$sign"]
        write loop_$mode.sp [deck "Loop gain, [expr {$sign < 0 ? "antiphase" : "in-phase"}] injection" \
            $header $broken 1.65 $control $extra]
        simulate loop_$mode.sp
        set rows [gain [read_complex loop_$mode.dat 4] $sign]
        if {[catch {margin $rows} result]} {
            error "[expr {$mode eq "dm" ? "differential" : "common-mode"}] loop: $result"
        }
        dict set results $mode $result
    }
    return $results
}

# Step VCMIN by 10 mV at 0.5 us. Return the peak-to-peak of REFP - REFN
# after the step, its largest excursion inside the ring band, and the
# overshoot of the mid value in percent of its step.
proc loop::step {header netlist} {
    variable band
    set control {
        "tran 1n 3.5u 0 0.5n"
        "let diff = v(refp) - v(refn)"
        "let mid = (v(refp) + v(refn)) / 2"
        "linearize diff mid"
        "wrdata loop_step.dat diff mid"
    }
    write loop_step.sp [deck "VCMIN step" $header $netlist "pwl(0 1.65 0.5u 1.65 0.501u 1.66)" $control]
    simulate loop_step.sp

    # Read the record before and after the step
    if {![file isfile loop_step.dat]} {
        error "missing loop_step.dat"
    }
    set handle [open loop_step.dat]
    set text [string trim [read $handle]]
    close $handle
    set quiet {}
    set times {}
    set diff {}
    set mid {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "line $number of loop_step.dat holds [llength $fields] fields, not 3"
        }
        foreach field $fields {
            if {![number $field]} {
                error "not a number ($field) on line $number of loop_step.dat"
            }
        }
        lassign $fields time d m
        if {$time < 0.5e-6} {
            lappend quiet [list $time $d $m]
        } else {
            lappend times $time
            lappend diff $d
            lappend mid $m
        }
    }
    if {[llength $quiet] < 100 || [llength $times] < 1000} {
        error "loop_step.dat holds [llength $quiet] points before the step and [llength $times] after it"
    }

    # Refuse a buffer that is not running or not settled before the step
    set start [lindex $quiet 0 1]
    lassign [lindex $quiet end] -> before mid_before
    if {abs($before - 0.7) > 0.2} {
        error [format "REFP - REFN is %.4f V before the step, so the buffer is not running" $before]
    }
    if {abs($before - $start) > 10e-6} {
        error [format "REFP - REFN drifts by %.2f uV before the step" [expr {($before - $start) * 1e6}]]
    }

    # Take the mid value's final level from the last 0.5 us
    set sum 0.0
    set count 0
    foreach time $times value $mid {
        if {$time >= [lindex $times end] - 0.5e-6} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    set rise [expr {$sum / $count - $mid_before}]
    if {$rise < 5e-3} {
        error [format "the mid value follows the 10 mV step by only %.3f mV" [expr {$rise * 1e3}]]
    }

    # Measure the step, with a mid value that never passes its final level read as no overshoot
    set overshoot [expr {max(0.0, 100 * ([tcl::mathfunc::max {*}$mid] - $mid_before - $rise) / $rise)}]
    set pp [expr {[tcl::mathfunc::max {*}$diff] - [tcl::mathfunc::min {*}$diff]}]
    lassign [band_peak $times $diff {*}$band] ring
    return [dict create pp $pp ring $ring overshoot $overshoot before $before]
}
