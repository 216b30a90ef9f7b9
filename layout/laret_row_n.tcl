# Device row test cell

lappend auto_path [file normalize lib]
package require laret

# Open the cell
puts "laret_row_n: drawing"
load laret_row_n
box values 0 0 0 0

# Draw two fingers, a diode, a device with both sides tracked and one gated by the rail
set outline [laret::device_row {type n ports {A B C D VSS} devices {
    {name MA w 2 l 1 fingers 2 gate A source VSS drain B}
    {name MB w 1 l 2 gate C source VSS drain C}
    {name MC w 4 l 0.45 gate B source A drain D}
    {name MD w 1 l 1 gate VSS source D drain VSS}
}}]
puts "laret_row_n: outline $outline"

# Write the layout
file mkdir build/gds
gds write build/gds/laret_row_n.gds
puts "laret_row_n: wrote build/gds/laret_row_n.gds"
quit -noprompt
