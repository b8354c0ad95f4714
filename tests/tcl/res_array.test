namespace import -force tcltest::*
source [file join $root tests tcl passives.tcl]

set res_cases {res_if_load res_lo_bias res_min}

test res-order {dummies, then the active units by index} -body {
    ermine::res_array_order 3 1
} -result {D 0 1 2 D}

test res-nets-series {the string runs down the even units and up the odd ones} -body {
    ermine::res_array_nets [ermine::res_array_check {w 1.0 l 5.0 units 4 tap 2}]
} -result {{A N1} {TAP N1} {TAP N3} {B N3}}

test res-nets-parallel {every unit from A to B} -body {
    ermine::res_array_nets [ermine::res_array_check {w 1.0 l 5.0 units 3 wiring parallel}]
} -result {{A B} {A B} {A B}}

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Cont and Via1 cuts on each GatPoly head of the flattened cell, the Via1
# counted out to 0.5 um beyond the head, as the distinct pairs found
set head_cuts_script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
top.flatten(True)
def region(layer):
    return db.Region(top.shapes(layout.find_layer(layer, 0)))
cont, via1 = region(6), region(19)
found = set()
for head in region(5).merged().each():
    box = head.bbox()
    reach = db.Box(box.left, box.bottom - 500, box.right, box.top + 500)
    found.add((cont.inside(db.Region(box)).count(), via1.inside(db.Region(reach)).count()))
print(" ".join(f"{pair[0]} {pair[1]}" for pair in sorted(found)))
}

foreach cell $res_cases {
    set case [read_case [file join $root tests cases $cell.tcl]]
    set currents [expr {[dict exists $case currents] ? [dict get $case currents] : {}}]
    set params [ermine::res_array_check [dict merge [dict get $case params] [list currents $currents]]]
    set units [dict get $params units]
    set dummies [dict get $params dummies]
    set gds [file join $build gds $cell.gds]

    # a unit with both ends on VSS is a dummy
    test res-readback-order-$cell "$dummies dummies at each end of the $units units of $cell" -body {
        lmap device [readback_passives $gds $cell] {
            expr {[lrange [lindex $device 5] 1 2] eq {VSS VSS} ? "D" : "R"}
        }
    } -result [lmap kind [ermine::res_array_order $units $dummies] {expr {$kind eq "D" ? "D" : "R"}}]

    # Magic reads an rppd back only where EXTBlock covers it
    test res-readback-units-$cell "every unit of $cell an rppd of the case's size on VSS" -body {
        set kinds [lsort -unique [lmap device [readback_passives $gds $cell] {lrange $device 1 4}]]
        list [llength [readback_passives $gds $cell]] $kinds
    } -result [list [expr {$units + 2 * $dummies}] [list [list rppd [dict get $params w] [dict get $params l] VSS]]]

    test res-readback-string-$cell "the units of $cell joined as the netlist joins them" -body {
        set found {}
        foreach device [readback_passives $gds $cell] {
            set ends [lrange [lindex $device 5] 1 2]
            if {$ends ne {VSS VSS}} {
                lappend found $ends
            }
        }
        set path [walk_string $found]
        list [mask_inner $path] [llength [lsort -unique $path]]
    } -result [apply {{nets} {
        set path [walk_string $nets]
        list [mask_inner $path] [llength [lsort -unique $path]]
    }} [ermine::res_array_nets $params]]

    test res-value-dict-$cell "the value that drawing $cell returned" -body {
        dict get [read_result $cell] value
    } -result [ermine::res_array_value $params]

    test res-value-ngspice-$cell "ngspice at the typical corner within 2 percent of the nominal $cell" -body {
        set nominal [ermine::res_array_value $params]
        set measured [dict get [ngspice_run $cell [res_value_deck $cell] resistance] resistance]
        puts "value $cell: nominal [format %.2f $nominal] ohm, ngspice [format %.2f $measured] ohm"
        expr {[relative_error $measured $nominal] < 0.02 ? "within 2 percent" : "$measured ohm against $nominal ohm"}
    } -result {within 2 percent}

    test res-head-cuts-$cell "every head of $cell holds the Cont and Via1 cuts that the array counts on it" -body {
        exec $python -B -c $head_cuts_script $gds $cell
    } -result [lmap {layer cuts} [ermine::res_array_head_cuts $params] {expr {[lindex $cuts 0] + [lindex $cuts 1]}}]

    test res-pins-$cell "every pin that drawing $cell returned labelled in its layout" -body {
        readback_labels $gds $cell
    } -result [lsort [lmap pin [dict get [read_result $cell] pins] {
        list {*}[lrange $pin 0 1] {*}[lmap value [lrange $pin 2 5] {ermine::iu $value}]
    }]]
}

# the IF load carries the side's whole IF current on each band, pinned at
# both ends
set gds [file join $build gds res_if_load.gds]
set if_current [dict get [read_param $sized_path] if_current]

