# Follower operating-point decks

namespace eval follower {
    # output voltage, gate start, reference-current element and IFIX source of each cell
    variable cells {
        refbuf_efn {out 1.3 gate 2.3 ibias "Ib ib 0 DC" source MB1}
        refbuf_efp {out 2.0 gate 1.1 ibias "Ib vdd ib DC" source MB3}
    }
    variable corners {
        tt          {process tt vdd 3.3 temp 27}
        ss_3v0_hot  {process ss vdd 3.0 temp 125}
        ss_3v0_cold {process ss vdd 3.0 temp -40}
        ss_3v6_hot  {process ss vdd 3.6 temp 125}
        ff_3v6_hot  {process ff vdd 3.6 temp 125}
        ff_3v6_cold {process ff vdd 3.6 temp -40}
    }
    variable quantities {ids gm gmb gds vds vdss cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb
        cbg cbd cbs cbb cgsol cgdol cjd cjs}
}

proc follower::params {text} {
    set result {}
    foreach pair $text {
        lassign [split $pair =] key value
        dict set result $key $value
    }
    return $result
}

# Read the kit devices of a subcircuit: terminals, model and total width in um
proc follower::read_devices {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> name d g s b model rest]} {
            set values [params $rest]
            set width [expr {double([string trimright [dict get $values w] u]) * [dict get $values m]}]
            dict set devices [string toupper $name] \
                [dict create d $d g $g s $s b $b model $model width $width]
        }
    }
    if {!$inside || [dict size $devices] == 0} {
        error "no kit devices of $cell in $path"
    }
    return $devices
}

# Write a deck that holds OUT at its voltage and servos the gate to zero output current
proc follower::op_deck {path cell netlist devices corner scale {tail {}}} {
    variable cells
    variable corners
    variable quantities
    set setup [dict get $cells $cell]
    set where [dict get $corners $corner]
    set deck [list "Follower operating point of $cell at $corner" \
        ".lib cornerMOShv.lib mos_[dict get $where process]" ".temp [dict get $where temp]" \
        ".include $netlist" "Vdd vdd 0 [dict get $where vdd]" \
        "[dict get $setup ibias] [expr {10e-6 * $scale}]" \
        "xdut vdd 0 vg ib out $cell" "Vout out 0 [dict get $setup out]" \
        "Vbase vbase 0 [dict get $setup gate]" "Hserv vs vbase Vout -1e4" \
        "Rhold vs vh 1meg" "Chold vh 0 1u" "Vac vg vh dc 0" {*}$tail \
        ".control" "set num_threads=1" "op" "let iout = i(vout)" "print iout" \
        "let vgate = v(vg)" "print vgate" "let ivdd = -i(vdd)" "print ivdd"]
    foreach name [dict keys $devices] {
        set inner [string map {sg13_hv_ nsg13_hv_} [dict get $devices $name model]]
        foreach quantity $quantities {
            set vector [string tolower ${name}_$quantity]
            lappend deck "let $vector = @n.xdut.x[string tolower $name].$inner\[$quantity\]" "print $vector"
        }
    }
    return $deck
}

# Run a deck in its folder and return every printed number
proc follower::run_deck {path lines} {
    set handle [open $path w]
    puts $handle [join [concat $lines {.endc .end}] \n]
    close $handle
    set folder [file dirname $path]
    set name [file rootname [file tail $path]]
    if {![file exists $folder/.spiceinit]} {
        file copy $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    }
    set status [catch {exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b $name.sp > $name.log 2> $name.err"}]
    if {$status} {
        error "ngspice failed on $path"
    }
    set handle [open $folder/$name.log]
    set log [read $handle]
    close $handle
    set printed {}
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set printed $name $value
        }
    }
    return $printed
}

# Take one device quantity, or stop naming what is missing
proc follower::value {printed device quantity} {
    set name [string tolower ${device}_$quantity]
    if {![dict exists $printed $name]} {
        error "no $name in the operating point"
    }
    return [dict get $printed $name]
}

# Capacitance from one device to everything outside a node
proc follower::node_capacitance {printed name device node} {
    set inside {}
    foreach terminal {d g s b} {
        if {[dict get $device $terminal] eq $node} {
            lappend inside $terminal
        }
    }
    set total 0.0
    foreach t $inside {
        set total [expr {$total + [value $printed $name c$t$t]}]
        foreach u $inside {
            if {$u ne $t} {
                set total [expr {$total - [value $printed $name c$t$u]}]
            }
        }
    }
    foreach {a b overlap} {g s cgsol g d cgdol d b cjd s b cjs} {
        if {(($a in $inside) + ($b in $inside)) == 1} {
            set total [expr {$total + [value $printed $name $overlap]}]
        }
    }
    return $total
}

# Time constant of a chain node, set by its diode-connected device
proc follower::node_tau {printed devices node diode} {
    set capacitance 0.0
    dict for {name device} $devices {
        set capacitance [expr {$capacitance + [node_capacitance $printed $name $device $node]}]
    }
    set conductance [expr {[value $printed $diode gm] + [value $printed $diode gds]}]
    return [list [expr {$capacitance / $conductance}] $capacitance $conductance]
}
