# Mirror bench figures

source [file join [file dirname [info script]] figures_common.tcl]

# read one sweep and check its range
proc worst_error {path vdd} {
    set text [read_text $path]

    set worst -1.0
    set previous ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "cannot parse line '$line' in $path"
        }
        lassign $fields voltage error
        set voltage [number $voltage $path]
        set error [number $error $path]
        if {$previous ne "" && ($voltage <= $previous || $voltage - $previous > 0.011)} {
            fail "sweep in $path is not in 10 mV steps near $voltage V"
        }
        if {$previous eq ""} {
            set first $voltage
        }
        set previous $voltage
        if {$error > $worst} {
            set worst $error
        }
    }

    # The bench must reach both ends to within 1 mV.
    if {$first > 0.501 || $previous < $vdd - 0.501} {
        fail [format "%s covers %g V to %g V, not 0.5 V to %g V" $path $first $previous [expr {$vdd - 0.5}]]
    }
    puts [format "%s: %d points from %g V to %g V, worst %.4g %%" $path [llength [split $text \n]] $first $previous $worst]
    return $worst
}

# read a resistance, which must be positive
proc logged_resistance {log name} {
    set value [logged $log $name]
    if {$value <= 0} {
        fail "$name is $value in run.log"
    }
    return $value
}

# parse the arguments
lassign [run_arguments {DIR folder VDD VDD}] folder vdd
set vdd [number $vdd "the supply"]

# ratio error over both mirrors
set worst 0.0
foreach name {mirror_n mirror_p} {
    set worst [expr {max($worst, [worst_error [file join $folder $name.dat] $vdd])}]
}

# output resistance from the deck's log
set log [read_text [file join $folder run.log]]
set rout [expr {min([logged_resistance $log rout_n_mohm], [logged_resistance $log rout_p_mohm])}]

puts [format "ratio_err_pct = %.4g" $worst]
puts [format "rout_mohm = %.4g" $rout]
