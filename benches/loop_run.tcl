# Buffer loop gains and VCMIN step

source [file join [file dirname [info script]] loop_lib.tcl]

proc fail {message} {
    puts stderr "loop_run: $message"
    exit 1
}

# Read the run's settings
foreach name {HEADER NETLIST DIR} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set"
    }
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "the given corner"}]
foreach path [list $header $netlist] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}
if {[catch {cd $env(SIGNOFF_DIR)} message]} {
    fail $message
}

# Break both loops in a copy of the netlist
set handle [open $netlist]
set text [read $handle]
close $handle
if {[catch {loop::break_netlist $text} result]} {
    fail "cannot break the loops in $netlist: $result"
}
lassign $result broken edits
loop::write loop_netlist.spice $broken
puts "loop_run: $edits edits in loop_netlist.spice at $corner"

# Run both injections
puts "loop_run: differential and common-mode injections"
if {[catch {loop::margins $header [file normalize loop_netlist.spice]} margins]} {
    fail $margins
}
foreach mode {dm cm} {
    lassign [dict get $margins $mode] low crossing margin
    puts [format "loop_run: %s loop gain %.1f dB, crossing %.4g MHz, margin %.2f degrees" \
        $mode [expr {20 * log10($low)}] [expr {$crossing / 1e6}] $margin]
}

# Step VCMIN on the netlist as given
puts "loop_run: 10 mV step on VCMIN"
if {[catch {loop::step $header $netlist} step]} {
    fail $step
}

# Print the figures
foreach mode {dm cm} {
    lassign [dict get $margins $mode] low crossing margin
    puts [format "gain_%s_db = %.4g" $mode [expr {20 * log10($low)}]]
    puts [format "fc_%s_mhz = %.4g" $mode [expr {$crossing / 1e6}]]
    puts [format "pm_%s_deg = %.4g" $mode $margin]
}
puts [format "step_pp_uv = %.4g" [expr {[dict get $step pp] * 1e6}]]
puts [format "step_ring_uv = %.4g" [expr {[dict get $step ring] * 1e6}]]
puts [format "step_mid_overshoot_pct = %.3f" [dict get $step overshoot]]
