# OTA2 bench figures and hand calculation

set ota2_script benches/ota2_figures.tcl
set work build/tests/ota2
file delete -force $work
file mkdir $work

# Write the run log and both tables of one synthetic OTA2 run
proc write_ota2_run {folder settings} {
    set defaults {
        vcmin 1.65 cmfb 0.9 idd 40e-6 unit 9.8e-6 finger 10e-6 omit {} extra {}
        ac {{1e3 3} {1e6 3} {1e8 1} {1e10 0.01}} sign -1 im0 0
        sweep {{1.55 0.05} {1.65 0.9} {1.75 1.1} {2.45 1.15} {2.5 1.16}}
    }
    set s [dict merge $defaults $settings]

    # Balance point in the log
    set lines {}
    foreach {name key} {bal_vcmin vcmin bal_cmfb cmfb bal_idd idd bal_unit unit bal_finger finger} {
        if {$name ni [dict get $s omit]} {
            lappend lines "$name = [dict get $s $key]"
        }
    }
    lappend lines {*}[dict get $s extra]
    if {![dict exists $settings log]} {
        dict set s log [join $lines \n]
    }

    # Gain table, real but for the first point
    set rows [list " frequency re im"]
    set first 1
    foreach point [dict get $s ac] {
        lassign $point frequency magnitude
        set im [expr {$first ? [dict get $s im0] * $magnitude : 0.0}]
        lappend rows [format " %.8e  %.8e  %.8e" $frequency [expr {[dict get $s sign] * $magnitude}] $im]
        set first 0
    }
    write_text $folder/ota2_ac.dat "[join $rows \n]\n"

    # Sweep table
    set rows [list " v-sweep cmfb"]
    foreach point [dict get $s sweep] {
        lappend rows [format " %.8e  %.8e" {*}$point]
    }
    write_text $folder/ota2_sweep.dat "[join $rows \n]\n"

    damage_run $folder $s
}

run_figure_cases "ota2 figures" $ota2_script tests/cases/ota2_figures.txt $work write_ota2_run

# Run the bench at tt on the schematic
set bench_folder build/tests/ota2_tt
run_bench_at_corner ota2 $bench_folder cornerMOShv.lib mos_tt mos_tt 27
lassign [run tclsh $ota2_script $bench_folder] status bench_output
puts $bench_output
set names {gain f3db_mhz vcmfb_v idiode_ua iunit_ua idd_ua vcmfb_start_v pull_mv}
set unprinted [report_printed "ota2 figures read the schematic run and print every figure" $status $bench_output $names]

# Print the operating point of every device at balance
set op_folder [file normalize build/tests/ota2_op]
fresh_run_folder $op_folder
set netlist [file normalize build/netlist/refbuf_ota2.spice]
set devices {M1 n M2 n MT n MB n MS n MD n MP0 p MP1 p MP2 p}
set deck [list "OTA2 operating point at tt" ".lib cornerMOShv.lib mos_tt" ".temp 27" \
    ".include $netlist" "Vdd vdd 0 3.3" "Ib vdd ib 10u" "Vcmin vcmin 0 1.65" "Vcms vcms 0 1.65" \
    "xdut vdd 0 vcmin vcms cmfb ib refbuf_ota2" ".control" "set num_threads=1" "op" \
    "let idd = -i(vdd)" "print idd"]
foreach {name type} $devices {
    foreach quantity {ids gm gmb gds} {
        set vector [string tolower ${name}_$quantity]
        lappend deck "let $vector = @n.xdut.x[string tolower $name].nsg13_hv_${type}mos\[$quantity\]" "print $vector"
    }
}
lappend deck ".endc" ".end"
write_text $op_folder/ota2_op.sp "[join $deck \n]\n"
set saved [pwd]
cd $op_folder
lassign [run env PDK=ihp-sg13g2 ngspice -b ota2_op.sp] op_status op_log
cd $saved
set op {}
foreach {name type} $devices {
    foreach quantity {ids gm gmb gds} {
        set vector [string tolower ${name}_$quantity]
        if {[regexp -line "^$vector\\s*=\\s*(\\S+)" $op_log -> value] && [string is double -strict $value]} {
            dict set op $vector [expr {abs($value)}]
        }
    }
}
if {[regexp -line {^idd\s*=\s*(\S+)} $op_log -> value] && [string is double -strict $value]} {
    dict set op idd $value
}
set known [expr {$op_status == 0 && [dict size $op] == 4 * [llength $devices] / 2 + 1}]
report "ota2 operating point prints every device" $known "(exit $op_status, read [dict size $op] values)"

if {$known && $status == 0 && ![llength $unprinted]} {
    dict with op {}

    # VCMIN moves the tail node, and M2 passes its share into the MP1 diode.
    set pair [expr {$m1_gm * ($m2_gm + $m2_gmb) / ($m1_gm + $m1_gmb + $m2_gm + $m2_gmb + $mt_gds)}]
    set mirror [expr {$mp2_gm / ($mp1_gm + $mp1_gds + $m2_gds)}]
    set load [expr {$md_gm + $md_gds + $ms_gds + $mp2_gds}]
    set hand [expr {$pair * $mirror / $load}]
    set simple [expr {4 * $m2_gm / (2 * $md_gm)}]
    set gain [printed $bench_output gain]
    puts [format "  pair %.2f uS into MP1, mirror %.3f, CMFB node %.2f uS; 4 gm2 / (2 gmD) = %.3f" \
        [expr {$pair * 1e6}] $mirror [expr {$load * 1e6}] $simple]
    report [format "ota2 gain %.4g within 5 %% of the hand value %.4g at tt" $gain $hand] \
        [expr {abs($gain / $hand - 1) < 0.05}]

    # The sink units copy the diode finger, and the supply feeds IBIAS and the three PMOS devices.
    set finger [expr {[printed $bench_output idiode_ua] * 1e-6}]
    report [format "ota2 idiode_ua %.4g within 1 %% of MD at %.4g uA" [expr {$finger * 1e6}] \
        [expr {$md_ids * 1e6}]] [expr {abs($finger / $md_ids - 1) < 0.01}]
    set supply [expr {10e-6 + $mp0_ids + $mp1_ids + $mp2_ids}]
    set idd_ua [printed $bench_output idd_ua]
    report [format "ota2 idd_ua %.4g within 1 %% of IBIAS and the PMOS currents, %.4g uA" $idd_ua \
        [expr {$supply * 1e6}]] [expr {abs($idd_ua * 1e-6 / $supply - 1) < 0.01}]
}
