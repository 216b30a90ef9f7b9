# Pair test cell, type n

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_pair_n: drawing"
load laret_pair_n
box values 0 0 0 0

# Draw the NMOS pair in a substrate ring
set outline [laret::diff_pair {type n w 5 l 1 fingers 4}]
puts "laret_pair_n: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_pair_n.gds
puts "laret_pair_n: wrote build/gds/laret_pair_n.gds"
quit -noprompt
