# Buffer accuracy figures

source [file join [file dirname [info script]] figures_common.tcl]
source [file join [file dirname [info script]] wrdata_tables.tcl]

# Parse the arguments
lassign [run_arguments {DIR folder}] folder

# Read the operating point
check_log $folder
set log [read_text [file join $folder run.log]]
foreach name {vrefp vrefn vrefin_pin vrefin_source vcmin_pin irefin} {
    set $name [logged $log $name]
}

# Take both errors against the pins, VREFIN after its driver's resistance
set vref_offset [expr {$vrefp - $vrefn - $vrefin_pin}]
set vcm_offset [expr {($vrefp + $vrefn) / 2 - $vcmin_pin}]
puts [format "REFP %.6f V, REFN %.6f V, VREFIN %.6f V at the pin (%.6f V at the source), VCMIN %.6f V" \
    $vrefp $vrefn $vrefin_pin $vrefin_source $vcmin_pin]

# Print the figures
puts [format "vref_offset_mv = %.5g" [expr {$vref_offset * 1e3}]]
puts [format "vcm_offset_mv = %.5g" [expr {$vcm_offset * 1e3}]]
puts [format "vref_error_mv = %.5g" [expr {abs($vref_offset) * 1e3}]]
puts [format "vcm_error_mv = %.5g" [expr {abs($vcm_offset) * 1e3}]]
puts [format "vrefin_rise_mv = %.5g" [expr {($vrefin_pin - $vrefin_source) * 1e3}]]
puts [format "vrefin_ua = %.5g" [expr {$irefin * 1e6}]]
