# Laret cap_cmim array

namespace eval laret {}

proc laret::cmim_array_defaults {} {
    return {w "" l "" rows "" columns "" dummies 1 label VSS origin {0 0}}
}

proc laret::cmim_array_check {params} {
    set p [merge_params cmim_array [cmim_array_defaults] {w l rows columns} $params]

    # Check the unit size against the kit's MIM range
    set low [rule cmim_min]
    set high [rule cmim_max]
    foreach key {w l} {
        set value [dict get $p $key]
        if {![is_number $value] || $value < $low - 1e-9 || $value > $high + 1e-9} {
            fail cmim_array $key "must be a number from $low to $high"
        }
        # Keep half a side on the 5 nm grid, because the generator draws
        # every plate about its centre.
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            fail cmim_array $key "must be a multiple of 0.01"
        }
    }

    # Every row and every column holds as many units of A as of B
    foreach key {rows columns} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 2 || $value % 2} {
            fail cmim_array $key "must be an even whole number of 2 or more"
        }
        dict set p $key [expr {$value}]
    }

    set dummies [dict get $p dummies]
    if {$dummies ni {0 1}} {
        fail cmim_array dummies "must be 0 or 1"
    }

    set label [dict get $p label]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$} $label]} {
        fail cmim_array label "must be a net name without spaces"
    }
    if {$label in {TA BA TB BB}} {
        fail cmim_array label "must differ from the ports TA BA TB BB"
    }

    check_origin cmim_array [dict get $p origin]
    return $p
}

# Half of the array that a unit belongs to: row 0 reads A B B A A B B A ...,
# and each row is the one below with A and B exchanged
proc laret::cmim_array_side {row column} {
    set side [expr {$column % 4 == 0 || $column % 4 == 3 ? "A" : "B"}]
    if {$row % 2} {
        set side [expr {$side eq "A" ? "B" : "A"}]
    }
    return $side
}

# Place one cap_cmim unit from the kit generator, Metal5 plate at x y, and flatten it
proc laret::cmim_unit {w l x y} {
    # Leave the generator's guard ring off, because it would turn the unit
    # into a cap_rfcmim.
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 \
        guard 0 doports 0]
    set plate [expr {2 * [rule cmim_plate]}]
    set expected [list [expr {$w + $plate}] [expr {$l + $plate}]]
    set use [place_generated $cell $x $y $expected]
    flatten -doinplace $use
}

# Tie two neighbouring dummies on Metal5 and TopMetal1, with one TopVia1 between
proc laret::cmim_tie {x0 y0 x1 y1 direction} {
    set half [expr {[rule cmim_strap] / 2.0}]
    set plate [rule cmim_plate]
    set reach [expr {$plate + [rule cmim_top_inset]}]
    if {$direction eq "x"} {
        set y [expr {($y0 + $y1) / 2.0}]
        paint_rect metal5 [list [expr {$x0 - $plate}] [expr {$y - $half}] \
            [expr {$x1 + $plate}] [expr {$y + $half}]]
        paint_rect metal6 [list [expr {$x0 - $reach}] [expr {$y - $half}] \
            [expr {$x1 + $reach}] [expr {$y + $half}]]
        set x [expr {($x0 + $x1) / 2.0}]
    } else {
        set x [expr {($x0 + $x1) / 2.0}]
        paint_rect metal5 [list [expr {$x - $half}] [expr {$y0 - $plate}] \
            [expr {$x + $half}] [expr {$y1 + $plate}]]
        paint_rect metal6 [list [expr {$x - $half}] [expr {$y0 - $reach}] \
            [expr {$x + $half}] [expr {$y1 + $reach}]]
        set y [expr {($y0 + $y1) / 2.0}]
    }
    set via [expr {[rule topvia1_pad] / 2.0}]
    paint_rect via5 [list [expr {$x - $via}] [expr {$y - $via}] \
        [expr {$x + $via}] [expr {$y + $via}]]
    return [list $x $y]
}

# Place the columns, the rows and the channels of a checked array
proc laret::cmim_array_frame {p} {
    dict with p {}
    lassign $origin ox oy
    set plate [rule cmim_plate]
    set width [expr {$w + 2 * $plate}]
    set height [expr {$l + 2 * $plate}]
    set space [rule cmim_m5_space]
    set m5 [rule cmim_m5_bus]
    set tm1 [rule cmim_tm1_bus]
    set gap [rule cmim_layer_gap]
    set edge [rule cmim_tm1_edge]

    # Size the column channels for four buses, B on the left and A on the
    # right, and the lanes between rows for the collectors
    set channel [expr {2 * ($space + $m5 + $gap + $tm1) + [rule cmim_tm1_space]}]
    set lane [expr {$edge + $tm1 + $gap + $m5 + $space}]
    set pitch_x [expr {$width + $channel}]
    set pitch_y [expr {$height + $lane}]

    # Place the columns and rows, a dummy column and row at each side
    set xs {}
    for {set column 0} {$column <= $columns} {incr column} {
        lappend xs [expr {$ox + $dummies * $width + $channel + $column * $pitch_x}]
    }
    set ys {}
    for {set row 0} {$row <= $rows} {incr row} {
        lappend ys [expr {$oy + $dummies * $height + $lane + $row * $pitch_y}]
    }
    set urx [expr {$ox + 2 * $dummies * $width + ($columns + 1) * $channel + $columns * $width}]
    set ury [expr {$oy + 2 * $dummies * $height + ($rows + 1) * $lane + $rows * $height}]

    set frame {}
    foreach name {ox oy plate width height space m5 tm1 gap edge channel lane xs ys urx ury} {
        dict set frame $name [set $name]
    }
    return $frame
}

