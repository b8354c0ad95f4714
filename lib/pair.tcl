namespace eval ermine {
    variable pair_types {sg13_lv_nmos sg13_lv_pmos}
}

proc ermine::pair_check {params} {
    variable pair_types
    set p [ermine::parse pair $params {type sg13_lv_nmos l 0.13 dummies 2 wiring straight bus 0.3} \
        {w fingers} {w l bus} {fingers dummies} $pair_types]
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
    set cross [expr {$wiring eq "cross"}]

    set saved_units [units]
    units internal

    set columns [ermine::unit_columns $order $dummies {A D1 B D2}]
    set gates [lmap kind $order {string map {D - A G1 B G2} $kind}]
    set straps [expr {$cross ? {G1 D2 G2 D1} : {}}]
    set cell [ermine::row_cell $type $w $l $bus $columns $gates {S D1 D2} {G1 G2} $straps]
    set terminals [dict get $cell terminals]
    if {$cross} {
        dict unset terminals G1
        dict unset terminals G2
    }
    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }

    units {*}$saved_units
    set ports [expr {$cross ? {D1 D2 S B} : {D1 D2 G1 G2 S B}}]
    return [dict create bbox [list 0 0 [ermine::um [dict get $cell width]] [ermine::um [dict get $cell height]]] \
        axis [ermine::um [dict get $cell ox]] order $order terminals [ermine::to_um $terminals] \
        device [dict get $cell device] ports $ports bulk B]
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
