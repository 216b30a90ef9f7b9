# Guard-ring check

set check checks/guard_rings.py
set work build/tests/guard_rings
file delete -force $work
file mkdir $work
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
report "PYTHON_EXE names a Python" [expr {$python ne ""}] "(PYTHON_EXE is not set)"

# Compare the layer table with the kit's layer properties
set handle [open $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp]
set properties [read $handle]
close $handle
set kit {}
foreach {- block} [regexp -all -inline {<properties>(.*?)</properties>} $properties] {
    if {[regexp {<name>([^<]+)</name>} $block -> name] && [regexp {<source>(\d+)/(\d+)} $block -> layer datatype]} {
        dict set kit $name [list $layer $datatype]
    }
}
set rows 0
foreach line [read_lines checks/sg13g2_layers.txt] {
    set line [string trim [lindex [split $line #] 0]]
    if {$line eq ""} {
        continue
    }
    incr rows
    lassign $line name layer datatype
    set want [expr {[dict exists $kit $name] ? [dict get $kit $name] : "none"}]
    report "layer table gives $name as in the kit ($want)" [expr {$want eq [list $layer $datatype]}] "(table $layer $datatype)"
}
report "layer table lists 8 layers" [expr {$rows == 8}] "(got $rows)"

# Draw the test layouts
lassign [run $python tests/cases/guard_ring_cases.py $work] status output
report "guard-ring test layouts are written" [expr {$status == 0}] "(exit $status: $output)"

# Run the check on each layout and look for every expected line
set ptap {ptap ring at (-1.780 -1.780 3.460 3.780)}
set nmos {NMOS group 1 at (0.000 0.000 1.680 2.000)}
set pmos {PMOS group 2 at (8.000 0.000 9.680 2.000)}
set own {has no ptap ring of its own}
foreach {name expect lines} [list \
    two_groups 0 [list "$nmos is in its own $ptap named VSS" \
        "$pmos is in its own ntap ring at (6.000 -2.000 11.680 4.000) named VDD" \
        "2 of 2 MOS groups"] \
    two_groups_no_ptap 1 [list "$nmos $own" "$pmos is in its own ntap ring" "1 of 2 MOS groups"] \
    two_groups_no_ntap 1 [list "$nmos is in its own $ptap named VSS" "$pmos has no ntap ring of its own" \
        "1 of 2 MOS groups"] \
    opening_both 1 [list "$nmos $own" "0 of 1 MOS groups"] \
    opening_activ 1 [list "$nmos $own"] \
    opening_metal1 1 [list "$ptap is closed in Activ but not in Metal1" "$nmos $own"] \
    bare_side 1 [list "$ptap has no contact along the side from (2.680 3.000) to (2.680 -1.000)" "$nmos $own"] \
    one_contact_a_side 0 [list "$nmos is in its own $ptap" "1 of 1 MOS groups"] \
    wrong_type_nmos 1 [list "$nmos $own"] \
    wrong_type_pmos 1 [list "PMOS group 1 at (0.000 0.000 1.680 2.000) has no ntap ring of its own"] \
    wrong_type_inner 1 [list "$nmos $own, because the nearest, at (-3.780 -3.780 5.460 5.780),\
        also encloses the ring at (-2.000 -2.000 3.680 4.000)"] \
    nested 0 [list "NMOS group 1 at (1.500 1.000 3.180 3.000) is in its own ptap ring at (-0.280 -0.780 4.960 4.780)" \
        "NMOS group 2 at (8.500 1.000 10.180 3.000) is in its own ptap ring at (6.720 -0.780 11.960 4.780)" \
        "2 of 2 MOS groups"] \
    nested_inner_removed 1 [list "NMOS group 1 at (1.500 1.000 3.180 3.000) is in its own ptap ring" \
        "NMOS group 2 at (8.500 1.000 10.180 3.000) $own, because the nearest, at (-1.780 -1.780 14.780 6.780),\
        also encloses the ring at (-0.280 -0.780 4.960 4.780)" "1 of 2 MOS groups"] \
    double_ring_inner_first 0 [list "$nmos is in its own $ptap"] \
    double_ring_outer_first 0 [list "$nmos is in its own $ptap"] \
    outer_ring_alone 0 [list "$nmos is in its own ptap ring at (-3.780 -3.780 5.460 5.780)"] \
    straddle 1 [list "MOS group 1 at (0.000 0.000 1.680 2.000) straddles the edge of NWell 31/0"] \
    no_taps 1 [list "$nmos $own" "no tap Activ in case"] \
    ring_only 1 [list "no MOS group in case"] \
    empty 1 [list "no MOS group in case"] \
] {
    lassign [run $python $check $work/$name.gds case] status output
    set absent {}
    foreach line $lines {
        if {[string first $line $output] < 0} {
            lappend absent $line
        }
    }
    set verdict [expr {$expect == 0 ? "passes" : "fails"}]
    report "guard rings $name $verdict with its lines" [expr {$status == $expect && $absent eq ""}] \
        "(exit $status, missing [join $absent { | }]: $output)"
}

# Pick the smaller of two holes in either order
set pick {
import sys
sys.path.insert(0, "checks")
import klayout.db as db
import guard_rings
small = ("small", db.Polygon(db.Box(0, 0, 10, 10)))
large = ("large", db.Polygon(db.Box(-5, -5, 20, 20)))
print(guard_rings.innermost([small, large])[0], guard_rings.innermost([large, small])[0])
}
lassign [run $python -B -c $pick] status output
report "guard rings pick the smaller hole in both orders" [expr {$status == 0 && $output eq "small small"}] \
    "(exit $status: $output)"

# Write layer maps with one wrong number, one missing layer and a garbled line
proc layer_map {path change} {
    set lines {}
    foreach line [read_lines checks/sg13g2_layers.txt] {
        set name [lindex $line 0]
        if {[dict exists $change $name]} {
            set line [dict get $change $name]
        }
        lappend lines $line
    }
    write_text $path "[join $lines \n]\n"
}
layer_map $work/activ_2.txt {Activ.drawing {Activ.drawing 2 0}}
layer_map $work/psd_15.txt {pSD.drawing {pSD.drawing 15 0}}
layer_map $work/gatpoly_99.txt {GatPoly.drawing {GatPoly.drawing 99 0}}
layer_map $work/cont_99.txt {Cont.drawing {Cont.drawing 99 0}}
layer_map $work/metal1_99.txt {Metal1.drawing {Metal1.drawing 99 0}}
layer_map $work/no_nwell.txt {NWell.drawing {}}
layer_map $work/garbled.txt {GatPoly.drawing {GatPoly.drawing five 0}}
write_text $work/garbled.gds "not a stream file\n"

# Refuse every input that the check cannot judge
set two $work/two_groups.gds
foreach {case command words} [list \
    "a missing file" [list $python $check $work/none.gds case] "cannot read $work/none.gds: no such file" \
    "a garbled file" [list $python $check $work/garbled.gds case] "cannot read $work/garbled.gds" \
    "a wrong top cell" [list $python $check $two laret_nocell] "has no cell laret_nocell" \
    "a layer map with Activ on 2/0" [list $python $check --layers $work/activ_2.txt $two case] \
        "no MOS group in case" \
    "a layer map with pSD on 15/0" [list $python $check --layers $work/psd_15.txt $two case] \
        "$nmos $own" \
    "a layer map with GatPoly on 99/0" [list $python $check --layers $work/gatpoly_99.txt $two case] \
        "no MOS group in case" \
    "a layer map with Cont on 99/0" [list $python $check --layers $work/cont_99.txt $two case] \
        "$nmos $own" \
    "a layer map with Metal1 on 99/0" [list $python $check --layers $work/metal1_99.txt $two case] \
        "$nmos $own" \
    "a layer map without NWell" [list $python $check --layers $work/no_nwell.txt $two case] \
        "lacks NWell.drawing" \
    "a garbled layer map" [list $python $check --layers $work/garbled.txt $two case] \
        "is not a known layer" \
    "a missing layer map" [list $python $check --layers $work/none.txt $two case] \
        "cannot read layer map $work/none.txt" \
    "a Python without KLayout" [list $python -S $check $two case] "no KLayout module" \
] {
    lassign [run {*}$command] status output
    report "guard rings fail on $case" [expr {$status == 1 && [string first $words $output] >= 0}] \
        "(exit $status: $output)"
}
lassign [run $python $check $two] status output
report "guard rings without a top cell fail with usage" [expr {$status == 2}] "(exit $status: $output)"

# Check every built cell through the make target
lassign [run make -s check-guard-rings] status output
report "make check-guard-rings passes on the built cells" [expr {$status == 0}] "(exit $status: $output)"
foreach gds [lsort [glob -nocomplain build/gds/*.gds]] {
    set cell [file rootname [file tail $gds]]
    if {[regexp -line "^$cell: (\\d+) of (\\d+) MOS groups have a guard ring of their own\$" $output -> good total]} {
        report "$cell: all $total MOS groups have their own ring" [expr {$good == $total && $total > 0}]
    } else {
        report "$cell is listed without transistors" \
            [expr {[string first "$cell: no transistors (PASSIVE_CELLS)" $output] >= 0}] "($output)"
    }
}

# Count the groups of the mirror, two rows of ratio + 3 fingers
set groups [regexp -all -line {^laret_mirror_n: NMOS group \d+ at .* is in its own ptap ring .* named VSS$} $output]
report "laret_mirror_n has 14 NMOS groups, each in the VSS ring" [expr {$groups == 14}] "(got $groups)"

# Find the ring name of the mirror without cascode beside its rail
set groups [regexp -all -line {^laret_mirror_simple: NMOS group \d+ at .* is in its own ptap ring .* named M3M4,VSS$} $output]
report "laret_mirror_simple has 5 NMOS groups, each in the ring named M3M4 and VSS" [expr {$groups == 5}] "(got $groups)"

# Refuse a missing tool and a passive cell that holds transistors
lassign [run make -s check-guard-rings PYTHON_EXE=] status output
report "make check-guard-rings fails without PYTHON_EXE" \
    [expr {$status != 0 && [string first "set PYTHON_EXE" $output] >= 0}] "(exit $status: $output)"
lassign [run make -s check-guard-rings "PASSIVE_CELLS=laret_string laret_ring_p"] status output
report "make check-guard-rings fails on a listed passive cell with transistors" \
    [expr {$status != 0 && [string first "laret_ring_p: listed in PASSIVE_CELLS" $output] >= 0}] \
    "(exit $status: $output)"
