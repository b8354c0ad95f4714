namespace import -force tcltest::*

test mirror-order-1 {1:1 in two units each} -body {
    ermine::mirror_order 1 2
} -result {O R R O}

test mirror-order-2 {1:8 with the reference unit in the middle} -body {
    ermine::mirror_order 8 1
} -result {O O O O R O O O O}

test mirror-order-3 {1:8 with two reference units, one in each half} -body {
    ermine::mirror_order 8 2
} -result {O O O O R O O O O O O O O R O O O O}

# every order a palindrome with the right counts
test mirror-order-counts {counts and symmetry over ratios 1 to 12 and 1 to 4 units} -body {
    set faults {}
    for {set ratio 1} {$ratio <= 12} {incr ratio} {
        for {set units 1} {$units <= 4} {incr units} {
            if {$ratio % 2 == 1 && $units % 2 == 1} {
                continue
            }
            set order [ermine::mirror_order $ratio $units]
            set references [llength [lsearch -all $order R]]
            set outputs [llength [lsearch -all $order O]]
            if {$order ne [lreverse $order] || $references != $units || $outputs != $units * $ratio} {
                lappend faults "$ratio:$units $order"
            }
        }
    }
    set faults
} -result {}

test mirror-default-units {an odd ratio gets two reference units} -body {
    list [dict get [ermine::mirror_check {w 1.2 ratio 3}] units] [dict get [ermine::mirror_check {w 1.2 ratio 4}] units]
} -result {2 1}

# units spread over a palindrome, from the rule
foreach {name n k expected} {
    middle 11 1 {O O O O O R O O O O O}
    centre-of-five 5 1 {O O R O O}
    one-each-half 6 2 {O R O O R O}
    two-each-half 12 4 {O R O O R O O R O O R O}
    odd-both 7 3 {O R O R O R O}
    all-reference 3 3 {R R R}
    none 4 0 {O O O O}
} {
    test mirror-spread-$name "$k reference units over $n" -body {
        ermine::spread $n $k
    } -result $expected
}

test mirror-spread-no-centroid {one reference unit in an even row} -body {
    ermine::spread 4 1
} -returnCodes error -match glob -result {*1 reference units in a row of 4 units have no common centroid*}

test mirror-spread-counts {counts and symmetry over 1 to 12 units} -body {
    set faults {}
    for {set n 1} {$n <= 12} {incr n} {
        for {set k 0} {$k <= $n} {incr k} {
            if {$k % 2 == 1 && $n % 2 == 0} {
                continue
            }
            set order [ermine::spread $n $k]
            if {$order ne [lreverse $order] || [llength $order] != $n || [llength [lsearch -all $order R]] != $k} {
                lappend faults "$n:$k $order"
            }
        }
    }
    set faults
} -result {}

# reference units in the middle row, or shared by the two middle rows
foreach {name ratio units rows expected} {
    one-row 8 1 1 {{O O O O R O O O O}}
    three-rows 32 1 3 {{O O O O O O O O O O O} {O O O O O R O O O O O} {O O O O O O O O O O O}}
    middle-full 2 3 3 {{O O O} {R R R} {O O O}}
    two-middle 4 2 2 {{O O R O O} {O O R O O}}
    four-rows 1 2 4 {O R R O}
    three-pairs 2 2 3 {{O O} {R R} {O O}}
} {
    test mirror-rows-$name "1:$ratio with $units reference units in $rows rows" -body {
        ermine::mirror_rows $ratio $units $rows
    } -result $expected
}

