proc ermine::quad_check {params} {
    set p [ermine::parse quad $params {l 0.13 dummies 2 bus 0.3 currents {}} {w fingers} {w l bus} {fingers dummies}]
    ermine::finger_check quad $p
    set fingers [dict get $p fingers]
    if {$fingers < 2 || $fingers % 2 != 0} {
        error "quad: fingers $fingers must be even and at least 2, so each switch ends on its source"
    }
    ermine::currents_check quad [dict get $p currents] {IFP IFN LOP LON A B VSS}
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
# bar of its own, joined by Via3 stacks to two Metal3 straps, and both nets
# get the same cuts and metal. Only the Via2 stacks that land the straps on
# the drain buses have no mirror image.
#
# The source buses carry the whole node current out at either end, each
# drain bus and strap half of its IF current, and the LO lines none.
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
    set half_row [expr {$count * $pitch / 2}]

    # widths and cuts from the stated currents
    set node [expr {max([ermine::current_of $currents A], [ermine::current_of $currents B])}]
    set half_if [expr {max([ermine::current_of $currents IFP], [ermine::current_of $currents IFN]) / 2.0}]
    set stacked [ermine::cuts_span 2 1]
    set source_width $bus_i
    set drain_width $bus_i
    set bar_width 60
    set strap_width 60
    set stub_cuts {}
    if {$node > 0} {
        set source_width [ermine::line_width Metal2 $node [expr {max($bus_i, $stacked)}]]
        dict set stub_cuts A 2
        dict set stub_cuts B 2
    }
    set via2_cuts [ermine::cut_count Via2 $half_if]
    set via3_cuts [ermine::cut_count Via3 $half_if]
    if {$half_if > 0} {
        set drain_width [ermine::line_width Metal2 $half_if [expr {max($bus_i, $stacked)}]]
        set bar_width [ermine::line_width Metal4 $half_if $stacked]
        dict set stub_cuts IFP 2
        dict set stub_cuts IFN 2
        set columns [expr {max(
            ($via2_cuts + [ermine::cuts_along $drain_width 1] - 1) / [ermine::cuts_along $drain_width 1],
            ($via3_cuts + [ermine::cuts_along $bar_width 1] - 1) / [ermine::cuts_along $bar_width 1])}]
        set strap_width [ermine::line_width Metal3 $half_if [expr {max(60, [ermine::cuts_span $columns 10])}]]
    }
    set levels [ermine::row_levels $geometry {S IF} {LO} \
        [dict create S $source_width IF $drain_width LO $bus_i]]
    set sd [dict get $levels S]
    set drain [dict get $levels IF]
    set gate [dict get $levels LO]

    # x of the LO straps from the axis, and of the crossover straps
    set lo_strap [expr {$half_row + 90}]
    set cross_inner [expr {30 + $strap_width / 2}]
    set cross_outer [expr {$cross_inner + $strap_width + 60}]
    set cx [expr {max($half_row + 120, $cross_outer + $strap_width / 2 + 60)}]
    set width [expr {2 * $cx}]

    # rows: tap, LO of B, row B, channel with both bars, row A, LO of A
    set tap_height 100
    set y_b [expr {$tap_height + 60 + $gate + $bus_i / 2}]
    set if_b [expr {$y_b - $drain}]
    set bar_ifn [expr {$if_b + $drain_width / 2 + 50 + $bar_width / 2}]
    set bar_ifp [expr {$bar_ifn + $bar_width + 60}]
    set if_a [expr {$bar_ifp + $bar_width / 2 + 50 + $drain_width / 2}]
    set y_a [expr {$if_a - $drain}]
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
        set rows [dict create $row $sd IFP $drain IFN $drain LOP $gate LON $gate]
        dict set spans $row [ermine::row $device $w $l $columns $gates $rows $cx $y $flip $stub_cuts]
    }

    # source buses, with a pin at both ends of one that carries current
    set terminals {}
    set pins {}
    foreach row {A B} y [list [expr {$y_a + $sd}] [expr {$y_b - $sd}]] {
        lassign [ermine::bus [dict get $spans $row $row] $y $source_width] x0 y0 x1 y1
        dict set terminals $row [list metal2 $x0 $y0 [expr {$x0 + $source_width}] $y1]
        lappend pins [list $row metal2 $x0 $y0 [expr {$x0 + $source_width}] $y1]
        if {$node > 0} {
            lappend pins [list $row metal2 [expr {$x1 - $source_width}] $y0 $x1 $y1]
        }
    }

    # drain and LO buses split at the axis, one piece on each side
    set outer_edge [expr {$cx - $cross_outer - $strap_width / 2}]
    foreach row {A B} if_y [list $if_a $if_b] lo_y [list $lo_a $lo_b] {
        set row_spans [dict get $spans $row]
        set left_drain [expr {$row eq "A" ? "IFP" : "IFN"}]
        set right_drain [expr {$row eq "A" ? "IFN" : "IFP"}]
        set xs [lsort -integer [dict get $row_spans $left_drain]]
        ermine::bus $xs $if_y $drain_width [expr {min([lindex $xs 0] - 30, $outer_edge)}] [expr {$cx - 30}]
        set xs [lsort -integer [dict get $row_spans $right_drain]]
        ermine::bus $xs $if_y $drain_width [expr {$cx + 30}] [expr {max([lindex $xs end] + 30, $width - $outer_edge)}]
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

    # IF straps on Metal3, each landed on its drain bus
    set half_strap [expr {$strap_width / 2}]
    set half_drain [expr {$drain_width / 2}]
    foreach x [list [expr {$cx - $cross_outer}] [expr {$cx - $cross_inner}] [expr {$cx + $cross_inner}] [expr {$cx + $cross_outer}]] {
        ermine::rect m3 [expr {$x - $half_strap}] [expr {$if_b - $half_drain}] [expr {$x + $half_strap}] [expr {$if_a + $half_drain}]
    }
    foreach x [list [expr {$cx - $cross_inner}] [expr {$cx + $cross_inner}] [expr {$cx + $cross_outer}] [expr {$cx - $cross_outer}]] \
        y [list $if_a $if_b $if_a $if_b] {
        ermine::cut_array via2 [expr {$x - $half_strap}] [expr {$y - $half_drain}] [expr {$x + $half_strap}] [expr {$y + $half_drain}] \
            $via2_cuts 10 1
    }

    # Both Metal4 bars span the outer straps. The IFP bar passes over the IFN
    # straps without a cut, so that the two nets carry the same metal.
    set half_bar [expr {$bar_width / 2}]
    foreach net {IFP IFN} y [list $bar_ifp $bar_ifn] strap [list $cross_inner $cross_outer] {
        ermine::rect m4 $outer_edge [expr {$y - $half_bar}] [expr {$width - $outer_edge}] [expr {$y + $half_bar}]
        foreach x [list [expr {$cx - $strap}] [expr {$cx + $strap}]] {
            ermine::cut_array via3 [expr {$x - $half_strap}] [expr {$y - $half_bar}] [expr {$x + $half_strap}] [expr {$y + $half_bar}] \
                $via3_cuts 10 1
        }
        dict set terminals $net [list metal4 [expr {$cx - 30}] [expr {$y - 30}] [expr {$cx + 30}] [expr {$y + 30}]]
    }

    dict set terminals VSS [list metal1 0 0 $tap_height $tap_height]

    dict for {net terminal} $terminals {
        if {$net ni {A B}} {
            lappend pins [list $net {*}$terminal]
        }
    }
    foreach pin $pins {
        ermine::pin {*}$pin
    }

    units {*}$saved_units
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] \
        axis [ermine::um $cx] order $order terminals [ermine::to_um $terminals] pins [ermine::pins_um $pins] \
        devices [list $top_device $bottom_device] ports {IFP IFN LOP LON A B VSS} bulk VSS \
        carriers {IFP IFN A B}]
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
