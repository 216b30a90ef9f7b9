# Pair wiring, offset measurement and mismatch hand calculation

set work build/tests/pair
file delete -force $work
file mkdir $work

# Draw the pairs for the wiring check
set drawn [draw_layouts pair tests/pair_layouts.tcl 8]

# Compare both sides of every balanced pair
dict for {name params} $drawn {
    lassign [measure_balance pair [file join $work $name.gds]] status nets
    if {$status != 0 || [dict size $nets] != 5} {
        report "pair $name wiring is measured" 0 "(exit $status: $nets)"
        continue
    }
    set differ [unequal_halves $nets {GA GB DA DB} {m1 m2 via1 gate x y}]
    set fingers [dict get $params fingers]
    set area [expr {$fingers * [dict get $params w] * [dict get $params l]}]
    puts "  $name: GA [dict get $nets GA]"
    puts "  $name: DA [dict get $nets DA]"
    if {[string match *longer* $name]} {
        report "pair $name: the wiring check finds the longer riser" \
            [expr {$differ eq [list "DA/DB m2"]}] "(differs in: $differ)"
        continue
    }
    report "pair $name: both sides have the same metal, vias and gate centroid" \
        [expr {$differ eq ""}] "(differs in: $differ)"
    set vias [lmap net {GA GB DA DB S} {dict get $nets $net via1}]
    report "pair $name: one via1 a finger on each net" \
        [expr {$vias eq [lrepeat 5 $fingers]}] "(via1 counts $vias for $fingers fingers)"
    report [format "pair %s: gate area of each side is %g um2" $name $area] \
        [expr {abs([dict get $nets GA gate] - $area) < 1e-4}] "(measured [dict get $nets GA gate])"
}

# Refuse a missing GDS and one without the pair's nets
foreach {case gds words} {
    missing build/tests/pair/none.gds "missing"
    no_pair build/gds/laret_ring_p.gds "no via1"
} {
    lassign [run klayout -zz -r tests/wiring_balance.py -rd kind=pair -rd gds=$gds] status output
    report "pair wiring fails on $case input" \
        [expr {$status != 0 && [string first $words $output] >= 0}] "(exit $status: $output)"
}

# Run the bench deck on the schematic, with an optional source before one gate
set hand [file join build tests pair_hand]
fresh_run_folder $hand
set handle [open build/benches/pair.spice]
set bench [read $handle]
close $handle

proc crossing {hand bench name gate} {
    set lines [split $bench \n]
    set index [lsearch -regexp $lines {^xp ga gb da db s s laret_pair_p$}]
    if {$index < 0} {
        return [list -1 "no pair instance in the bench"]
    }
    if {$gate ne ""} {
        set shifted [lreplace {ga gb} [lsearch {ga gb} $gate] [lsearch {ga gb} $gate] ${gate}_shift]
        set lines [lreplace $lines $index $index \
            "xp $shifted da db s s laret_pair_p" \
            "Vshift ${gate}_shift $gate 1m"]
    }
    write_text $hand/$name.spice [join $lines \n]
    set saved [pwd]
    cd $hand
    lassign [run env PDK=ihp-sg13g2 ngspice -b $name.spice] status log
    cd $saved
    write_text $hand/$name.log $log
    set vcross [printed_spice $log vcross]
    set offset [printed_spice $log offset_mv]
    return [list $status $vcross $offset]
}

# Check the measurement at one point with a 1 mV shift on each gate
lassign [crossing $hand $bench nominal ""] status vcross offset
puts "  nominal: vcross $vcross V, offset_mv $offset"
report "pair bench without a shift gives under 1 uV" \
    [expr {$status == 0 && $offset ne "" && $offset < 1e-3}] "(exit $status, offset_mv '$offset')"
foreach gate {ga gb} sign {-1 1} {
    lassign [crossing $hand $bench shift_$gate $gate] status vcross offset
    puts "  1 mV before $gate: vcross $vcross V, offset_mv $offset"
    set ok [expr {$status == 0 && $offset ne "" && $vcross ne ""
        && abs($offset - 1.0) < 0.01 && abs($vcross - $sign * 1e-3) < 1e-5}]
    report "pair bench reads 1 mV before $gate as offset_mv 1 at vcross [expr {$sign * 1}] mV" $ok \
        "(exit $status, vcross '$vcross', offset_mv '$offset')"
}

# Take the kit's mismatch coefficients of the PMOS
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set kit {}
set handle [open $models/sg13g2_moshv_mismatch.lib]
foreach line [split [read $handle] \n] {
    if {[regexp {^\.param\s+sg13g2_hv_pmos_(\w+)_mm\s*=\s*(\S+)} $line -> name value]} {
        dict set kit $name $value
    }
}
close $handle
report "kit mismatch coefficients of sg13_hv_pmos are read" \
    [expr {[lsort [dict keys $kit]] eq {delvto dl dw factuo}}] "(read $kit)"

