# MIM array layouts for the wiring tests
lappend auto_path [file normalize lib]
package require laret

set folder build/tests/cmim
file mkdir $folder

# Lengthen a shape under a label by one grid step at its lower end
proc lengthen {name layer} {
    findlabel $name
    set saved [units]
    units microns
    lassign [box values] x0 y0 x1 y1
    units {*}$saved
    laret::paint_rect $layer [list $x0 [expr {$y0 - 0.005}] $x1 $y0]
}

# Draw each array into a cell of its own
foreach {name params extra} {
    test {w 30 l 30 rows 4 columns 4} {}
    minimum {w 7 l 7 rows 2 columns 2} {}
    bare {w 7 l 7 rows 2 columns 4 dummies 0} {}
    wide {w 12.5 l 9 rows 4 columns 6 origin {3 -2}} {}
    longer_ta {w 30 l 30 rows 4 columns 4} {TA metal6}
    longer_bb {w 30 l 30 rows 4 columns 4} {BB metal5}
    skewed {w 7 l 7 rows 2 columns 4} skew
} {
    load cmim_$name
    box values 0 0 0 0

    # Put A on the left of every row, away from the common centroid
    if {$extra eq "skew"} {
        rename laret::cmim_array_side laret::cmim_array_side_kept
        proc laret::cmim_array_side {row column} {
            return [expr {$column < 2 ? "A" : "B"}]
        }
    }
    set failed [catch {laret::cmim_array $params} outline]
    if {$extra eq "skew"} {
        rename laret::cmim_array_side {}
        rename laret::cmim_array_side_kept laret::cmim_array_side
    }
    if {$failed} {
        puts "FAILED $name $outline"
        continue
    }
    if {[llength $extra] == 2} {
        lengthen {*}$extra
    }
    gds write $folder/$name.gds
    puts [list WROTE $name $params $outline]
}
puts "END"
quit -noprompt
