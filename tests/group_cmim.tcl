# MIM array wiring

set work build/tests/cmim
file delete -force $work
file mkdir $work

# Draw the arrays for the wiring check
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]
lassign [run {*}$magic tests/cmim_layouts.tcl] status output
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
report "magic drew every array for the wiring check" \
    [expr {$status == 0 && [dict size $drawn] == 7}] "(exit $status, drew [dict keys $drawn])"

# Measure one GDS, or return the error
proc cmim_wiring {gds} {
    lassign [run klayout -zz -r tests/cmim_wiring.py -rd gds=$gds] status output
    if {$status != 0} {
        return [list $status $output]
    }
    set nets {}
    foreach line [split [string trim $output] \n] {
        if {[llength $line] == 13 && [lindex $line 1] eq "m5"} {
            dict set nets [lindex $line 0] [lrange $line 1 end]
        }
    }
    return [list 0 $nets]
}

# List the quantities in which half A and half B differ
proc cmim_unequal {nets} {
    set differ {}
    foreach {a b} {TA TB BA BB} {
        foreach key {m5 tm1 topvia1 mim x y} {
            if {abs([dict get $nets $a $key] - [dict get $nets $b $key]) > 1e-4} {
                lappend differ "$a/$b $key"
            }
        }
    }
    return $differ
}

# Compare both halves of every array
dict for {name drawing} $drawn {
    lassign $drawing params outline
    lassign [cmim_wiring [file join $work $name.gds]] status nets
    if {$status != 0 || [dict size $nets] != 4} {
        report "cmim $name wiring is measured" 0 "(exit $status: $nets)"
        continue
    }
    set differ [cmim_unequal $nets]
    puts "  $name: TA [dict get $nets TA]"
    puts "  $name: BA [dict get $nets BA]"
    switch -glob -- $name {
        longer_ta {
            report "cmim $name: the wiring check finds the longer TopMetal1" \
                [expr {$differ eq [list "TA/TB tm1"]}] "(differs in: $differ)"
            continue
        }
        longer_bb {
            report "cmim $name: the wiring check finds the longer Metal5" \
                [expr {$differ eq [list "BA/BB m5"]}] "(differs in: $differ)"
            continue
        }
        skewed {
            report "cmim $name: the wiring check finds the halves apart" \
                [expr {$differ eq [list "TA/TB x"]}] "(differs in: $differ)"
            continue
        }
    }
    report "cmim $name: both halves have the same metal, vias and plate centroid" \
        [expr {$differ eq ""}] "(differs in: $differ)"

    # Check the plate area of a half and its centroid at the middle of the array
    set units [expr {[dict get $params rows] * [dict get $params columns] / 2}]
    set area [expr {$units * [dict get $params w] * [dict get $params l]}]
    lassign $outline x0 y0 x1 y1
    set ok [expr {abs([dict get $nets TA mim] - $area) < 1e-3
        && abs([dict get $nets TA x] - ($x0 + $x1) / 2.0) < 1e-3
        && abs([dict get $nets TA y] - ($y0 + $y1) / 2.0) < 1e-3}]
    report [format "cmim %s: each half has %g um2 of plate centred on the array" $name $area] $ok \
        "(measured [dict get $nets TA mim] um2 at [dict get $nets TA x] [dict get $nets TA y], outline $outline)"
}

# Refuse a missing, a garbled and a foreign GDS, and no arguments
write_text $work/garbled.gds "not a stream file\n"
foreach {case gds words} {
    missing build/tests/cmim/none.gds "missing"
    garbled build/tests/cmim/garbled.gds "cannot read"
    no_array build/gds/laret_ring_p.gds "no m5"
} {
    lassign [run klayout -zz -r tests/cmim_wiring.py -rd gds=$gds] status output
    report "cmim wiring fails on $case input" \
        [expr {$status != 0 && [string first $words $output] >= 0}] "(exit $status: $output)"
}
lassign [run klayout -zz -r tests/cmim_wiring.py] status output
report "cmim wiring without arguments fails" \
    [expr {$status != 0 && [string first "give -rd gds" $output] >= 0}] "(exit $status: $output)"
