namespace import -force tcltest::*

test quad-order {each row: dummies, then the two switches of one source} -body {
    ermine::quad_order 2 1
} -result {A {D M3 M3 M4 M4 D} B {D M6 M6 M5 M5 D}}

# each finger read back as {row gate source-drain}, left to right in each row
proc quad_readback {cell} {
    set fingers [readback_fingers [file join $::build gds $cell.gds] $cell]
    set ys [lsort -integer -unique [lmap finger $fingers {lindex $finger 4}]]
    if {[llength $ys] != 2} {
        error "$cell: fingers on [llength $ys] rows, not 2"
    }
    set rows {}
    foreach finger $fingers {
        lassign $finger x gate source drain y
        set row [expr {$y == [lindex $ys 1] ? "A" : "B"}]
        dict lappend rows $row [list $x $gate [lsort [list $source $drain]]]
    }
    return $rows
}

# the switch that a finger's gate and terminals make
proc quad_switch {gate terminals} {
    set key $gate/[join $terminals ,]
    set names {LOP/A,IFP M3 LON/A,IFN M4 LON/B,IFP M5 LOP/B,IFN M6 A/A,A dummy B/B,B dummy}
    if {[dict exists $names $key]} {
        return [dict get $names $key]
    }
    return "wrong($key)"
}

foreach cell {quad_min quad_n20_l013 quad_n36_l013 quad_mixer} {
    set params [dict get [read_case [file join $root tests cases $cell.tcl]] params]
    set fingers [dict get $params fingers]
    set dummies [dict get $params dummies]
    set ends [lrepeat $dummies dummy]

    test quad-readback-order-$cell "switches and dummies along both rows of $cell" -body {
        set rows [quad_readback $cell]
        lmap row {A B} {
            lmap finger [dict get $rows $row] {quad_switch [lindex $finger 1] [lindex $finger 2]}
        }
    } -result [list [concat $ends [lrepeat $fingers M3] [lrepeat $fingers M4] $ends] \
        [concat $ends [lrepeat $fingers M6] [lrepeat $fingers M5] $ends]]

    # the mirror maps M3 onto M4 and M6 onto M5, LOP onto LON
    set params [dict merge {l 0.13} $params]
    test quad-readback-mirror-$cell "each finger of $cell has its mirror image on the other LO net" -body {
        set result [read_result $cell]
        set axis2 [expr {2 * [ermine::iu [dict get $result axis]]}]
        set faults {}
        dict for {row row_fingers} [quad_readback $cell] {
            set by_x {}
            foreach finger $row_fingers {
                dict set by_x [lindex $finger 0] [quad_switch [lindex $finger 1] [lindex $finger 2]]
            }
            dict for {x switch} $by_x {
                # the device's x is the left edge of its gate
                set mirror [expr {$axis2 - $x - [ermine::iu [dict get $params l]]}]
                set image [expr {[dict exists $by_x $mirror] ? [dict get $by_x $mirror] : "none"}]
                set expected [dict get {M3 M4 M4 M3 M5 M6 M6 M5 dummy dummy} $switch]
                if {$image ne $expected} {
                    lappend faults "$row $x $switch $image"
                }
            }
        }
        set faults
    } -result {}
}

