# Buffer settling figures

source [file join [file dirname [info script]] figures_common.tcl]
source [file join [file dirname [info script]] wrdata_tables.tcl]

# Settling band of the specification (0.7 V / 2^11), the largest unloaded
# drift, and how far V0 may lie from the bench's 0.7 V at VREFIN before the
# buffer counts as not running
set band 341.8e-6
set drift_limit 30e-6
set vrefin 0.7
set running_window 0.2

# Unloaded value and its drift over the 0.5 us before the clock
proc quiet_figures {folder} {
    global drift_limit vrefin running_window
    set table [read_table $folder settle_quiet.dat {phi1 quiet_diff quiet_idd}]
    lassign [quiet_window $table phi1] from clock
    set early [expr {$clock - 0.5e-6}]
    if {$early < [lindex [dict get $table scale] 0]} {
        fail [format "%s covers %.4g us before the clock, not 0.5 us" [dict get $table path] \
            [expr {($clock - [lindex [dict get $table scale] 0]) * 1e6}]]
    }
    set v0 [window_mean $table quiet_diff $from $clock]
    set before [window_mean $table quiet_diff $early [expr {$early + 50e-9}]]
    set drift [expr {$v0 - $before}]
    puts [format "V0 %.6f V, drift %.2f uV over the 0.5 us before the clock" $v0 [expr {$drift * 1e6}]]
    if {abs($v0 - $vrefin) > $running_window} {
        fail [format "the unloaded REFP - REFN is %.4f V, more than %.0f mV from VREFIN at %.1f V, so the buffer is not running" \
            $v0 [expr {$running_window * 1e3}] $vrefin]
    }
    if {abs($drift) > $drift_limit} {
        fail [format "the unloaded REFP - REFN drifts by %.2f uV over the 0.5 us before the clock, more than %.0f uV, so V0 is not settled" \
            [expr {$drift * 1e6}] [expr {$drift_limit * 1e6}]]
    }
    quiet_supply $table quiet_idd $from $clock buffer
    return $v0
}

# Last exit from the band within one phase 2, in ns after its rise, or "" if it ends outside
proc settle_time {table column phase reference} {
    global band
    lassign $phase rise fall
    set exit $rise
    set previous ""
    foreach point [window $table $column $rise $fall] {
        lassign $point x y
        set outside [expr {abs($y - $reference) > $band}]
        if {$previous ne ""} {
            lassign $previous x0 y0 outside0
            if {$outside0 && !$outside} {
                set e0 [expr {abs($y0 - $reference) - $band}]
                set e1 [expr {abs($y - $reference) - $band}]
                set exit [expr {$x0 + ($x - $x0) * $e0 / ($e0 - $e1)}]
            }
        }
        set previous [list $x $y $outside]
    }
    if {[lindex $previous 2]} {
        return ""
    }
    return [expr {($exit - $rise) * 1e9}]
}

# Parse the arguments
lassign [run_arguments {DIR folder}] folder

# Compute every figure before printing any
check_log $folder
set v0 [quiet_figures $folder]
set table [read_table $folder settle_load.dat {phi2 load_diff load_idd}]
set phases [measured_phases $table phi2]
if {[llength $phases] < 2} {
    fail "[dict get $table path] holds [llength $phases] complete phase 2, fewer than two"
}
puts [format "%s: %d measured phases 2 of %.4f ns" [dict get $table path] [llength $phases] \
    [expr {([lindex $phases 0 1] - [lindex $phases 0 0]) * 1e9}]]
lassign [phase_errors $table load_diff $phases $v0] end early
set settle [settle_time $table load_diff [lindex $phases 0] $v0]
set idd [window_mean $table load_idd [lindex $phases 0 0] [lindex $phases end 0]]
if {$idd <= 0} {
    fail [format "the mean supply current over the measured periods is %.4g A" $idd]
}

puts [format "error_uv = %.4g" [expr {$end * 1e6}]]
puts [format "error_4n4_uv = %.4g" [expr {$early * 1e6}]]
if {$settle eq ""} {
    puts "the first measured phase 2 ends outside the band, so settle_ns is not printed"
} else {
    puts [format "settle_ns = %.4g" $settle]
}
puts [format "idd_ma = %.5g" [expr {$idd * 1e3}]]
