namespace import -force tcltest::*

set pair_cases {pair_min pair_n77_l013 pair_n8_l050}
set all_cases {pair_min pair_n77_l013 pair_n8_l050 ring_pair_min ring_pair_n77_l013}

test pair-order-1 {four fingers each, one dummy per end} -body {
    ermine::pair_order 4 1
} -result {D A A B B B B A A D}

test pair-order-2 {eight fingers each, two dummies per end} -body {
    ermine::pair_order 8 2
} -result {D D A A B B B B A A A A B B B B A A D D}

# gate nets read back from the extracted layout, left to right
foreach cell $pair_cases {
    set params [dict get [read_case [file join $root tests cases $cell.tcl]] params]
    set fingers [dict get $params fingers]
    set dummies [dict get $params dummies]

    set expected [lrepeat $dummies S]
    for {set unit 0} {$unit < $fingers} {incr unit} {
        set gate [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "G1" : "G2"}]
        lappend expected $gate $gate
    }
    lappend expected {*}[lrepeat $dummies S]

    test pair-readback-order-$cell "A B B A order and $dummies dummies per end in $cell" -body {
        lmap finger [readback_fingers [file join $build gds $cell.gds] $cell] {lindex $finger 1}
    } -result $expected

    test pair-readback-dummies-$cell "dummy source and drain on S in $cell" -body {
        set fingers_read [readback_fingers [file join $build gds $cell.gds] $cell]
        set dummy_nets {}
        foreach finger $fingers_read {
            if {[lindex $finger 1] eq "S"} {
                lappend dummy_nets [lindex $finger 2] [lindex $finger 3]
            }
        }
        list [llength $dummy_nets] [lsort -unique $dummy_nets]
    } -result [list [expr {4 * $dummies}] S]

    test pair-readback-centroid-$cell "both devices centred on one axis in $cell" -body {
        set sum(G1) 0
        set sum(G2) 0
        foreach finger [readback_fingers [file join $build gds $cell.gds] $cell] {
            lassign $finger x gate
            if {$gate ne "S"} {
                set sum($gate) [expr {$sum($gate) + $x}]
            }
        }
        expr {$sum(G1) == $sum(G2)}
    } -result 1
}

foreach cell $all_cases {
    test pair-grid-$cell "bounding box and terminals of $cell on the 5 nm grid" -body {
        set result [read_result $cell]
        set values [dict get $result bbox]
        dict for {net terminal} [dict get $result terminals] {
            lappend values {*}[lrange $terminal 1 4]
        }
        lmap value $values {
            if {[ermine::on_grid $value 0.005]} continue
            set value
        }
    } -result {}

    test pair-ports-$cell "every port of $cell labelled on metal drawn in the top cell" -body {
        set ports [readback_ports [file join $build gds $cell.gds] $cell]
        set found {}
        foreach port $ports {
            lassign $port name layer painted
            if {$layer in {metal1 metal2 metal3 metal4 metal5} && $painted} {
                lappend found $name
            }
        }
        lsort $found
    } -result [lsort [netlist_ports $cell]]
}

# bad parameters
set good {w 0.3 l 0.13 fingers 4 dummies 1}
foreach {name change message} {
    odd-fingers {fingers 5} {*fingers 5 is odd*}
    fingers-not-4 {fingers 6} {*fingers 6 is not a multiple of 4*}
    narrow-finger {w 0.14} {*w 0.14 um is under the kit's minimum*}
    dogbone {w 0.2} {*w 0.2 um is under 0.3 um*}
    short-gate {l 0.12} {*l 0.12 um is under the kit's minimum*}
    nokit {type nokit} {*type nokit is not a device*}
    off-grid {w 0.305} {*w 0.305 um is off the 10 nm grid*}
    negative-dummies {dummies -1} {*dummies -1 is negative*}
    wiring {wiring diagonal} {*wiring diagonal is neither*}
    cross {wiring cross} {*wiring cross is not drawn yet*}
    pmos {type sg13_lv_pmos} {*type sg13_lv_pmos is not a device of this library*}
    not-number {l short} {*l "short" is not a number*}
    not-integer {fingers 4.0} {*fingers "4.0" is not an integer*}
    unknown {gap 1} {*unknown parameter gap*}
} {
    test pair-bad-$name "pair refuses $change" -body {
        ermine::pair_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

test pair-bad-missing {pair refuses a missing finger width} -body {
    ermine::pair_check {l 0.13 fingers 4}
} -returnCodes error -result {pair: parameter w is missing}

test pair-bad-netlist {the netlist proc checks too} -body {
    ermine::pair_netlist bad {w 0.3 fingers 3}
} -returnCodes error -match glob -result {*fingers 3 is odd*}

test pair-netlist {one line per finger, dummies left out} -body {
    set lines [split [string trim [ermine::pair_netlist pair_x $good]] \n]
    list [lindex $lines 0] [llength $lines] [lindex $lines 1] [lindex $lines 5]
} -result {{.subckt pair_x D1 D2 G1 G2 S B} 10 {XA0 D1 G1 S B sg13_lv_nmos w=0.300u l=0.130u ng=1} {XB0 D2 G2 S B sg13_lv_nmos w=0.300u l=0.130u ng=1}}
