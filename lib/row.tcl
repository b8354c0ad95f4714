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

# y of each Metal2 row in row coordinates from its width: sd rows count
# down from the diffusion, gate rows count up from the gate pads, 50 apart
proc ermine::row_levels {geometry below above widths} {
    dict with geometry {}
    set rows {}
    set edge [expr {$diff_bot + 14 - 60}]
    foreach net $below {
        set width [dict get $widths $net]
        dict set rows $net [expr {$edge - $width / 2}]
        set edge [expr {$edge - $width - 50}]
    }
    set edge [expr {$diff_top + 120}]
    foreach net $above {
        set width [dict get $widths $net]
        dict set rows $net [expr {$edge + $width / 2}]
        set edge [expr {$edge + $width + 50}]
    }
    return $rows
}

# Via1 cuts of one stub, stacked along it at the row's y. The stub's Metal1
# reaches 0.05 um past the outer cuts.
proc ermine::stub_cuts {cx cy flip x y count} {
    for {set index 0} {$index < $count} {incr index} {
        set yc [expr {$y + int(round(($index - ($count - 1) / 2.0) * 82))}]
        ermine::row_rect via1 $cx $cy $flip [expr {$x - 20}] [expr {$yc - 20}] [expr {$x + 20}] [expr {$yc + 20}]
    }
    return [expr {($count - 1) * 41 + 30}]
}