test res-pins-both-ends {A and B of res_if_load labelled once in each half of the cell} -body {
    set labels [readback_labels $gds res_if_load]
    set middle [ermine::iu [expr {[lindex [dict get [read_result res_if_load] bbox] 2] / 2.0}]]
    set found {}
    foreach net {A B VSS} {
        set halves {}
        foreach label [lsearch -all -inline -index 0 $labels $net] {
            lassign $label name layer x0 y0 x1 y1
            lappend halves [expr {$x0 + $x1 < 2 * $middle ? "left" : "right"}]
        }
        lappend found $net [lsort $halves]
    }
    set found
} -result {A {left right} B {left right} VSS left}

# Metal2 at 2 mA/um above 0.3 um, rounded up to the 10 nm grid
test res-band-width {the A and B bands of res_if_load read back as tall as the IF current needs} -body {
    readback_load $gds res_if_load
    set tiles [readback_tiles res_if_load]
    set pins [lsearch -all -inline -index 0 [dict get [read_result res_if_load] pins] A]
    # midway along the band, between the middle units' pads
    set x [ermine::iu [expr {([lindex $pins 0 2] + [lindex $pins end 4]) / 2.0}]]
    set spans {}
    foreach rect [dict get $tiles metal2] {
        lassign $rect x0 y0 x1 y1
        if {$x0 <= $x && $x < $x1} {
            lappend spans [list $y0 $y1]
        }
    }
    set runs {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span y0 y1
        if {[llength $runs] > 0 && [lindex $runs end 1] == $y0} {
            lset runs end 1 $y1
        } else {
            lappend runs $span
        }
    }
    lmap run $runs {ermine::um [expr {[lindex $run 1] - [lindex $run 0]}]}
} -result [lrepeat 2 [format %.2f [expr {ceil($if_current * 1e3 / [lindex [dict get [ermine::current_limits] Metal2] 1] * 100 - 1e-6) / 100}]]]

test res-tap-ngspice {the LO bias tap at 8 of 12 units from B} -body {
    set ratio [dict get [ngspice_run res_lo_bias_tap [res_value_deck res_lo_bias] tap_ratio] tap_ratio]
    expr {[relative_error $ratio [expr {8.0 / 12}]] < 0.005 ? "at 2/3" : $ratio}
} -result {at 2/3}

# one unit of 1 um by 5 um: 260 * 5 / 1.012 + 2 * 35 ohm
test res-value-unit {series and parallel from the kit's rppd figures} -body {
    set series [ermine::res_array_value {w 1.0 l 5.0 units 12 tap 4}]
    set parallel [ermine::res_array_value {w 1.0 l 5.0 units 12 wiring parallel}]
    list [format %.2f $series] [format %.4f [expr {$series / $parallel}]]
} -result {16255.02 144.0000}

