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

# units read back as REF or OUT from the drain of each finger pair
foreach cell {mirror_1to1 mirror_1to8 mirror_1to32 mirror_1to8_gate} {
    set params [dict get [read_case [file join $root tests cases $cell.tcl]] params]
    set p [ermine::mirror_check $params]
    set dummies [dict get $p dummies]
    set expected_units [lmap unit [ermine::mirror_order [dict get $p ratio] [dict get $p units]] {
        string map {R REF O OUT} $unit
    }]
    set gate [expr {[dict get $p wiring] eq "diode" ? "REF" : "G"}]

    test mirror-readback-order-$cell "reference and output units along $cell" -body {
        set fingers [readback_fingers [file join $build gds $cell.gds] $cell]
        set active [lrange $fingers $dummies end-$dummies]
        set units_read {}
        foreach {left right} $active {
            set left_drain [lsearch -inline -not [lrange $left 2 3] S]
            set right_drain [lsearch -inline -not [lrange $right 2 3] S]
            lappend units_read [expr {$left_drain eq $right_drain ? $left_drain : "split"}]
        }
        set units_read
    } -result $expected_units

    test mirror-readback-dummies-$cell "$dummies dummies per end of $cell, all on S" -body {
        set fingers [readback_fingers [file join $build gds $cell.gds] $cell]
        set ends [concat [lrange $fingers 0 [expr {$dummies - 1}]] [lrange $fingers end-[expr {$dummies - 1}] end]]
        lsort -unique [lmap finger $ends {lrange $finger 1 3}]
    } -result {{S S S}}

    test mirror-readback-gates-$cell "every active gate of $cell on $gate" -body {
        set fingers [readback_fingers [file join $build gds $cell.gds] $cell]
        lsort -unique [lmap finger [lrange $fingers $dummies end-$dummies] {lindex $finger 1}]
    } -result $gate

    test mirror-readback-centroid-$cell "reference and output centred on one axis in $cell" -body {
        set sum(REF) 0
        set count(REF) 0
        set sum(OUT) 0
        set count(OUT) 0
        foreach finger [readback_fingers [file join $build gds $cell.gds] $cell] {
            set drain [lsearch -inline -not [lrange $finger 2 3] S]
            if {$drain in {REF OUT}} {
                set sum($drain) [expr {$sum($drain) + [lindex $finger 0]}]
                incr count($drain)
            }
        }
        expr {$sum(REF) * $count(OUT) == $sum(OUT) * $count(REF)}
    } -result 1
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
} {
    test mirror-bad-$name "mirror refuses $change" -body {
        ermine::mirror_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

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
