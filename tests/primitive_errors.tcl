# Bad parameter cases
lappend auto_path [file normalize lib]
package require laret

set source [open tests/cases/bad_parameters.txt]
set number 0
while {[gets $source line] >= 0} {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
        continue
    }

    # Draw each case into a cell of its own
    lassign $line name procedure parameter params
    incr number
    load case_$number
    select top cell
    set before [box values]
    set failed [catch {laret::$procedure $params} message]
    select top cell
    set drawn [expr {[box values] ne $before || [llength [cellname list childinst case_$number]] > 0}]
    puts [list CASE $name $procedure $parameter $failed $drawn $message]
}
close $source

# Draw one good call of each to show the cases can pass
foreach {procedure params} {
    guard_ring {type ptap box {0 0 5 5}}
    cascode_mirror {type n w 6 l 1 ratio 4 lc 1}
} {
    load good_$procedure
    set failed [catch {laret::$procedure $params} message]
    puts [list GOOD $procedure $failed $message]
}
puts "END"
quit -noprompt
