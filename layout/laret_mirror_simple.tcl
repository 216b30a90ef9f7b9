# Mirror test cell without cascode

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_mirror_simple: drawing"
load laret_mirror_simple
box values 0 0 0 0

# Draw the 2:1 mirror, 2 x 10 um to 1 x 11 um, with a named ring
set outline [laret::cascode_mirror {type n w 10 l 0.45 ratio 2:1 wout 11 cascode 0 ring_name M3M4}]
puts "laret_mirror_simple: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_mirror_simple.gds
puts "laret_mirror_simple: wrote build/gds/laret_mirror_simple.gds"
quit -noprompt
