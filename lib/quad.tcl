proc ermine::quad_check {params} {
    set p [ermine::parse quad $params {l 0.13 dummies 2 bus 0.3} {w fingers} {w l bus} {fingers dummies}]
    ermine::finger_check quad $p
    set fingers [dict get $p fingers]
    if {$fingers < 2 || $fingers % 2 != 0} {
        error "quad: fingers $fingers must be even and at least 2, so each switch ends on its source"
    }
    return $p
}

# switches along each row, dummies included
proc ermine::quad_order {fingers dummies} {
    set ends [lrepeat $dummies D]
    return [dict create \
        A [concat $ends [lrepeat $fingers M3] [lrepeat $fingers M4] $ends] \
        B [concat $ends [lrepeat $fingers M6] [lrepeat $fingers M5] $ends]]
}

# Two rows mirrored in y around a routing channel. Row A holds M3 and M4 on
# source A, row B holds M6 and M5 on source B, so each LO net stays on its
# own side of the axis and the mirror maps LOP onto LON and A, B onto
# themselves. IFP and IFN must then cross the axis. Each crosses on a Metal4
# bar of its own, joined by two Via3 cuts to two Metal3 straps, and both
# nets get the same cuts and metal. Only the four Via2 cuts that land the
# straps on the drain buses have no mirror image.
proc ermine::quad {params} {
    set p [ermine::quad_check $params]
    dict with p {}
    set order [ermine::quad_order $fingers $dummies]
    set count [llength [dict get $order A]]

    set saved_units [units]
    units internal

    set top_device [ermine::kit_device sg13_lv_nmos $w $l $count top]
    set bottom_device [ermine::kit_device sg13_lv_nmos $w $l $count bottom]
    set geometry [ermine::row_geometry $w $l]
    set pitch [dict get $geometry pitch]
    set bus_i [ermine::iu $bus]
    set offsets [ermine::row_offsets $geometry $bus_i]
    set sd [dict get $offsets sd]
    set gate [dict get $offsets gate]
    set step [dict get $offsets step]
    set half_row [expr {$count * $pitch / 2}]

    # x of the LO straps from the axis, and of the crossover straps
    set lo_strap [expr {$half_row + 90}]
    set cross_inner 60
    set cross_outer 180
    set cx [expr {$half_row + 120}]
    set width [expr {2 * $cx}]

    # rows: tap, LO of B, row B, channel, row A, LO of A
    set tap_height 100
    set y_b [expr {$gate + $bus_i / 2 + 60 + $tap_height}]
    set y_a [expr {$y_b - 2 * $sd + 5 * $step}]
    set if_a [expr {$y_a + $sd - $step}]
    set if_b [expr {$if_a - 3 * $step}]
    set bar_ifp [expr {$if_a - $step}]
    set bar_ifn [expr {$if_a - 2 * $step}]
    set lo_a [expr {$y_a + $gate}]
    set lo_b [expr {$y_b - $gate}]
    set height [expr {$lo_a + $bus_i / 2}]

    ermine::rect psd 0 0 $width $tap_height
    ermine::rect m1 0 0 $width $tap_height
    ermine::rect psc 24 34 [expr {$width - 24}] 66

    # both rows, the same columns on each
    set spans {}
    foreach row {A B} y [list $y_a $y_b] flip {1 -1} device [list $top_device $bottom_device] {
        set columns {}
        set gates {}
        set devices [dict get $order $row]
        for {set column 0} {$column <= $count} {incr column} {
            set active [expr {$column - $dummies}]
            if {$active > 0 && $active < 2 * $fingers && $active % 2 == 1} {
                lappend columns [dict get {M3 IFP M4 IFN M5 IFP M6 IFN} [lindex $devices $column]]
            } else {
                lappend columns $row
            }
        }
        foreach switch $devices {
            lappend gates [dict get {D - M3 LOP M4 LON M5 LON M6 LOP} $switch]
        }
        set rows [dict create $row $sd IFP [expr {$sd - $step}] IFN [expr {$sd - $step}] LOP $gate LON $gate]
        dict set spans $row [ermine::row $device $w $l $columns $gates $rows $cx $y $flip]
    }

    # source buses
    set terminals {}
    foreach row {A B} y [list [expr {$y_a + $sd}] [expr {$y_b - $sd}]] {
        lassign [ermine::bus [dict get $spans $row $row] $y $bus_i] x0 y0
        dict set terminals $row [list metal2 $x0 $y0 [expr {$x0 + $bus_i}] [expr {$y0 + $bus_i}]]
    }

    # drain and LO buses split at the axis, one piece on each side
    foreach row {A B} if_y [list $if_a $if_b] lo_y [list $lo_a $lo_b] {
        set row_spans [dict get $spans $row]
        set left_drain [expr {$row eq "A" ? "IFP" : "IFN"}]
        set right_drain [expr {$row eq "A" ? "IFN" : "IFP"}]
        set xs [lsort -integer [dict get $row_spans $left_drain]]
        ermine::bus $xs $if_y $bus_i [expr {min([lindex $xs 0] - 30, $cx - $cross_outer - 30)}] [expr {$cx - 30}]
        set xs [lsort -integer [dict get $row_spans $right_drain]]
        ermine::bus $xs $if_y $bus_i [expr {$cx + 30}] [expr {max([lindex $xs end] + 30, $cx + $cross_outer + 30)}]
        ermine::bus [dict get $row_spans LOP] $lo_y $bus_i [expr {$cx - $lo_strap - 30}]
        ermine::bus [dict get $row_spans LON] $lo_y $bus_i "" [expr {$cx + $lo_strap + 30}]
    }

    # LO straps on Metal3, mirror images
    set lo_mid [expr {($lo_a + $lo_b) / 2}]
    foreach net {LOP LON} x [list [expr {$cx - $lo_strap}] [expr {$cx + $lo_strap}]] {
        ermine::rect m3 [expr {$x - 30}] [expr {$lo_b - 30}] [expr {$x + 30}] [expr {$lo_a + 30}]
        ermine::via2 $x $lo_a
        ermine::via2 $x $lo_b
        dict set terminals $net [list metal3 [expr {$x - 30}] [expr {$lo_mid - 30}] [expr {$x + 30}] [expr {$lo_mid + 30}]]
    }

    # IF straps on Metal3
    foreach x [list [expr {$cx - $cross_outer}] [expr {$cx - $cross_inner}] [expr {$cx + $cross_inner}] [expr {$cx + $cross_outer}]] {
        ermine::rect m3 [expr {$x - 30}] [expr {$if_b - 30}] [expr {$x + 30}] [expr {$if_a + 30}]
    }
    ermine::via2 [expr {$cx - $cross_inner}] $if_a
    ermine::via2 [expr {$cx + $cross_inner}] $if_b
    ermine::via2 [expr {$cx + $cross_outer}] $if_a
    ermine::via2 [expr {$cx - $cross_outer}] $if_b

    # Both Metal4 bars span the outer straps. The IFP bar passes over the IFN
    # straps without a cut, so that the two nets carry the same metal.
    foreach net {IFP IFN} y [list $bar_ifp $bar_ifn] strap [list $cross_inner $cross_outer] {
        ermine::rect m4 [expr {$cx - $cross_outer - 30}] [expr {$y - 30}] [expr {$cx + $cross_outer + 30}] [expr {$y + 30}]
        ermine::via3 [expr {$cx - $strap}] $y
        ermine::via3 [expr {$cx + $strap}] $y
        dict set terminals $net [list metal4 [expr {$cx - 30}] [expr {$y - 30}] [expr {$cx + 30}] [expr {$y + 30}]]
    }

    dict set terminals VSS [list metal1 0 0 $tap_height $tap_height]

    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }

    units {*}$saved_units
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] \
        axis [ermine::um $cx] order $order terminals [ermine::to_um $terminals] \
        devices [list $top_device $bottom_device] ports {IFP IFN LOP LON A B VSS} bulk VSS]
}

# M3 and M4 on source A, M5 and M6 on source B; dummies left out
proc ermine::quad_netlist {name params} {
    set p [ermine::quad_check $params]
    dict with p {}
    set size "w=[format %.3fu $w] l=[format %.3fu $l] ng=1"
    set lines [list ".subckt $name IFP IFN LOP LON A B VSS"]
    foreach {switch drain gate source} {M3 IFP LOP A M4 IFN LON A M5 IFP LON B M6 IFN LOP B} {
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend lines "X$switch$finger $drain $gate $source VSS sg13_lv_nmos $size"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
