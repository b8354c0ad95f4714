namespace eval ermine {
    variable pair_types {sg13_lv_nmos sg13_lv_pmos}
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
    ermine::finger_check pair $p
    set fingers [dict get $p fingers]
    if {$fingers % 2 != 0} {
        error "pair: fingers $fingers is odd; each device needs an even number of fingers"
    }
    if {$fingers < 4 || $fingers % 4 != 0} {
        error "pair: fingers $fingers is not a multiple of 4, which the A B B A order of two-finger units needs"
    }
    if {[dict get $p wiring] ni {straight cross}} {
        error "pair: wiring [dict get $p wiring] is neither straight nor cross"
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
# sit on the vertical axis and both row ends are source. Cross wiring joins
# each gate row to the other device's drain row with Metal3 straps at both
# ends, so the cell stays a mirror image of itself.
proc ermine::pair {params} {
    set p [ermine::pair_check $params]
    dict with p {}
    set order [ermine::pair_order $fingers $dummies]
    set count [llength $order]
    set pmos [expr {$type eq "sg13_lv_pmos"}]
    set cross [expr {$wiring eq "cross"}]

    set saved_units [units]
    units internal

    set device [ermine::kit_device $type $w $l $count top]
    set geometry [ermine::row_geometry $w $l]
    set pitch [dict get $geometry pitch]
    set bus_i [ermine::iu $bus]
    set offsets [ermine::row_offsets $geometry $bus_i]
    set step [dict get $offsets step]
    set rows [dict create S [dict get $offsets sd] G1 [dict get $offsets gate]]
    dict set rows D1 [expr {[dict get $rows S] - $step}]
    dict set rows D2 [expr {[dict get $rows S] - 2 * $step}]
    dict set rows G2 [expr {[dict get $rows G1] + $step}]
    set half_row [expr {$count * $pitch / 2}]

    # n-well margin of a pMOS pair, room for the cross straps
    set well [expr {$pmos ? 62 : 0}]
    set straps [expr {$cross ? 210 : 0}]
    set tap_height 100
    set tap_space 60
    set ox [expr {$well + $straps + $half_row + 30}]
    set oy [expr {-([dict get $rows D2] - $bus_i / 2) + $tap_height + $tap_space + $well}]
    set width [expr {2 * $ox}]
    set height [expr {$oy + [dict get $rows G2] + $bus_i / 2}]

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

    # diffusion columns: the middle of a unit is its drain
    set columns {}
    for {set column 0} {$column <= $count} {incr column} {
        set active [expr {$column - $dummies}]
        if {$active > 0 && $active < 2 * $fingers && $active % 2 == 1} {
            set kind [lindex $order [expr {$column - 1}]]
            lappend columns [expr {$kind eq "A" ? "D1" : "D2"}]
        } else {
            lappend columns S
        }
    }
    set gates [lmap kind $order {string map {D - A G1 B G2} $kind}]
    set spans [ermine::row $device $w $l $columns $gates $rows $ox $oy 1]

    # buses on Metal2; cross wiring runs G1 and D2 to the outer straps
    set reach [dict create]
    if {$cross} {
        set inner [expr {$well + 150}]
        set outer [expr {$well + 30}]
        dict set reach D1 $inner
        dict set reach G2 $inner
        dict set reach D2 $outer
        dict set reach G1 $outer
    }
    set terminals {}
    foreach net {S D1 D2 G1 G2} {
        set y [expr {$oy + [dict get $rows $net]}]
        if {[dict exists $reach $net]} {
            set strap [dict get $reach $net]
            set box [ermine::bus [dict get $spans $net] $y $bus_i [expr {$strap - 30}] [expr {$width - $strap + 30}]]
        } else {
            set box [ermine::bus [dict get $spans $net] $y $bus_i]
        }
        if {$cross && $net in {G1 G2}} {
            continue
        }
        lassign $box x0 y0
        dict set terminals $net [list metal2 $x0 $y0 [expr {$x0 + $bus_i}] [expr {$y0 + $bus_i}]]
    }
    if {$cross} {
        foreach {gate drain} {G1 D2 G2 D1} {
            set strap [dict get $reach $gate]
            set ya [expr {$oy + [dict get $rows $gate]}]
            set yb [expr {$oy + [dict get $rows $drain]}]
            foreach x [list $strap [expr {$width - $strap}]] {
                ermine::rect m3 [expr {$x - 30}] [expr {min($ya, $yb) - 30}] [expr {$x + 30}] [expr {max($ya, $yb) + 30}]
                ermine::via2 $x $ya
                ermine::via2 $x $yb
            }
        }
    }
    dict set terminals B [list metal1 $well $well [expr {$well + $tap_height}] [expr {$well + $tap_height}]]

    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }

    units {*}$saved_units
    set ports [expr {$cross ? {D1 D2 S B} : {D1 D2 G1 G2 S B}}]
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] \
        axis [ermine::um $ox] order $order terminals [ermine::to_um $terminals] \
        device $device ports $ports bulk B]
}

# ports D1 D2 G1 G2 S B, or D1 D2 S B when cross-coupled; the dummies are
# left out, as LVS drops them
proc ermine::pair_netlist {name params} {
    set p [ermine::pair_check $params]
    dict with p {}
    set fw [format %.3fu $w]
    set fl [format %.3fu $l]
    if {$wiring eq "cross"} {
        set lines [list ".subckt $name D1 D2 S B"]
        set gate(A) D2
        set gate(B) D1
    } else {
        set lines [list ".subckt $name D1 D2 G1 G2 S B"]
        set gate(A) G1
        set gate(B) G2
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend lines "XA$finger D1 $gate(A) S B $type w=$fw l=$fl ng=1"
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend lines "XB$finger D2 $gate(B) S B $type w=$fw l=$fl ng=1"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