proc laret::cmim_array_extent {p} {
    set frame [cmim_array_frame $p]
    return [lmap key {ox oy urx ury} {snap [dict get $frame $key]}]
}

proc laret::cmim_array_draw {p} {
    dict with p {}
    set frame [cmim_array_frame $p]
    dict with frame {}

    # Place the active units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            cmim_unit $w $l [lindex $xs $column] [lindex $ys $row]
        }
    }

    # Place the buses of both halves in every column channel
    set bottom [lindex $ys 0]
    set top [expr {[lindex $ys end] - $lane}]
    set buses [dict create]
    for {set k 0} {$k <= $columns} {incr k} {
        set right [lindex $xs $k]
        set left [expr {$right - $channel}]
        if {$k < $columns} {
            dict lappend buses A [list \
                [expr {$right - $space - $m5}] [expr {$right - $space}] \
                [expr {$right - $space - $m5 - $gap - $tm1}] [expr {$right - $space - $m5 - $gap}]]
        }
        if {$k > 0} {
            dict lappend buses B [list \
                [expr {$left + $space}] [expr {$left + $space + $m5}] \
                [expr {$left + $space + $m5 + $gap}] [expr {$left + $space + $m5 + $gap + $tm1}]]
        }
    }

    # Stack the collectors of A under row 0 and of B over the last row
    set collectors [dict create \
        A [list [expr {$bottom - $space - $m5}] [expr {$bottom - $space}] \
            [expr {$bottom - $lane + $edge}] [expr {$bottom - $lane + $edge + $tm1}]] \
        B [list [expr {$top + $space}] [expr {$top + $space + $m5}] \
            [expr {$top + $lane - $edge - $tm1}] [expr {$top + $lane - $edge}]]]

    # Run every bus over the whole array into its own collector
    foreach side {A B} {
        lassign [dict get $collectors $side] m5_low m5_high tm1_low tm1_high
        foreach bus [dict get $buses $side] {
            lassign $bus m5_x0 m5_x1 tm1_x0 tm1_x1
            if {$side eq "A"} {
                paint_rect metal5 [list $m5_x0 $m5_low $m5_x1 $top]
                paint_rect metal6 [list $tm1_x0 $tm1_low $tm1_x1 $top]
            } else {
                paint_rect metal5 [list $m5_x0 $bottom $m5_x1 $m5_high]
                paint_rect metal6 [list $tm1_x0 $bottom $tm1_x1 $tm1_high]
            }
        }
        set first [lindex [dict get $buses $side] 0]
        set last [lindex [dict get $buses $side] end]
        set m5_rect [list [lindex $first 0] $m5_low [lindex $last 1] $m5_high]
        set tm1_rect [list [lindex $first 2] $tm1_low [lindex $last 3] $tm1_high]
        paint_rect metal5 $m5_rect
        paint_rect metal6 $tm1_rect
        dict set pins B$side [list metal5 $m5_rect]
        dict set pins T$side [list metal6 $tm1_rect]
    }

    # Take each unit to the buses at its side, A to the left and B to the right
    set tab [expr {$tm1 / 2.0}]
    set reach [expr {$plate + [rule cmim_top_inset]}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [lindex $ys $row]
        set middle [expr {$y + $height / 2.0}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [lindex $xs $column]
            if {[cmim_array_side $row $column] eq "A"} {
                lassign [lindex [dict get $buses A] $column] m5_x0 - tm1_x0
                paint_rect metal5 [list $m5_x0 $y $x [expr {$y + $height}]]
                paint_rect metal6 [list $tm1_x0 [expr {$middle - $tab}] \
                    [expr {$x + $reach}] [expr {$middle + $tab}]]
            } else {
                lassign [lindex [dict get $buses B] $column] - m5_x1 - tm1_x1
                paint_rect metal5 [list [expr {$x + $width}] $y $m5_x1 [expr {$y + $height}]]
                paint_rect metal6 [list [expr {$x + $width - $reach}] [expr {$middle - $tab}] \
                    $tm1_x1 [expr {$middle + $tab}]]
            }
        }
    }

    # Draw the dummy ring and tie both plates of every dummy to the label
    if {$dummies} {
        set ring_x [concat $ox $xs]
        set ring_y [concat $oy $ys]
        set places {}
        foreach x $ring_x {
            lappend places [list $x $oy] [list $x [lindex $ring_y end]]
        }
        foreach y [lrange $ring_y 1 end-1] {
            lappend places [list $ox $y] [list [lindex $ring_x end] $y]
        }
        foreach place $places {
            cmim_unit $w $l {*}$place
        }
        set ties {}
        foreach y [list $oy [lindex $ring_y end]] {
            foreach x0 [lrange $ring_x 0 end-1] x1 [lrange $ring_x 1 end] {
                lappend ties [cmim_tie [expr {$x0 + $width}] $y $x1 [expr {$y + $height}] x]
            }
        }
        foreach x [list $ox [lindex $ring_x end]] {
            foreach y0 [lrange $ring_y 0 end-1] y1 [lrange $ring_y 1 end] {
                lappend ties [cmim_tie $x [expr {$y0 + $height}] [expr {$x + $width}] $y1 y]
            }
        }
        lassign [lindex $ties 0] x y
        set half [expr {[rule cmim_strap] / 2.0}]
        dict set pins $label [list metal6 [list [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]]]
    }

    # Label the pins
    dict for {name pin} $pins {
        lassign $pin layer rect
        port_label $name $layer $rect
    }

    return [cmim_array_extent $p]
}

proc laret::cmim_array {params} {
    set p [cmim_array_check $params]
    return [cmim_array_draw $p]
}
