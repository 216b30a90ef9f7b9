# Loop bench margins, netlist edits and hand checks

source benches/loop_lib.tcl
set work [file normalize build/tests/loop_margin]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

# Give rows of frequency, magnitude and phase in degrees of K / ((1 + jf/p1) (1 + jf/p2) ...),
# 50 points a decade from 1 Hz to 100 MHz, with the phase wrapped into (-180, 180]
proc made_up_loop {gain poles} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set frequency [expr {10 ** ($i / 50.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            set x [expr {$frequency / $pole}]
            set scale [expr {1 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $scale}] [expr {($im - $re * $x) / $scale}]] re im
        }
        lappend rows [list $frequency [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180 / acos(-1)}]]
    }
    return $rows
}

# Find the exact crossing and margin of such a loop by bisection
proc exact_margin {gain poles} {
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {abs($gain)}]
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $middle / $pole)}]
        }
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase [expr {$gain < 0 ? -180.0 : 0.0}]
    foreach pole $poles {
        set phase [expr {$phase - atan($low / $pole) * 180 / acos(-1)}]
    }
    return [list $low [expr {180 + $phase}]]
}

# Second pole that gives a two-pole loop of 1000 with its first pole at 1 kHz a chosen margin
proc pole_for_margin {margin} {
    set crossing 1e6
    for {set i 0} {$i < 50} {incr i} {
        set second [expr {$crossing / tan((180 - $margin) * acos(-1) / 180 - atan($crossing / 1e3))}]
        set crossing [lindex [exact_margin 1000 [list 1e3 $second]] 0]
    }
    return $second
}

# Check the margin of made-up loops against the exact values
puts "  margins of made-up loops"
set single_exact [exact_margin 1000 {1e3}]
foreach {name gain poles limit side} [list \
    single_pole 1000 {1e3} "" "" \
    above_dm_limit 1000 [list 1e3 [pole_for_margin 80.3]] 80 above \
    below_dm_limit 1000 [list 1e3 [pole_for_margin 79.7]] 80 below \
    above_cm_limit 1000 [list 1e3 [pole_for_margin 60.3]] 60 above \
    below_cm_limit 1000 [list 1e3 [pole_for_margin 59.7]] 60 below \
    wrapped_three_poles 1000 {1e3 2e5 2e5} "" "" \
] {
    lassign [exact_margin $gain $poles] crossing margin
    set status [catch {loop::margin [made_up_loop $gain $poles]} result]
    lassign $result low got_crossing got_margin
    set ok [expr {$status == 0 && abs($low / $gain - 1) < 1e-3 && abs($got_crossing / $crossing - 1) < 2e-3
        && abs($got_margin - $margin) < 0.05}]
    if {$limit ne "" && $status == 0} {
        set ok [expr {$ok && ($side eq "above" ? $got_margin >= $limit : $got_margin < $limit)}]
    }
    report [format "loop margin of %s: %.3f degrees at %.5g Hz against %.3f degrees at %.5g Hz%s" $name \
        [expr {$status ? 0 : $got_margin}] [expr {$status ? 0 : $got_crossing}] $margin $crossing \
        [expr {$limit eq "" ? "" : " ($side $limit)"}]] $ok "($result)"
}

# The three-pole loop lags past -180 degrees, so its phase reaches the procedure wrapped.
set rows [made_up_loop 1000 {1e3 2e5 2e5}]
report "loop three-pole rows hold wrapped phases" [expr {[lindex $rows end 2] > 0}] "([lindex $rows end])"

# Read the margin of made-up rows, or report the error and give nothing
proc margin_or_report {label rows} {
    if {[catch {loop::margin $rows} result]} {
        report $label 0 "($result)"
        return ""
    }
    return $result
}

# The same loop with every phase given 360 degrees higher
set shifted [lmap row $rows {lreplace $row 2 2 [expr {[lindex $row 2] + 360}]}]
set label "loop margin ignores a whole turn of phase"
set plain [margin_or_report $label $rows]
set turned [margin_or_report $label $shifted]
if {$plain ne "" && $turned ne ""} {
    lassign $plain -> crossing margin
    lassign $turned -> shifted_crossing shifted_margin
    report [format "%s (%.3f and %.3f degrees)" $label $margin $shifted_margin] \
        [expr {abs($margin - $shifted_margin) < 1e-9 && abs($crossing - $shifted_crossing) < 1e-3}]
}

