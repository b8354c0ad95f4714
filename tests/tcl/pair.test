namespace import -force tcltest::*

set pair_cases {pair_min pair_n77_l013 pair_n8_l050 pmos_pair_n8 pmos_pair_n20 pmos_pair_n22_l020 pmos_pair_mixer}
set all_cases [lmap path [lsort [glob [file join $root tests cases *.tcl]]] {file rootname [file tail $path]}]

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
    set cross [expr {[dict exists $params wiring] && [dict get $params wiring] eq "cross"}]
    set gate_of(A) [expr {$cross ? "D2" : "G1"}]
    set gate_of(B) [expr {$cross ? "D1" : "G2"}]

    set expected [lrepeat $dummies S]
    for {set unit 0} {$unit < $fingers} {incr unit} {
        set gate [expr {$unit % 4 == 0 || $unit % 4 == 3 ? $gate_of(A) : $gate_of(B)}]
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
        set sum($gate_of(A)) 0
        set sum($gate_of(B)) 0
        foreach finger [readback_fingers [file join $build gds $cell.gds] $cell] {
            lassign $finger x gate
            if {$gate ne "S"} {
                set sum($gate) [expr {$sum($gate) + $x}]
            }
        }
        expr {$sum($gate_of(A)) == $sum($gate_of(B))}
    } -result 1

    test pair-readback-bulk-$cell "every finger of $cell on the tap row" -body {
        lsort -unique [lmap finger [readback_fingers [file join $build gds $cell.gds] $cell] {lindex $finger 5}]
    } -result B
}

# the cross-coupled drains: each device's gate on the other's drain
foreach cell {pmos_pair_n8 pmos_pair_n20 pmos_pair_n22_l020 pmos_pair_mixer} {
    test pair-readback-cross-$cell "gates of $cell on the other device's drain" -body {
        set pairs {}
        foreach finger [readback_fingers [file join $build gds $cell.gds] $cell] {
            lassign $finger x gate source drain
            if {$gate ne "S"} {
                lappend pairs [join [lsort [list $source $drain]] ,]/$gate
            }
        }
        lsort -unique $pairs
    } -result {D1,S/D2 D2,S/D1}
}

foreach {cell type} {pmos_pair_n8 pmos pmos_pair_n20 pmos ring_pmos_pair_n8 pmos pair_min nmos} {
    test pair-type-$cell "$cell holds only the intended device type" -body {
        set channel [open [file join $build spice $cell.spice]]
        set text [read $channel]
        close $channel
        lsort -unique [regexp -all -inline {sg13_lv_[np]mos} $text]
    } -result sg13_lv_$type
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
            if {$layer in {metal1 metal2 metal3 metal4 metal5 metal6 metal7} && $painted} {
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
    hv {type sg13_hv_nmos} {*type sg13_hv_nmos is not a device of this library*}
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

test pair-accepts-pmos-cross {pMOS and cross wiring pass the check} -body {
    dict get [ermine::pair_check [dict merge $good {type sg13_lv_pmos wiring cross}]] wiring
} -result cross

test pair-netlist-cross {cross wiring: gate of A on D2, of B on D1, no gate ports} -body {
    set lines [split [string trim [ermine::pair_netlist pair_x [dict merge $good {type sg13_lv_pmos wiring cross}]]] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 5]
} -result {{.subckt pair_x D1 D2 S B} {XA0 D1 D2 S B sg13_lv_pmos w=0.300u l=0.130u ng=1} {XB0 D2 D1 S B sg13_lv_pmos w=0.300u l=0.130u ng=1}}

test pair-netlist {one line per finger, dummies left out} -body {
    set lines [split [string trim [ermine::pair_netlist pair_x $good]] \n]
    list [lindex $lines 0] [llength $lines] [lindex $lines 1] [lindex $lines 5]
} -result {{.subckt pair_x D1 D2 G1 G2 S B} 10 {XA0 D1 G1 S B sg13_lv_nmos w=0.300u l=0.130u ng=1} {XB0 D2 G2 S B sg13_lv_nmos w=0.300u l=0.130u ng=1}}
