# Loop signs of the amplifiers with the followers

set work build/tests/loop
file delete -force $work
file mkdir $work
set template [join [read_lines tests/cases/loop_sign.sp] \n]
set netlists [file normalize build/netlist]
set names {diff_end mid_end diff_before mid_before gn_end gp_end cmfb_end}

# Run loop.sp in its folder and return its figures, or "" if it failed
proc loop_figures {name folder} {
    global names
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

# Run one case of the loop deck and return its figures, or "" if it failed
proc run_loop {name process vdd temp ota1 ota2} {
    global work template netlists
    set folder $work/$name
    fresh_run_folder $folder
    write_text $folder/loop.sp [string map [list @PROCESS@ $process @TEMP@ $temp @VDD@ $vdd \
        @NETLISTS@ $netlists @OTA1_INPUTS@ $ota1 @OTA2_INPUTS@ $ota2] $template]
    return [loop_figures $name $folder]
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

# Run the whole buffer's schematic, with either amplifier's inputs swapped in
# a copy of its netlist, at a corner of the specification
proc run_top {name process res vdd temp swap} {
    global work netlists
    set folder $work/top_$name
    fresh_run_folder $folder
    set netlist [join [read_lines $netlists/refbuf.spice] \n]
    set swaps [dict create none {} \
        differential {{xota1 VDD VSS INP INM } {xota1 VDD VSS INM INP }} \
        common_mode {{xota2 VDD VSS VCMIN VCMS } {xota2 VDD VSS VCMS VCMIN }}]
    set edits 0
    foreach {from to} [dict get $swaps $swap] {
        incr edits [regsub -all -line "^[regsub -all {[][{}.\\()*+?^$|]} $from {\\&}]" $netlist $to netlist]
    }
    if {$edits != [llength [dict get $swaps $swap]] / 2} {
        report "loop top_$name swaps its inputs" 0 "(edited $edits lines of refbuf.spice)"
        return ""
    }
    write_text $folder/refbuf.spice $netlist
    write_text $folder/loop.sp [string map [list @PROCESS@ $process @RES@ $res @TEMP@ $temp @VDD@ $vdd \
        @NETLIST@ [file normalize $folder/refbuf.spice]] [join [read_lines tests/cases/loop_top.sp] \n]]
    return [loop_figures top_$name $folder]
}

# Settle the whole buffer with the drawn signs, and latch it with either sign swapped
foreach {name process res vdd temp swap settles} {
    tt tt typ 3.3 27 none 1
    ss_3v0_cold ss wcs 3.0 -40 none 1
    swapped_differential tt typ 3.3 27 differential 0
    swapped_common_mode tt typ 3.3 27 common_mode 0
} {
    set figures [run_top $name $process $res $vdd $temp $swap]
    if {$figures eq ""} {
        continue
    }
    if {$settles} {
        report "loop of the whole buffer at $name settles at REFP - REFN = 0.7 V and a mid value of 1.65 V" \
            [settled $figures] "($figures)"
    } else {
        report "loop of the whole buffer with the $name sign does not settle" [expr {![settled $figures]}] "($figures)"
    }
}