# A loop of the wrong sign reads a margin near -90 degrees, far from the +90 of the right sign
set result [margin_or_report "loop margin of the wrong sign" [made_up_loop -1000 {1e3}]]
if {$result ne ""} {
    lassign $result -> crossing margin
    report [format "loop margin of the wrong sign reads %.2f degrees against %.2f for the right sign" \
        $margin [lindex $single_exact 1]] [expr {abs($margin - ([lindex $single_exact 1] - 180)) < 0.05}]
}
set result [margin_or_report "loop margin of the wrong sign with a second pole" [made_up_loop -1000 {1e3 1e6}]]
if {$result ne ""} {
    lassign $result -> crossing margin
    report [format "loop margin of the wrong sign with a second pole reads %.2f degrees, below 0" $margin] \
        [expr {$margin < 0}]
}

# Two falls through 1 in either order: the lower margin and its own crossing are taken
set first_low {{1e3 10 -140} {1e4 0.5 -140} {1e5 2 -100} {1e6 0.5 -100}}
set second_low {{1e3 10 -100} {1e4 0.5 -100} {1e5 2 -150} {1e6 0.5 -150}}
foreach {name rows crossing_band margin} [list lower_first $first_low {1e3 1e4} 40 lower_second $second_low {1e5 1e6} 30] {
    set status [catch {loop::margin $rows} result]
    lassign $result low got_crossing got_margin
    report [format "loop margin of two crossings, %s, takes %.2f degrees" $name [expr {$status ? 0 : $got_margin}]] \
        [expr {$status == 0 && abs($got_margin - $margin) < 1e-9 && $got_crossing > [lindex $crossing_band 0]
            && $got_crossing < [lindex $crossing_band 1]}] "($result)"
}

# Refuse missing or garbled input
foreach {name rows words} {
    no_rows {} "fewer than two points"
    one_point {{1e3 10 0}} "fewer than two points"
    short_row {{1e3 10 0} {1e4 0.5}} "does not hold"
    garbled {{1e3 10 0} {1e4 0.5x -90}} "not a number (0.5x)"
    empty_field {{1e3 10 0} {1e4 {} -90}} "not a number ()"
    zero_magnitude {{1e3 10 0} {1e4 0 -90}} "not positive"
    falling_frequency {{1e3 10 0} {1e2 0.5 -90}} "does not rise"
    starts_at_one {{1e3 1.0 0} {1e4 0.5 -90}} "starts at 1, not above 1"
    starts_below_one {{1e3 0.5 0} {1e4 0.2 -90}} "not above 1"
    never_falls {{1e3 10 0} {1e4 1.0 -90}} "never falls below 1"
    ends_above_one {{1e3 10 0} {1e4 0.5 -90} {1e5 3 -100}} "rises above 1 again"
} {
    set status [catch {loop::margin $rows} result]
    report "loop margin of $name fails with '$words'" \
        [expr {$status == 1 && [string first $words $result] >= 0}] "($result)"
}

# Check the loop gain's sign and the combination of the two sides
puts "  loop gain from made-up node voltages"
set rows {}
foreach frequency {1e3 1e4} {
    # Returned outputs -T x on each side, T = 2 - 1j on the differential part and 5 on the common part
    lassign {0.3 0.1} xp_re xp_im
    lassign {-0.2 0.05} xn_re xn_im
    set d_re [expr {$xp_re - $xn_re}]
    set d_im [expr {$xp_im - $xn_im}]
    set c_re [expr {$xp_re + $xn_re}]
    set c_im [expr {$xp_im + $xn_im}]
    set yd_re [expr {-(2 * $d_re + $d_im)}]
    set yd_im [expr {-(2 * $d_im - $d_re)}]
    set yc_re [expr {-5 * $c_re}]
    set yc_im [expr {-5 * $c_im}]
    lappend rows [list $frequency [list [expr {($yc_re + $yd_re) / 2}] [expr {($yc_im + $yd_im) / 2}]] \
        [list [expr {($yc_re - $yd_re) / 2}] [expr {($yc_im - $yd_im) / 2}]] \
        [list $xp_re $xp_im] [list $xn_re $xn_im]]
}
foreach {name sign want_magnitude want_phase} [list antiphase -1 [expr {sqrt(5)}] [expr {-atan(0.5) * 180 / $pi}] \
        in-phase 1 5.0 0.0] {
    set status [catch {lindex [loop::gain $rows $sign] 0} result]
    lassign $result -> magnitude phase
    report [format "loop gain of the %s combination is %s, against %.4f at %.2f degrees" $name \
        [expr {$status ? "not read" : [format "%.4f at %.2f degrees" $magnitude $phase]}] $want_magnitude $want_phase] \
        [expr {$status == 0 && abs($magnitude - $want_magnitude) < 1e-9 && abs($phase - $want_phase) < 1e-9}] "($result)"
}

