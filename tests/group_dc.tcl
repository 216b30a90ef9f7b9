# Buffer accuracy figures, VREFIN loading and mismatch budget

set dc_script benches/dc_figures.tcl
set work build/tests/dc
file delete -force $work
file mkdir $work

# Write the run log of one synthetic dc run
proc write_dc_run {folder settings} {
    set defaults {
        vrefp 2.0006 vrefn 1.3001 vrefin_pin 0.7003 vrefin_source 0.7 vcmin_pin 1.65 irefin 3e-6
        order forward omit {} extra {}
    }
    set s [dict merge $defaults $settings]
    set names {vrefp vrefn vrefin_pin vrefin_source vcmin_pin irefin}
    if {[dict get $s order] eq "reversed"} {
        set names [lreverse $names]
    }
    set lines {}
    foreach name $names {
        if {$name ni [dict get $s omit]} {
            lappend lines "$name = [dict get $s $name]"
        }
    }
    lappend lines {*}[dict get $s extra]
    if {![dict exists $settings log]} {
        dict set s log [join $lines \n]
    }
    damage_run $folder $s
}

run_figure_cases "dc figures" $dc_script tests/cases/dc_figures.txt $work write_dc_run

# Read a whole file, or nothing if it is missing
proc dc_read {path} {
    if {![file isfile $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run a deck in a fresh folder, then the figures script on it, and return
# the deck's exit status and log and the script's exit status and output
proc dc_run {folder deck} {
    fresh_run_folder $folder
    write_text $folder/dc.spice $deck
    lassign [run_deck $folder dc.spice] status log
    lassign [run tclsh $::dc_script $folder] post_status output
    return [list $status $log $post_status $output]
}

# Read the figures that the script printed, or "" for any it did not
proc dc_figures {output} {
    set figures {}
    foreach name {vref_error_mv vcm_error_mv vref_offset_mv vcm_offset_mv vrefin_rise_mv vrefin_ua} {
        set value [printed $output $name]
        dict set figures $name [expr {[string is double -strict $value] ? $value : ""}]
    }
    return $figures
}

# Tell whether every value was read
proc dc_known {values} {
    return [expr {[dict size $values] && "" ni [dict values $values]}]
}

# Convert an instance parameter such as 4.9u or 0.5e-6 to a number
proc dc_number {text} {
    if {[regexp {^([-+0-9.eE]+)u$} $text -> mantissa]} {
        return [expr {$mantissa * 1e-6}]
    }
    return [expr {double($text)}]
}

# Run the bench at tt on the schematic
set bench_deck [dc_read build/benches/dc.spice]
report "dc bench deck build/benches/dc.spice is there" [expr {$bench_deck ne ""}]
set deck_values {vrefp vrefn vrefin_pin vrefin_source vcmin_pin irefin}
set tt_folder [file normalize build/tests/dc_tt]
puts "  running the dc bench at tt in $tt_folder"
lassign [dc_run $tt_folder $bench_deck] status tt_log post_status tt_output
puts [string trimright $tt_output]
report "dc bench runs at tt on the schematic" [expr {$bench_deck ne "" && $status == 0}] \
    "(exit $status: [string range $tt_log end-300 end])"
report_printed "dc figures read the tt run and print every figure" $post_status $tt_output \
    [dict keys [dc_figures ""]]
set tt [dc_figures $tt_output]
set tt_printed {}
foreach name $deck_values {
    dict set tt_printed $name [printed_spice $tt_log $name]
}
set tt_ok [expr {$status == 0 && $post_status == 0 && [dc_known $tt] && [dc_known $tt_printed]}]

# Build each divider resistor from twelve rppd units of 16 um by 0.5 um at the
# kit's typical 260 Ohm a square, 12 nm wider than drawn, with 70 Ohm heads
set unit_ohm [expr {260.0 * 16 / (0.5 + 0.012) + 2 * 35 / 0.5}]
set divider_ohm [expr {24 * $unit_ohm}]

# Check the pin's current against the divider, and the systematic error at tt
if {$tt_ok} {
    dict with tt_printed {}
    set hand_ua [expr {1e6 * (1.65 - 1.5 * $vrefin_pin) / $divider_ohm}]
    report [format "dc VREFIN sources %.4f uA at tt, within 1 %% of (VCMIN - 1.5 VREFIN) / (R1 + R2) = %.4f uA" \
        [dict get $tt vrefin_ua] $hand_ua] [expr {abs([dict get $tt vrefin_ua] / $hand_ua - 1) < 0.01}]
    report [format "dc pin rise %.5g mV is the 100 Ohm drop of %.5g uA" [dict get $tt vrefin_rise_mv] \
        [dict get $tt vrefin_ua]] [expr {abs([dict get $tt vrefin_rise_mv] / (0.1 * [dict get $tt vrefin_ua]) - 1) < 1e-3}]
    report [format "dc errors without mismatch at tt, %.4g mV and %.4g mV, lie under the 7 mV and 10 mV rows" \
        [dict get $tt vref_error_mv] [dict get $tt vcm_error_mv]] \
        [expr {[dict get $tt vref_error_mv] < 7 && [dict get $tt vcm_error_mv] < 10}]
} else {
    report "dc tt figures can be checked" 0 "(figures $tt, printed $tt_printed)"
}

# Run the bench's op again at reltol 1e-7 and compare what it prints
lassign [tight_run build/tests/dc_tight dc.spice $bench_deck $deck_values] tight_ran tight detail
if {!$tt_ok || !$tight_ran} {
    report "dc bench is compared with reltol 1e-7" 0 "(tt read $tt_ok, tight: $detail, $tight)"
} else {
    report_op_moves "dc bench" $tt_printed $tight
    set moves {}
    foreach {name expression} {
        vref {$vrefp - $vrefn - $vrefin_pin}
        vcm {($vrefp + $vrefn) / 2 - $vcmin_pin}
    } {
        set loose [dict with tt_printed [list expr $expression]]
        set tighter [dict with tight [list expr $expression]]
        dict set moves $name [expr {abs($loose - $tighter)}]
    }
    report [format "dc offsets move by %.3g uV and %.3g uV at reltol 1e-7, under 1 uV" \
        [expr {[dict get $moves vref] * 1e6}] [expr {[dict get $moves vcm] * 1e6}]] \
        [expr {[dict get $moves vref] < 1e-6 && [dict get $moves vcm] < 1e-6}]
}

# Drive VREFIN through 10 kOhm instead of 100 Ohm, the kept case
set edits [regsub -line {^\.param vdd=3\.3 rdrive=100$} $bench_deck {.param vdd=3.3 rdrive=10k} deck_10k]
set far_folder [file normalize build/tests/dc_vrefin_10k]
puts "  running the dc bench at tt with 10 kOhm before VREFIN in $far_folder"
lassign [dc_run $far_folder $deck_10k] status far_log post_status far_output
puts [string trimright $far_output]
set far [dc_figures $far_output]
set far_printed {}
foreach name $deck_values {
    dict set far_printed $name [printed_spice $far_log $name]
}
set far_ok [expr {$edits == 1 && $status == 0 && $post_status == 0 && [dc_known $far] && [dc_known $far_printed]}]
report "dc bench runs at tt with 10 kOhm before VREFIN" $far_ok "(rdrive edits $edits, exit $status: $far_output)"

# The pin rises by Rs times the divider current, and the loop copies it.
# That current falls by about 7 % as the pin rises, which a hand value that
# ignored it would overstate. Half of that fall is allowed, which also covers
# the 0.2 mV by which the loop's own error moves between the two runs.
if {$far_ok && $tt_ok} {
    set near_diff [expr {[dict get $tt_printed vrefp] - [dict get $tt_printed vrefn]}]
    set far_diff [expr {[dict get $far_printed vrefp] - [dict get $far_printed vrefn]}]
    set shift_mv [expr {($far_diff - $near_diff) * 1e3}]
    set pins {}
    foreach rs {100.0 10e3} {
        lappend pins [expr {(0.7 + $rs * 1.65 / $divider_ohm) / (1 + 1.5 * $rs / $divider_ohm)}]
    }
    set hand_mv [expr {([lindex $pins 1] - [lindex $pins 0]) * 1e3}]
    set fall [expr {1 - [dict get $far vrefin_ua] / [dict get $tt vrefin_ua]}]
    puts [format "  REFP - REFN %.6f V with 100 Ohm and %.6f V with 10 kOhm, VREFIN sources %.4f uA and %.4f uA" \
        $near_diff $far_diff [dict get $tt vrefin_ua] [dict get $far vrefin_ua]]
    puts [format "  pin %.3f mV higher, loop error %.3f mV higher" \
        [expr {[dict get $far vrefin_rise_mv] - [dict get $tt vrefin_rise_mv]}] \
        [expr {[dict get $far vref_offset_mv] - [dict get $tt vref_offset_mv]}]]
    report [format "dc 10 kOhm before VREFIN raises REFP - REFN (by %+.4g mV)" $shift_mv] [expr {$shift_mv > 0}]
    report [format "dc 10 kOhm shift %.4g mV within %.2f %% (half the current's fall) of the hand value %.4g mV" \
        $shift_mv [expr {$fall * 50}] $hand_mv] [expr {$fall > 0 && abs($shift_mv / $hand_mv - 1) <= $fall / 2}]
} else {
    report "dc 10 kOhm shift can be judged" 0 "(tt read $tt_ok, 10 kOhm read $far_ok)"
}

# Turn the bench deck into one mismatch sample with the kit's mismatch sections
proc dc_sample_deck {deck seed} {
    set count 0
    incr count [regsub -line {^\.lib cornerMOShv\.lib mos_tt$} $deck \
        ".lib cornerMOShv.lib mos_tt_mismatch\n.option seed=$seed" deck]
    incr count [regsub -line {^\.lib cornerRES\.lib res_typ$} $deck {.lib cornerRES.lib res_typ_mismatch} deck]
    incr count [regsub -line {^\.lib cornerCAP\.lib cap_typ$} $deck {.lib cornerCAP.lib cap_typ_mismatch} deck]
    return [list $count $deck]
}

# Run one sample and return its edit count, exit statuses and figures
proc dc_sample {folder deck seed} {
    lassign [dc_sample_deck $deck $seed] count sample
    lassign [dc_run $folder $sample] status log post_status output
    return [list $count $status $post_status [dc_figures $output]]
}

# Draw the 30 samples, one listed seed each, as signoff does
set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30}
set samples_folder [file normalize build/tests/dc_samples]
file delete -force $samples_folder
puts "  running 30 mismatch samples at tt in $samples_folder"
set offsets {}
set cm_offsets {}
set broken {}
foreach seed $seeds {
    lassign [dc_sample $samples_folder/seed_$seed $bench_deck $seed] count status post_status figures
    if {$count != 3 || $status != 0 || $post_status != 0 || ![dc_known $figures]} {
        puts "  seed $seed: $count lines swapped, exit $status, figures exit $post_status"
        lappend broken $seed
        continue
    }
    puts [format "  seed %d: vref_offset_mv %+.4f, vcm_offset_mv %+.4f" $seed \
        [dict get $figures vref_offset_mv] [dict get $figures vcm_offset_mv]]
    lappend offsets [dict get $figures vref_offset_mv]
    lappend cm_offsets [dict get $figures vcm_offset_mv]
}
report "dc bench runs with mismatch at all 30 seeds" [expr {![llength $broken]}] "(failed seeds: $broken)"
set sampled [expr {![llength $broken]}]

# Repeat the first seed, which must give the same offset
lassign [dc_sample $samples_folder/repeat $bench_deck [lindex $seeds 0]] count status post_status figures
set again [dict get $figures vref_offset_mv]
report "dc sample at seed 1 repeats, vref_offset_mv '$again' against '[lindex $offsets 0]'" \
    [expr {$sampled && $status == 0 && $again ne "" && $again == [lindex $offsets 0]}]
report "dc samples differ from seed to seed" [expr {$sampled && [llength [lsort -unique -real $offsets]] == 30}] \
    "([llength [lsort -unique -real $offsets]] different offsets in [llength $offsets] runs)"

# Show the largest errors against the stretch rows, which gate nothing
if {$sampled} {
    foreach {label values row} [list vref_error_mv $offsets 7.0 vcm_error_mv $cm_offsets 10.0] {
        set worst 0.0
        set at none
        set outside 0
        foreach value $values seed $seeds {
            if {abs($value) > $worst} {
                set worst [expr {abs($value)}]
                set at $seed
            }
            if {abs($value) > $row} {
                incr outside
            }
        }
        puts [format "  %s: largest %.4g mV at seed %s, %d of 30 above the %g mV stretch row" $label $worst $at $outside $row]
    }
}

# Take the kit's MOS mismatch coefficients
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set kit {}
foreach line [split [dc_read $models/sg13g2_moshv_mismatch.lib] \n] {
    if {[regexp {^\.param\s+sg13g2_hv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)} $line -> type name value]} {
        dict set kit sg13_hv_$type $name $value
    }
}
set kit_read [expr {[dict size $kit] == 2 && [lsort [dict keys [dict get $kit sg13_hv_nmos]]] eq {delvto dl dw factuo}
    && [lsort [dict keys [dict get $kit sg13_hv_pmos]]] eq {delvto dl dw factuo}}]
report "dc kit mismatch coefficients of sg13_hv_nmos and sg13_hv_pmos are read" $kit_read "(read $kit)"

# Check the scaling that the hand value assumes
set text [dc_read $models/sg13g2_moshv_mod_mismatch.lib]
foreach type {nmos pmos} {
    foreach name {delvto factuo} {
        report "dc kit scales $name of sg13_hv_$type as 1/sqrt(m l w)" \
            [expr {[string first "sg13g2_hv_${type}_${name}_mm/sqrt(m*l*w*1e12)" $text] >= 0}]
    }
    foreach name {w l} {
        report "dc kit draws $name of sg13_hv_$type once for each instance" \
            [expr {[string first "${name}='agauss($name, sg13g2_hv_${type}_d${name}_mm, (mm_ok != 1 ? 0 : 1))'" $text] >= 0}]
    }
}

# Take the rppd mismatch coefficients, and check their scaling in r3_cmc
set text [dc_read $models/resistors_mod_mismatch.lib]
set rppd {}
if {[regexp {\n\.subckt rppd .*?\n\.ends rppd} $text rppd_model]} {
    foreach name {smm_rsh smm_w smm_l} {
        if {[regexp "\\+$name=(\\S+)" $rppd_model -> value]} {
            dict set rppd $name $value
        }
    }
}
report "dc kit mismatch coefficients of rppd are read" [expr {[dict size $rppd] == 3}] "(read $rppd)"
set text [dc_read $env(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/r3_cmc/r3_cmc.va]
foreach {name scaling} {
    rsh "nsmm_rsh*smm_rsh/sqrt(mMod*len*wid)" w "nsmm_w*smm_w/sqrt(mMod*len)" l "nsmm_l*smm_l/sqrt(mMod*wid)"
} {
    report "dc r3_cmc scales the mismatch of $name as $scaling" [expr {[string first $scaling $text] >= 0}]
}

# Read the size and type of every MOS device in the bench's cells
set sizes {}
set cell ""
foreach line [split $bench_deck \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set cell [string tolower $name]
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set cell ""
    } elseif {$cell ne "" && [regexp -nocase {^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> name type rest]} {
        set values [dict create type $type m 1]
        foreach pair $rest {
            lassign [split $pair =] key value
            dict set values $key $value
        }
        dict set sizes $cell [string tolower $name] $values
    }
}

# List the budget devices by their instance in refbuf and their name
set cell_of {xefn refbuf_efn xrfn refbuf_rfn xefp refbuf_efp xrfp refbuf_rfp xbias refbuf_bias xota1 refbuf_ota1}
set budget {}
foreach instance {xefn xrfn xefp xrfp} {
    foreach device {xm1 xm2 xm3 xm4 xm5 xm6 xm7 xmb0 xmb1} {
        lappend budget $instance.$device
    }
}
lappend budget xrfp.xmb4 xbias.xmn4 xbias.xmn5 xbias.xmp2 xbias.xmp3
foreach device {xma xmb xmsn xmsp xml2n xml2p} {
    lappend budget xota1.$device
}
set unsized {}
foreach device $budget {
    lassign [split $device .] instance name
    if {![dict exists $sizes [dict get $cell_of $instance] $name]} {
        lappend unsized $device
    }
}
report "dc budget devices are found in the bench's netlist" [expr {![llength $unsized]}] "(not found: $unsized)"

# Look up the size of a budget device
proc dc_size {device} {
    lassign [split $device .] instance name
    return [dict get $::sizes [dict get $::cell_of $instance] $name]
}

# Give the gate area of a budget device over all its fingers and copies
proc dc_area_um2 {device} {
    set size [dc_size $device]
    return [expr {[dc_number [dict get $size w]] * [dc_number [dict get $size l]] * [dict get $size m] * 1e12}]
}

# Name the model instance of a budget device for ngspice
proc dc_path {device} {
    return "@n.xdut.$device.n[dict get [dc_size $device] type]"
}

# Read the operating point of every budget device from the bench at tt
set quantities {gm gmb ids vgs vds vsb}
set op {}
set op_status ""
set edited 0
if {![llength $unsized]} {
    set lines [list .control "set num_threads=1" "set numdgt=10" op]
    foreach device $budget {
        foreach quantity $quantities {
            set name [string map {. _} $device]_$quantity
            lappend lines "let $name = [dc_path $device]\[$quantity\]" "print $name"
        }
    }
    lappend lines .endc
    set edited [regsub {\n\.control\n.*?\n\.endc\n} $bench_deck "\n[join $lines \n]\n" deck]
    set folder [file normalize build/tests/dc_op]
    fresh_run_folder $folder
    write_text $folder/dc_op.spice $deck
    puts "  reading the operating point of [llength $budget] budget devices in $folder"
    lassign [run_deck $folder dc_op.spice] op_status log
    foreach device $budget {
        foreach quantity $quantities {
            dict set op $device $quantity [printed_spice $log [string map {. _} $device]_$quantity]
        }
    }
}
set op_ok [expr {$edited == 1 && [dict size $op] == [llength $budget]}]
foreach device [dict keys $op] {
    if {"" in [dict values [dict get $op $device]]} {
        set op_ok 0
    }
}
report "dc operating point of the budget devices is read" $op_ok "(control block replaced $edited, exit $op_status)"

# Lengthen, then widen, every budget device by 3 nm alone at its own
# operating point, and keep the change of its current over its gm as an
# equivalent gate voltage. This takes the threshold's dependence on l from
# the kit's model, which the area law leaves out.
set probe {}
if {$op_ok} {
    set lines [list "* Budget devices alone at their operating points" ".lib cornerMOShv.lib mos_tt"]
    set index 0
    foreach device $budget {
        set size [dc_size $device]
        set sign [expr {[dict get $size type] eq "sg13_hv_nmos" ? 1 : -1}]
        dict with op $device {}
        lappend lines "X$index d$index g$index 0 b$index [dict get $size type] w=[dict get $size w]\
            l=[dict get $size l] ng=[dict get $size ng] m=[dict get $size m]" \
            "Vd$index d$index 0 [expr {$sign * $vds}]" "Vg$index g$index 0 [expr {$sign * $vgs}]" \
            "Vb$index b$index 0 [expr {-$sign * $vsb}]"
        incr index
    }
    lappend lines .control "set num_threads=1" "set numdgt=10" op
    set index 0
    foreach device $budget {
        lappend lines "let probe_id_$index = i(vd$index)" \
            "let probe_gm_$index = @n.x$index.n[dict get [dc_size $device] type]\[gm\]" \
            "print probe_id_$index probe_gm_$index"
        incr index
    }
    foreach {step key} {long l wide w} {
        set index 0
        foreach device $budget {
            set size [dc_size $device]
            set path @n.x$index.n[dict get $size type]
            if {$key eq "w"} {
                lappend lines [format "alter %s\[l\] = %.9e" $path [dc_number [dict get $size l]]]
            }
            lappend lines [format "alter %s\[%s\] = %.9e" $path $key [expr {[dc_number [dict get $size $key]] + 3e-9}]]
            incr index
        }
        lappend lines op
        for {set index 0} {$index < [llength $budget]} {incr index} {
            lappend lines "let probe_${step}_$index = i(vd$index)" "print probe_${step}_$index"
        }
    }
    lappend lines .endc .end
    set folder [file normalize build/tests/dc_probe]
    fresh_run_folder $folder
    write_text $folder/probe.spice "[join $lines \n]\n"
    puts "  probing the budget devices alone in $folder"
    lassign [run_deck $folder probe.spice] status log
    set index 0
    foreach device $budget {
        foreach name {id gm long wide} {
            dict set probe $device $name [printed_spice $log probe_${name}_$index]
        }
        incr index
    }
}
set probe_ok [expr {[dict size $probe] == [llength $budget]}]
set astray {}
foreach device [dict keys $probe] {
    if {"" in [dict values [dict get $probe $device]]} {
        set probe_ok 0
    } elseif {abs(abs([dict get $probe $device id]) / [dict get $op $device ids] - 1) > 1e-3} {
        lappend astray $device
    }
}
report "dc budget devices alone carry their currents in the circuit, to 0.1 %" \
    [expr {$probe_ok && ![llength $astray]}] "(probe read $probe_ok, off: $astray)"

# Sum the gate-referred sigma of one device from its threshold, mobility, l and w
proc dc_device_sigma {device} {
    global kit op probe
    set size [dc_size $device]
    set coefficients [dict get $kit [dict get $size type]]
    set area [dc_area_um2 $device]
    set threshold [expr {[dict get $coefficients delvto] / sqrt($area)}]
    set overdrive [expr {[dict get $op $device ids] / [dict get $op $device gm]}]
    set mobility [expr {$overdrive * [dict get $coefficients factuo] / sqrt($area)}]
    set gm [dict get $probe $device gm]
    set id [dict get $probe $device id]
    set long [expr {abs([dict get $probe $device long] - $id) / $gm}]
    set wide [expr {abs([dict get $probe $device wide] - $id) / $gm}]
    return [list [expr {sqrt($threshold ** 2 + $mobility ** 2 + $long ** 2 + $wide ** 2)}] $threshold $long]
}

# Give the hand sensitivity of REFP - REFN - VREFIN to a gate voltage on each device
proc dc_sensitivities {} {
    global op
    set terms [dict create N1/N2 {} P1/P2 {} n {} k {} IFIX {} OTA1 {}]
    foreach instance {xefn xrfn xefp xrfp} {
        set gm {}
        foreach device {xm1 xm2 xm3 xm4 xm5 xm6 xm7 xmb0 xmb1} {
            dict set gm $device [dict get $op $instance.$device gm]
        }

        # The NMOS follower's source carries its body effect, the PMOS one has its well on OUT.
        set g1 [dict get $gm xm1]
        if {[string index $instance end] eq "n"} {
            set g1 [expr {$g1 + [dict get $op $instance.xm1 gmb]}]
        }

        # The chain's loop gain divides every current error that reaches M2
        set n [expr {[dict get $gm xm2] / [dict get $gm xm7]}]
        set loop [expr {[dict get $gm xm4] / [dict get $gm xm3] * [dict get $gm xm6] / [dict get $gm xm5] * $n}]
        set scale [expr {1.0 / ($g1 * (1 + $loop))}]

        dict lappend terms [expr {[string index $instance end] eq "n" ? "N1/N2" : "P1/P2"}] \
            $instance.xm1 [expr {[dict get $gm xm1] / $g1}]
        foreach device {xm2 xm7} {
            dict lappend terms n $instance.$device [expr {[dict get $gm xm2] * $scale}]
        }
        foreach device {xm3 xm4} {
            dict lappend terms k $instance.$device \
                [expr {[dict get $gm xm4] * [dict get $gm xm6] / [dict get $gm xm5] * $n * $scale}]
        }
        foreach device {xm5 xm6} {
            dict lappend terms k $instance.$device [expr {[dict get $gm xm6] * $n * $scale}]
        }
        foreach device {xmb0 xmb1} {
            dict lappend terms IFIX $instance.$device [expr {[dict get $gm xmb1] * $n * $scale}]
        }
        if {$instance eq "xrfp"} {
            dict lappend terms IFIX $instance.xmb4 [expr {[dict get $op $instance.xmb4 gm] * $n * $scale}]
        }

        # The generator's output passes through the MB0 to MB1 mirror
        set output xbias.[dict get {xefn xmn4 xrfn xmn5 xefp xmp2 xrfp xmp3} $instance]
        dict lappend terms IFIX $output \
            [expr {[dict get $op $output gm] * [dict get $gm xmb1] / [dict get $gm xmb0] * $n * $scale}]
    }

    # OTA1's input offset appears twice, through the dividers by two
    set input [expr {([dict get $op xota1.xma gm] + [dict get $op xota1.xmb gm]) / 2}]
    dict lappend terms OTA1 xota1.xma 2.0 xota1.xmb 2.0
    foreach device {xmsn xmsp xml2n xml2p} {
        dict lappend terms OTA1 xota1.$device [expr {2 * [dict get $op xota1.$device gm] / $input}]
    }
    return $terms
}

# Sum the hand budget term by term
set budget_ok [expr {$kit_read && $op_ok && $probe_ok && [dict size $rppd] == 3 && $tt_ok}]
set hand {}
if {$budget_ok} {
    set terms [dc_sensitivities]
    puts "  budget of REFP - REFN - VREFIN at tt, 1 sigma"
    puts [format "    %-7s %-14s %9s %9s %9s %7s %9s" term device area_um2 vt_mv l_mv sens sigma_mv]
    dict for {term devices} $terms {
        set sum 0.0
        foreach {device sensitivity} $devices {
            lassign [dc_device_sigma $device] sigma threshold long
            set share [expr {$sensitivity * $sigma}]
            set sum [expr {$sum + $share ** 2}]
            puts [format "    %-7s %-14s %9.3f %9.3f %9.3f %7.3f %9.3f" $term $device [dc_area_um2 $device] \
                [expr {$threshold * 1e3}] [expr {$long * 1e3}] $sensitivity [expr {$share * 1e3}]]
        }
        dict set hand $term [expr {sqrt($sum)}]
    }

    # Add the divider, where R3 and R4 set FBP / 2 and R1 and R2 the mean of FBN and VREFIN
    set width [expr {0.5 + 0.012}]
    set body [expr {260.0 * 16 / $width}]
    set unit [expr {($body / ($body + 70 * 2)) * 0.01 * sqrt([dict get $rppd smm_rsh] ** 2 / (16 * $width)
        + ([dict get $rppd smm_w] / sqrt(16) / $width * 100) ** 2 + ([dict get $rppd smm_l] / sqrt($width) / 16 * 100) ** 2)}]
    set resistor [expr {$unit / sqrt(12)}]
    dict with tt_printed {}
    set weights [expr {hypot($vrefp / 2, ($vrefn - $vrefin_pin) / 2)}]
    dict set hand divider [expr {sqrt(2) * $resistor * $weights}]
    puts [format "    divider: rppd unit %.3f %%, 12 units %.3f %%, weights %.3f V and %.3f V" \
        [expr {$unit * 100}] [expr {$resistor * 100}] [expr {$vrefp / 2}] [expr {($vrefn - $vrefin_pin) / 2}]]

    set total 0.0
    dict for {term sigma} $hand {
        puts [format "  %-7s %.3f mV" $term [expr {$sigma * 1e3}]]
        set total [expr {$total + $sigma ** 2}]
    }
    set total [expr {sqrt($total)}]
    puts [format "  hand sigma of REFP - REFN - VREFIN: %.3f mV" [expr {$total * 1e3}]]
} else {
    report "dc hand budget can be summed" 0 "(kit $kit_read, op $op_ok, probe $probe_ok, rppd $rppd, tt $tt_ok)"
}

# Check each hand sensitivity against a 1 mV threshold shift in the circuit.
# The hand values leave out every output conductance, which is worth up to
# a fifth on the sinks M2, so each must lie within 25 %.
if {$budget_ok} {
    set lines [list .control "set num_threads=1" "set numdgt=10" op "let shift_base = v(refp) - v(refn) - v(vrefin)" "print shift_base"]
    foreach device $budget {
        set name shift_[string map {. _} $device]
        lappend lines "alter [dc_path $device]\[delvto\] = 1m" op \
            "let $name = v(refp) - v(refn) - v(vrefin)" "print $name" "alter [dc_path $device]\[delvto\] = 0"
    }
    lappend lines .endc
    regsub {\n\.control\n.*?\n\.endc\n} $bench_deck "\n[join $lines \n]\n" deck
    set folder [file normalize build/tests/dc_shift]
    fresh_run_folder $folder
    write_text $folder/dc_shift.spice $deck
    puts "  shifting the threshold of [llength $budget] budget devices in turn in $folder"
    lassign [run_deck $folder dc_shift.spice] status log
    set base [printed_spice $log shift_base]
    dict for {term devices} $terms {
        set worst 1.0
        set worst_device ""
        set unread {}
        foreach {device sensitivity} $devices {
            set shifted [printed_spice $log shift_[string map {. _} $device]]
            if {$base eq "" || $shifted eq ""} {
                lappend unread $device
                continue
            }
            set ratio [expr {abs($shifted - $base) / 1e-3 / $sensitivity}]
            if {abs($ratio - 1) >= abs($worst - 1)} {
                set worst $ratio
                set worst_device $device
            }
        }
        report [format "dc hand sensitivities of %s within 25 %% of the circuit's (worst %s, %.3f)" \
            $term $worst_device $worst] [expr {![llength $unread] && abs($worst - 1) <= 0.25}] "(not read: $unread)"
    }

    # Widen one unit of R1 and one of R3 by 1 %, which shortens it by 0.98 % of its body
    set hand_shift {}
    foreach {resistor weight} [list XR1 [expr {($vrefn - $vrefin_pin) / 2}] XR3 [expr {$vrefp / 2}]] {
        set edited [regsub -line "^($resistor\\\[1\\\] \\S+ \\S+ \\S+ rppd) w=0.5e-6" $bench_deck {\1 w=0.505e-6} deck]
        set folder [file normalize build/tests/dc_[string tolower $resistor]]
        fresh_run_folder $folder
        write_text $folder/dc.spice $deck
        lassign [run_deck $folder dc.spice] status log
        set values {}
        foreach name {vrefp vrefn vrefin_pin} {
            dict set values $name [printed_spice $log $name]
        }
        if {!$edited || $status != 0 || "" in [dict values $values]} {
            report "dc divider sensitivity to $resistor is measured" 0 "(edits $edited, exit $status)"
            continue
        }
        set moved [expr {([dict get $values vrefp] - [dict get $values vrefn] - [dict get $values vrefin_pin])
            - ($vrefp - $vrefn - $vrefin_pin)}]
        set relative [expr {-0.005 / (0.5 + 0.012) * $body / ($body + 140) / 12}]
        set expected [expr {$weight * $relative}]
        report [format "dc one unit of %s 1 %% wider moves the offset by %.4f mV, within 10 %% of %.4f mV" \
            $resistor [expr {$moved * 1e3}] [expr {$expected * 1e3}]] \
            [expr {abs($moved / $expected - 1) < 0.1}]
    }
}

# Tell whether a ratio lies in the spread that 30 values about a known mean
# allow at 95 %, from the Wilson-Hilferty form
proc dc_within_spread {measured hand count} {
    set bounds {}
    foreach z {-1.96 1.96} {
        set term [expr {2.0 / (9 * $count)}]
        lappend bounds [expr {sqrt(pow(1 - $term + $z * sqrt($term), 3))}]
    }
    lassign $bounds low high
    set ratio [expr {$measured / $hand}]
    return [list [expr {$ratio >= $low && $ratio <= $high}] $ratio $low $high]
}
lassign [dc_within_spread 1.0 1.0 30] - - low high
foreach {case ratio expect} [list below [expr {$low * 0.999}] 0 lowest [expr {$low * 1.001}] 1 \
        highest [expr {$high * 0.999}] 1 above [expr {$high * 1.001}] 0] {
    report "dc spread check at $case bound" [expr {[lindex [dc_within_spread $ratio 1.0 30] 0] == $expect}]
}

# Compare the samples' spread about the tt value with the hand sigma
if {$budget_ok && $sampled} {
    set sum 0.0
    foreach value $offsets {
        set sum [expr {$sum + ($value - [dict get $tt vref_offset_mv]) ** 2}]
    }
    set measured [expr {sqrt($sum / 30)}]
    lassign [dc_within_spread $measured [expr {$total * 1e3}] 30] ok ratio low high
    report [format "dc RMS of 30 samples about tt, %.4g mV, is %.3f times the hand sigma %.4g mV (%.3f to %.3f allowed)" \
        $measured $ratio [expr {$total * 1e3}] $low $high] $ok
} else {
    report "dc sigma of the mismatch samples is compared with the hand value" 0 \
        "(budget $budget_ok, samples $sampled)"
}
