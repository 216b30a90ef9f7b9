# Pair test cell, type p

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_pair_p: drawing"
load laret_pair_p
box values 0 0 0 0

# Draw the PMOS pair in its own NWell, the ring labelled as the well net
set outline [laret::diff_pair {type p w 20 l 0.5 fingers 4 label B}]
puts "laret_pair_p: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_pair_p.gds
puts "laret_pair_p: wrote build/gds/laret_pair_p.gds"
quit -noprompt