# Read made-up wrdata tables
puts "  reading made-up AC tables"
set table $work/table.dat
foreach {name text count words} {
    good " 1.0e+00  1 0  2 0\n 1.0e+01  1 0  2 0\n" 2 ""
    missing "" 2 "missing"
    one_row " 1.0e+00  1 0  2 0\n" 2 "fewer than two rows"
    short_line " 1.0e+00  1 0  2 0\n 1.0e+01  1 0  2\n" 2 "holds 4 fields, not 5"
    garbled " 1.0e+00  1 0  2 0\n 1.0e+01  1 0  2 nan\n" 2 "not a number (nan)"
} {
    file delete $table
    if {$name ne "missing"} {
        loop::write $table $text
    }
    set status [catch {loop::read_complex $table $count} result]
    if {$words eq ""} {
        report "loop AC table $name reads two rows" [expr {$status == 0 && [llength $result] == 2
            && [lindex $result 1 2] eq {2 0}}] "($result)"
    } else {
        report "loop AC table $name fails with '$words'" [expr {$status == 1 && [string first $words $result] >= 0}] "($result)"
    }
}

# Check the ring search on made-up records of 3 us at 1 ns. The band-pass
# reads a ring that starts at once about 15 % below its first peak (276 uV
# here), and a smooth bump of 1 mV leaves about 100 uV in the band.
puts "  ring search on made-up records"
proc made_up_record {shape} {
    set times {}
    set values {}
    for {set i 0} {$i < 3000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times [expr {0.5e-6 + $t}]
        lappend values [expr $shape]
    }
    return [list $times $values]
}
foreach {name shape low high frequency} {
    tone_20mhz {100e-6 * sin(2 * acos(-1) * 20e6 * $t)} 99e-6 101e-6 20e6
    tone_5mhz {1e-3 * sin(2 * acos(-1) * 5e6 * $t)} 0 20e-6 ""
    decaying_ring {300e-6 * exp(-$t / 200e-9) * sin(2 * acos(-1) * 15e6 * $t) + 1e-3 * (1 - exp(-$t / 1e-6))} 200e-6 300e-6 15e6
    smooth_bump {1e-3 * exp(-$t / 300e-9) * (1 - exp(-$t / 30e-9))} 0 150e-6 ""
} {
    lassign [made_up_record $shape] times values
    set status [catch {loop::band_peak $times $values 10e6 30e6} result]
    lassign $result peak strongest
    set ok [expr {$status == 0 && $peak >= $low && $peak <= $high}]
    if {$frequency ne "" && $status == 0} {
        set ok [expr {$ok && abs($strongest / $frequency - 1) < 0.03}]
    }
    report [format "loop ring search of %s reads %.2f uV, within %.0f uV to %.0f uV" $name \
        [expr {$status ? 0 : $peak * 1e6}] [expr {$low * 1e6}] [expr {$high * 1e6}]] $ok "($result)"
}
lassign [made_up_record {1e-4 * sin(2 * acos(-1) * 20e6 * $t)}] times values
foreach {name times_used values_used words} [list \
    uneven [lreplace $times 100 100 [expr {[lindex $times 100] + 0.3e-9}]] $values "not evenly sampled" \
    garbled $times [lreplace $values 5 5 0.1x] "not a number (0.1x)" \
    short [lrange $times 0 9] [lrange $values 0 9] "not at least 16" \
    unequal $times [lrange $values 1 end] "not at least 16" \
    band_too_high [lmap t $times {expr {$t * 100}}] $values "does not fit" \
] {
    set status [catch {loop::band_peak $times_used $values_used 10e6 30e6} result]
    report "loop ring search of a $name record fails with '$words'" \
        [expr {$status == 1 && [string first $words $result] >= 0}] "($result)"
}

