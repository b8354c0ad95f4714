# geometry of the kit's device, in internal units of 5 nm
proc ermine::row_geometry {w l} {
    set wi [ermine::iu $w]
    set li [ermine::iu $l]
    return [dict create \
        pitch [expr {$li + 76}] \
        diff_top [expr {-19 + $wi / 2}] \
        diff_bot [expr {-19 - $wi / 2}] \
        pad_half [expr {max(26, ($li - 8) / 2)}]]
}

# A rectangle given in row coordinates, placed at (cx, cy). With flip -1 the
# row is drawn upside down, gate contacts below and the stubs above.
proc ermine::row_rect {layer cx cy flip x0 y0 x1 y1} {
    set ya [expr {$cy + $flip * $y0}]
    set yb [expr {$cy + $flip * $y1}]
    ermine::rect $layer [expr {$cx + $x0}] [expr {min($ya, $yb)}] [expr {$cx + $x1}] [expr {max($ya, $yb)}]
}

# y of a Metal2 row in row coordinates: sd rows count down from the
# diffusion, gate rows count up from the gate pads
proc ermine::row_offsets {geometry bus_i} {
    dict with geometry {}
    set step [expr {$bus_i + 50}]
    return [dict create \
        sd [expr {$diff_bot + 14 - 60 - $bus_i / 2}] \
        gate [expr {$diff_top + 60 + 60 + $bus_i / 2}] \
        step $step]
}

