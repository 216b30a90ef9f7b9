#!/usr/bin/env tclsh
# Laret test driver

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set missed {}

# Read the listed misses
set misses {}
if {[file exists tests/misses.txt]} {
    set source [open tests/misses.txt]
    while {[gets $source line] >= 0} {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            dict set misses [lindex $line 0] [lrange $line 1 end]
        }
    }
    close $source
}

proc report {name ok {detail ""}} {
    global passed failed missed misses
    set listed ""
    dict for {pattern reason} $misses {
        if {[string match $pattern $name]} {
            set listed $reason
        }
    }
    if {$ok} {
        incr passed
        puts "ok    $name"
    } elseif {$listed ne ""} {
        lappend missed "$name: $listed"
        puts "MISS  $name $detail"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

# Run a command and return its exit status and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
        }
    }
    return [list $status $output]
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Empty a run folder and put the PDK's .spiceinit in it
proc fresh_run_folder {folder} {
    global env
    file delete -force $folder
    file mkdir $folder
    file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
}

# Run a deck in its own folder, keep its log as run.log and return its exit
# status and log
proc run_deck {folder name} {
    set saved [pwd]
    cd $folder
    lassign [run env PDK=ihp-sg13g2 ngspice -b $name] status log
    write_text run.log $log
    cd $saved
    return [list $status $log]
}

# Read the lines of a file, or nothing if it is missing
proc read_lines {path} {
    if {![file isfile $path]} {
        return {}
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

# Draw test layouts with a Magic script that prints "WROTE NAME DETAILS" for
# each cell, report whether it drew the expected count, and return the cells
proc draw_layouts {label script count} {
    global env
    set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]
    lassign [run {*}$magic $script] status output
    set drawn {}
    foreach line [split $output \n] {
        if {[catch {lindex $line 0} tag]} {
            continue
        }
        if {$tag eq "WROTE"} {
            dict set drawn [lindex $line 1] [lrange $line 2 end]
        } elseif {$tag eq "FAILED"} {
            puts "  $line"
        }
    }
    report "magic drew every $label for the wiring check" \
        [expr {$status == 0 && [dict size $drawn] == $count}] "(exit $status, drew [dict keys $drawn])"
    return $drawn
}

# Read the cases of a committed case file, skipping blank lines and comments
proc case_lines {path} {
    if {![file isfile $path]} {
        report "case file $path is there" 0
        return {}
    }
    set cases {}
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend cases $line
        }
    }
    return $cases
}

