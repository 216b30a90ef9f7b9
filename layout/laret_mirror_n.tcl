# Mirror test cell, type n

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_mirror_n: drawing"
load laret_mirror_n
box values 0 0 0 0

# Draw the 1:4 cascode mirror with its ring
set outline [laret::cascode_mirror {type n w 12 l 2 ratio 4 lc 1}]
puts "laret_mirror_n: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_mirror_n.gds
puts "laret_mirror_n: wrote build/gds/laret_mirror_n.gds"
quit -noprompt