# columns: net of each diffusion column, left to right, one more than the
# fingers. gates: net of each finger, or - for a dummy, which is strapped to
# the column at its end of the row. rows: net -> y of its Metal2 row in row
# coordinates. Returns net -> x of every Via1 placed, in parent coordinates.
proc ermine::row {device w l columns gates rows cx cy flip} {
    set geometry [ermine::row_geometry $w $l]
    dict with geometry {}
    set count [llength $gates]
    if {[llength $columns] != $count + 1} {
        error "row: [llength $columns] columns for $count fingers"
    }

    box values 0 0 0 0
    getcell $device child 0 0 parent $cx $cy
    set spans {}

    # sources and drains to their rows
    for {set column 0} {$column <= $count} {incr column} {
        set x [expr {int(round(($column - $count / 2.0) * $pitch))}]
        set net [lindex $columns $column]
        if {![dict exists $rows $net]} {
            continue
        }
        set y [dict get $rows $net]
        ermine::row_rect m1 $cx $cy $flip [expr {$x - 26}] [expr {$y - 30}] [expr {$x + 26}] [expr {$diff_bot + 20}]
        ermine::row_rect via1 $cx $cy $flip [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        dict lappend spans $net [expr {$cx + $x}]
    }

    # gates to their rows
    for {set finger 0} {$finger < $count} {incr finger} {
        set net [lindex $gates $finger]
        if {$net eq "-"} {
            continue
        }
        set x [expr {int(round(($finger - ($count - 1) / 2.0) * $pitch))}]
        set y [dict get $rows $net]
        ermine::row_rect m1 $cx $cy $flip [expr {$x - 26}] [expr {$diff_top + 28}] [expr {$x + 26}] [expr {$y + 30}]
        ermine::row_rect via1 $cx $cy $flip [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        dict lappend spans $net [expr {$cx + $x}]
    }

    # dummy gates strapped over their pads to the end column
    set left 0
    while {$left < $count && [lindex $gates $left] eq "-"} {
        incr left
    }
    set right 0
    while {$right < $count && [lindex $gates end-$right] eq "-"} {
        incr right
    }
    foreach {column finger} [list 0 [expr {$left - 1}] $count [expr {$count - $right}]] {
        if {$finger < 0 || $finger >= $count || [lindex $gates $finger] ne "-"} {
            continue
        }
        set xc [expr {int(round(($column - $count / 2.0) * $pitch))}]
        set xg [expr {int(round(($finger - ($count - 1) / 2.0) * $pitch))}]
        set x0 [expr {min($xc - 26, $xg - $pad_half)}]
        set x1 [expr {max($xc + 26, $xg + $pad_half)}]
        ermine::row_rect m1 $cx $cy $flip $x0 [expr {$diff_top + 28}] $x1 [expr {$diff_top + 60}]
        ermine::row_rect m1 $cx $cy $flip [expr {$xc - 26}] [expr {$diff_top - 14}] [expr {$xc + 26}] [expr {$diff_top + 60}]
    }
    return $spans
}

# a Metal2 bus over the Via1 cuts of one net, 30 beyond the outer cuts
proc ermine::bus {xs y bus_i {from ""} {to ""}} {
    set xs [lsort -integer $xs]
    set x0 [expr {$from eq "" ? [lindex $xs 0] - 30 : $from}]
    set x1 [expr {$to eq "" ? [lindex $xs end] + 30 : $to}]
    ermine::rect m2 $x0 [expr {$y - $bus_i / 2}] $x1 [expr {$y + $bus_i / 2}]
    return [list $x0 [expr {$y - $bus_i / 2}] $x1 [expr {$y + $bus_i / 2}]]
}

# a Via2 cut with its Metal3 pad
proc ermine::via2 {x y} {
    ermine::rect via2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc ermine::via3 {x y} {
    ermine::rect via3 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# finger width, length, dummies and bus width, common to every row generator,
# after ermine::parse
proc ermine::finger_check {name p} {
    set w [dict get $p w]
    set l [dict get $p l]
    if {$w < 0.15} {
        error "$name: w $w um is under the kit's minimum finger width of 0.15 um"
    }
    # narrower fingers get a dogbone diffusion from the kit's generator
    if {$w < 0.3} {
        error "$name: w $w um is under 0.3 um, where the kit's generator draws a dogbone that this row cannot share"
    }
    if {$l < 0.13} {
        error "$name: l $l um is under the kit's minimum length of 0.13 um"
    }
    foreach key {w l} {
        if {![ermine::on_grid [dict get $p $key] 0.01]} {
            error "$name: $key [dict get $p $key] um is off the 10 nm grid, so the row could not be centred on the 5 nm grid"
        }
    }
    if {[dict get $p dummies] < 0} {
        error "$name: dummies [dict get $p dummies] is negative"
    }
    if {[dict get $p bus] < 0.3 || ![ermine::on_grid [dict get $p bus] 0.01]} {
        error "$name: bus [dict get $p bus] um must be at least 0.3 um on the 10 nm grid"
    }
}

# the kit's device with one row of poly contacts, on top or at the bottom
proc ermine::kit_device {type w l count side} {
    set top [expr {$side eq "top"}]
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $count \
        guard 0 gate_ring 0 conn_gates 0 topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 0]
}

# A cell of one row of fingers over a bulk tap row. below: source and
# drain rows, nearest the devices first. above: gate rows, nearest first.
# straps: pairs of rows joined by Metal3 straps at both ends of the row, the
# first pair outermost, so the cell stays a mirror image of itself. Returns
# the cell's size, the centre of the row and a terminal on every row.
proc ermine::row_cell {type w l bus columns gates below above straps} {
    set count [llength $gates]
    set pmos [expr {$type eq "sg13_lv_pmos"}]
    set device [ermine::kit_device $type $w $l $count top]
    set geometry [ermine::row_geometry $w $l]
    set bus_i [ermine::iu $bus]
    set offsets [ermine::row_offsets $geometry $bus_i]
    set step [dict get $offsets step]
    set rows {}
    foreach net $below index [lsearch -all $below *] {
        dict set rows $net [expr {[dict get $offsets sd] - $index * $step}]
    }
    foreach net $above index [lsearch -all $above *] {
        dict set rows $net [expr {[dict get $offsets gate] + $index * $step}]
    }
    set half_row [expr {$count * [dict get $geometry pitch] / 2}]

    # n-well margin of a pMOS row, room for the straps
    set well [expr {$pmos ? 62 : 0}]
    set strap_count [expr {[llength $straps] / 2}]
    set margin [expr {$strap_count > 0 ? 120 * $strap_count - 30 : 0}]
    set tap_height 100
    set tap_space 60
    set ox [expr {$well + $margin + $half_row + 30}]
    set oy [expr {-([dict get $rows [lindex $below end]] - $bus_i / 2) + $tap_height + $tap_space + $well}]
    set width [expr {2 * $ox}]
    set height [expr {$oy + [dict get $rows [lindex $above end]] + $bus_i / 2}]

    # bulk tap row under the buses
    if {$pmos} {
        ermine::rect nwell 0 0 $width [expr {$oy + [dict get $geometry diff_top] + 62}]
        set tap nsd
        set tap_contact nsc
    } else {
        set tap psd
        set tap_contact psc
    }
    set tap_x1 [expr {$width - $well}]
    ermine::rect $tap $well $well $tap_x1 [expr {$well + $tap_height}]
    ermine::rect m1 $well $well $tap_x1 [expr {$well + $tap_height}]
    ermine::rect $tap_contact [expr {$well + 24}] [expr {$well + 34}] [expr {$tap_x1 - 24}] [expr {$well + 66}]

    set spans [ermine::row $device $w $l $columns $gates $rows $ox $oy 1]

    # buses on Metal2, the strapped ones out to their straps
    set reach {}
    set x [expr {$well + 30}]
    foreach {first second} $straps {
        dict set reach $first $x
        dict set reach $second $x
        incr x 120
    }
    set terminals {}
    dict for {net y} $rows {
        set y [expr {$oy + $y}]
        if {[dict exists $reach $net]} {
            set strap [dict get $reach $net]
            set box [ermine::bus [dict get $spans $net] $y $bus_i [expr {$strap - 30}] [expr {$width - $strap + 30}]]
        } else {
            set box [ermine::bus [dict get $spans $net] $y $bus_i]
        }
        lassign $box x0 y0
        dict set terminals $net [list metal2 $x0 $y0 [expr {$x0 + $bus_i}] [expr {$y0 + $bus_i}]]
    }
    foreach {first second} $straps {
        set strap [dict get $reach $first]
        set ya [expr {$oy + [dict get $rows $first]}]
        set yb [expr {$oy + [dict get $rows $second]}]
        foreach x [list $strap [expr {$width - $strap}]] {
            ermine::rect m3 [expr {$x - 30}] [expr {min($ya, $yb) - 30}] [expr {$x + 30}] [expr {max($ya, $yb) + 30}]
            ermine::via2 $x $ya
            ermine::via2 $x $yb
        }
    }
    dict set terminals B [list metal1 $well $well [expr {$well + $tap_height}] [expr {$well + $tap_height}]]
    return [dict create width $width height $height ox $ox terminals $terminals device $device]
}

# diffusion columns of two-finger units: the middle of a unit is its drain,
# named by drains, the rest is the source
proc ermine::unit_columns {order dummies drains} {
    set count [llength $order]
    set active_fingers [expr {$count - 2 * $dummies}]
    set columns {}
    for {set column 0} {$column <= $count} {incr column} {
        set active [expr {$column - $dummies}]
        if {$active > 0 && $active < $active_fingers && $active % 2 == 1} {
            lappend columns [dict get $drains [lindex $order [expr {$column - 1}]]]
        } else {
            lappend columns S
        }
    }
    return $columns
}
