# Laret package index

package ifneeded laret 0.1 [list apply {{dir} {
    foreach file {util.tcl routing.tcl rows.tcl guard_ring.tcl cascode_mirror.tcl rppd_string.tcl diff_pair.tcl cmim_array.tcl device_row.tcl} {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide laret 0.1
}} $dir]
