# Pair layouts for the wiring tests
lappend auto_path [file normalize lib]
package require laret

set folder build/tests/pair
file mkdir $folder

# Draw each pair into a cell of its own
foreach {name params extra} {
    n_minimum {type n w 0.3 l 0.45 fingers 2} {}
    p_minimum {type p w 0.3 l 0.4 fingers 2} {}
    n_six {type n w 2 l 0.45 fingers 6} {}
    p_eight {type p w 3 l 0.4 fingers 8} {}
    n_test {type n w 5 l 1 fingers 4} {}
    p_test {type p w 20 l 0.5 fingers 4 label B} {}
    p_longer_da {type p w 20 l 0.5 fingers 4 label B} DA
    p_longer_db {type p w 20 l 0.5 fingers 4 label B} DB
} {
    load pair_$name
    box values 0 0 0 0
    if {[catch {laret::diff_pair $params} message]} {
        puts "FAILED $name $message"
        continue
    }

    # Lengthen one drain riser by 0.3 um below its end
    if {$extra ne ""} {
        findlabel $extra
        set saved [units]
        units microns
        lassign [box values] x0 y0 x1 y1
        units {*}$saved
        laret::paint_rect metal2 [list $x0 [expr {$y0 - 0.3}] $x1 $y0]
    }
    gds write $folder/$name.gds
    puts "WROTE $name $params"
}
puts "END"
quit -noprompt
