# Ring test cell, PMOS in ntap

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_ring_n: drawing"
load laret_ring_n
box values 0 0 0 0

# Place the transistor with its gate contact on top
set device [laret::finger p 1 0.45 top 0 0]

# Bring drain and source down, gate up
laret::strip_to $device left -0.8
laret::strip_to $device right -0.8
lassign [dict get $device pad] gate_x0 gate_y0 gate_x1 gate_y1
laret::paint_rect metal1 [list $gate_x0 $gate_y0 $gate_x1 1.7]

# Label the device pins
foreach {pin side} {D left S right} {
    set x [dict get $device $side]
    laret::port_label $pin metal1 [list [expr {$x - 0.1}] -0.8 [expr {$x + 0.1}] -0.5]
}
laret::port_label G metal1 [list $gate_x0 1.4 $gate_x1 1.7]

# Surround it with the ring that ties the body
set outline [laret::guard_ring {type ntap box {-0.8 -1.3 1.93 2.2} label VDD}]
puts "laret_ring_n: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_ring_n.gds
puts "laret_ring_n: wrote build/gds/laret_ring_n.gds"
quit -noprompt
