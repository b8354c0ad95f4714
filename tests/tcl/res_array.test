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

foreach cell $res_cases {
    set params [ermine::res_array_check [dict get [read_case [file join $root tests cases $cell.tcl]] params]]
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
}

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
} {
    test res-bad-$name "res_array refuses $change" -body {
        ermine::res_array_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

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
