# Crossing runs outside CI

# Write a deck into a fresh folder beside the kit's .spiceinit, run it and its
# figures script, and return the script's output. A failed step raises an
# error that names the step.
proc run_crossing {folder name deck figures} {
    global env
    file delete -force $folder
    file mkdir $folder
    file copy $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set handle [open $folder/$name.spice w]
    puts -nonewline $handle $deck
    close $handle

    # Run the deck, then its figures script on the folder
    if {[catch {exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b $name.spice > run.log 2>&1"}]} {
        error "ngspice failed, see $folder/run.log"
    }
    if {[catch {exec tclsh {*}$figures} output]} {
        error "[file tail [lindex $figures 0]] failed: $output"
    }
    return $output
}
