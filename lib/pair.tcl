namespace eval ermine {
    variable pair_types {sg13_lv_nmos sg13_lv_pmos}
}

proc ermine::pair_check {params} {
    variable pair_types
    set p [ermine::parse pair $params {type sg13_lv_nmos l 0.13 dummies 2 wiring straight bus 0.3 rows 1 currents {}} \
        {w fingers} {w l bus} {fingers dummies rows} $pair_types]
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
    set rows [dict get $p rows]
    if {$rows < 1} {
        error "pair: rows $rows must be at least 1"
    }
    if {$fingers % (4 * $rows) != 0} {
        error "pair: fingers $fingers over $rows rows leaves a row that is not whole A B B A groups of two-finger units"
    }
    set ports [expr {[dict get $p wiring] eq "cross" ? {D1 D2 S B} : {D1 D2 G1 G2 S B}}]
    ermine::currents_check pair [dict get $p currents] $ports
    return $p
}

# finger order along the row, dummies included: D, A or B
proc ermine::pair_order {fingers dummies {first A}} {
    set second [expr {$first eq "A" ? "B" : "A"}]
    set order [lrepeat $dummies D]
    for {set unit 0} {$unit < $fingers} {incr unit} {
        set device [expr {($unit % 4 == 0 || $unit % 4 == 3) ? $first : $second}]
        lappend order $device $device
    }
    lappend order {*}[lrepeat $dummies D]
    return $order
}

# finger order of each row, bottom row first: A B B A over B A A B, so
# both centroids sit on the centre of the cell in both axes
proc ermine::pair_rows {fingers dummies rows} {
    set order_rows {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend order_rows [ermine::pair_order [expr {$fingers / $rows}] $dummies [expr {$row % 2 == 0 ? "A" : "B"}]]
    }
    return $order_rows
}

# A B B A in two-finger units (source, drain, source), so both centroids
# sit on the vertical axis and both row ends are source; folded rows
# alternate with B A A B. Cross wiring joins each gate row to the other
# device's drain row with Metal3 straps at both ends, so the cell stays a
# mirror image of itself.
proc ermine::pair {params} {
    set p [ermine::pair_check $params]
    dict with p {}
    set order_rows [ermine::pair_rows $fingers $dummies $rows]
    set cross [expr {$wiring eq "cross"}]
    set ports [expr {$cross ? {D1 D2 S B} : {D1 D2 G1 G2 S B}}]

    set saved_units [units]
    units internal

    set columns_rows [lmap order $order_rows {ermine::unit_columns $order $dummies {A D1 B D2}}]
    set gates_rows [lmap order $order_rows {lmap kind $order {string map {D - A G1 B G2} $kind}}]
    set joins [expr {$cross ? {{G1 D2} {G2 D1}} : {}}]
    set cell [ermine::row_cell $type $w $l $bus $columns_rows $gates_rows {S D1 D2} {G1 G2} $joins $currents $ports]
    foreach pin [dict get $cell pins] {
        ermine::pin {*}$pin
    }

    units {*}$saved_units
    return [dict create bbox [list 0 0 [ermine::um [dict get $cell width]] [ermine::um [dict get $cell height]]] \
        axis [ermine::um [dict get $cell ox]] order [join $order_rows] rows $order_rows \
        row_y [lmap y [dict get $cell centres] {ermine::um $y}] \
        terminals [ermine::to_um [dict get $cell terminals]] pins [ermine::pins_um [dict get $cell pins]] \
        device [dict get $cell device] ports $ports bulk B carriers {D1 D2 S}]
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
