# String bench figures

source [file join [file dirname [info script]] figures_common.tcl]

# Parse the arguments
lassign [run_arguments {DIR folder VDD VDD}] folder vdd
set vdd [number $vdd "the supply"]
set log [read_text [file join $folder run.log]]
foreach name {v_end v_middle i_string r_nominal} {
    set $name [logged $log $name]
}

# Check that the whole string was driven from the supply, to 1 mV
if {abs($v_end - $vdd) > 0.001 + 1e-12} {
    fail [format "v_end is %g V, not the supply %g V" $v_end $vdd]
}
if {$v_middle <= 0 || $v_middle >= $v_end} {
    fail [format "v_middle is %g V, outside 0 to %g V" $v_middle $v_end]
}
foreach name {i_string r_nominal} {
    if {[set $name] <= 0} {
        fail "$name is [set $name] in run.log"
    }
}

# Middle tap against half the string, and string against nominal
set ratio [expr {100 * abs(2 * $v_middle / $v_end - 1)}]
set resistance [expr {$v_end / $i_string}]
set value [expr {100 * abs($resistance / $r_nominal - 1)}]
puts [format "string: %.6g V across %.6g Ohm, nominal %.6g Ohm" $v_end $resistance $r_nominal]
puts [format "ratio_err_pct = %.4g" $ratio]
puts [format "r_error_pct = %.4g" $value]
