# Primitive parameter checks

set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]
lassign [run {*}$magic tests/primitive_errors.tcl] status output

# Collect the expected cases
set expected {}
set source [open tests/cases/bad_parameters.txt]
while {[gets $source line] >= 0} {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend expected [lindex $line 0]
    }
}
close $source

# Judge every case that Magic printed
set seen {}
set ended 0
foreach line [split $output "\n"] {
    if {$line eq "END"} {
        set ended 1
    }
    if {[catch {lindex $line 0} tag]} {
        continue
    }
    switch -- $tag {
        CASE {
            lassign $line - name procedure parameter caught drawn message
            lappend seen $name
            set pattern "^laret::$procedure: parameter $parameter "
            set ok [expr {$caught && !$drawn && [regexp -- $pattern $message]}]
            report "bad parameter $name" $ok "(error $caught, drawn $drawn, message: $message)"
        }
        TRACKS {
            lassign $line - key net labels metal same
            report "mirror $key track carries only the label $net" \
                [expr {$labels eq [list $net] && $metal && $same}] "(labels $labels, metal2 $metal, outer $same)"
        }
        PART {
            lassign $line - key layer drawn reaches
            report "mirror $key rectangle is on $layer and in place" \
                [expr {$drawn && $reaches}] "($layer $drawn, in place $reaches)"
        }
        GOOD {
            lassign $line - procedure params caught message
            report "good call $procedure $params" [expr {!$caught && [llength $message] == 4}] "(returned: $message)"
        }
    }
}
report "magic ran every case to the end" [expr {$ended && $status == 0}] "(exit $status)"
foreach name $expected {
    if {$name ni $seen} {
        report "bad parameter $name" 0 "(no result printed)"
    }
}
