# String test cell

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_string: drawing"
load laret_string
box values 0 0 0 0

# Draw eight units with every join a pin
set outline [laret::rppd_string {w 0.5 l 16 units 8 taps {1 2 3 4 5 6 7}}]
puts "laret_string: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_string.gds
puts "laret_string: wrote build/gds/laret_string.gds"
quit -noprompt
