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

# Read the sizes of one side from the test cell netlist
set handle [open build/netlist/laret_pair_p.spice]
set netlist [read $handle]
close $handle
set sized [regexp -line {diff_pair_p w=([0-9.]+)u l=([0-9.]+)u fingers=([0-9]+)} $netlist -> w l fingers]
report "laret_pair_p sizes are read" $sized

# Operating point of the schematic at tt
file copy -force tests/cases/pair_op.sp $hand/pair_op.sp
set saved [pwd]
cd $hand
lassign [run env PDK=ihp-sg13g2 ngspice -b pair_op.sp] op_status op_log
cd $saved
set op {}
foreach name {gm_a id_a gm_b id_b v_tail} {
    dict set op $name [printed_spice $op_log $name]
}
report "pair operating point runs" [expr {$op_status == 0 && "" ni [dict values $op]}] \
    "(exit $op_status, $op)"

# Read the 30 committed samples, refusing a garbled or short copy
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

# Check the readers and the bounds just inside and outside each limit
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

# Compare the 30-sample sigma with the hand value
if {$sized && $op_status == 0 && "" ni [dict values $op]} {
    dict with op {}
    set area [expr {$fingers * $w * $l}]
    set vt_side [expr {[dict get $kit delvto] / sqrt($area)}]

    # dl and dw vary once for each finger device, so they average over the fingers.
    set beta_side [expr {sqrt(pow([dict get $kit factuo], 2) / $area
        + (pow([dict get $kit dl] * 1e6 / $l, 2) + pow([dict get $kit dw] * 1e6 / $w, 2)) / $fingers)}]
    set overdrive [expr {abs($id_a) / $gm_a}]
    set hand_mv [expr {1000 * sqrt(2) * sqrt(pow($vt_side, 2) + pow($overdrive * $beta_side, 2))}]
    set vt_only_mv [expr {1000 * sqrt(2) * $vt_side}]
    puts [format "  one side %g um2 in %d fingers, gm %.4g mS at %.4g uA, Id / gm %.4g mV" \
        $area $fingers [expr {$gm_a * 1e3}] [expr {abs($id_a) * 1e6}] [expr {$overdrive * 1e3}]]
    puts [format "  hand sigma %.4g mV (threshold alone %.4g mV)" $hand_mv $vt_only_mv]
    report "pair sides carry equal current and gm at zero input" \
        [expr {abs($id_a / $id_b - 1) < 1e-6 && abs($gm_a / $gm_b - 1) < 1e-6}]

    if {[catch {read_samples $samples_path} samples]} {
        report "pair samples are read" 0 "($samples)"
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
}
