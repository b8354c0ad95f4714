namespace eval ermine {
    # sg13_lv_pmos needs an n-well tie in place of the substrate row
    variable pair_types {sg13_lv_nmos}
}

proc ermine::pair_check {params} {
    variable pair_types
    set p [dict merge {type sg13_lv_nmos l 0.13 dummies 2 wiring straight bus 0.3} $params]
    foreach key {w fingers} {
        if {![dict exists $p $key]} {
            error "pair: parameter $key is missing"
        }
    }
    dict for {key value} $p {
        if {$key ni {type w l fingers dummies wiring bus}} {
            error "pair: unknown parameter $key"
        }
    }
    if {[dict get $p type] ni $pair_types} {
        error "pair: type [dict get $p type] is not a device of this library ($pair_types)"
    }
    foreach key {w l bus} {
        set value [dict get $p $key]
        if {![string is double -strict $value]} {
            error "pair: $key \"$value\" is not a number"
        }
    }
    foreach key {fingers dummies} {
        set value [dict get $p $key]
        if {![string is integer -strict $value]} {
            error "pair: $key \"$value\" is not an integer"
        }
    }
    set w [dict get $p w]
    set l [dict get $p l]
    set fingers [dict get $p fingers]
    if {$w < 0.15} {
        error "pair: w $w um is under the kit's minimum finger width of 0.15 um"
    }
    # narrower fingers get a dogbone diffusion from the kit's generator
    if {$w < 0.3} {
        error "pair: w $w um is under 0.3 um, where the kit's generator draws a dogbone that this row cannot share"
    }
    if {$l < 0.13} {
        error "pair: l $l um is under the kit's minimum length of 0.13 um"
    }
    foreach key {w l} {
        if {![ermine::on_grid [dict get $p $key] 0.01]} {
            error "pair: $key [dict get $p $key] um is off the 10 nm grid, so the row could not be centred on the 5 nm grid"
        }
    }
    if {$fingers % 2 != 0} {
        error "pair: fingers $fingers is odd; each device needs an even number of fingers"
    }
    if {$fingers < 4 || $fingers % 4 != 0} {
        error "pair: fingers $fingers is not a multiple of 4, which the A B B A order of two-finger units needs"
    }
    if {[dict get $p dummies] < 0} {
        error "pair: dummies [dict get $p dummies] is negative"
    }
    if {[dict get $p wiring] eq "cross"} {
        error "pair: wiring cross is not drawn yet"
    }
    if {[dict get $p wiring] ne "straight"} {
        error "pair: wiring [dict get $p wiring] is neither straight nor cross"
    }
    if {[dict get $p bus] < 0.3 || ![ermine::on_grid [dict get $p bus] 0.01]} {
        error "pair: bus [dict get $p bus] um must be at least 0.3 um on the 10 nm grid"
    }
    return $p
}

# finger order along the row, dummies included: D, A or B
proc ermine::pair_order {fingers dummies} {
    set order [lrepeat $dummies D]
    for {set unit 0} {$unit < $fingers} {incr unit} {
        set device [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "A" : "B"}]
        lappend order $device $device
    }
    lappend order {*}[lrepeat $dummies D]
    return $order
}

