# Layout picture script

set script doc/images/layout_picture.py
set work build/tests/pictures
file delete -force $work
file mkdir $work

# Draw a picture of a built cell
set png [file join $work laret_ring_p.png]
lassign [run klayout -zz -r $script -rd gds=build/gds/laret_ring_p.gds -rd png=$png] status output
report "layout picture of laret_ring_p is written" [expr {$status == 0 && [file size $png] > 0}] "(exit $status: $output)"

# Refuse a missing GDS and missing arguments
lassign [run klayout -zz -r $script -rd gds=[file join $work none.gds] -rd png=[file join $work none.png]] status output
report "layout picture of a missing GDS fails" [expr {$status != 0 && [string match "*missing*" $output]}] "(exit $status: $output)"
lassign [run klayout -zz -r $script] status output
report "layout picture without arguments fails" [expr {$status != 0 && [string match "*give -rd gds*" $output]}] "(exit $status: $output)"