# columns: net of each diffusion column, left to right, one more than the
# fingers. gates: net of each finger, or - for a dummy, which is strapped to
# the column at its end of the row. rows: net -> y of its Metal2 row in row
# coordinates. cuts: net -> Via1 cuts of each of its stubs, 1 where unset.
# Returns net -> x of every stub placed, in parent coordinates.
proc ermine::row {device w l columns gates rows cx cy flip {cuts {}}} {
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
        set n [expr {[dict exists $cuts $net] ? [dict get $cuts $net] : 1}]
        set reach [ermine::stub_cuts $cx $cy $flip $x $y $n]
        ermine::row_rect m1 $cx $cy $flip [expr {$x - 26}] [expr {$y - $reach}] [expr {$x + 26}] [expr {$diff_bot + 20}]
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
        set n [expr {[dict exists $cuts $net] ? [dict get $cuts $net] : 1}]
        set reach [ermine::stub_cuts $cx $cy $flip $x $y $n]
        ermine::row_rect m1 $cx $cy $flip [expr {$x - 26}] [expr {$diff_top + 28}] [expr {$x + 26}] [expr {$y + $reach}]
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

# Stubs of each net in each row: source and drain columns for the nets
# below, fingers for the nets above
proc ermine::row_stubs {columns gates below above} {
    set stubs {}
    foreach net $below {
        dict set stubs $net [llength [lsearch -all -exact $columns $net]]
    }
    foreach net $above {
        dict set stubs $net [llength [lsearch -all -exact $gates $net]]
    }
    return $stubs
}

# A cell of rows of fingers, each with its own bulk tap row, every other
# row upside down, bottom row first in columns_rows and gates_rows. below: source and drain rows,
# nearest the devices first. above: gate rows, nearest first. joins: groups
# of nets strapped together on Metal3 at both ends. currents: net -> amperes,
# which size every bus, strap and via stack, each row's bus for its own share
# flowing out at one end and each strap for its whole net.
#
# One row keeps its buses' pins at both ends of a current-carrying bus and
# straps only the joined nets. More rows strap every net at both ends, each
# strap with a pin at its top end. The cell stays a mirror image of itself.
# Returns the cell's size, the centre of the rows, the y of each row's
# devices, and the pins of every port.
proc ermine::row_cell {type w l bus columns_rows gates_rows below above joins currents ports} {
    set row_count [llength $gates_rows]
    set count [llength [lindex $gates_rows 0]]
    set pmos [expr {$type eq "sg13_lv_pmos"}]
    set device [ermine::kit_device $type $w $l $count top]
    if {$row_count > 1} {
        set flipped_device [ermine::kit_device $type $w $l $count bottom]
    }
    set geometry [ermine::row_geometry $w $l]
    set bus_i [ermine::iu $bus]
    set nets [concat $below $above]

    # each row's share of every net, and the widest share
    set stubs_rows [lmap columns $columns_rows gates $gates_rows {ermine::row_stubs $columns $gates $below $above}]
    set widths {}
    set cuts {}
    foreach net $nets {
        set total 0
        foreach stubs $stubs_rows {
            incr total [dict get $stubs $net]
        }
        set amperes [ermine::current_of $currents $net]
        set widest 0.0
        foreach stubs $stubs_rows {
            set share [expr {$total > 0 ? $amperes * [dict get $stubs $net] / $total : 0.0}]
            set widest [expr {max($widest, $share)}]
        }
        dict set share_of $net $total
        if {$amperes > 0} {
            # two Via1 cuts stacked across the bus on every stub
            dict set cuts $net 2
            dict set widths $net [ermine::line_width Metal2 $widest [expr {max($bus_i, [ermine::cuts_span 2 1])}]]
        } else {
            dict set cuts $net 1
            dict set widths $net $bus_i
        }
    }
    set rows [ermine::row_levels $geometry $below $above $widths]
    set half_row [expr {$count * [dict get $geometry pitch] / 2}]

    # Metal3 straps: the joined groups on one row, every net on more
    set groups $joins
    if {$row_count > 1} {
        foreach net $nets {
            if {[lsearch -exact [join $joins] $net] < 0} {
                lappend groups [list $net]
            }
        }
    }
    set well [expr {$pmos ? 62 : 0}]
    set strap_x $well
    set straps {}
    foreach group $groups {
        set amperes 0.0
        set columns_needed 1
        foreach net $group {
            set amperes [expr {$amperes + [ermine::current_of $currents $net]}]
            set per_column [ermine::cuts_along [dict get $widths $net] 1]
            foreach stubs $stubs_rows {
                set total [dict get $share_of $net]
                set share [expr {$total > 0 ? [ermine::current_of $currents $net] * [dict get $stubs $net] / $total : 0.0}]
                set needed [ermine::cut_count Via2 $share]
                set columns_needed [expr {max($columns_needed, ($needed + $per_column - 1) / $per_column)}]
            }
        }
        if {$row_count == 1} {
            set strap_width 60
        } else {
            set strap_width [ermine::line_width Metal3 $amperes [expr {max(60, [ermine::cuts_span $columns_needed 10])}]]
        }
        lappend straps [list $group $strap_x $strap_width]
        set strap_x [expr {$strap_x + $strap_width + 60}]
    }

    set tap_height 100
    set tap_space 60
    set ox [expr {$strap_x + $half_row + 30}]
    set width [expr {2 * $ox}]
    set low [expr {[dict get $rows [lindex $below end]] - [dict get $widths [lindex $below end]] / 2}]
    set high [expr {[dict get $rows [lindex $above end]] + [dict get $widths [lindex $above end]] / 2}]
    set band [expr {$tap_height + $tap_space + $well - $low + $high}]

    if {$pmos} {
        set tap nsd
        set tap_contact nsc
    } else {
        set tap psd
        set tap_contact psc
    }
    set tap_x1 [expr {$width - $well}]
    set centres {}
    set pins {}
    set bus_boxes {}
    set bus_shares {}
    # The rows above the middle are mirror images of those below it, so every
    # other row is drawn upside down with its tap row on top. The middle row
    # of an odd count gets an empty strip over its gate buses, which centres
    # its devices in the cell.
    set flips [lrepeat $row_count 1]
    for {set row 0} {$row < $row_count / 2} {incr row} {
        lset flips $row [expr {$row % 2 == 0 ? 1 : -1}]
        lset flips end-$row [expr {$row % 2 == 0 ? -1 : 1}]
    }
    set below_part [expr {$tap_height + $tap_space + $well - $low}]
    set middle [expr {$row_count > 1 && $row_count % 2 == 1 ? $row_count / 2 : -1}]

    set base 0
    set tap_top 0
    for {set row 0} {$row < $row_count} {incr row} {
        set flip [lindex $flips $row]
        set row_band [expr {$row == $middle ? 2 * $below_part : $band}]
        if {$flip == 1} {
            set oy [expr {$base + $below_part}]
            set tap_y0 [expr {$base + $well}]
            set row_device $device
        } else {
            set oy [expr {$base + $high}]
            set tap_y0 [expr {$base + $band - $well - $tap_height}]
            set row_device $flipped_device
        }
        lappend centres $oy
        set tap_y1 [expr {$tap_y0 + $tap_height}]
        set tap_top [expr {max($tap_top, $tap_y1)}]
        set base [expr {$base + $row_band + 60}]

        # bulk tap row beside the buses
        ermine::rect $tap $well $tap_y0 $tap_x1 $tap_y1
        ermine::rect m1 $well $tap_y0 $tap_x1 $tap_y1
        ermine::rect $tap_contact [expr {$well + 24}] [expr {$tap_y0 + 34}] [expr {$tap_x1 - 24}] [expr {$tap_y0 + 66}]

        set spans [ermine::row $row_device $w $l [lindex $columns_rows $row] [lindex $gates_rows $row] $rows $ox $oy $flip $cuts]

        # buses on Metal2, the strapped ones out to their straps
        dict for {net y} $rows {
            if {![dict exists $spans $net]} {
                continue
            }
            set y [expr {$oy + $flip * $y}]
            set bus_width [dict get $widths $net]
            set strap ""
            foreach item $straps {
                if {$net in [lindex $item 0]} {
                    set strap $item
                }
            }
            if {$strap ne ""} {
                set from [lindex $strap 1]
                set box [ermine::bus [dict get $spans $net] $y $bus_width $from [expr {$width - $from}]]
            } else {
                set box [ermine::bus [dict get $spans $net] $y $bus_width]
            }
            dict lappend bus_boxes $net $box
            dict lappend bus_shares $net [llength [dict get $spans $net]]
        }
    }
    set height [expr {$base - 60}]
    if {$pmos} {
        if {[lindex $flips end] == 1} {
            set well_top [expr {[lindex $centres end] + [dict get $geometry diff_top] + 62}]
        } else {
            set well_top $height
        }
        ermine::rect nwell 0 0 $width $well_top
    }

    # tap rows joined at both ends of the cell
    if {$row_count > 1} {
        ermine::rect m1 $well $well [expr {$well + $tap_height}] $tap_top
        ermine::rect m1 [expr {$tap_x1 - $tap_height}] $well $tap_x1 $tap_top
    }

    # straps on Metal3 with their Via2 stacks, mirror images
    foreach item $straps {
        lassign $item group x0 strap_width
        set boxes {}
        foreach net $group {
            if {[dict exists $bus_boxes $net]} {
                lappend boxes {*}[dict get $bus_boxes $net]
            }
        }
        set y0 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
        set y1 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
        foreach left [list $x0 [expr {$width - $x0 - $strap_width}]] {
            set right [expr {$left + $strap_width}]
            ermine::rect m3 $left [expr {$y0 - 30}] $right [expr {$y1 + 30}]
            foreach net $group {
                if {![dict exists $bus_boxes $net]} {
                    continue
                }
                set total [dict get $share_of $net]
                foreach box [dict get $bus_boxes $net] stubs [dict get $bus_shares $net] {
                    set share [expr {$total > 0 ? [ermine::current_of $currents $net] * $stubs / $total : 0.0}]
                    set n [expr {$row_count == 1 ? 1 : [ermine::cut_count Via2 $share]}]
                    ermine::cut_array via2 $left [lindex $box 1] $right [lindex $box 3] $n 10 1
                }
            }
            if {$row_count > 1} {
                foreach net $group {
                    if {$net in $ports} {
                        lappend pins [list $net metal3 $left [expr {$y1 + 30 - $strap_width}] $right [expr {$y1 + 30}]]
                    }
                }
            }
        }
    }

    # one row: the pins on the buses, at both ends of one that carries current
    if {$row_count == 1} {
        dict for {net boxes} $bus_boxes {
            if {$net ni $ports} {
                continue
            }
            lassign [lindex $boxes 0] x0 y0 x1 y1
            set side [expr {$y1 - $y0}]
            lappend pins [list $net metal2 $x0 $y0 [expr {$x0 + $side}] $y1]
            if {[ermine::current_of $currents $net] > 0} {
                lappend pins [list $net metal2 [expr {$x1 - $side}] $y0 $x1 $y1]
            }
        }
    }
    lappend pins [list B metal1 $well $well [expr {$well + $tap_height}] [expr {$well + $tap_height}]]

    set terminals {}
    foreach pin $pins {
        if {![dict exists $terminals [lindex $pin 0]]} {
            dict set terminals [lindex $pin 0] [lrange $pin 1 end]
        }
    }
    return [dict create width $width height $height ox $ox centres $centres terminals $terminals \
        pins $pins device $device]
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
