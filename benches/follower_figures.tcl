# Follower bench figures

source [file join [file dirname [info script]] figures_common.tcl]
source [file join [file dirname [info script]] wrdata_tables.tcl]
set band 341.8e-6
set sides {n REFN p REFP}

# Unloaded output and supply current before the clock
proc quiet_figures {folder} {
    set table [read_table $folder follower_quiet.dat {phi1 quiet_n quiet_p supply_n supply_p}]
    lassign [quiet_window $table phi1] from clock
    set result {}
    foreach {side name} $::sides {
        set v0 [window_mean $table quiet_$side $from $clock]
        set current [quiet_supply $table supply_$side $from $clock $name]
        dict set result v0_$side $v0
        dict set result iq_$side [expr {$current * 1e6}]
        puts [format "%s: V0 %.6f V, supply %.2f uA" $name $v0 [expr {$current * 1e6}]]
    }
    return $result
}

# Errors and settling in the measured phases 2
proc load_figures {folder quiet} {
    set table [read_table $folder follower_load.dat {phi2 load_n load_p}]
    set path [dict get $table path]
    set phases [measured_phases $table phi2]
    puts [format "%s: %d measured phases 2 of %.4f ns" $path [llength $phases] \
        [expr {([lindex $phases 0 1] - [lindex $phases 0 0]) * 1e9}]]

    set result {}
    foreach {side name} $::sides {
        set v0 [dict get $quiet v0_$side]
        lassign [phase_errors $table load_$side $phases $v0] error error_4n4
        dict set result err_$side [expr {$error * 1e6}]
        dict set result err4n4_$side [expr {$error_4n4 * 1e6}]

        # Last exit from the band in the first phase 2
        lassign [lindex $phases 0] rise fall
        set points [window $table load_$side $rise $fall]
        set last -1
        set index 0
        foreach point $points {
            if {abs([lindex $point 1] - $v0) > $::band} {
                set last $index
            }
            incr index
        }
        if {$last < 0} {
            fail "the $name output never leaves the band in the first phase 2 of $path"
        }
        if {$last == [llength $points] - 1} {
            puts "$name: outside the band at the end of the first phase 2, so no settling time"
            continue
        }
        lassign [lindex $points $last] x0 y0
        lassign [lindex $points $last+1] x1 y1
        set edge [expr {$y0 > $v0 ? $v0 + $::band : $v0 - $::band}]
        set exit [expr {$x0 + ($x1 - $x0) * ($edge - $y0) / ($y1 - $y0)}]
        dict set result settle_$side [expr {($exit - $rise) * 1e9}]
    }
    return $result
}

# Overshoot after a gate step up and back down
proc step_figures {folder name} {
    set table [read_table $folder $name {step_n step_p out_n out_p}]
    set path [dict get $table path]
    set start [lindex [dict get $table scale] 0]
    set end [lindex [dict get $table scale] end]
    set result {}
    foreach {side label} $::sides {
        lassign [edges $table step_$side] level edges
        if {[llength $edges] != 4 || [lindex $edges 0] ne "rise" || [lindex $edges 2] ne "fall"} {
            fail "the $label gate step in $path does not rise once and fall once"
        }
        set up [lindex $edges 1]
        set down [lindex $edges 3]
        if {$up - 5.1e-9 < $start || $down - $up < 20e-9 || $end - $down < 20e-9} {
            fail "$path does not cover 5 ns before and 20 ns after each $label step"
        }
        set initial [window_mean $table out_$side [expr {$up - 5.1e-9}] [expr {$up - 0.1e-9}]]
        set high [window_mean $table out_$side [expr {$down - 5.1e-9}] [expr {$down - 0.1e-9}]]
        set final [window_mean $table out_$side [expr {$end - 5e-9}] $end]
        foreach moved [list [expr {$high - $initial}] [expr {$high - $final}]] {
            if {$moved < 1e-3} {
                fail [format "the %s gate step moved the output by %.4g mV in %s" $label [expr {$moved * 1e3}] $path]
            }
        }
        set rising [expr {100 * [window_peak $table out_$side $up $down 1 $high] / ($high - $initial)}]
        set falling [expr {100 * [window_peak $table out_$side $down $end -1 $final] / ($high - $final)}]
        puts [format "%s %s: step of %.3f mV, overshoot %.3f %% up and %.3f %% down" $path $label \
            [expr {($high - $initial) * 1e3}] $rising $falling]
        dict set result $side [expr {max($rising, $falling)}]
    }
    return $result
}

