# Mirror test cell with three outputs

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_mirror_multi: drawing"
load laret_mirror_multi
box values 0 0 0 0

# Draw the 2:2:1:3 mirror with its cascode row
set outline [laret::cascode_mirror {type n w 2 l 1 lc 1 ratio 2:2:1:3}]
puts "laret_mirror_multi: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_mirror_multi.gds
puts "laret_mirror_multi: wrote build/gds/laret_mirror_multi.gds"
quit -noprompt
