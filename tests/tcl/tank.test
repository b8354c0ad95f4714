namespace import -force tcltest::*
source [file join $root tests tcl passives.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set tank_params [ermine::tank_check [dict get [read_case [file join $root tests cases tank.tcl]] params]]
set tank_spiral [dict get $tank_params spiral]

proc tank_measures {} {
    set output [exec $::python -B [file join $::root checks spiral_measure.py] [file join $::build gds tank.gds] tank]
    return [lmap line [split [string trim $output] \n] {dict create {*}[lrange $line 3 end]}]
}

test tank-deck {both spirals of the tank read by the deck's measures} -body {
    lmap found [tank_measures] {
        list [dict get $found nr_r] [format %.3f [dict get $found w]] [format %.3f [dict get $found s]] \
            [expr {[relative_error [dict get $found d] [dict get $tank_spiral d]] < 0.05}]
    }
} -result [lrepeat 2 [list [dict get $tank_spiral nr_r] [format %.3f [dict get $tank_spiral w]] [format %.3f [dict get $tank_spiral s]] 1]]

test tank-apart {the spirals stand at least a quarter of their width apart} -body {
    lassign [lmap found [tank_measures] {dict get $found box}] left right
    set outer [ermine::spiral_outer $tank_spiral]
    set apart [expr {[lindex $right 0] - [lindex $left 2]}]
    puts "tank: spirals [format %.1f $apart] um apart, [format %.1f $outer] um wide"
    expr {$apart >= $outer / 4.0}
} -result 1

test tank-field {the DC block and C_AB lie 30 um or more from either spiral} -body {
    lmap found [tank_measures] {
        set near [dict get $found mim]
        expr {$near >= 30.0 ? "clear" : "$near um"}
    }
} -result {clear clear}

test tank-extracted {own extraction: the two spirals, the DC block units and C_AB on their nets} -body {
    set channel [open [file join $build extracted tank.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    foreach line $lines {
        if {[lsearch -exact $line cap_cmim] == 3} {
            lappend devices [list [lindex $line 1] [lindex $line 2] [lsearch -inline -glob $line w=*]]
        }
    }
    list [lsort $devices] [lsearch -all -inline -regexp $lines {^XL\d}]
} -result [list [lsort [concat [lrepeat 5 {X VSS w=25.8u}] [list {A B w=10.6u}]]] \
    [list "[ermine::spiral_line XL0 {A X VSS} $tank_spiral] cplate=0" "[ermine::spiral_line XL1 {B X VSS} $tank_spiral] cplate=0"]]

test tank-values {DC block near 5 pF and C_AB near 170 fF} -body {
    set value [dict get [read_result tank] value]
    list [format %.0f [dict get $value dc_block]] [format %.1f [dict get $value c_ab]] [format %.2f [dict get $value spiral]]
} -result {5013 170.2 10.19}

test tank-netlist {two spiral lines and the two arrays} -body {
    set lines [split [string trim [ermine::tank_netlist tank_x $tank_params]] \n]
    lrange $lines end-5 end
} -result [list {.subckt tank_x A B VSS} [ermine::spiral_line XL0 {A X VSS} $tank_spiral] \
    [ermine::spiral_line XL1 {B X VSS} $tank_spiral] {XDC X VSS tank_x_dc_block} {XCAB A B tank_x_c_ab} {.ends tank_x}]

set good {spiral {w 8.0 s 2.1 d 123.0 nr_r 6} dc_block {w 25.8 l 25.8 units 5} c_ab {w 10.6 l 10.6 units 1}}
foreach {name change message} {
    close {gap 50.0} {*gap 50.0 um is under a quarter of the spirals' 240.00 um*}
    markers {gap 60.0} {*gap 60.0 um must exceed twice the keep-out of 30.00 um*}
    clearance {clearance 5.0} {*clearance 5.0 um is under 10 um*}
    garbled-gap {gap wide} {*gap "wide" is not a number*}
    nokit {spiral {type nokit w 8.0 s 2.1 d 123.0 nr_r 6}} {*type nokit is not an inductor of this library*}
    spiral-turns {spiral {w 8.0 s 2.1 d 123.0 nr_r 0}} {*nr_r 0 must be at least 1*}
    block {dc_block {w 25.8 l 25.8 units 0}} {*units 0 must be at least 1*}
    unknown {ring 1} {*unknown parameter ring*}
} {
    test tank-bad-$name "tank refuses $change" -body {
        ermine::tank_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

test tank-bad-missing {tank refuses a missing C_AB} -body {
    ermine::tank_check [dict remove $good c_ab]
} -returnCodes error -result {tank: parameter c_ab is missing}