# Overshoot past V0 after the output is pulled against the follower
proc recovery_figures {folder quiet} {
    set table [read_table $folder follower_recover.dat {pull out_n out_p}]
    set path [dict get $table path]
    lassign [edges $table pull] level edges
    if {[llength $edges] != 4 || [lindex $edges 0] ne "rise" || [lindex $edges 2] ne "fall"} {
        fail "the pull in $path does not start once and end once"
    }
    set on [lindex $edges 1]
    set off [lindex $edges 3]
    set end [lindex [dict get $table scale] end]
    if {$end - $off < 20e-9} {
        fail "$path does not cover 20 ns after the pull"
    }
    set result {}
    foreach {side name} $::sides sign {1 -1} {
        set v0 [dict get $quiet v0_$side]
        set pulled [window_peak $table out_$side $on $off [expr {-$sign}] $v0]
        if {$pulled < 0.05} {
            fail [format "the pull moved the %s output by %.4g mV in %s" $name [expr {$pulled * 1e3}] $path]
        }
        set overshoot [window_peak $table out_$side $off $end $sign $v0]
        dict set result $side [expr {100 * $overshoot / 0.1}]
    }
    return $result
}

# Peak of the output impedance from 1 MHz to 10 GHz
proc impedance_figures {folder} {
    set table [read_table $folder follower_z.dat {z_n z_p}]
    set path [dict get $table path]
    set scale [dict get $table scale]
    if {[lindex $scale 0] > 1e6 * (1 + 1e-6) || [lindex $scale end] < 1e10 * (1 - 1e-6)} {
        fail [format "%s covers %.4g Hz to %.4g Hz, not 1 MHz to 10 GHz" $path [lindex $scale 0] [lindex $scale end]]
    }
    set result {}
    foreach {side name} $::sides {
        set peak ""
        foreach frequency $scale value [dict get $table z_$side] {
            if {$value <= 0} {
                fail "|Z| of $name is $value at $frequency Hz in $path"
            }
            if {$frequency >= 1e6 * (1 - 1e-6) && $frequency <= 1e10 * (1 + 1e-6)
                    && ($peak eq "" || $value > [lindex $peak 1])} {
                set peak [list $frequency $value]
            }
        }
        dict set result zpk_$side [lindex $peak 1]
        dict set result fpk_$side [expr {[lindex $peak 0] / 1e6}]
    }
    return $result
}

# Parse the arguments
lassign [run_arguments {DIR folder}] folder

# Compute every figure before printing any
check_log $folder
set quiet [quiet_figures $folder]
set load [load_figures $folder $quiet]
set held [step_figures $folder follower_step.dat]
set open [step_figures $folder follower_open.dat]
set recovery [recovery_figures $folder $quiet]
set impedance [impedance_figures $folder]

foreach side {n p} {
    puts [format "err_%s_uv = %.4g" $side [dict get $load err_$side]]
    puts [format "err4n4_%s_uv = %.4g" $side [dict get $load err4n4_$side]]
    if {[dict exists $load settle_$side]} {
        puts [format "settle_%s_ns = %.4g" $side [dict get $load settle_$side]]
    }
    puts [format "iq_%s_ua = %.4g" $side [dict get $quiet iq_$side]]
    puts [format "os_%s_pct = %.4g" $side [dict get $held $side]]
    puts [format "os0_%s_pct = %.4g" $side [dict get $open $side]]
    puts [format "rec_%s_pct = %.4g" $side [dict get $recovery $side]]
    puts [format "zpk_%s_ohm = %.4g" $side [dict get $impedance zpk_$side]]
    puts [format "fpk_%s_mhz = %.4g" $side [dict get $impedance fpk_$side]]
}