# Read a figure that a script printed as "name = value"
proc printed {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

# Give the clock of phases 2 as {time value} points, edges 50 ps long
proc phase_clock {rises width} {
    set clock [list {0 0}]
    foreach rise $rises {
        set fall [expr {$rise + $width}]
        lappend clock [list [expr {$rise - 0.025}] 0] [list [expr {$rise + 0.025}] 1] \
            [list [expr {$fall - 0.025}] 1] [list [expr {$fall + 0.025}] 0]
    }
    return $clock
}

# Report whether a figures script ran and printed every named figure, and
# return the names it did not print
proc report_printed {label status output names} {
    set unprinted {}
    foreach name $names {
        if {![string is double -strict [printed $output $name]]} {
            lappend unprinted $name
        }
    }
    report $label [expr {$status == 0 && ![llength $unprinted]}] "(exit $status, not printed: $unprinted)"
    return $unprinted
}

# Read a value that ngspice printed as "name = value"
proc printed_spice {log name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]
            && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# Run a bench deck on the schematic netlists in a folder of its own, with one
# corner library of the deck swapped and the temperature set, report it and
# return its log
proc run_bench_at_corner {bench folder library from to temp} {
    fresh_run_folder $folder
    set handle [open build/benches/$bench.spice]
    set deck [read $handle]
    close $handle
    set swapped [regsub -line "^\\.lib $library $from\$" $deck ".lib $library $to\n.temp $temp" deck]
    write_text $folder/$bench.spice $deck
    lassign [run_deck $folder $bench.spice] status log
    report "$bench bench runs on the schematic at [file tail $folder]" [expr {$swapped == 1 && $status == 0}] \
        "(exit $status, lib line swapped $swapped)"
    return $log
}

# Measure the wiring of each half of a drawn pair or MIM array, or return the error
proc measure_balance {kind gds} {
    lassign [run klayout -zz -r tests/wiring_balance.py -rd kind=$kind -rd gds=$gds] status output
    if {$status != 0} {
        return [list $status $output]
    }
    set nets {}
    foreach line [split [string trim $output] \n] {
        if {[llength $line] == 13} {
            dict set nets [lindex $line 0] [lrange $line 1 end]
        }
    }
    return [list 0 $nets]
}

# List the quantities in which the two halves differ
proc unequal_halves {nets pairs keys} {
    set differ {}
    foreach {a b} $pairs {
        foreach key $keys {
            if {abs([dict get $nets $a $key] - [dict get $nets $b $key]) > 1e-4} {
                lappend differ "$a/$b $key"
            }
        }
    }
    return $differ
}

# Judge a case that expects "fail WORDS", and say whether it was one
proc judged_failure {label status output expect} {
    if {[lindex $expect 0] ne "fail"} {
        return 0
    }
    set words [lrange $expect 1 end]
    report "$label fails with '$words'" \
        [expr {$status != 0 && [string first $words $output] >= 0}] "(exit $status: $output)"
    return 1
}

# Run a figures script on one case folder and judge it against the expected result
proc judge_figures {label script folder vdd expect names} {
    if {$vdd eq "none"} {
        lassign [run env -u SIGNOFF_DIR -u SIGNOFF_VDD tclsh $script] status output
    } else {
        lassign [run tclsh $script $folder $vdd] status output
    }
    if {[judged_failure $label $status $output $expect]} {
        return
    }
    set ok [expr {$status == 0}]
    foreach name $names want $expect {
        set got [printed $output $name]
        if {$got eq "" || abs($got - $want) >= 1e-3} {
            set ok 0
        }
    }
    report "$label gives [join $expect { and }]" $ok "(exit $status: $output)"
}

# Piecewise-linear value of a list of {time value} points, flat past both ends
proc linear_at {points at} {
    lassign [lindex $points 0] t0 v0
    if {$at <= $t0} {
        return $v0
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$at <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Write columns of piecewise-linear waveforms (times in ns) at all their corners
proc write_waveforms {path names columns start end} {
    set times [list $start $end]
    foreach column $columns {
        foreach point $column {
            set at [lindex $point 0]
            if {$at > $start && $at < $end} {
                lappend times $at
            }
        }
    }
    set rounded {}
    foreach at $times {
        lappend rounded [expr {round($at * 1e6) / 1e6}]
    }
    set handle [open $path w]
    puts $handle " time [join $names { }]"
    foreach at [lsort -real -unique $rounded] {
        set row [format " %.12e" [expr {$at * 1e-9}]]
        foreach column $columns {
            append row [format "  %.12e" [linear_at $column $at]]
        }
        puts $handle $row
    }
    close $handle
}

# Sum of piecewise-linear waveforms, on the union of their corners
proc add_waveforms {args} {
    set times {}
    foreach points $args {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set sum {}
    foreach at [lsort -real -unique $times] {
        set value 0.0
        foreach points $args {
            set value [expr {$value + [linear_at $points $at]}]
        }
        lappend sum [list $at $value]
    }
    return $sum
}

# Write the run log of a synthetic run, and damage the files that its settings name
proc damage_run {folder settings} {
    if {![dict exists $settings log]} {
        write_text $folder/run.log "ngspice run\n"
    } elseif {[dict get $settings log] ne "missing"} {
        write_text $folder/run.log "ngspice run\n[dict get $settings log]\n"
    }
    if {[dict exists $settings missing]} {
        file delete $folder/[dict get $settings missing]
    }
    if {[dict exists $settings empty]} {
        write_text $folder/[dict get $settings empty] ""
    }
    if {[dict exists $settings garble]} {
        lassign [dict get $settings garble] file line text
        set lines [read_lines $folder/$file]
        set text [string map [list @ [lindex [lindex $lines $line-1] 0]] $text]
        write_text $folder/$file [join [lreplace $lines $line-1 $line-1 $text] \n]
    }

    # Remove one column, header and values, from a table
    if {[dict exists $settings drop]} {
        lassign [dict get $settings drop] file column
        set lines [read_lines $folder/$file]
        set index [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $column]
        set kept [lmap line $lines {join [lreplace [regexp -all -inline {\S+} $line] $index $index] "  "}]
        write_text $folder/$file [join $kept \n]
    }
}

# Run a deck again at reltol 1e-7 in a folder of its own, and return whether
# it ran, the values it printed and what went wrong
proc tight_run {folder name deck names} {
    fresh_run_folder $folder

    # Tighten every reltol that the deck sets, or set one after .control
    set edited [regsub -all {reltol\s*=\s*\S+} $deck reltol=1e-7 deck]
    if {!$edited} {
        set edited [regsub -line {^\.control$} $deck ".control\noption reltol=1e-7" deck]
    }

    write_text $folder/$name $deck
    lassign [run_deck $folder $name] status log
    set values {}
    foreach value_name $names {
        dict set values $value_name [printed_spice $log $value_name]
    }
    set ran [expr {$edited > 0 && $status == 0 && "" ni [dict values $values]}]
    return [list $ran $values "exit $status, reltol edits $edited"]
}

# Report whether every value of an op lies within 0.01 % of the tight one
proc report_op_moves {label loose tight} {
    set worst 0.0
    set worst_name ""
    set moved {}
    dict for {name value} $tight {
        set move [expr {abs([dict get $loose $name] - $value) / max(abs($value), 1e-30)}]
        if {$move > $worst} {
            set worst $move
            set worst_name $name
        }
        if {$move > 1e-4} {
            lappend moved "$name [dict get $loose $name] against $value"
        }
    }
    if {$worst > 0} {
        set largest [format "largest move %s, %.2g %%" $worst_name [expr {$worst * 100}]]
    } else {
        set largest "none moved"
    }
    report "$label: every value within 0.01 % of reltol 1e-7 ($largest)" \
        [expr {![llength $moved]}] "(moved: [join $moved {, }])"
}

# Judge one printed figure against its conditions
proc figure_meets {value conditions} {
    foreach condition $conditions {
        if {$condition eq "none"} {
            if {$value ne ""} {
                return 0
            }
            continue
        }
        if {![string is double -strict $value]} {
            return 0
        }
        set bound [string range $condition 1 end]
        switch -- [string index $condition 0] {
            ~ {set ok [expr {abs($value - $bound) <= 6e-4 * abs($bound) + 1e-9}]}
            < {set ok [expr {$value < $bound}]}
            > {set ok [expr {$value > $bound}]}
            default {set ok 0}
        }
        if {!$ok} {
            return 0
        }
    }
    return 1
}

# Run a figures script on every case of a case file, each in a synthetic run
# folder that the writer fills from the case's settings
proc run_figure_cases {label script cases work writer} {
    foreach line [case_lines $cases] {
        lassign $line name settings expect
        set folder [file join $work $name]
        file mkdir $folder
        $writer $folder $settings
        if {[dict exists $settings arguments]} {
            lassign [run env -u SIGNOFF_DIR tclsh $script] status output
        } else {
            lassign [run tclsh $script $folder] status output
        }
        if {[judged_failure "$label $name" $status $output $expect]} {
            continue
        }
        set ok [expr {$status == 0}]
        set seen {}
        dict for {figure conditions} $expect {
            set value [printed $output $figure]
            lappend seen "$figure '$value'"
            if {![figure_meets $value $conditions]} {
                set ok 0
            }
        }
        report "$label $name gives $expect" $ok "(exit $status, got [join $seen {, }]: $output)"
    }
}

# Run every group, or only the groups named on the command line
set groups [lsort [glob tests/group_*.tcl]]
if {[llength $argv]} {
    set chosen [lmap name $argv {string cat tests/group_ $name .tcl}]
    foreach path $chosen {
        if {$path ni $groups} {
            puts "no test group $path"
            exit 1
        }
    }
    set groups $chosen
}
foreach group $groups {
    puts "== [file rootname [file tail $group]]"
    source $group
}

puts ""
if {[llength $missed]} {
    puts "Listed misses (they do not fail the run):"
    foreach miss $missed {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
