# MIM array test cell

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_cmim: drawing"
load laret_cmim
box values 0 0 0 0

# Draw two halves of eight 30 um units in a ring of dummies
set outline [laret::cmim_array {w 30 l 30 rows 4 columns 4}]
puts "laret_cmim: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_cmim.gds
puts "laret_cmim: wrote build/gds/laret_cmim.gds"
quit -noprompt
