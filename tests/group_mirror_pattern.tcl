# Mirror finger order

# Load the order procedures in a child interpreter, away from Magic
set order [interp create]
$order eval [list source lib/laret/util.tcl]
$order eval [list source lib/laret/cascode_mirror.tcl]

# Check the order of the plain ratios against the cascode mirror as drawn before
foreach {ratio want} {
    1 {ref out}
    4 {out out ref out out}
    5 {out out ref out out out}
    2:1 {ref out ref}
    8:4 {ref out ref ref out ref ref out ref ref out ref}
} {
    set got [$order eval [list laret::mirror_pattern {*}[$order eval [list laret::mirror_ratio $ratio]]]]
    report "mirror ratio $ratio reads $want" [expr {$got eq $want}] "(got $got)"
}

# Check counts and centroids for every ratio up to 12:32
set wrong {}
for {set refs 1} {$refs <= 12} {incr refs} {
    for {set outs 1} {$outs <= 32} {incr outs} {
        set kinds [$order eval [list laret::mirror_pattern $refs $outs]]
        set middle [expr {([llength $kinds] - 1) / 2.0}]
        set ref_sum 0.0
        set out_sum 0.0
        foreach index [lsearch -all $kinds ref] {
            set ref_sum [expr {$ref_sum + $index}]
        }
        foreach index [lsearch -all $kinds out] {
            set out_sum [expr {$out_sum + $index}]
        }
        set ref_offset [expr {$ref_sum / $refs - $middle}]
        set out_offset [expr {$out_sum / $outs - $middle}]

        # Allow half a column over the count only when both counts are odd
        if {$refs % 2 && $outs % 2} {
            set ref_allowed [expr {-0.5 / $refs}]
            set out_allowed [expr {0.5 / $outs}]
        } else {
            set ref_allowed 0.0
            set out_allowed 0.0
        }
        if {[llength [lsearch -all $kinds ref]] != $refs || [llength [lsearch -all $kinds out]] != $outs
                || abs($ref_offset - $ref_allowed) > 1e-9 || abs($out_offset - $out_allowed) > 1e-9} {
            lappend wrong "$refs:$outs"
        }
    }
}
report "mirror orders up to 12:32 hold their counts with centroids at the middle" \
    [expr {$wrong eq ""}] "(wrong: $wrong)"

# Check counts and centroids with several outputs. A kind with an even count
# sits on the middle column, and one with an odd count is off it by at most
# half the odd kinds' middle block over its count.
set wrong {}
foreach ratio {2:2:1:3 15:15:7:7:7:7 2:2:2:2 1:1:1 3:5:7 4:1:1:1:1 6:2:4:8} {
    lassign [$order eval [list laret::mirror_ratio $ratio]] refs outs
    set kinds [$order eval [list laret::mirror_pattern $refs $outs]]
    set middle [expr {([llength $kinds] - 1) / 2.0}]
    set counts [concat $refs $outs]
    set index 0
    set names [concat ref [lmap count $outs {string cat out [incr index]}]]
    set odd 0
    foreach count $counts {
        incr odd [expr {$count % 2}]
    }
    foreach name $names count $counts {
        set places [lsearch -all -exact $kinds $name]
        set offset [expr {[tcl::mathop::+ {*}$places] / double($count) - $middle}]
        set allowed [expr {$count % 2 ? ($odd - 1) / 2.0 / $count : 0.0}]
        if {[llength $places] != $count || abs($offset) > $allowed + 1e-9} {
            lappend wrong "$ratio $name"
        }
    }
    if {[llength $kinds] != [tcl::mathop::+ {*}$counts]} {
        lappend wrong "$ratio length"
    }
}
report "mirror orders with several outputs hold their counts and centroids" \
    [expr {$wrong eq ""}] "(wrong: $wrong)"

# Refuse a ratio that is not A:B or A:B:C...
foreach ratio {0:4 4:0 2.5:1 a:b 4: 1:2:0 1::2 2:3: 0:1:1 :4} {
    set refused [catch {$order eval [list laret::mirror_ratio $ratio]} message]
    report "mirror ratio $ratio is refused" [expr {$refused && [string match "*parameter ratio*" $message]}] "($message)"
}
interp delete $order