# Break the loops of a made-up netlist
puts "  netlist edits on tests/cases/loop_margin_netlist.spice"
set case [join [read_lines tests/cases/loop_margin_netlist.spice] \n]
set status [catch {loop::break_netlist $case} result]
lassign $result broken edits
report "loop netlist edits of the made-up netlist count 8" [expr {$status == 0 && $edits == 8}] "($result)"
if {$status == 0} {
    set lines [split $broken \n]
    set body [lrange $lines [lsearch -regexp $lines {^\.subckt refbuf }] end]
    set expected {
        {^XR2\[1\] fbn_load INP } {^XR3\[1\] fbp_load INM } {^XR5\[1\] fbp_load VCMS VSS rppd w=}
        {^XR6\[12\] VCMS fbn_load } {^XC5 fbp_load VCMS } {^XC6 fbn_load VCMS }
        {^xrfp VDD VSS VGP bias_rfp FBP refbuf_rfp$} {^xrfn VDD VSS VGN bias_rfn FBN refbuf_rfn$}
        {^Vinject_p fbp_load FBP dc 0 ac \{inject_p\}$} {^Vinject_n fbn_load FBN dc 0 ac \{inject_n\}$}
        {^XR1\[1\] VREFIN INP } {^\* FBP FBN in a comment}
    }
    set absent {}
    foreach pattern $expected {
        if {[lsearch -regexp $body $pattern] < 0} {
            lappend absent $pattern
        }
    }
    report "loop netlist edits move the six elements, keep the replicas and add the sources" \
        [expr {![llength $absent]}] "(absent: $absent)"
    set ends [lsearch -regexp $body {^\.ends}]
    report "loop netlist edits put the sources inside the buffer's subcircuit" \
        [expr {[lsearch -regexp $body {^Vinject_n }] == $ends - 1 && [lsearch -regexp $body {^Vinject_p }] == $ends - 2}]
    report "loop netlist edits leave the other subcircuit's FBP alone" \
        [expr {[lsearch -exact $lines "XM1 FBP VG OUT OUT sg13_hv_pmos w=60u l=0.45u ng=6 m=1"] >= 0
            && [lsearch -exact $lines "R1 FBP VSS 1k"] >= 0}]
}

# Refuse netlists that cannot be edited as expected
foreach {name from to words} {
    missing_c6 "XC6 FBN VCMS cap_cmim w=18.2e-6 l=18.2e-6 m=1\n" "" "on FBN, missing: XC6"
    missing_r3 "XR3\[1\] FBP INM" "XR3\[1\] INM INM" "on FBP, missing: XR3\[1\]"
    extra_element "XC6 FBN" "Cextra FBP VSS 1p\nXC6 FBN" "not expected: Cextra"
    no_replica "xrfp VDD VSS VGP bias_rfp FBP refbuf_rfp\n" "" "found 0 instances of refbuf_rfp on FBP"
    two_replicas "xrfn VDD" "xrfp2 VDD VSS VGP bias_rfp FBP refbuf_rfp\nxrfn VDD" "found 2 instances of refbuf_rfp"
    no_buffer ".subckt refbuf VDD" ".subckt refbuf_top VDD" "no subcircuit refbuf"
    load_node_used "XR4\[1\] INM VSS" "XR4\[1\] INM fbn_load" "already has a node fbn_load"
} {
    set edited [string map [list $from $to] $case]
    set status [catch {loop::break_netlist $edited} result]
    report "loop netlist edits of the made-up netlist with $name fail with '$words'" \
        [expr {$edited ne $case && $status == 1 && [string first $words $result] >= 0}] "($result)"
}

