# Replica followers against their output followers

set work build/tests/replica
file delete -force $work
file mkdir $work
set template [join [read_lines tests/cases/replica_op.sp] \n]
set netlists [file normalize build/netlist]
set replica_names {gate_n gate_p refn fbn refp fbp i1_efn i1_rfn i1_efp i1_rfp
    ifix_efn ifix_rfn ifix_efp ifix_rfp icomp_rfp out_fbn out_fbp idd_efn idd_rfn idd_efp idd_rfp}

# Corners of the specification, then tt with each resistor corner alone and
# with the references at the edges of the bias generator's allowed spread
set replica_corners {
    tt            {mos_tt res_typ 27 3.3 1}
    ss_3v0_hot    {mos_ss res_wcs 125 3.0 1}
    ss_3v0_cold   {mos_ss res_wcs -40 3.0 1}
    ss_3v6_hot    {mos_ss res_bcs 125 3.6 1}
    ff_3v6_hot    {mos_ff res_bcs 125 3.6 1}
    ff_3v6_cold   {mos_ff res_bcs -40 3.6 1}
    tt_res_wcs    {mos_tt res_wcs 27 3.3 1}
    tt_res_bcs    {mos_tt res_bcs 27 3.3 1}
    tt_reference_0.8  {mos_tt res_typ 27 3.3 0.8}
    tt_reference_1.25 {mos_tt res_typ 27 3.3 1.25}
}

# Divide, giving 0 for a zero divisor so that a dead device fails its check
proc replica_share {value divisor} {
    return [expr {$divisor != 0 ? double($value) / $divisor : 0.0}]
}

# Tell whether a value lies within a share of its target
proc replica_within {value target share} {
    return [expr {[string is double -strict $value] && abs($value / $target - 1) <= $share}]
}

# Check the judge at the edges of both limits
foreach {value target share expect} {
    2.0398 2 0.02 1   2.0402 2 0.02 0   1.9602 2 0.02 1   1.9598 2 0.02 0
    0.9901 1 0.01 1   0.9899 1 0.01 0   "" 2 0.02 0
} {
    report "replica judge gives $expect for '$value' against $target within [expr {$share * 100}] %" \
        [expr {[replica_within $value $target $share] == $expect}]
}

# Run the deck at one corner and return its values, or an empty dict
proc replica_run {corner settings} {
    global work template netlists replica_names
    lassign $settings mos res temp vdd reference
    set folder [file normalize $work/$corner]
    fresh_run_folder $folder
    write_text $folder/replica.sp [string map [list @MOS@ $mos @RES@ $res @TEMP@ $temp @VDD@ $vdd \
        @REFERENCE@ $reference @NETLISTS@ $netlists] $template]
    puts "  running the replica deck in $folder"
    lassign [run_deck $folder replica.sp] status log
    set values {}
    set missing {}
    foreach name $replica_names {
        set value [printed_spice $log $name]
        if {$value eq ""} {
            lappend missing $name
        } else {
            dict set values $name $value
        }
    }
    set ok [expr {$status == 0 && ![regexp -nocase {\merror\M} $log] && ![llength $missing]}]
    report "replica deck runs at $corner and prints every value" $ok \
        "(exit $status, not printed: $missing: [string range $log end-400 end])"
    return [expr {$ok ? $values : {}}]
}

# Judge the values of one corner
proc replica_judge {corner values} {
    dict with values {}

    # Show the figures in uA and mV
    puts [format "  %s: gates %.4f V and %.4f V, FBN takes in %.3f uA, FBP gives %.3f uA" $corner \
        $gate_n $gate_p [expr {-$out_fbn * 1e6}] [expr {$out_fbp * 1e6}]]
    puts [format "  %s: REFN IFIX %.2f uA and %.2f uA (%.4f of half), FBN - REFN %.3f mV" $corner \
        [expr {$ifix_efn * 1e6}] [expr {$ifix_rfn * 1e6}] [expr {2 * [replica_share $ifix_rfn $ifix_efn]}] \
        [expr {($fbn - $refn) * 1e3}]]
    puts [format "  %s: REFP compensation %.3f uA, FBP - REFP %.3f mV" $corner \
        [expr {$icomp_rfp * 1e6}] [expr {($fbp - $refp) * 1e3}]]
    puts [format "  %s: REFP - REFN less FBP - FBN %.3f mV" $corner \
        [expr {(($refp - $refn) - ($fbp - $fbn)) * 1e3}]]
    puts [format "  %s: cell currents efn %.1f uA, rfn %.1f uA, efp %.1f uA, rfp %.1f uA" $corner \
        [expr {$idd_efn * 1e6}] [expr {$idd_rfn * 1e6}] [expr {$idd_efp * 1e6}] [expr {$idd_rfp * 1e6}]]

    # The gate reaches ngspice through a variable of six digits, which leaves
    # a few microvolts of miss.
    set miss [expr {max(abs($refn - 1.3), abs($refp - 2.0))}]
    report [format "replica gate search at %s puts both followers within %.3g uV of their targets, under 10 uV" \
        $corner [expr {$miss * 1e6}]] [expr {$miss < 10e-6}]

    # Each M1 at the follower's current density
    foreach side {n p} output {REFN REFP} {
        set follower [set i1_ef$side]
        set replica [set i1_rf$side]
        set ratio [replica_share $follower $replica]
        report [format "replica %s M1 ratio at %s: follower %.2f uA, replica %.2f uA, ratio %.4f within 2 %% of 2" \
            $output $corner [expr {$follower * 1e6}] [expr {$replica * 1e6}] $ratio] [replica_within $ratio 2 0.02]
    }

    # The REFP replica's IFIX at half of the follower's
    set share [expr {2 * [replica_share $ifix_rfp $ifix_efp]}]
    report [format "replica REFP IFIX at %s: follower %.2f uA, replica %.2f uA, %.4f of half, within 1 %%" \
        $corner [expr {$ifix_efp * 1e6}] [expr {$ifix_rfp * 1e6}] $share] [replica_within $share 1 0.01]
}

# Run and judge every corner
dict for {corner settings} $replica_corners {
    set values [replica_run $corner $settings]
    if {[dict size $values]} {
        replica_judge $corner $values
        continue
    }
    foreach label {"gate search" "REFN M1 ratio" "REFP M1 ratio" "REFP IFIX"} {
        report "replica $label at $corner" 0 "(no values from the deck)"
    }
}
