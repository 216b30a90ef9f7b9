# OTA2 bench figures

source [file join [file dirname [info script]] figures_common.tcl]
source [file join [file dirname [info script]] wrdata_tables.tcl]
set start_vcms 2.45
set pull_from 0.1

# Gain from VCMIN to CMFB at the lowest frequency, and the first -3 dB point
proc ac_figures {folder} {
    set table [read_table $folder ota2_ac.dat {re im}]
    set path [dict get $table path]
    set frequencies [dict get $table scale]
    set re [lindex [dict get $table re] 0]
    set im [lindex [dict get $table im] 0]

    # The first point must lie well below the pole, where the gain is real.
    if {$re == 0 || abs($im) > 0.02 * abs($re)} {
        fail [format "the gain at %.4g Hz in %s is %.4g%+.4gj, not real to 2 %%" \
            [lindex $frequencies 0] $path $re $im]
    }
    set low [expr {hypot($re, $im)}]
    set level [expr {$low / sqrt(2)}]

    # Interpolate the first fall below the level on log frequency
    set previous ""
    foreach frequency $frequencies re_value [dict get $table re] im_value [dict get $table im] {
        set magnitude [expr {hypot($re_value, $im_value)}]
        if {$magnitude < $level} {
            lassign $previous f0 m0
            set share [expr {($m0 - $level) / ($m0 - $magnitude)}]
            set pole [expr {10 ** (log10($f0) + $share * (log10($frequency) - log10($f0)))}]
            puts [format "%s: gain %.4f at %.4g Hz, -3 dB at %.4g Hz" $path [expr {-$re}] \
                [lindex $frequencies 0] $pole]
            return [list [expr {-$re}] $pole]
        }
        set previous [list $frequency $magnitude]
    }
    fail [format "the gain in %s never falls 3 dB below %.4g up to %.4g Hz" $path $low [lindex $frequencies end]]
}

# CMFB over the VCMS sweep: its value at balance and at the start-up input,
# and its least rise above balance from pull_from above VCMIN to there
proc sweep_figures {folder vcmin balance} {
    set table [read_table $folder ota2_sweep.dat {cmfb}]
    set path [dict get $table path]
    set swept [value_at $table cmfb $vcmin]
    if {abs($swept - $balance) > 1e-3} {
        fail [format "CMFB is %.6g V at VCMS = VCMIN in %s and %.6g V at the balance point" $swept $path $balance]
    }
    set start [value_at $table cmfb $::start_vcms]
    set from [expr {$vcmin + $::pull_from}]
    if {$from >= $::start_vcms} {
        fail [format "VCMIN is %.4g V, which leaves no range below %.4g V" $vcmin $::start_vcms]
    }
    set least ""
    foreach point [window $table cmfb $from $::start_vcms] {
        set rise [expr {[lindex $point 1] - $balance}]
        if {$least eq "" || $rise < $least} {
            set least $rise
        }
    }
    puts [format "%s: CMFB %.4f V at VCMS = %.4g V, least rise %.2f mV from %.4g V" $path $start \
        $::start_vcms [expr {$least * 1e3}] $from]
    return [list $start $least]
}

# Parse the arguments
lassign [run_arguments {DIR folder}] folder

# Read the balance point from the run log
check_log $folder
set log [read_text [file join $folder run.log]]
foreach name {bal_vcmin bal_cmfb bal_idd bal_unit bal_finger} {
    set $name [logged $log $name]
}
foreach {name what} {bal_idd "supply current" bal_unit "sink unit current" bal_finger "diode finger current"} {
    if {[set $name] <= 0} {
        fail [format "the %s at balance is %.4g A" $what [set $name]]
    }
}
puts [format "balance: VCMIN %.4f V, CMFB %.4f V, supply %.2f uA" $bal_vcmin $bal_cmfb [expr {$bal_idd * 1e6}]]

# Compute every figure before printing any
lassign [ac_figures $folder] gain pole
lassign [sweep_figures $folder $bal_vcmin $bal_cmfb] start pull

puts [format "gain = %.4g" $gain]
puts [format "f3db_mhz = %.4g" [expr {$pole / 1e6}]]
puts [format "vcmfb_v = %.4g" $bal_cmfb]
puts [format "idiode_ua = %.4g" [expr {$bal_finger * 1e6}]]
puts [format "iunit_ua = %.4g" [expr {$bal_unit * 1e6}]]
puts [format "idd_ua = %.4g" [expr {$bal_idd * 1e6}]]
puts [format "vcmfb_start_v = %.4g" $start]
puts [format "pull_mv = %.4g" [expr {$pull * 1e3}]]