# The hand value assumes delvto and factuo scale with 1/sqrt(m l w) in the model.
set handle [open $models/sg13g2_moshv_mod_mismatch.lib]
set text [read $handle]
close $handle
foreach name {delvto factuo} {
    set scaling "sg13g2_hv_pmos_${name}_mm/sqrt(m*l*w*1e12)"
    report "kit scales $name of sg13_hv_pmos as 1/sqrt(m l w)" [expr {[string first $scaling $text] >= 0}]
}

# Check that the kit draws w and l once for each instance, whatever its m
foreach name {w l} {
    set draw "${name}='agauss($name, sg13g2_hv_pmos_d${name}_mm, (mm_ok != 1 ? 0 : 1))'"
    report "kit draws $name of sg13_hv_pmos once for each instance" [expr {[string first $draw $text] >= 0}]
}

# Check that mos_tt_mismatch loads the mismatch models
set handle [open $models/cornerMOShv.lib]
set corners [read $handle]
close $handle
set section ""
regexp {\n\.LIB mos_tt_mismatch\n(.*?)\n\.ENDL mos_tt_mismatch} $corners -> section
report "mos_tt_mismatch of cornerMOShv.lib includes the mismatch models" \
    [expr {[string first "sg13g2_moshv_mismatch.lib" $section] >= 0
        && [string first "sg13g2_moshv_mod_mismatch.lib" $section] >= 0}]

# Read the sizes and the device instances of one side from the test cell netlist
set handle [open build/netlist/laret_pair_p.spice]
set netlist [read $handle]
close $handle
set sized [regexp -line {diff_pair_p w=([0-9.]+)u l=([0-9.]+)u fingers=([0-9]+)} $netlist -> w l fingers]
set instances [regexp -all -line {^XMA\s} $netlist]
report "laret_pair_p sizes and instances are read" [expr {$sized && $instances > 0}] \
    "(sizes read $sized, $instances instances of side A)"

# Run the operating point of the schematic at tt
set op_names {gm_a id_a gm_b id_b v_tail v_drain}
file copy -force tests/cases/pair_op.sp $hand/pair_op.sp
lassign [run_deck $hand pair_op.sp] op_status op_log
set op {}
foreach name $op_names {
    dict set op $name [printed_spice $op_log $name]
}
set op_known [expr {$op_status == 0 && "" ni [dict values $op]}]
report "pair operating point runs" $op_known "(exit $op_status, $op)"

# Check that the op did not stop short of the true point
set handle [open tests/cases/pair_op.sp]
set op_deck [read $handle]
close $handle
lassign [tight_run build/tests/pair_tight pair_op.sp $op_deck $op_names] tight_ran tight detail
if {!$op_known || !$tight_ran} {
    report "pair_op.sp is compared with reltol 1e-7" 0 "(default: $op, tight: $detail, $tight)"
} else {
    report_op_moves "pair_op.sp" $op $tight
}

# Read 30 samples, refusing a garbled or short file
proc read_samples {path} {
    set values {}
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lassign $line sample value
        if {[llength $line] != 2 || ![string is double -strict $value] || $value < 0} {
            error "cannot read '$line' in $path"
        }
        lappend values $value
    }
    if {[llength $values] != 30} {
        error "$path holds [llength $values] samples, not 30"
    }
    return $values
}

# Spread that 30 values about a zero mean allow at 95 %, from the Wilson-Hilferty form
proc within_spread {measured hand count} {
    set bounds {}
    foreach z {-1.96 1.96} {
        set term [expr {2.0 / (9 * $count)}]
        set quantile [expr {$count * pow(1 - $term + $z * sqrt($term), 3)}]
        lappend bounds [expr {sqrt($quantile / $count)}]
    }
    lassign $bounds low high
    set ratio [expr {$measured / $hand}]
    return [list [expr {$ratio >= $low && $ratio <= $high}] $ratio $low $high]
}

# Check the reader on the committed samples and the bounds just inside and outside each limit
set samples_path tests/cases/pair_mismatch_samples.txt
set good [read_lines $samples_path]
write_text $work/garbled.txt [join [lreplace $good 5 5 "3 0.59 mV"] \n]
write_text $work/short.txt [join [lrange $good 0 end-1] \n]
foreach {case path words} [list \
    missing $work/none.txt "holds 0 samples" \
    garbled $work/garbled.txt "cannot read" \
    short $work/short.txt "holds 29 samples"] {
    set refused [catch {read_samples $path} message]
    report "pair samples reader refuses a $case file" \
        [expr {$refused && [string first $words $message] >= 0}] "(message: $message)"
}
lassign [within_spread 1.0 1.0 30] - - low high
puts [format "  30 samples allow %.3f to %.3f times the hand sigma" $low $high]
foreach {case ratio expect} [list \
    below [expr {$low * 0.999}] 0 lowest [expr {$low * 1.001}] 1 \
    highest [expr {$high * 0.999}] 1 above [expr {$high * 1.001}] 0] {
    report "pair spread check at $case bound" [expr {[lindex [within_spread $ratio 1.0 30] 0] == $expect}]
}

