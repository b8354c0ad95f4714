namespace import -force tcltest::*

set pair_cases {pair_min pair_n77_l013 pair_n8_l050 pair_mixer pmos_pair_n8 pmos_pair_n20 pmos_pair_n22_l020 pmos_pair_mixer}
set all_cases [lmap path [lsort [glob [file join $root tests cases *.tcl]]] {file rootname [file tail $path]}]

test pair-order-1 {four fingers each, one dummy per end} -body {
    ermine::pair_order 4 1
} -result {D A A B B B B A A D}

test pair-order-2 {eight fingers each, two dummies per end} -body {
    ermine::pair_order 8 2
} -result {D D A A B B B B A A A A B B B B A A D D}

# finger order of every row, A B B A over B A A B, from the rule
test pair-rows-1 {two rows of four fingers each, one dummy per end} -body {
    ermine::pair_rows 8 1 2
} -result {{D A A B B B B A A D} {D B B A A A A B B D}}

test pair-rows-2 {one row is the order of the whole pair} -body {
    ermine::pair_rows 8 2 1
} -result [list {D D A A B B B B A A A A B B B B A A D D}]

test pair-rows-3 {four rows alternate, bottom row first} -body {
    lmap order [ermine::pair_rows 16 0 4] {join $order ""}
} -result {AABBBBAA BBAAAABB AABBBBAA BBAAAABB}

# Each row is a palindrome with its fingers shared evenly by A and B, and
# the rows alternate, so both centroids lie on the cell's centre.
test pair-rows-counts {counts, symmetry and alternation over 1 to 4 rows} -body {
    set faults {}
    for {set rows 1} {$rows <= 4} {incr rows} {
        for {set fingers [expr {4 * $rows}]} {$fingers <= 48} {incr fingers [expr {4 * $rows}]} {
            set order_rows [ermine::pair_rows $fingers 2 $rows]
            set all [join $order_rows]
            if {[llength $order_rows] != $rows
                || [llength [lsearch -all $all A]] != $fingers
                || [llength [lsearch -all $all B]] != $fingers} {
                lappend faults "$fingers/$rows counts"
            }
            set row 0
            foreach order $order_rows {
                set first [expr {$row % 2 == 0 ? "A" : "B"}]
                if {$order ne [lreverse $order] || [lindex $order 2] ne $first
                    || [lrange $order 0 1] ne {D D} || [llength [lsearch -all $order D]] != 4} {
                    lappend faults "$fingers/$rows row $row"
                }
                incr row
            }
        }
    }
    set faults
} -result {}

