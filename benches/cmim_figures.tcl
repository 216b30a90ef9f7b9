# MIM array bench figures

source [file join [file dirname [info script]] figures_common.tcl]

# Parse the arguments
lassign [run_arguments {DIR folder}] folder
set log [read_text [file join $folder run.log]]
foreach name {c_nominal c_array c_half_a c_half_b} {
    set $name [logged $log $name]
    if {[set $name] <= 0} {
        fail "$name is [set $name] in run.log"
    }
}

# Check that each half was driven alone, 40 % to 60 % of the whole array
foreach name {c_half_a c_half_b} {
    set share [expr {[set $name] / $c_array}]
    if {$share < 0.4 || $share > 0.6} {
        fail [format "%s is %.4g of c_array, not 0.4 to 0.6" $name $share]
    }
}

# Array against nominal, and half A against half B
set value [expr {100 * abs($c_array / $c_nominal - 1)}]
set ratio [expr {100 * abs($c_half_a / $c_half_b - 1)}]
puts [format "cmim: %.6g F against %.6g F nominal, halves %.6g F and %.6g F" \
    $c_array $c_nominal $c_half_a $c_half_b]
puts [format "c_error_pct = %.4g" $value]
puts [format "ratio_err_pct = %.4g" $ratio]