# Write a header for a corner as signoff writes it
proc loop_header {path mos res temp vdd} {
    global env
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    write_text $path [join [list "* test header" \
        ".lib $models/cornerMOSlv.lib mos_$mos" ".lib $models/cornerMOShv.lib mos_$mos" \
        ".lib $models/cornerRES.lib res_$res" ".lib $models/cornerCAP.lib cap_$res" \
        ".lib $models/cornerHBT.lib hbt_typ" ".lib $models/cornerDIO.lib dio_$mos" \
        ".include $models/sg13g2_bondpad.lib" ".option seed=1" ".temp $temp" ".param vdd=$vdd"] \n]\n
}

# Run the bench script in a fresh folder and return its exit status and output
proc loop_bench {folder netlist header {script benches/loop_run.tcl}} {
    fresh_run_folder $folder
    puts "  running $script in $folder"
    return [run env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt \
        tclsh $script]
}

set header $work/header_tt.spice
loop_header $header tt typ 27 3.3
set schematic [file normalize build/netlist/refbuf.spice]
set figures {gain_dm_db fc_dm_mhz pm_dm_deg gain_cm_db fc_cm_mhz pm_cm_deg step_pp_uv step_ring_uv step_mid_overshoot_pct}

# Make the bench fail on a netlist it cannot edit, a failed simulation and a missing setting
set netlist_text [join [read_lines $schematic] \n]
write_text $work/no_c6.spice [regsub -line {^XC6 .*$} $netlist_text {}]
write_text $work/header_broken.spice [string map {cornerMOShv.lib cornerMOShv_absent.lib} [join [read_lines $header] \n]]
foreach {name netlist header_used words} [list \
    missing_c6 $work/no_c6.spice $header "on FBN, missing: XC6" \
    failed_simulation $schematic $work/header_broken.spice "ngspice failed on loop_dm.sp" \
] {
    lassign [loop_bench $work/fail_$name $netlist $header_used] status output
    report "loop bench with $name fails with '$words'" \
        [expr {$status != 0 && [string first $words $output] >= 0 && [printed $output pm_dm_deg] eq ""}] \
        "(exit $status: $output)"
}
lassign [run env -u SIGNOFF_DIR SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$schematic tclsh benches/loop_run.tcl] status output
report "loop bench without SIGNOFF_DIR fails" [expr {$status != 0 && [string first "SIGNOFF_DIR is not set" $output] >= 0}] \
    "(exit $status: $output)"

# Run the bench at tt on the schematic
set bench_folder $work/bench_tt
lassign [loop_bench $bench_folder $schematic $header] status bench_output
puts $bench_output
set unprinted [report_printed "loop bench runs at tt on the schematic and prints every figure" \
    $status $bench_output $figures]
set bench_ran [expr {$status == 0 && ![llength $unprinted]}]
set bench {}
foreach name $figures {
    dict set bench $name [printed $bench_output $name]
}

# Read the operating point's small-signal values for the hand checks
puts "  operating point for the hand checks"
set devices {
    ma {xota1.xma p} mb {xota1.xmb p} mcn {xota1.xmcn n} mcp {xota1.xmcp n} msn {xota1.xmsn n} msp {xota1.xmsp n}
    m1 {xota2.xm1 n} m2 {xota2.xm2 n} mp1 {xota2.xmp1 p} mp2 {xota2.xmp2 p} md {xota2.xmd n} ms {xota2.xms n}
    rfn {xrfn.xm1 n} rfp {xrfp.xm1 p}
}
set control {op}
set names {}
dict for {name device} $devices {
    lassign $device path type
    foreach quantity {gm gmb gds} {
        lappend control "let ${name}_$quantity = @n.xdut.$path.nsg13_hv_${type}mos\[$quantity\]" "print ${name}_$quantity"
        lappend names ${name}_$quantity
    }
}
lappend control "show c : capacitance"
set folder $work/hand_tt
fresh_run_folder $folder
write_text $folder/hand.sp [loop::deck "Hand check operating point" $header $schematic 1.65 $control]
lassign [run_deck $folder hand.sp] status log
set op {}
foreach name $names {
    set value [printed_spice $log $name]
    if {$value ne ""} {
        dict set op $name $value
    }
}