foreach {name ratio units rows message} {
    uneven 8 1 2 {*9 units do not fill 2 rows evenly*}
    odd-shared 3 1 2 {*1 reference units can't be shared by the two middle rows of 2*}
    no-room 2 3 9 {*3 reference units do not fit a row of 1 units*}
    no-centroid 3 2 2 {*1 reference units in a row of 4 units have no common centroid*}
} {
    test mirror-rows-bad-$name "mirror_rows refuses 1:$ratio with $units reference units in $rows rows" -body {
        ermine::mirror_rows $ratio $units $rows
    } -returnCodes error -match glob -result $message
}

# every accepted placement: palindromic rows of one length, the rows a
# mirror image of each other, the reference units in the middle rows only
test mirror-rows-counts {counts and symmetry over ratios 1 to 12, 1 to 4 units and 1 to 5 rows} -body {
    set faults {}
    for {set ratio 1} {$ratio <= 12} {incr ratio} {
        for {set units 1} {$units <= 4} {incr units} {
            if {$ratio % 2 == 1 && $units % 2 == 1} {
                continue
            }
            for {set rows 1} {$rows <= 5} {incr rows} {
                if {[catch {ermine::mirror_rows $ratio $units $rows} order_rows]} {
                    continue
                }
                set all [join $order_rows]
                set middle [lsort -unique [list [expr {$rows / 2}] [expr {($rows - 1) / 2}]]]
                set row 0
                foreach order $order_rows {
                    if {$order ne [lreverse $order] || [llength $order] != [llength [lindex $order_rows 0]]
                        || ("R" in $order && $row ni $middle)} {
                        lappend faults "$ratio:$units/$rows row $row $order"
                    }
                    incr row
                }
                if {$order_rows ne [lreverse $order_rows]
                    || [llength [lsearch -all $all R]] != $units
                    || [llength [lsearch -all $all O]] != $units * $ratio} {
                    lappend faults "$ratio:$units/$rows $order_rows"
                }
            }
        }
    }
    set faults
} -result {}

# units read back as REF or OUT from the drain of each finger pair, row by row
foreach cell {mirror_1to1 mirror_1to8 mirror_1to32 mirror_1to8_gate} {
    set params [dict get [read_case [file join $root tests cases $cell.tcl]] params]
    set p [ermine::mirror_check $params]
    set dummies [dict get $p dummies]
    set rows [dict get $p rows]
    set expected_rows [lmap units_order [ermine::mirror_rows [dict get $p ratio] [dict get $p units] $rows] {
        string map {R REF O OUT} $units_order
    }]
    set gate [expr {[dict get $p wiring] eq "diode" ? "REF" : "G"}]
    set pitch [expr {[ermine::iu [dict get $p l]] + 76}]
    set half_gate [expr {[ermine::iu [dict get $p l]] / 2.0}]
    set half_width [expr {[ermine::iu [dict get $p w]] / 2.0}]

    test mirror-readback-order-$cell "reference and output units along each of the $rows rows of $cell" -body {
        set rows_read [readback_rows [readback_fingers [file join $build gds $cell.gds] $cell]]
        lmap row $rows_read {
            set units_read {}
            foreach {left right} [lrange $row $dummies end-$dummies] {
                set left_drain [lsearch -inline -not [lrange $left 2 3] S]
                set right_drain [lsearch -inline -not [lrange $right 2 3] S]
                lappend units_read [expr {$left_drain eq $right_drain ? $left_drain : "split"}]
            }
            set units_read
        }
    } -result $expected_rows

    test mirror-readback-dummies-$cell "$dummies dummies at both ends of every row of $cell, all on S" -body {
        set rows_read [readback_rows [readback_fingers [file join $build gds $cell.gds] $cell]]
        lmap row $rows_read {
            lmap finger [concat [lrange $row 0 [expr {$dummies - 1}]] [lrange $row end-[expr {$dummies - 1}] end]] {
                lrange $finger 1 3
            }
        }
    } -result [lrepeat $rows [lrepeat [expr {2 * $dummies}] {S S S}]]

    test mirror-readback-gates-$cell "every active gate of $cell on $gate" -body {
        set rows_read [readback_rows [readback_fingers [file join $build gds $cell.gds] $cell]]
        set gates {}
        foreach row $rows_read {
            lappend gates {*}[lmap finger [lrange $row $dummies end-$dummies] {lindex $finger 1}]
        }
        lsort -unique $gates
    } -result $gate

    # x from the middle of the drawn cell. y from the middle of the drawn
    # cell when folded, and from the row itself for one row, whose buses and
    # tap row all lie on one side of it. A finger stands at the lower left
    # corner of its channel.
    test mirror-readback-centroid-$cell "reference and output of $cell centred within a finger pitch in x and y" -body {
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
            set drain [lsearch -inline -not [lrange $finger 2 3] S]
            expr {$drain in {REF OUT} ? $drain : ""}
        }]
        readback_off_centre $fingers_read $devices $cx $cy $pitch
    } -result {}
}

# folded cells no more than four times as long as they are high
foreach cell {mirror_1to32} {
    test mirror-readback-aspect-$cell "bounding box of $cell within 4 to 1" -body {
        lassign [readback_bbox [file join $build gds $cell.gds] $cell] x0 y0 x1 y1
        set sides [lsort -real [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]]
        expr {[lindex $sides 1] <= 4 * [lindex $sides 0] ? "ok" : "[ermine::um [lindex $sides 1]] by [ermine::um [lindex $sides 0]] um"}
    } -result ok
}