# fingers read back from the extracted layout, grouped into rows by their y
foreach cell $pair_cases {
    set params [dict get [read_case [file join $root tests cases $cell.tcl]] params]
    set p [ermine::pair_check $params]
    set fingers [dict get $p fingers]
    set dummies [dict get $p dummies]
    set rows [dict get $p rows]
    set cross [expr {[dict get $p wiring] eq "cross"}]
    set gate_of [dict create D S A [expr {$cross ? "D2" : "G1"}] B [expr {$cross ? "D1" : "G2"}]]
    set pitch [expr {[ermine::iu [dict get $p l]] + 76}]
    set half_gate [expr {[ermine::iu [dict get $p l]] / 2.0}]
    set half_width [expr {[ermine::iu [dict get $p w]] / 2.0}]

    set expected_rows [lmap order [ermine::pair_rows $fingers $dummies $rows] {
        lmap kind $order {dict get $gate_of $kind}
    }]

    test pair-readback-order-$cell "$rows rows of A B B A over B A A B, $dummies dummies per end, in $cell" -body {
        set rows_read [readback_rows [readback_fingers [file join $build gds $cell.gds] $cell]]
        lmap row $rows_read {lmap finger $row {lindex $finger 1}}
    } -result $expected_rows

    test pair-readback-dummies-$cell "dummy gate, source and drain on S at both ends of every row of $cell" -body {
        set rows_read [readback_rows [readback_fingers [file join $build gds $cell.gds] $cell]]
        lmap row $rows_read {
            lmap finger [concat [lrange $row 0 [expr {$dummies - 1}]] [lrange $row end-[expr {$dummies - 1}] end]] {
                lrange $finger 1 3
            }
        }
    } -result [lrepeat $rows [lrepeat [expr {2 * $dummies}] {S S S}]]

    # x from the middle of the drawn cell. y from the middle of the drawn
    # cell when folded, and from the row itself for one row, whose buses and
    # tap row all lie on one side of it. A finger stands at the lower left
    # corner of its channel.
    test pair-readback-centroid-$cell "both devices of $cell centred within a finger pitch in x and y" -body {
        set fingers_read [readback_fingers [file join $build gds $cell.gds] $cell]
        lassign [readback_bbox [file join $build gds $cell.gds] $cell] x0 y0 x1 y1
        set ys [lmap finger $fingers_read {lindex $finger 4}]
        set cx [expr {($x0 + $x1) / 2.0 - $half_gate}]
        if {$rows > 1} {
            set cy [expr {($y0 + $y1) / 2.0 - $half_width}]
        } else {
            set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        }
        set devices [lmap finger $fingers_read {
            expr {[lindex $finger 1] eq "S" ? "" : [lindex $finger 1]}
        }]
        readback_off_centre $fingers_read $devices $cx $cy $pitch
    } -result {}

    test pair-readback-bulk-$cell "every finger of $cell on the tap row" -body {
        lsort -unique [lmap finger [readback_fingers [file join $build gds $cell.gds] $cell] {lindex $finger 5}]
    } -result B
}

# folded cells no more than four times as long as they are high
foreach cell {pair_n77_l013 pair_mixer} {
    test pair-readback-aspect-$cell "bounding box of $cell within 4 to 1" -body {
        lassign [readback_bbox [file join $build gds $cell.gds] $cell] x0 y0 x1 y1
        set sides [lsort -real [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]]
        expr {[lindex $sides 1] <= 4 * [lindex $sides 0] ? "ok" : "[ermine::um [lindex $sides 1]] by [ermine::um [lindex $sides 0]] um"}
    } -result ok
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
    rows-zero {rows 0} {*rows 0 must be at least 1*}
    rows-negative {fingers 8 rows -2} {*rows -2 must be at least 1*}
    rows-not-integer {fingers 8 rows 1.5} {*rows "1.5" is not an integer*}
    rows-word {rows two} {*rows "two" is not an integer*}
    rows-short {fingers 4 rows 2} {*fingers 4 over 2 rows leaves a row that is not whole A B B A groups*}
    rows-uneven {fingers 12 rows 2} {*fingers 12 over 2 rows leaves a row*}
    rows-three {fingers 16 rows 3} {*fingers 16 over 3 rows leaves a row*}
    currents-odd {currents {D1}} {*currents "D1" is not a list of nets and amperes*}
    currents-port {currents {D3 1e-3}} {*currents names D3, which is not a port (D1 D2 G1 G2 S B)*}
    currents-cross-gate {wiring cross currents {G1 0}} {*currents names G1, which is not a port (D1 D2 S B)*}
    currents-negative {currents {S -1e-6}} {*current of S "-1e-6" is not a number of amperes from 0 to 1*}
} {
    test pair-bad-$name "pair refuses $change" -body {
        ermine::pair_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

# fingers a whole number of A B B A groups in every row
test pair-rows-accepted {fingers 4 times the rows, and rows 1} -body {
    lmap change {{fingers 8 rows 2} {fingers 12 rows 3} {fingers 16 rows 4} {fingers 16 rows 2} {rows 1}} {
        dict get [ermine::pair_check [dict merge $good $change]] rows
    }
} -result {2 3 4 2 1}

test pair-currents-accepted {currents of the ports, 0 A and 1 A included} -body {
    dict get [ermine::pair_check [dict merge $good {currents {D1 0 D2 1 S 1.0}}]] currents
} -result {D1 0 D2 1 S 1.0}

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
