# Shared parts of the figures scripts

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set script_name [file rootname [file tail $argv0]]

proc fail {message} {
    puts stderr "$::script_name: $message"
    exit 1
}

proc number {value where} {
    if {![regexp $::number_pattern $value]} {
        fail "not a number ($value) in $where"
    }
    return [expr {double($value)}]
}

# Read a whole file, which must exist and hold something
proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq ""} {
        fail "empty $path"
    }
    return $text
}

# Take the run folder, and more arguments in order, from argv or signoff's environment
proc run_arguments {arguments} {
    global argv env
    set labels [lmap {variable label} $arguments {set label}]
    set variables [lmap {variable label} $arguments {string cat SIGNOFF_ $variable}]
    if {[llength $argv] > [llength $labels]} {
        puts stderr "usage: tclsh benches/$::script_name.tcl ?[join [lmap label $labels {string toupper $label}] {? ?}]?"
        exit 2
    }
    set values {}
    foreach variable $variables value [lrange [concat $argv [lrepeat [llength $labels] ""]] 0 [llength $labels]-1] {
        if {$value eq "" && [info exists env($variable)]} {
            set value $env($variable)
        }
        if {$value eq ""} {
            puts stderr "$::script_name: give the run [join $labels { and }], or set [join $variables { and }]"
            exit 2
        }
        lappend values $value
    }
    return $values
}

# Take the last printed value of a quantity from a run log
proc logged {log name} {
    set value ""
    foreach line [split $log \n] {
        regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value
    }
    if {$value eq ""} {
        fail "no $name in run.log"
    }
    return [number $value run.log]
}
