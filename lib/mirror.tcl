proc ermine::mirror_check {params} {
    variable pair_types
    set p [ermine::parse mirror $params {type sg13_lv_nmos l 0.13 units "" dummies 2 wiring diode bus 0.3} \
        {w ratio} {w l bus} {dummies} $pair_types]
    if {[dict get $p units] eq "" && [string is integer -strict [dict get $p ratio]]} {
        # one reference unit can sit in the middle only when the output count is even
        dict set p units [expr {[dict get $p ratio] % 2 == 0 ? 1 : 2}]
    }
    foreach key {ratio units} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "mirror: $key \"$value\" must be a whole number of at least 1"
        }
    }
    set fingers [expr {2 * [dict get $p units] * (1 + [dict get $p ratio])}]
    ermine::finger_check mirror [dict merge $p [list fingers $fingers]]
    if {[dict get $p units] % 2 == 1 && [dict get $p ratio] % 2 == 1} {
        error "mirror: ratio [dict get $p ratio] with [dict get $p units] reference unit(s) leaves both counts odd, which has no common-centroid order"
    }
    if {[dict get $p wiring] ni {diode gate}} {
        error "mirror: wiring [dict get $p wiring] is neither diode nor gate"
    }
    return $p
}

# two-finger units along the row, R for the reference and O for the output:
# a palindrome, so both centroids lie on the axis, with the reference units
# spread evenly over each half
proc ermine::mirror_order {ratio units} {
    set total [expr {$units * (1 + $ratio)}]
    set half [expr {$total / 2}]
    set reference_half [expr {$units / 2}]
    set first [lrepeat $half O]
    for {set index 0} {$index < $reference_half} {incr index} {
        lset first [expr {int(($index + 0.5) * $half / $reference_half)}] R
    }
    set middle [expr {$total % 2 == 0 ? "" : "R"}]
    return [concat $first $middle [lreverse $first]]
}

# An interdigitated mirror in the same fingers as the pair, so a
# transconductor drawn by ermine::pair from the same w and l runs at the
# mirror's current density. With diode wiring the gate row is strapped to
# the reference drain at both ends.
proc ermine::mirror {params} {
    set p [ermine::mirror_check $params]
    dict with p {}
    set units_order [ermine::mirror_order $ratio $units]
    set order [lrepeat $dummies D]
    foreach unit $units_order {
        lappend order $unit $unit
    }
    lappend order {*}[lrepeat $dummies D]

    set saved_units [units]
    units internal

    set columns [ermine::unit_columns $order $dummies {R REF O OUT}]
    set gates [lmap kind $order {string map {D - R G O G} $kind}]
    set diode [expr {$wiring eq "diode"}]
    set straps [expr {$diode ? {G REF} : {}}]
    set cell [ermine::row_cell $type $w $l $bus $columns $gates {S REF OUT} {G} $straps]
    set terminals [dict get $cell terminals]
    if {$diode} {
        dict unset terminals G
    }
    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }

    units {*}$saved_units
    set ports [expr {$diode ? {REF OUT S B} : {REF OUT G S B}}]
    return [dict create bbox [list 0 0 [ermine::um [dict get $cell width]] [ermine::um [dict get $cell height]]] \
        axis [ermine::um [dict get $cell ox]] order $order units_order $units_order \
        terminals [ermine::to_um $terminals] device [dict get $cell device] ports $ports bulk B]
}

# ports REF OUT S B, or REF OUT G S B with the gate brought out
proc ermine::mirror_netlist {name params} {
    set p [ermine::mirror_check $params]
    dict with p {}
    set size "$type w=[format %.3fu $w] l=[format %.3fu $l] ng=1"
    if {$wiring eq "diode"} {
        set gate REF
        set lines [list ".subckt $name REF OUT S B"]
    } else {
        set gate G
        set lines [list ".subckt $name REF OUT G S B"]
    }
    for {set finger 0} {$finger < 2 * $units} {incr finger} {
        lappend lines "XR$finger REF $gate S B $size"
    }
    for {set finger 0} {$finger < 2 * $units * $ratio} {incr finger} {
        lappend lines "XO$finger OUT $gate S B $size"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
