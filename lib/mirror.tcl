proc ermine::mirror_check {params} {
    variable pair_types
    set p [ermine::parse mirror $params {type sg13_lv_nmos l 0.13 units "" dummies 2 wiring diode bus 0.3 rows 1 currents {}} \
        {w ratio} {w l bus} {dummies rows} $pair_types]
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
    set rows [dict get $p rows]
    if {$rows < 1} {
        error "mirror: rows $rows must be at least 1"
    }
    # the placement itself refuses a count that has no common centroid
    ermine::mirror_rows [dict get $p ratio] [dict get $p units] $rows
    set ports [expr {[dict get $p wiring] eq "diode" ? {REF OUT S B} : {REF OUT G S B}}]
    ermine::currents_check mirror [dict get $p currents] $ports
    return $p
}

# two-finger units along the row, R for the reference and O for the output:
# a palindrome, so both centroids lie on the axis, with the reference units
# spread evenly over each half
proc ermine::mirror_order {ratio units} {
    return [ermine::spread [expr {$units * (1 + $ratio)}] $units]
}

# n units with k reference units spread evenly over a palindrome
proc ermine::spread {n k} {
    if {$k % 2 == 1 && $n % 2 == 0} {
        error "mirror: $k reference units in a row of $n units have no common centroid"
    }
    set half [expr {$n / 2}]
    set reference_half [expr {$k / 2}]
    set first [lrepeat $half O]
    for {set index 0} {$index < $reference_half} {incr index} {
        lset first [expr {int(($index + 0.5) * $half / $reference_half)}] R
    }
    set middle [expr {$n % 2 == 0 ? "" : ($k % 2 == 1 ? "R" : "O")}]
    return [concat $first $middle [lreverse $first]]
}

# units of each row, bottom row first. Folded, the reference units sit in the
# middle row, or shared by the two middle rows, so both centroids lie on the
# centre of the cell.
proc ermine::mirror_rows {ratio units rows} {
    if {$rows == 1} {
        return [list [ermine::mirror_order $ratio $units]]
    }
    set total [expr {$units * (1 + $ratio)}]
    if {$total % $rows != 0} {
        error "mirror: $total units do not fill $rows rows evenly"
    }
    set per_row [expr {$total / $rows}]
    if {$rows % 2 == 0 && $units % 2 == 1} {
        error "mirror: $units reference units can't be shared by the two middle rows of $rows"
    }
    set held [expr {$rows % 2 == 1 ? $units : $units / 2}]
    if {$held > $per_row} {
        error "mirror: $held reference units do not fit a row of $per_row units"
    }
    set order_rows {}
    for {set row 0} {$row < $rows} {incr row} {
        set middle [expr {$row == $rows / 2 || ($rows % 2 == 0 && $row == $rows / 2 - 1)}]
        lappend order_rows [expr {$middle ? [ermine::spread $per_row $held] : [lrepeat $per_row O]}]
    }
    return $order_rows
}

# An interdigitated mirror in the same fingers as the pair, so a
# transconductor drawn by ermine::pair from the same w and l runs at the
# mirror's current density. With diode wiring the gate row is strapped to
# the reference drain at both ends.
proc ermine::mirror {params} {
    set p [ermine::mirror_check $params]
    dict with p {}
    set units_rows [ermine::mirror_rows $ratio $units $rows]
    set order_rows {}
    foreach units_order $units_rows {
        set order [lrepeat $dummies D]
        foreach unit $units_order {
            lappend order $unit $unit
        }
        lappend order_rows [concat $order [lrepeat $dummies D]]
    }
    set diode [expr {$wiring eq "diode"}]
    set ports [expr {$diode ? {REF OUT S B} : {REF OUT G S B}}]

    set saved_units [units]
    units internal

    set columns_rows [lmap order $order_rows {ermine::unit_columns $order $dummies {R REF O OUT}}]
    set gates_rows [lmap order $order_rows {lmap kind $order {string map {D - R G O G} $kind}}]
    set joins [expr {$diode ? {{G REF}} : {}}]
    set cell [ermine::row_cell $type $w $l $bus $columns_rows $gates_rows {S REF OUT} {G} $joins $currents $ports]
    foreach pin [dict get $cell pins] {
        ermine::pin {*}$pin
    }

    units {*}$saved_units
    return [dict create bbox [list 0 0 [ermine::um [dict get $cell width]] [ermine::um [dict get $cell height]]] \
        axis [ermine::um [dict get $cell ox]] order [join $order_rows] rows $order_rows \
        units_order [join $units_rows] units_rows $units_rows row_y [lmap y [dict get $cell centres] {ermine::um $y}] \
        terminals [ermine::to_um [dict get $cell terminals]] pins [ermine::pins_um [dict get $cell pins]] \
        device [dict get $cell device] ports $ports bulk B carriers {REF OUT S}]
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
