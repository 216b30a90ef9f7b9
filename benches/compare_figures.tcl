# Follower comparison figures

source [file join [file dirname [info script]] figures_common.tcl]
source [file join [file dirname [info script]] wrdata_tables.tcl]
set pairs {enhanced {n efn p efp} simple {n sfn p sfp}}
set cells {efn efp sfn sfp}
set signals {n REFN p REFP diff REFP-REFN}

# Unloaded outputs and supply currents before the clock
proc quiet_figures {folder} {
    set columns [list phi1 {*}[lmap cell $::cells {string cat quiet_ $cell}] \
        {*}[lmap cell $::cells {string cat supply_ $cell}]]
    set table [read_table $folder compare_quiet.dat $columns]
    lassign [quiet_window $table phi1] from clock
    set result {}
    foreach cell $::cells {
        set v0 [window_mean $table quiet_$cell $from $clock]
        set current [quiet_supply $table supply_$cell $from $clock refbuf_$cell]
        dict set result v0_$cell $v0
        dict set result iq_$cell [expr {$current * 1e6}]
        puts [format "refbuf_%s: V0 %.6f V, supply %.2f uA" $cell $v0 [expr {$current * 1e6}]]
    }
    return $result
}

# Errors of each output and of their difference in the measured phases 2
proc load_figures {folder quiet} {
    set table [read_table $folder compare_load.dat [list phi2 {*}[lmap cell $::cells {string cat load_ $cell}]]]
    set phases [measured_phases $table phi2]
    puts [format "%s: %d measured phases 2 of %.4f ns" [dict get $table path] [llength $phases] \
        [expr {([lindex $phases 0 1] - [lindex $phases 0 0]) * 1e9}]]

    set result {}
    dict for {pair members} $::pairs {
        set n [dict get $members n]
        set p [dict get $members p]

        # Add the difference as a column of its own
        dict set table diff_$pair [lmap low [dict get $table load_$n] high [dict get $table load_$p] {
            expr {$high - $low}
        }]
        set references [dict create load_$n [dict get $quiet v0_$n] load_$p [dict get $quiet v0_$p] \
            diff_$pair [expr {[dict get $quiet v0_$p] - [dict get $quiet v0_$n]}]]

        foreach {signal name} $::signals column [list load_$n load_$p diff_$pair] {
            lassign [phase_errors $table $column $phases [dict get $references $column]] end early
            dict set result $pair $signal end [expr {$end * 1e6}]
            dict set result $pair $signal early [expr {$early * 1e6}]
            puts [format "%s %s: %.4g uV at 4.4 ns, %.4g uV at the end of phase 2" \
                $pair $name [expr {$early * 1e6}] [expr {$end * 1e6}]]
        }
    }
    return $result
}

# Parse the arguments
lassign [run_arguments {DIR folder}] folder

# Compute every figure before printing any
check_log $folder
set quiet [quiet_figures $folder]
set load [load_figures $folder $quiet]

# Compare the pairs at both times on every signal
set faster 1
foreach {signal name} $signals {
    foreach {time label} {early "at 4.4 ns" end "at the end of phase 2"} {
        set enhanced [dict get $load enhanced $signal $time]
        set simple [dict get $load simple $signal $time]
        if {$enhanced >= $simple} {
            puts [format "%s %s: the enhanced error %.4g uV is not below the simple error %.4g uV" \
                $name $label $enhanced $simple]
            set faster 0
        }
    }
}
set enhanced_total [expr {[dict get $quiet iq_efn] + [dict get $quiet iq_efp]}]
set simple_total [expr {[dict get $quiet iq_sfn] + [dict get $quiet iq_sfp]}]

dict for {pair members} $pairs {
    puts [format "err_%s_uv = %.4g" $pair [dict get $load $pair diff end]]
    puts [format "err4n4_%s_uv = %.4g" $pair [dict get $load $pair diff early]]
    foreach side {n p} {
        puts [format "err_%s_%s_uv = %.4g" $pair $side [dict get $load $pair $side end]]
        puts [format "err4n4_%s_%s_uv = %.4g" $pair $side [dict get $load $pair $side early]]
    }
    foreach side {n p} {
        puts [format "iq_%s_%s_ua = %.4g" $pair $side [dict get $quiet iq_[dict get $members $side]]]
    }
}
puts [format "iq_ratio = %.4f" [expr {$simple_total / $enhanced_total}]]
puts "enhanced_faster = $faster"