# Run the bench on the cell netlist with the kit's mismatch models and one
# seed, and return the exit status, vcross, offset_mv and the deck edits
proc sample_crossing {folder bench seed} {
    set deck $bench
    set dropped [regsub -all {\n\.subckt .*?\n\.ends[^\n]*} $deck "" deck]
    set swapped [regsub -line {^\.lib cornerMOShv\.lib mos_tt$} $deck \
        ".lib cornerMOShv.lib mos_tt_mismatch\n.option seed=$seed" deck]
    regsub {\n} $deck "\n.include ../../netlist/laret_pair_p.spice\n" deck
    if {$dropped != 2 || $swapped != 1} {
        return [list -1 "" "" "$dropped cells dropped, $swapped model lines swapped"]
    }
    write_text $folder/seed_$seed.spice $deck
    lassign [run_deck $folder seed_$seed.spice] status log
    file rename -force $folder/run.log $folder/seed_$seed.log
    return [list $status [printed_spice $log vcross] [printed_spice $log offset_mv] "deck edited"]
}

# Draw the 30 samples, one listed seed each
set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30}
set sampled [file join build tests pair_samples]
fresh_run_folder $sampled
set rows {}
set crossings {}
set broken {}
foreach seed $seeds {
    lassign [sample_crossing $sampled $bench $seed] status vcross offset edits
    if {$status != 0 || $vcross eq "" || $offset eq ""} {
        puts "  seed $seed: exit $status, $edits, vcross '$vcross', offset_mv '$offset'"
        lappend broken $seed
        continue
    }
    puts [format "  seed %d: vcross %+.4f mV" $seed [expr {$vcross * 1e3}]]
    lappend rows "$seed  $offset"
    lappend crossings $vcross
}
report "pair bench runs with mismatch at all 30 seeds" [expr {![llength $broken]}] "(failed seeds: $broken)"
write_text $work/samples.txt "# seed  offset_mv\n[join $rows \n]\n"

# Repeat the first seed, which must give the same crossing
lassign [sample_crossing $sampled $bench [lindex $seeds 0]] status vcross offset edits
set first [lindex $crossings 0]
report "pair sample at seed [lindex $seeds 0] repeats, vcross '$vcross' V against '$first' V" \
    [expr {$status == 0 && $vcross ne "" && $vcross eq $first}] "(exit $status, $edits)"
report "pair samples differ from seed to seed" \
    [expr {[llength [lsort -unique -real $crossings]] == [llength $seeds]}] \
    "([llength [lsort -unique -real $crossings]] different crossings in [llength $crossings] runs)"

# Compare the sigma of the samples with the hand value
if {$sized && $instances > 0 && $op_known} {
    dict with op {}
    set area [expr {$fingers * $w * $l}]
    set vt_side [expr {[dict get $kit delvto] / sqrt($area)}]

    # The kit draws dl and dw once for each instance, so they average only over
    # separate devices. The schematic has one instance of m = fingers a side,
    # while the extracted netlist has one device for each finger.
    set beta_side [expr {sqrt(pow([dict get $kit factuo], 2) / $area
        + (pow([dict get $kit dl] * 1e6 / $l, 2) + pow([dict get $kit dw] * 1e6 / $w, 2)) / $instances)}]
    set overdrive [expr {abs($id_a) / $gm_a}]
    set hand_mv [expr {1000 * sqrt(2) * sqrt(pow($vt_side, 2) + pow($overdrive * $beta_side, 2))}]
    set vt_only_mv [expr {1000 * sqrt(2) * $vt_side}]
    puts [format "  one side %g um2 in %d fingers as %d instance(s), gm %.4g mS at %.4g uA, Id / gm %.4g mV" \
        $area $fingers $instances [expr {$gm_a * 1e3}] [expr {abs($id_a) * 1e6}] [expr {$overdrive * 1e3}]]
    puts [format "  hand sigma %.4g mV (threshold alone %.4g mV)" $hand_mv $vt_only_mv]
    report "pair sides carry equal current and gm at zero input" \
        [expr {abs($id_a / $id_b - 1) < 1e-6 && abs($gm_a / $gm_b - 1) < 1e-6}]

    if {[catch {read_samples $work/samples.txt} samples]} {
        report "pair sigma of the mismatch samples is compared with the hand value" 0 "($samples)"
    } else {
        set sum 0.0
        foreach value $samples {
            set sum [expr {$sum + $value * $value}]
        }
        set measured [expr {sqrt($sum / 30)}]
        lassign [within_spread $measured $hand_mv 30] ok ratio low high
        report [format "pair sigma of 30 samples %.4g mV is %.3f times the hand value %.4g mV (%.3f to %.3f allowed)" \
            $measured $ratio $hand_mv $low $high] $ok
    }
} else {
    report "pair sigma of the mismatch samples is compared with the hand value" 0 \
        "(sizes read $sized, $instances instances, operating point $op)"
}