# A B B A in two-finger units (source, drain, source), so both centroids
# sit on the vertical axis and both row ends are source
proc ermine::pair {params} {
    set p [ermine::pair_check $params]
    dict with p {}
    set order [ermine::pair_order $fingers $dummies]
    set count [llength $order]

    set saved_units [units]
    units internal

    # kit device, one row of gates with poly contacts on top
    set device [magic::gencell_makecell sg13g2::$type w $w l $l nf $count \
        guard 0 gate_ring 0 conn_gates 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 0]

    # geometry of the kit's generator, in internal units of 5 nm
    set wi [ermine::iu $w]
    set li [ermine::iu $l]
    set pitch [expr {$li + 76}]
    set diff_top [expr {-19 + $wi / 2}]
    set diff_bot [expr {-19 - $wi / 2}]
    set bus_i [ermine::iu $bus]
    set row_step [expr {$bus_i + 50}]
    set half_row [expr {$count * $pitch / 2}]

    # routing rows: gates above, sources and drains below
    set gate_row(1) [expr {$diff_top + 60 + 60 + $bus_i / 2}]
    set gate_row(2) [expr {$gate_row(1) + $row_step}]
    set sd_row(S) [expr {$diff_bot + 14 - 60 - $bus_i / 2}]
    set sd_row(D1) [expr {$sd_row(S) - $row_step}]
    set sd_row(D2) [expr {$sd_row(D1) - $row_step}]

    # substrate tap row under the buses, contacts centred in it
    set tap_height 100
    set tap_space 60

    # shift so that the lower left corner is at the origin
    set ox [expr {$half_row + 16 + 14}]
    set oy [expr {-($sd_row(D2) - $bus_i / 2) + $tap_height + $tap_space}]
    set width [expr {2 * $ox}]
    ermine::rect psd 0 0 $width $tap_height
    ermine::rect m1 0 0 $width $tap_height
    ermine::rect psc 24 34 [expr {$width - 24}] 66

    box values 0 0 0 0
    getcell $device child 0 0 parent $ox $oy

    # diffusion columns and the net of each: the middle of a unit is its drain
    set column_net {}
    for {set column 0} {$column <= $count} {incr column} {
        set active [expr {$column - $dummies}]
        if {$active > 0 && $active < 2 * $fingers && $active % 2 == 1} {
            set kind [lindex $order [expr {$column - 1}]]
            lappend column_net [expr {$kind eq "A" ? "D1" : "D2"}]
        } else {
            lappend column_net S
        }
    }

    # sources and drains down to their rows
    set spans {}
    for {set column 0} {$column <= $count} {incr column} {
        set x [expr {$ox + ($column - $count / 2.0) * $pitch}]
        set x [expr {int(round($x))}]
        set net [lindex $column_net $column]
        set y [expr {$oy + $sd_row($net)}]
        ermine::rect m1 [expr {$x - 26}] [expr {$y - 30}] [expr {$x + 26}] [expr {$oy + $diff_bot + 20}]
        ermine::rect via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        dict lappend spans $net $x
    }

    # gates up to their rows; dummy gates join their own row end
    for {set finger 0} {$finger < $count} {incr finger} {
        set x [expr {int(round($ox + ($finger - ($count - 1) / 2.0) * $pitch))}]
        set kind [lindex $order $finger]
        set pad_bot [expr {$oy + $diff_top + 28}]
        if {$kind eq "D"} {
            continue
        }
        set row [expr {$kind eq "A" ? 1 : 2}]
        set y [expr {$oy + $gate_row($row)}]
        ermine::rect m1 [expr {$x - 26}] $pad_bot [expr {$x + 26}] [expr {$y + 30}]
        ermine::rect via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        dict lappend spans G$row $x
    }
    # the kit widens gate pads with the length
    set pad_half [expr {max(26, ($li - 8) / 2)}]
    if {$dummies > 0} {
        foreach side {left right} {
            if {$side eq "left"} {
                set column 0
                set finger [expr {$dummies - 1}]
            } else {
                set column $count
                set finger [expr {$count - $dummies}]
            }
            set xc [expr {int(round($ox + ($column - $count / 2.0) * $pitch))}]
            set xg [expr {int(round($ox + ($finger - ($count - 1) / 2.0) * $pitch))}]
            set x0 [expr {min($xc - 26, $xg - $pad_half)}]
            set x1 [expr {max($xc + 26, $xg + $pad_half)}]
            ermine::rect m1 $x0 [expr {$oy + $diff_top + 28}] $x1 [expr {$oy + $diff_top + 60}]
            ermine::rect m1 [expr {$xc - 26}] [expr {$oy + $diff_top - 14}] [expr {$xc + 26}] [expr {$oy + $diff_top + 60}]
        }
    }

    # buses on Metal2
    set terminals {}
    set label_x [expr {$ox - $half_row}]
    foreach {net y} [list S $sd_row(S) D1 $sd_row(D1) D2 $sd_row(D2) G1 $gate_row(1) G2 $gate_row(2)] {
        set xs [lsort -integer [dict get $spans $net]]
        set y [expr {$oy + $y}]
        set x0 [expr {[lindex $xs 0] - 30}]
        set x1 [expr {[lindex $xs end] + 30}]
        ermine::rect m2 $x0 [expr {$y - $bus_i / 2}] $x1 [expr {$y + $bus_i / 2}]
        dict set terminals $net [list metal2 $x0 [expr {$y - $bus_i / 2}] [expr {$x0 + $bus_i}] [expr {$y + $bus_i / 2}]]
    }
    dict set terminals B [list metal1 0 0 $tap_height $tap_height]

    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }

    set height [expr {$oy + $gate_row(2) + $bus_i / 2}]
    units {*}$saved_units
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] \
        axis [ermine::um $ox] order $order terminals [ermine::to_um $terminals] device $device]
}

# ports D1 D2 G1 G2 S B; the dummies are left out, as LVS drops them
proc ermine::pair_netlist {name params} {
    set p [ermine::pair_check $params]
    dict with p {}
    set fw [format %.3fu $w]
    set fl [format %.3fu $l]
    set lines [list ".subckt $name D1 D2 G1 G2 S B"]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend lines "XA$finger D1 G1 S B $type w=$fw l=$fl ng=1"
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend lines "XB$finger D2 G2 S B $type w=$fw l=$fl ng=1"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