set good {w 0.3 l 0.13 fingers 2 dummies 1}
foreach {name change message} {
    odd-fingers {fingers 3} {*fingers 3 must be even*}
    no-fingers {fingers 0} {*fingers 0 must be even and at least 2*}
    narrow-finger {w 0.14} {*w 0.14 um is under the kit's minimum*}
    short-gate {l 0.12} {*l 0.12 um is under the kit's minimum*}
    off-grid {l 0.135} {*l 0.135 um is off the 10 nm grid*}
    negative-dummies {dummies -2} {*dummies -2 is negative*}
    narrow-bus {bus 0.2} {*bus 0.2 um must be at least 0.3 um*}
    type {type nokit} {*unknown parameter type*}
    garbled {w wide} {*w "wide" is not a number*}
} {
    test quad-bad-$name "quad refuses $change" -body {
        ermine::quad_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

test quad-bad-missing {quad refuses a missing finger count} -body {
    ermine::quad_check {w 0.3}
} -returnCodes error -result {quad: parameter fingers is missing}

test quad-netlist {four switches with their nets, dummies left out} -body {
    set lines [split [string trim [ermine::quad_netlist quad_x $good]] \n]
    list [lindex $lines 0] [llength $lines] [lindex $lines 1] [lindex $lines 3] [lindex $lines 5] [lindex $lines 7]
} -result {{.subckt quad_x IFP IFN LOP LON A B VSS} 10 {XM30 IFP LOP A VSS sg13_lv_nmos w=0.300u l=0.130u ng=1} {XM40 IFN LON A VSS sg13_lv_nmos w=0.300u l=0.130u ng=1} {XM50 IFP LON B VSS sg13_lv_nmos w=0.300u l=0.130u ng=1} {XM60 IFN LOP B VSS sg13_lv_nmos w=0.300u l=0.130u ng=1}}

foreach {name change message} {
    current-net {currents {LO 1e-3}} {*currents names LO, which is not a port*}
    current-negative {currents {A -1e-3}} {*current of A "-1e-3" is not a number of amperes*}
    current-word {currents {A much}} {*current of A "much" is not a number of amperes*}
    current-odd {currents {A}} {*currents "A" is not a list of nets and amperes*}
} {
    test quad-bad-$name "quad refuses $change" -body {
        ermine::quad_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

# the source buses come out at both ends of the cell
foreach cell {quad_min quad_n20_l013 quad_n36_l013 quad_mixer ring_quad_mixer} {
    test quad-source-pins-$cell "A and B of $cell pinned at both ends of their buses" -body {
        set result [read_result $cell]
        lassign [dict get $result bbox] x0 y0 x1 y1
        lmap net {A B} {
            set pins [lsearch -all -inline -index 0 [dict get $result pins] $net]
            set xs [lsort -real [lmap pin $pins {lindex $pin 2}]]
            list [llength $pins] [lsort -unique [lmap pin $pins {lindex $pin 1}]] \
                [expr {[lindex $xs end] - [lindex $xs 0] > ($x1 - $x0) / 2}]
        }
    } -result {{2 metal2 1} {2 metal2 1}}
}

# Magic reads a stack of cuts 0.22 um apart back as one contact tile, whose
# long side tells the cuts at their pitch of 82 internal units
proc quad_cuts {tile} {
    lassign $tile x0 y0 x1 y1
    return [expr {(max($x1 - $x0, $y1 - $y0) - 40) / 82 + 1}]
}

# Magic may split one contact tile where another layer's edge crosses it;
# pieces side by side with the same rows are joined again before counting
proc quad_join_tiles {tiles} {
    set joined {}
    foreach tile [lsort -integer -index 0 $tiles] {
        lassign $tile x0 y0 x1 y1
        set index [lsearch -exact -index 2 $joined $x0]
        if {$index >= 0 && [lindex $joined $index 1] == $y0 && [lindex $joined $index 3] == $y1} {
            lset joined $index 2 $x1
        } else {
            lappend joined $tile
        }
    }
    return $joined
}

test quad-join-tiles {a tile split at one x is joined, tiles of other rows are not} -body {
    quad_join_tiles {{5954 1494 5993 1616} {5953 1494 5954 1616} {6205 1494 6245 1616} {5953 1322 5993 1444}}
} -result {{5953 1494 5993 1616} {5953 1322 5993 1444} {6205 1494 6245 1616}}

# The node current of the sizing on Metal2 at 2 mA/um, rounded up to the
# 10 nm grid, is the source bus width (1.303 mA gives 0.66 um); half the IF
# current, 0.65 mA, takes 2 cuts of 0.4 mA on each Via2 and Via3 joint,
# beside one Via2 cut at each end of the two LO straps
test quad-sized-mixer {quad_mixer's source bus width and IF cut counts} -body {
    set sized [read_param $sized_path]
    set result [read_result quad_mixer]
    set pin [lsearch -inline -index 0 [dict get $result pins] A]
    readback_load [file join $build gds quad_mixer.gds] quad_mixer
    set tiles [readback_tiles quad_mixer]
    set width [format %.3f [expr {[lindex $pin 5] - [lindex $pin 3]}]]
    set expected [format %.3f [expr {ceil([dict get $sized node_current] * 1e3 / 2.0 * 100 - 1e-9) / 100}]]
    list [expr {$width == $expected ? "width as the current asks" : "width $width against $expected"}] \
        [lsort -integer [lmap tile [quad_join_tiles [dict get $tiles via3]] {quad_cuts $tile}]] \
        [lsort -integer [lmap tile [quad_join_tiles [dict get $tiles via2]] {quad_cuts $tile}]]
} -result {{width as the current asks} {2 2 2 2} {1 1 1 1 2 2 2 2}}
