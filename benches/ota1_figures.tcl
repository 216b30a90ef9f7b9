# OTA1 bench figures

source [file join [file dirname [info script]] figures_common.tcl]
source [file join [file dirname [info script]] wrdata_tables.tcl]

# The swing ends where the output conductance reaches this multiple of its
# value at the operating point. On the schematic that edge lies inside the
# range where every device of the branch is saturated (vds above vdss).
set conductance_ratio 2.0
set rest_limit 0.5e-6
set coarsest_step 0.01
set outputs {n GN p GP}

# Output voltages held in DC, and the supply current there
proc operating_point {folder} {
    set log [read_text [file join $folder run.log]]
    set result {}
    foreach {side name} $::outputs {
        dict set result op_$side [logged $log g${side}_target]
    }
    set supply [logged $log supply_ua]
    if {$supply <= 0} {
        fail [format "the supply current is %.4g uA" $supply]
    }
    dict set result idd $supply
    puts [format "run.log: GN %.4f V, GP %.4f V, supply %.2f uA" \
        [dict get $result op_n] [dict get $result op_p] $supply]
    return $result
}

# Open-loop gain and the unity-gain frequency at the CF nodes
proc response_figures {folder} {
    set table [read_table $folder ota1_ac.dat {gain filtered}]
    set path [dict get $table path]
    set frequencies [dict get $table scale]
    set gains [dict get $table gain]
    set filtered [dict get $table filtered]

    # Check that the sweep starts below the output pole
    lassign $gains first second
    if {$first <= 0 || abs($second / $first - 1) > 0.01} {
        fail "the gain in $path is not flat over its first two points ($first, $second)"
    }
    set gain_db [expr {20 * log10($first)}]

    # Interpolate the first fall through unity on log scales
    if {[lindex $filtered 0] <= 1} {
        fail "the gain at the CF nodes in $path starts at or below 1"
    }
    set ugf ""
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set y1 [lindex $filtered $i]
        if {$y1 <= 1} {
            set y0 [lindex $filtered $i-1]
            set f0 [lindex $frequencies $i-1]
            set f1 [lindex $frequencies $i]
            if {$y1 <= 0} {
                set ugf $f1
            } else {
                set ugf [expr {$f0 * pow($f1 / $f0, log($y0) / (log($y0) - log($y1)))}]
            }
            break
        }
    }
    if {$ugf eq ""} {
        fail "the gain at the CF nodes in $path never falls to 1"
    }
    puts [format "%s: gain %.2f dB, unity gain at the CF nodes at %.4f MHz" $path $gain_db [expr {$ugf / 1e6}]]
    return [list $gain_db [expr {$ugf / 1e6}]]
}

# Short-circuit transconductance over the differential input sweep, which
# is positive when INP raises GP
proc gm_figure {folder} {
    set table [read_table $folder ota1_gm.dat {current_n current_p}]
    set path [dict get $table path]
    set inputs [dict get $table scale]
    set first [lindex $inputs 0]
    set last [lindex $inputs end]
    if {$first >= 0 || $last <= 0} {
        fail "the input sweep in $path does not straddle 0 V"
    }
    set rise [expr {([lindex [dict get $table current_p] end] - [lindex [dict get $table current_p] 0])
        - ([lindex [dict get $table current_n] end] - [lindex [dict get $table current_n] 0])}]
    set gm [expr {$rise / ($last - $first)}]
    if {$gm <= 0} {
        fail [format "the outputs answer INP with %.4g S, so GP does not rise with INP in %s" $gm $path]
    }
    puts [format "%s: %.4g A between GP and GN over %.4g mV of input" $path $rise \
        [expr {($last - $first) * 1e3}]]
    return [expr {$gm * 1e3}]
}

# Edge of the swing on one side of the operating point, where the output
# conductance first rises past its limit
proc swing_edge {points op g_op limit direction} {
    set previous [list $op $g_op]
    foreach point $points {
        lassign $point at conductance
        if {$direction * ($at - $op) <= 0} {
            continue
        }
        if {$conductance > $limit} {
            lassign $previous at0 g0
            return [expr {$at0 + ($at - $at0) * ($limit - $g0) / ($conductance - $g0)}]
        }
        set previous $point
    }
    return ""
}

# Output swing from the sweep of one output with the other held
proc swing_figures {folder side name op} {
    set table [read_table $folder ota1_swing_$side.dat [list current_$side]]
    set path [dict get $table path]
    set volts [dict get $table scale]
    set currents [dict get $table current_$side]

    # Check the step and the current left at the operating point
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] {
        if {$v1 - $v0 > $::coarsest_step + 1e-9} {
            fail [format "%s steps by %.4g V at %.4g V, coarser than %.0f mV" $path \
                [expr {$v1 - $v0}] $v0 [expr {$::coarsest_step * 1e3}]]
        }
    }
    set rest [value_at $table current_$side $op]
    if {abs($rest) > $::rest_limit} {
        fail [format "the held inputs leave %.4g uA in the %s source at its operating point" \
            [expr {$rest * 1e6}] $name]
    }

    # Take the conductance by central differences
    set points {}
    for {set i 1} {$i < [llength $volts] - 1} {incr i} {
        set dv [expr {[lindex $volts $i+1] - [lindex $volts $i-1]}]
        set di [expr {[lindex $currents $i+1] - [lindex $currents $i-1]}]
        lappend points [list [lindex $volts $i] [expr {-$di / $dv}]]
    }
    set inner [dict create scale [lmap point $points {lindex $point 0}] \
        conductance [lmap point $points {lindex $point 1}] path $path]
    set g_op [value_at $inner conductance $op]
    if {$g_op <= 0} {
        fail [format "the %s output conductance at the operating point is %.4g S" $name $g_op]
    }
    set limit [expr {$::conductance_ratio * $g_op}]

    set low [swing_edge [lreverse $points] $op $g_op $limit -1]
    set high [swing_edge $points $op $g_op $limit 1]
    foreach edge [list $low $high] end {lower upper} {
        if {$edge eq ""} {
            fail [format "the %s conductance stays below %.4g S to the %s end of %s" $name $limit $end $path]
        }
    }
    puts [format "%s: %s conductance %.4g nS at %.4f V, swing %.4f V to %.4f V" $path $name \
        [expr {$g_op * 1e9}] $op $low $high]
    return [list $low $high]
}

lassign [run_arguments {DIR run}] folder
check_log $folder
set op [operating_point $folder]
lassign [response_figures $folder] gain_db ugf_mhz
set gm_ms [gm_figure $folder]
set swing {}
foreach {side name} $outputs {
    dict set swing $side [swing_figures $folder $side $name [dict get $op op_$side]]
}

puts [format "gain_db = %.4g" $gain_db]
puts [format "gm_ms = %.4g" $gm_ms]
puts [format "ugf_mhz = %.4g" $ugf_mhz]
foreach {side name} $outputs {
    lassign [dict get $swing $side] low high
    puts [format "g%s_low_v = %.4g" $side $low]
    puts [format "g%s_high_v = %.4g" $side $high]
}
puts [format "idd_ua = %.4g" [dict get $op idd]]