# Add up the units of each filter capacitor from the table of every capacitor
set filters {xcfn 0.0 xcfp 0.0}
set units {xcfn 0 xcfp 0}
set devices_row {}
foreach line [split $log \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] eq "device"} {
        set devices_row [lrange $fields 1 end]
    } elseif {[lindex $fields 0] eq "capacitance"} {
        foreach device $devices_row value [lrange $fields 1 end] {
            if {[regexp {^c\.xdut\.(xcf[np])\[\d+\]\.c1$} $device -> filter]} {
                dict set filters $filter [expr {[dict get $filters $filter] + $value}]
                dict incr units $filter
            }
        }
    }
}
set hand_ran [expr {$status == 0 && [dict size $op] == [llength $names]
    && [dict get $units xcfn] == 36 && [dict get $units xcfp] == 36}]
report "loop hand deck prints the small-signal values and 36 units of each CF" $hand_ran \
    "(exit $status, read [dict size $op] of [llength $names] values, units $units)"

# Compare both crossings with their hand values
if {$hand_ran && $bench_ran} {
    dict with op {}
    set cf [expr {([dict get $filters xcfn] + [dict get $filters xcfp]) / 2}]

    # Share of a fold node's current that its cascode passes to the output
    set share_n [expr {($mcn_gm + $mcn_gmb + $mcn_gds) / ($mcn_gm + $mcn_gmb + $mcn_gds + $msn_gds + $ma_gds)}]
    set share_p [expr {($mcp_gm + $mcp_gmb + $mcp_gds) / ($mcp_gm + $mcp_gmb + $mcp_gds + $msp_gds + $mb_gds)}]
    set gm1 [expr {($ma_gm * $share_n + $mb_gm * $share_p) / 2}]

    # The NMOS replica's body sits at VSS, while the PMOS replica's is tied to its source.
    set a_n [expr {$rfn_gm / ($rfn_gm + $rfn_gmb + $rfn_gds)}]
    set a_p [expr {$rfp_gm / ($rfp_gm + $rfp_gds)}]
    set a [expr {($a_n + $a_p) / 2}]
    set hand_dm [expr {$gm1 * $a / (4 * $pi * $cf)}]
    puts [format "  gm1 %.4f mS, follower gains %.4f (N) and %.4f (P), CF %.3f pF" \
        [expr {$gm1 * 1e3}] $a_n $a_p [expr {$cf * 1e12}]]
    set fc [dict get $bench fc_dm_mhz]
    report [format "loop differential crossing %.4g MHz at tt within 10 %% of gm1 a / (4 pi CF) = %.4g MHz" \
        $fc [expr {$hand_dm / 1e6}]] [expr {abs($fc * 1e6 / $hand_dm - 1) < 0.1}]

    # OTA2 gain from VCMS to CMFB: M2's share of the pair current, the mirror, and the CMFB node
    set split [expr {($m1_gm + $m1_gmb) / ($m1_gm + $m1_gmb + $m2_gm + $m2_gmb)}]
    set mirror [expr {$mp2_gm / ($mp1_gm + $mp1_gds + $m2_gds)}]
    set a2 [expr {$m2_gm * $split * $mirror / ($md_gm + $md_gds + $ms_gds + $mp2_gds)}]
    set gm_sink [expr {($msn_gm * $share_n + $msp_gm * $share_p) / 2}]
    set hand_cm [expr {$a2 * $gm_sink * $a / (2 * $pi * $cf)}]
    set simple_cm [expr {$a2 * $msn_gm / (2 * $pi * $cf)}]
    puts [format "  OTA2 gain %.4f, sink gm %.4f mS passed, %.4f mS at the device, A2 gm / (2 pi CF) %.4g MHz" \
        $a2 [expr {$gm_sink * 1e3}] [expr {$msn_gm * 1e3}] [expr {$simple_cm / 1e6}]]
    set fc [dict get $bench fc_cm_mhz]
    report [format "loop common-mode crossing %.4g MHz at tt within 10 %% of A2 gm_sink a / (2 pi CF) = %.4g MHz" \
        $fc [expr {$hand_cm / 1e6}]] [expr {abs($fc * 1e6 / $hand_cm - 1) < 0.1}]
} else {
    report "loop crossings at tt can be compared with their hand values" 0 \
        "(bench ran $bench_ran, hand deck ran $hand_ran)"
}

# Complex product and quotient of {re im} pairs
proc complex_times {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}
proc complex_over {x y} {
    lassign $x a b
    lassign $y c d
    set scale [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $scale}] [expr {($b * $c - $a * $d) / $scale}]]
}

