# Mirror test cell, type p

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_mirror_p: drawing"
load laret_mirror_p
box values 0 0 0 0

# Draw the 1:4 cascode mirror with its ring
set outline [laret::cascode_mirror {type p w 12 l 1 ratio 4 lc 1}]
puts "laret_mirror_p: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_mirror_p.gds
puts "laret_mirror_p: wrote build/gds/laret_mirror_p.gds"
quit -noprompt
