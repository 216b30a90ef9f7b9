# Fault and study patches of the followers

set work build/tests/faults
file delete -force $work
file mkdir $work
set fault_patch tests/faults/halve_n_followers.patch
set study_patch tests/cases/halve_k_followers.patch
set follower_files {
    layout/refbuf_efn.tcl layout/refbuf_efp.tcl
    xschem/refbuf/refbuf_efn.sch xschem/refbuf/refbuf_efp.sch
}

# Copy the tracked files of the project into a new folder
proc copy_tracked {folder} {
    lassign [run git ls-files] status output
    if {$status != 0} {
        report "tracked files are copied to $folder" 0 "(git ls-files: exit $status: $output)"
        return
    }
    foreach path [split $output \n] {
        if {[file isfile $path]} {
            file mkdir [file join $folder [file dirname $path]]
            file copy $path [file join $folder $path]
        }
    }
}

# Apply a patch in a folder, and return the exit status, the output and the
# sorted files that patch named
proc apply_patch {folder patch args} {
    set saved [pwd]
    cd $folder
    lassign [run patch -p1 {*}$args -i [file join $saved $patch]] status output
    cd $saved
    set files {}
    foreach line [split $output \n] {
        if {[regexp {^(?:checking|patching) file (\S+)$} $line -> path]} {
            lappend files $path
        }
    }
    return [list $status $output [lsort $files]]
}

proc applies_cleanly {status output} {
    return [expr {$status == 0 && ![regexp {offset|fuzz|FAILED|Reversed|malformed} $output]}]
}

# Read the device lines of a netlist as a dict of name and the rest of the line
proc netlist_devices {path} {
    set devices {}
    foreach line [read_lines $path] {
        if {[regexp {^(X\S+)\s+(.*)$} $line -> name rest]} {
            dict set devices $name $rest
        }
    }
    return $devices
}

# Check the opening lines of both patches
set opening [lindex [read_lines $fault_patch] 0]
report "the n patch opens as a deliberate test bug" \
    [string match "Deliberate test bug:*" $opening] "($opening)"
set opening [lindex [read_lines $study_patch] 0]
report "the k patch opens as a study input and not a planted fault" \
    [string match "Study input*not a planted fault*" $opening] "($opening)"

# Try both patches on a fresh copy
set dry $work/dry
copy_tracked $dry
lassign [apply_patch $dry $fault_patch --dry-run] status output files
report "the n patch applies cleanly to a fresh copy" [applies_cleanly $status $output] "(exit $status: $output)"
report "the n patch touches exactly the four follower files" \
    [expr {$files eq [lsort $follower_files]}] "($files)"
lassign [apply_patch $dry $study_patch --dry-run] status output files
report "the k patch applies cleanly to a fresh copy" [applies_cleanly $status $output] "(exit $status: $output)"
report "the k patch touches exactly the two follower schematics" \
    [expr {$files eq [lsort [lsearch -all -inline $follower_files *.sch]]}] "($files)"

# Try the study patches of the simple followers
foreach patch [lsort [glob benches/studies/*.patch]] {
    lassign [apply_patch $dry $patch --dry-run] status output files
    report "[file tail $patch] applies cleanly to a fresh copy" [applies_cleanly $status $output] "(exit $status: $output)"
    report "[file tail $patch] touches exactly the two simple follower schematics" \
        [expr {$files eq {xschem/refbuf/refbuf_sfn.sch xschem/refbuf/refbuf_sfp.sch}}] "($files)"
}

# Refuse a missing and a garbled patch
lassign [apply_patch $dry tests/cases/no_such.patch --dry-run] status output
report "a missing patch file fails" \
    [expr {$status != 0 && [string first "No such file" $output] >= 0}] "(exit $status: $output)"
lassign [apply_patch $dry tests/cases/garbled_followers.patch --dry-run] status output
report "a garbled patch fails" \
    [expr {$status != 0 && [string first "malformed patch" $output] >= 0}] "(exit $status: $output)"

# Netlist the followers of a nominal and a patched copy
set nominal $work/nominal
set patched $work/patched
copy_tracked $nominal
copy_tracked $patched
lassign [apply_patch $patched $fault_patch] status output
report "the n patch applies to a copy" [applies_cleanly $status $output] "(exit $status: $output)"
foreach folder [list $nominal $patched] {
    lassign [run env PDK=ihp-sg13g2 make -C $folder --no-print-directory \
        build/netlist/refbuf_efn.spice build/netlist/refbuf_efp.spice] status output
    report "the followers of [file tail $folder] are netlisted" [expr {$status == 0}] "(exit $status: $output)"
}

# Compare the devices of each follower
foreach {cell bias} {
    refbuf_efn {XMB0 XMB1}
    refbuf_efp {XMB0 XMB1 XMB2 XMB3}
} {
    set before [netlist_devices $nominal/build/netlist/$cell.spice]
    set after [netlist_devices $patched/build/netlist/$cell.spice]
    if {![dict exists $before XM2] || ![dict exists $after XM2]} {
        report "$cell netlists hold M2" 0 "(nominal [dict keys $before], patched [dict keys $after])"
        continue
    }

    # Halve the nominal M2 by hand
    set old [dict get $before XM2]
    set expected ""
    if {[regexp {^(.*\mw=)([0-9.]+)(u.*)$} $old -> head width tail]} {
        set expected "$head[format %g [expr {$width / 2.0}]]$tail"
    }
    report "$cell M2 is halved in width, with its length, fingers and copies kept" \
        [expr {$expected ne "" && [dict get $after XM2] eq $expected}] \
        "(nominal $old, patched [dict get $after XM2])"

    set m7 [expr {[dict exists $after XM7] ? [dict get $after XM7] : "missing"}]
    report "$cell M7 is unchanged" [expr {[dict get $before XM7] eq $m7}] "(patched $m7)"
    set changed {}
    foreach name $bias {
        if {![dict exists $after $name] || [dict get $before $name] ne [dict get $after $name]} {
            lappend changed $name
        }
    }
    report "$cell IFIX source ([join [string map {X ""} $bias] {, }]) is unchanged" \
        [expr {[llength $changed] == 0}] "(changed $changed)"
    set others {}
    dict for {name line} $before {
        if {$name ne "XM2" && (![dict exists $after $name] || [dict get $after $name] ne $line)} {
            lappend others $name
        }
    }
    report "$cell has no other device changed" \
        [expr {[llength $others] == 0 && [dict size $before] == [dict size $after]}] "(changed $others)"
}