# Inject a current as well at tt and combine both injections as Middlebrook
# did, to show that the voltage injection alone reads the margin
if {$bench_ran} {
    set folder $work/current_tt
    fresh_run_folder $folder
    set broken [join [read_lines $bench_folder/loop_netlist.spice] \n]
    set added [regsub -line {^Vinject_n fbn_load FBN .*$} $broken \
        "&\nIinject_p 0 FBP dc 0 ac \{current_p\}\nIinject_n 0 FBN dc 0 ac \{current_n\}" broken]
    write_text $folder/loop_netlist.spice $broken
    foreach {mode sign} {dm -1 cm 1} {
        set control [list $loop::sweep "wrdata current_$mode.dat i(v.xdut.vinject_p) i(v.xdut.vinject_n)"]
        set extra [list ".param inject_p=0 inject_n=0 current_p=1 current_n=$sign"]
        write_text $folder/current_$mode.sp [loop::deck "Current injection" $header \
            $folder/loop_netlist.spice 1.65 $control $extra]
        puts "  running the $mode current injection in $folder"
        lassign [run_deck $folder current_$mode.sp] status log
        set label [expr {$mode eq "dm" ? "differential" : "common-mode"}]
        if {$added != 1 || $status != 0
                || [catch {loop::read_complex $folder/current_$mode.dat 2} currents]
                || [catch {loop::gain [loop::read_complex $bench_folder/loop_$mode.dat 4] $sign} voltages]} {
            report "loop $label current injection runs at tt" 0 "(sources added $added, exit $status)"
            continue
        }
        set rows {}
        foreach voltage $voltages current $currents {
            lassign $voltage frequency magnitude phase
            set tv [list [expr {$magnitude * cos($phase * $pi / 180)}] [expr {$magnitude * sin($phase * $pi / 180)}]]
            lassign $current -> ip in
            set lp [list [expr {-[lindex $ip 0]}] [expr {-[lindex $ip 1]}]]
            set ln [list [expr {-[lindex $in 0]}] [expr {-[lindex $in 1]}]]
            set rp [list [expr {[lindex $lp 0] - 1}] [lindex $lp 1]]
            set rn [list [expr {[lindex $ln 0] - $sign}] [lindex $ln 1]]
            set returned [list [expr {[lindex $rp 0] + $sign * [lindex $rn 0]}] [expr {[lindex $rp 1] + $sign * [lindex $rn 1]}]]
            set forward [list [expr {[lindex $lp 0] + $sign * [lindex $ln 0]}] [expr {[lindex $lp 1] + $sign * [lindex $ln 1]}]]
            set ti [complex_over $returned $forward]
            set ti [list [expr {-[lindex $ti 0]}] [expr {-[lindex $ti 1]}]]
            set product [complex_times $tv $ti]
            set t [complex_over [list [expr {[lindex $product 0] - 1}] [lindex $product 1]] \
                [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]]
            lappend rows [list $frequency [expr {hypot([lindex $t 0], [lindex $t 1])}] \
                [expr {atan2([lindex $t 1], [lindex $t 0]) * 180 / $pi}]]

            # Keep Zs / Zl = (Tv - T) / (T + 1) near 1 kHz
            if {![info exists ratio] || abs(log10($frequency / 1e3)) < 0.01} {
                set ratio [complex_over [list [expr {[lindex $tv 0] - [lindex $t 0]}] [expr {[lindex $tv 1] - [lindex $t 1]}]] \
                    [list [expr {[lindex $t 0] + 1}] [lindex $t 1]]]
                set ratio_at $frequency
            }
        }
        puts [format "  Zs / Zl of the %s injection %.3f %% at %.4g Hz" $label \
            [expr {100 * hypot([lindex $ratio 0], [lindex $ratio 1])}] $ratio_at]
        unset ratio
        if {[catch {loop::margin $rows} result]} {
            report "loop $label gain from both injections has a margin" 0 "($result)"
            continue
        }
        lassign $result -> crossing margin
        set bench_margin [dict get $bench pm_${mode}_deg]
        set bench_crossing [dict get $bench fc_${mode}_mhz]
        report [format "loop %s margin %.2f degrees at %.4g MHz from the voltage injection within 1 degree and 2 %% of %.2f degrees at %.4g MHz from both" \
            $label $bench_margin $bench_crossing $margin [expr {$crossing / 1e6}]] \
            [expr {abs($bench_margin - $margin) < 1 && abs($bench_crossing * 1e6 / $crossing - 1) < 0.02}]
    }
} else {
    report "loop current injection can run at tt" 0 "(the bench did not run)"
}