set good {w 1.2 l 0.13 ratio 8}
foreach {name change message} {
    ratio-zero {ratio 0} {*ratio "0" must be a whole number of at least 1*}
    units-zero {units 0} {*units "0" must be a whole number of at least 1*}
    both-odd {ratio 3 units 1} {*leaves both counts odd*}
    narrow-finger {w 0.14} {*w 0.14 um is under the kit's minimum*}
    short-gate {l 0.12} {*l 0.12 um is under the kit's minimum*}
    nokit {type nokit} {*type nokit is not a device of this library*}
    wiring {wiring cascode} {*wiring cascode is neither diode nor gate*}
    garbled {ratio eight} {*ratio "eight" must be a whole number*}
    unknown {fingers 4} {*unknown parameter fingers*}
    rows-zero {rows 0} {*rows 0 must be at least 1*}
    rows-not-integer {rows 1.5} {*rows "1.5" is not an integer*}
    rows-uneven {rows 2} {*9 units do not fill 2 rows evenly*}
    rows-no-room {ratio 2 units 3 rows 9} {*3 reference units do not fit a row of 1 units*}
    rows-no-centroid {ratio 3 units 2 rows 2} {*1 reference units in a row of 4 units have no common centroid*}
    currents-odd {currents {REF}} {*currents "REF" is not a list of nets and amperes*}
    currents-diode-gate {currents {G 1e-3}} {*currents names G, which is not a port (REF OUT S B)*}
    currents-above-1a {currents {OUT 1.001}} {*current of OUT "1.001" is not a number of amperes from 0 to 1*}
} {
    test mirror-bad-$name "mirror refuses $change" -body {
        ermine::mirror_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

# rows that every unit count fills, reference units at most a row
test mirror-rows-accepted {rows that divide the units, up to a middle row of reference units} -body {
    lmap change {{rows 3} {rows 9} {ratio 2 units 3 rows 3} {ratio 3 units 4 rows 2} {ratio 32 rows 3} {rows 1}} {
        dict get [ermine::mirror_check [dict merge $good $change]] rows
    }
} -result {3 9 3 2 3 1}

test mirror-bad-missing {mirror refuses a missing ratio} -body {
    ermine::mirror_check {w 1.2}
} -returnCodes error -result {mirror: parameter ratio is missing}

test mirror-netlist {two fingers per reference unit, 2 ratio per output unit} -body {
    set lines [split [string trim [ermine::mirror_netlist mirror_x $good]] \n]
    list [lindex $lines 0] [llength $lines] [lindex $lines 1] [lindex $lines 3]
} -result {{.subckt mirror_x REF OUT S B} 20 {XR0 REF REF S B sg13_lv_nmos w=1.200u l=0.130u ng=1} {XO0 OUT REF S B sg13_lv_nmos w=1.200u l=0.130u ng=1}}

# ngspice at tt: 50 uA into REF, OUT held at the voltage of REF
proc mirror_output_ua {cell} {
    set folder [file join [pwd] ngspice_$cell]
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    file copy -force [file join $kit .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder bench.spice] w]
    puts $channel "mirror ratio of $cell"
    puts $channel ".lib cornerMOSlv.lib mos_tt"
    puts $channel ".include [file join $::build spice $cell.spice]"
    puts $channel "Xmirror ref out 0 0 $cell"
    puts $channel "Iref 0 ref 50u"
    puts $channel "Eout out 0 ref 0 1"
    puts $channel ".control\nset num_threads=1\nop\nprint -i(eout)*1e6\n.endc\n.end"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b bench.spice 2>@1} output]
    cd $here
    if {![regexp {i\(eout\)\*1e6 = ([-0-9.e+]+)} $output -> value]} {
        error "ngspice on $cell gave no output current:\n$output"
    }
    return $value
}

foreach {cell ratio} {mirror_1to8 8 mirror_1to32 32} {
    test mirror-ngspice-$cell "$cell gives $ratio times 50 uA within 2 percent" -body {
        set current [mirror_output_ua $cell]
        set expected [expr {50.0 * $ratio}]
        expr {abs($current / $expected - 1) < 0.02 ? "ok" : "$current uA against $expected uA"}
    } -result ok
}