set good {w 1.0 l 5.0 units 2}
foreach {name change message} {
    no-units {units 0} {*units 0 must be at least 1*}
    narrow {w 0.4} {*w 0.4 um is under the kit's minimum rppd width of 0.5 um*}
    short {l 0.45} {*l 0.45 um is under the kit's minimum rppd length of 0.5 um*}
    nokit {type nokit} {*type nokit is not a resistor of this library*}
    garbled-width {w wide} {*w "wide" is not a number*}
    garbled-units {units 2.5} {*units "2.5" is not an integer*}
    off-grid {w 1.005} {*w 1.005 um is off the 10 nm grid*}
    negative-dummies {dummies -1} {*dummies -1 is negative*}
    wiring {wiring star} {*wiring star is neither series nor parallel*}
    tap-parallel {wiring parallel tap 1} {*tap 1 needs series wiring*}
    tap-range {tap 2} {*tap 2 must lie between 1 and 1*}
    unknown {fingers 4} {*unknown parameter fingers*}
    current-garbled {currents {A lots}} {*current of A "lots" is not a number of amperes from 0 to 1*}
    current-negative {currents {A -1e-3 B -1e-3}} {*current of A "-1e-3" is not a number of amperes from 0 to 1*}
    current-not-port {currents {A 1e-3 B 1e-3 TAP 0}} {*currents names TAP, which is not a port (A B VSS)*}
    current-odd {currents {A}} {*currents "A" is not a list of nets and amperes*}
} {
    test res-bad-$name "res_array refuses $change" -body {
        ermine::res_array_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

# Each head at the limit of its cuts and just past it: the wide head of the
# IF load on its Cont, the LO bias divider's on its Via1, and the narrowest
# on the one Cont that Rppd.c allows, its Via1 made two by a cut of the
# array's own.
foreach {name params at past message} {
    wide {w 2.0 l 12.1 units 4 wiring parallel} 7.2e-3 7.21e-3
        {needs 7 Cont cuts on each head, more than the 6 that a head 2.0 um wide holds}
    divider {w 1.0 l 5.0 units 12 tap 4} 0.8e-3 0.81e-3
        {needs 3 Via1 cuts on each head, more than the 2 that a head 1.0 um wide holds}
    narrow {w 0.5 l 0.5 units 2} 0.3e-3 0.31e-3
        {needs 2 Cont cuts on each head, more than the 1 that a head 0.5 um wide holds}
} {
    test res-cuts-at-$name "a unit of $params at the limit of its head's cuts" -body {
        ermine::res_array_head_cuts [ermine::res_array_check [dict merge $params [list currents [list A $at B $at]]]]
    } -result [dict get {wide {Cont {6 0} Via1 {5 0}} divider {Cont {3 0} Via1 {2 0}} narrow {Cont {1 0} Via1 {1 1}}} $name]

    test res-cuts-past-$name "a unit of $params just past the limit of its head's cuts" -body {
        ermine::res_array_check [dict merge $params [list currents [list A $past B $past]]]
    } -returnCodes error -match glob -result "res_array: a unit carries * mA, which $message"
}

test res-cuts-own-via {a head with one Via1 of the kit's gets a second only when current flows} -body {
    list [ermine::res_array_head_cuts [ermine::res_array_check {w 0.7 l 2.0 units 2}]] \
        [ermine::res_array_head_cuts [ermine::res_array_check {w 0.7 l 2.0 units 2 currents {A 1e-6 B 1e-6}}]]
} -result {{Cont {2 0} Via1 {1 0}} {Cont {2 0} Via1 {1 1}}}

test res-unit-currents {the current of each unit in series, with a tap and in parallel} -body {
    list [ermine::res_array_unit_currents [ermine::res_array_check {w 1.0 l 5.0 units 3 currents {A 2e-4 B 2e-4}}]] \
        [ermine::res_array_unit_currents [ermine::res_array_check {w 1.0 l 5.0 units 3 tap 1 currents {A 3e-4 B 1e-4 TAP 2e-4}}]] \
        [ermine::res_array_unit_currents [ermine::res_array_check {w 1.0 l 5.0 units 4 wiring parallel currents {A 1e-3 B 1e-3}}]]
} -result {{0.0002 0.0002 0.0002} {0.0003 0.0001 0.0001} {0.00025 0.00025 0.00025 0.00025}}

test res-kit-head-cuts {the kit's cuts across a head from 0.5 to 2.0 um wide} -body {
    lmap w {0.5 0.63 0.64 0.74 0.75 1.0 2.0} {list $w {*}[dict values [ermine::rppd_head_cuts $w]]}
} -result {{0.5 1 1} {0.63 1 1} {0.64 2 1} {0.74 2 1} {0.75 2 2} {1.0 3 2} {2.0 6 5}}

test res-bad-missing {res_array refuses a missing width} -body {
    ermine::res_array_check {l 5.0 units 2}
} -returnCodes error -result {res_array: parameter w is missing}

test res-bad-netlist {the netlist proc checks too} -body {
    ermine::res_array_netlist bad {w 0.4 l 5.0 units 2}
} -returnCodes error -match glob -result {*under the kit's minimum*}

test res-bad-value {the value proc checks too} -body {
    ermine::res_array_value {type nokit w 1.0 l 5.0 units 2}
} -returnCodes error -match glob -result {*type nokit is not a resistor*}

test res-bad-build {building a case of type nokit fails} -body {
    set folder [file join [pwd] build_nokit_res]
    file mkdir $folder
    set rc [catch {
        exec env CASE=[file join $root tests cases bad nokit_res.tcl] BUILD=$folder \
            magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            [file join $root scripts build_case.tcl] </dev/null 2>@1
    } output]
    list $rc [file exists [file join $folder gds nokit_res.gds]] [regexp {build_case: .*type nokit} $output]
} -result {1 0 1}

test res-netlist-series {one line per unit, the tap between units 1 and 2} -body {
    split [string trim [ermine::res_array_netlist res_x {w 1.0 l 5.0 units 3 tap 2}]] \n
} -result {{.subckt res_x A B TAP VSS} {XR0 A N1 VSS rppd w=1.000u l=5.000u b=0} {XR1 TAP N1 VSS rppd w=1.000u l=5.000u b=0} {XR2 TAP B VSS rppd w=1.000u l=5.000u b=0} {.ends res_x}}

test res-netlist-parallel {every unit from A to B, dummies left out} -body {
    split [string trim [ermine::res_array_netlist res_x {w 2.0 l 12.1 units 2 wiring parallel dummies 2}]] \n
} -result {{.subckt res_x A B VSS} {XR0 A B VSS rppd w=2.000u l=12.100u b=0} {XR1 A B VSS rppd w=2.000u l=12.100u b=0} {.ends res_x}}

# the value check itself must fail on a broken run
test res-ngspice-missing-model {a deck whose model file is missing fails} -body {
    ngspice_run broken_model [res_value_deck res_min nokit.lib] resistance
} -returnCodes error -match glob -result {ngspice failed on broken_model: *nokit.lib*}

test res-ngspice-error {a deck that ngspice refuses fails} -body {
    set deck [string map [list ".lib " "* .lib "] [res_value_deck res_min]]
    ngspice_run broken_deck $deck resistance
} -returnCodes error -match glob -result {ngspice failed on broken_deck: *}

test res-ngspice-unparsed {a figure that the deck does not print fails} -body {
    ngspice_run unparsed [res_value_deck res_min] conductance
} -returnCodes error -result {ngspice printed 0 lines of conductance on unparsed, not one}