# Flip the loop gain's sign in a copy of the bench and read a margin far from the drawn one
set copy $work/sign_copy
file mkdir $copy/benches
file copy -force benches/loop_run.tcl benches/loop_lib.tcl $copy/benches
lassign [run patch -s -d $copy -p0 -i [file normalize tests/cases/loop_margin_sign.patch]] patched patch_output
lassign [loop_bench $work/sign_tt $schematic $header $copy/benches/loop_run.tcl] status output
set flipped {}
foreach name {pm_dm_deg pm_cm_deg} {
    dict set flipped $name [printed $output $name]
}
if {$patched == 0 && $status == 0 && $bench_ran && "" ni [dict values $flipped]} {
    foreach name {pm_dm_deg pm_cm_deg} {
        report [format "loop bench with the sign flipped reads %s %.2f degrees, more than 90 below the drawn %.2f" \
            $name [dict get $flipped $name] [dict get $bench $name]] \
            [expr {[dict get $flipped $name] < [dict get $bench $name] - 90}]
    }
} else {
    report "loop bench with the sign flipped runs" 0 "(patch exit $patched $patch_output, exit $status: $output)"
}

# The proposed bound on step_ring_uv, the settling band of 341.8 uV
set ring_bound 341.8
if {$bench_ran} {
    report [format "loop step at tt leaves %.4g uV in the 10 MHz to 30 MHz band, under %.1f uV, and %.3g %% overshoot of the mid value" \
        [dict get $bench step_ring_uv] $ring_bound [dict get $bench step_mid_overshoot_pct]] \
        [expr {[dict get $bench step_ring_uv] < $ring_bound && [dict get $bench step_mid_overshoot_pct] < 5}]
}

# Move the common-mode loop into the ring band in copies of the netlist. With
# 5 of the 36 units of each CF and OTA2 slowed by 0.6 pF on CMFB it rings, and
# both step figures see it. With 9 units alone it crosses inside the band with
# a good margin, which the band figure cannot tell from a ring and the
# overshoot can.
foreach {name units slow check} {
    ringing 5 0.6p {$pm_cm_deg < 40 && $step_ring_uv > $ring_bound && $step_mid_overshoot_pct > 30}
    fast 9 0 {$pm_cm_deg > 60 && $step_ring_uv > $ring_bound && $step_mid_overshoot_pct < 10}
} {
    set lines {}
    set removed 0
    foreach line [split $netlist_text \n] {
        if {[regexp {^XCF[NP]\[(\d+)\] } $line -> unit] && $unit > $units} {
            incr removed
            continue
        }
        lappend lines $line
    }
    set variant [join $lines \n]
    set added [expr {$slow eq "0" ? 1 : [regsub -line {^XC6 .*$} $variant "&\nCslow CMFB VSS $slow" variant]}]
    write_text $work/$name.spice $variant
    lassign [loop_bench $work/${name}_tt $work/$name.spice $header] status output
    set values {}
    foreach figure {pm_cm_deg fc_cm_mhz step_ring_uv step_mid_overshoot_pct} {
        dict set values $figure [printed $output $figure]
    }
    set label "loop bench with $units CF units and [expr {$slow eq "0" ? "nothing" : $slow}] on CMFB"
    if {$removed != 2 * (36 - $units) || $added != 1 || $status != 0 || "" in [dict values $values]} {
        report "$label runs" 0 "(removed $removed units, added $added, exit $status: $output)"
        continue
    }
    dict with values {}
    report [format "%s: %.1f degrees at %.3g MHz, %.4g uV in band against %.1f, %.3g %% overshoot" \
        $label $pm_cm_deg $fc_cm_mhz $step_ring_uv $ring_bound $step_mid_overshoot_pct] [expr $check]
}
