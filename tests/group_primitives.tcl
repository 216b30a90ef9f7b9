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
set goods 0
set sizes 0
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
        SIZECASE {
            lassign $line - name message sized size_message
            report "size refuses bad parameter $name as drawing does" \
                [expr {$sized && $size_message eq $message}] "(size error $sized, message: $size_message)"
        }
        TRACKS {
            lassign $line - key net labels metal same
            set owner [expr {[string match pair_* $key] ? "pair" : "mirror"}]
            report "$owner $key track carries only the label $net" \
                [expr {$labels eq [list $net] && $metal && $same}] "(labels $labels, metal2 $metal, outer $same)"
        }
        PORTS {
            lassign $line - name want_ports want_labels ports labels
            report "$name has the ports $want_ports and the labels $want_labels" \
                [expr {$ports eq $want_ports && $labels eq $want_labels}] "(ports $ports, labels $labels)"
        }
        SIZE {
            incr sizes
            lassign $line - procedure params sized size drew outer
            set drawn ""
            if {[llength $outer] == 4} {
                lassign $outer x0 y0 x1 y1
                set drawn [list [format %.3f [expr {$x1 - $x0}]] [format %.3f [expr {$y1 - $y0}]]]
            }
            report "size of $procedure $params is the drawn box, without drawing" \
                [expr {!$sized && !$drew && $size eq $drawn}] "(size $size, drawn $drawn, drew $drew)"
        }
        HELPER {
            lassign $line - name ok
            report "helper $name" [expr {$ok eq "1"}]
        }
        PART {
            lassign $line - key layer drawn reaches
            report "mirror $key rectangle is on $layer and in place" \
                [expr {$drawn && $reaches}] "($layer $drawn, in place $reaches)"
        }
        GOOD {
            incr goods
            lassign $line - procedure params caught message
            report "good call $procedure $params" [expr {!$caught && [llength $message] == 4}] "(returned: $message)"
        }
    }
}
report "magic ran every case to the end" [expr {$ended && $status == 0}] "(exit $status)"
report "every good call was sized" [expr {$goods > 0 && $sizes == $goods}] "($goods good calls, $sizes sized)"
foreach name $expected {
    if {$name ni $seen} {
        report "bad parameter $name" 0 "(no result printed)"
    }
}
