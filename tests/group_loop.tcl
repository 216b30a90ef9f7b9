# Loop signs of the amplifiers with the followers

set work build/tests/loop
file delete -force $work
file mkdir $work
set template [join [read_lines tests/cases/loop_sign.sp] \n]
set netlists [file normalize build/netlist]
set names {diff_end mid_end diff_before mid_before gn_end gp_end cmfb_end}

# Run one case of the loop deck and return its figures, or "" if it failed
proc run_loop {name process vdd temp ota1 ota2} {
    global work template netlists names
    set folder $work/$name
    fresh_run_folder $folder
    write_text $folder/loop.sp [string map [list @PROCESS@ $process @TEMP@ $temp @VDD@ $vdd \
        @NETLISTS@ $netlists @OTA1_INPUTS@ $ota1 @OTA2_INPUTS@ $ota2] $template]
    puts "  running the loop deck in $folder"
    lassign [run_deck $folder loop.sp] status output
    if {$status != 0 || [regexp -nocase {\merror\M} $output]} {
        report "loop $name runs" 0 "(exit $status: [string range $output end-400 end])"
        return ""
    }
    set figures {}
    foreach figure $names {
        set value [printed_spice $output $figure]
        if {$value eq ""} {
            report "loop $name prints $figure" 0 "([string range $output end-400 end])"
            return ""
        }
        dict set figures $figure $value
    }
    puts [format "  %s: REFP - REFN %.4f V, mid %.4f V, GN %.3f V, GP %.3f V, CMFB %.3f V" $name \
        [dict get $figures diff_end] [dict get $figures mid_end] [dict get $figures gn_end] \
        [dict get $figures gp_end] [dict get $figures cmfb_end]]
    return $figures
}

# Tell whether the loops settled at VREFIN and VCMIN
proc settled {figures} {
    dict with figures {}
    return [expr {abs($diff_end - 0.7) < 5e-3 && abs($mid_end - 1.65) < 10e-3
        && abs($diff_end - $diff_before) < 0.5e-3 && abs($mid_end - $mid_before) < 0.5e-3}]
}

# Settle with the drawn signs at tt and at the slow cold corner
foreach {name process vdd temp} {tt tt 3.3 27 ss_3v0_cold ss 3.0 -40} {
    set figures [run_loop $name $process $vdd $temp "inp inm" "vcmin vcms"]
    if {$figures ne ""} {
        report "loop at $name settles at REFP - REFN = 0.7 V and a mid value of 1.65 V" [settled $figures] "($figures)"
    }
}

# Latch with either loop's sign swapped, to show that the judge sees a wrong sign
foreach {name ota1 ota2} {
    swapped_differential "inm inp" "vcmin vcms"
    swapped_common_mode "inp inm" "vcms vcmin"
} {
    set figures [run_loop $name tt 3.3 27 $ota1 $ota2]
    if {$figures ne ""} {
        report "loop with the $name sign does not settle" [expr {![settled $figures]}] "($figures)"
    }
}
