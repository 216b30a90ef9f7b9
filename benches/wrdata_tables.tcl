# Tables written by wrdata

# Read a wrdata table, check its header and return its columns by name
proc read_table {folder name columns} {
    set path [file join $folder $name]
    set text [read_text $path]

    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 1 end] ne $columns} {
        fail "$path has the columns '[lrange $header 1 end]', not '$columns'"
    }
    set width [llength $header]
    set scale {}
    set table [dict create]
    foreach column $columns {
        dict set table $column {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "cannot parse line $row of $path: '$line'"
        }
        set at [number [lindex $fields 0] "line $row of $path"]
        if {[llength $scale] && $at <= [lindex $scale end]} {
            fail "the scale of $path does not increase at line $row"
        }
        lappend scale $at
        foreach column $columns value [lrange $fields 1 end] {
            dict lappend table $column [number $value "line $row of $path"]
        }
    }
    if {[llength $scale] < 2} {
        fail "$path has fewer than two rows"
    }
    dict set table scale $scale
    dict set table path $path
    return $table
}

# Interpolate a column at one point of the scale
proc value_at {table column at} {
    set scale [dict get $table scale]
    set values [dict get $table $column]
    if {$at < [lindex $scale 0] || $at > [lindex $scale end]} {
        fail [format "%s does not cover %.6g" [dict get $table path] $at]
    }
    set low 0
    set high [expr {[llength $scale] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $scale $low]
    set x1 [lindex $scale $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
}

# Points of a column inside a window, ends interpolated
proc window {table column from to} {
    set points [list [list $from [value_at $table $column $from]]]
    foreach x [dict get $table scale] y [dict get $table $column] {
        if {$x > $from && $x < $to} {
            lappend points [list $x $y]
        }
    }
    lappend points [list $to [value_at $table $column $to]]
    return $points
}

# Mean of a column over a window
proc window_mean {table column from to} {
    set area 0.0
    set previous ""
    foreach point [window $table $column $from $to] {
        if {$previous ne ""} {
            lassign $previous x0 y0
            lassign $point x1 y1
            set area [expr {$area + ($x1 - $x0) * ($y0 + $y1) / 2}]
        }
        set previous $point
    }
    return [expr {$area / ($to - $from)}]
}

# Largest of sign * (value - reference) over a window
proc window_peak {table column from to sign reference} {
    set peak ""
    foreach point [window $table $column $from $to] {
        set deviation [expr {$sign * ([lindex $point 1] - $reference)}]
        if {$peak eq "" || $deviation > $peak} {
            set peak $deviation
        }
    }
    return $peak
}

# Rising and falling crossings of a control column at half its highest value
proc edges {table column} {
    set values [dict get $table $column]
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= 0} {
        fail "$column never rises in [dict get $table path]"
    }
    set level [expr {$high / 2}]
    set edges {}
    set previous ""
    foreach x [dict get $table scale] y $values {
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {($y0 < $level) != ($y < $level)} {
                set at [expr {$x0 + ($x - $x0) * ($level - $y0) / ($y - $y0)}]
                lappend edges [expr {$y > $y0 ? "rise" : "fall"}] $at
            }
        }
        set previous [list $x $y]
    }
    return [list $level $edges]
}

# Check that the deck ran every analysis to its end
proc check_log {folder} {
    set path [file join $folder run.log]
    set log [read_text $path]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|timestep too small|aborted} $line]} {
            fail "the deck stopped with '[string trim $line]' in $path"
        }
    }
}

# First rise of the clock and the 50 ns of quiet before it
proc quiet_window {table column} {
    set path [dict get $table path]
    lassign [edges $table $column] level edges
    if {[lindex $edges 0] ne "rise"} {
        fail "the clock does not start in $path"
    }
    set clock [lindex $edges 1]
    set from [expr {$clock - 50e-9}]
    if {$from < [lindex [dict get $table scale] 0]} {
        fail [format "%s covers %.4g ns before the clock, not 50 ns" $path \
            [expr {($clock - [lindex [dict get $table scale] 0]) * 1e9}]]
    }
    return [list $from $clock]
}

# Mean supply current over the quiet window, which must be positive
proc quiet_supply {table column from clock name} {
    set current [window_mean $table $column $from $clock]
    if {$current <= 0} {
        fail [format "the %s supply current before the clock is %.4g A" $name $current]
    }
    return $current
}

# Rise and fall of every complete phase 2
proc measured_phases {table column} {
    set path [dict get $table path]
    lassign [edges $table $column] level edges
    set values [dict get $table $column]
    if {[lindex $values 0] >= $level || [lindex $values end] >= $level} {
        fail "$path starts or ends inside a phase 2"
    }
    set phases {}
    foreach {- rise - fall} $edges {
        lappend phases [list $rise $fall]
    }
    if {![llength $phases]} {
        fail "no complete phase 2 in $path"
    }
    return $phases
}

# Largest error against a reference in the last 0.5 ns of any phase and at 4.4 ns into any phase
proc phase_errors {table column phases reference} {
    set end 0.0
    set early 0.0
    foreach phase $phases {
        lassign $phase rise fall
        if {$fall - $rise <= 4.4e-9} {
            fail [format "the phase 2 at %.4f ns in %s lasts %.4f ns, not more than 4.4 ns" \
                [expr {$rise * 1e9}] [dict get $table path] [expr {($fall - $rise) * 1e9}]]
        }
        set from [expr {$fall - 0.5e-9}]
        set end [expr {max($end, [window_peak $table $column $from $fall 1 $reference],
            [window_peak $table $column $from $fall -1 $reference])}]
        set early [expr {max($early, abs([value_at $table $column [expr {$rise + 4.4e-9}]] - $reference))}]
    }
    return [list $end $early]
}
