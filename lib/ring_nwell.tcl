# The well covers the ring and its hole, so the ring ties the well that the
# pMOS devices inside sit in, and their own wells merge with it.
proc ermine::ring_nwell {params} {
    set ring [ermine::ring_draw ring_nwell $params nsd nsc]
    set saved_units [units]
    units internal
    lassign [lmap value [dict get $ring bbox] {ermine::iu $value}] x0 y0 x1 y1
    set enclosure 62
    ermine::rect nwell [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}]
    units {*}$saved_units

    dict set ring diffusion [dict get $ring bbox]
    dict set ring bbox [list [ermine::um [expr {$x0 - $enclosure}]] [ermine::um [expr {$y0 - $enclosure}]] \
        [ermine::um [expr {$x1 + $enclosure}]] [ermine::um [expr {$y1 + $enclosure}]]]
    dict set ring terminals B [dict get $ring terminals tap]
    dict unset ring terminals tap
    return $ring
}

proc ermine::ring_nwell_netlist {name params inner ports} {
    return [ermine::ring_netlist ring_nwell $name $params $inner $ports]
}
