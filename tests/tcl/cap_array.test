namespace import -force tcltest::*
source [file join $root tests tcl passives.tcl]

set cap_cases {cap_dc_block cap_if_load cap_unit cap_min}

foreach cell $cap_cases {
    set params [ermine::cap_array_check [dict get [read_case [file join $root tests cases $cell.tcl]] params]]
    set units [dict get $params units]
    set gds [file join $build gds $cell.gds]

    # the top plate is the device's first terminal
    test cap-readback-units-$cell "$units units of $cell, each from TOP to BOT" -body {
        set devices [readback_passives $gds $cell]
        list [llength $devices] [lsort -unique [lmap device $devices {concat [lrange $device 1 3] [lindex $device 5]}]]
    } -result [list $units [list [list cap_cmim [dict get $params w] [dict get $params l] TOP BOT]]]

    test cap-value-dict-$cell "the value that drawing $cell returned" -body {
        dict get [read_result $cell] value
    } -result [ermine::cap_array_value $params]

    test cap-value-ngspice-$cell "ngspice at the typical corner within 2 percent of the nominal $cell" -body {
        set nominal [ermine::cap_array_value $params]
        set measured [expr {1e15 * [dict get [ngspice_run $cell [cap_value_deck $cell] capacitance] capacitance]}]
        puts "value $cell: nominal [format %.2f $nominal] fF, ngspice [format %.2f $measured] fF"
        expr {[relative_error $measured $nominal] < 0.02 ? "within 2 percent" : "$measured fF against $nominal fF"}
    } -result {within 2 percent}
}

# 1.5 fF/um2 over the plate and 0.04 fF/um along its edge
test cap-value-unit {the kit's cmim figures} -body {
    list [format %.2f [ermine::cap_array_value {w 25.8 l 25.8 units 5}]] \
        [format %.2f [ermine::cap_array_value {w 12.0 l 8.0 units 1}]]
} -result {5012.94 145.60}

set good {w 10.0 l 10.0 units 2}
foreach {name change message} {
    no-units {units 0} {*units 0 must be at least 1*}
    narrow {w 1.9} {*w 1.9 um is under the kit's minimum cap_cmim width of 2 um*}
    short {l 1.5} {*l 1.5 um is under the kit's minimum cap_cmim length of 2 um*}
    long {l 30.5} {*l 30.5 um is over the kit's maximum cap_cmim length of 30 um*}
    nokit {type nokit} {*type nokit is not a capacitor of this library*}
    rf {type cap_rfcmim} {*type cap_rfcmim is not a capacitor of this library*}
    guard {guard 1} {*unknown parameter guard*}
    garbled-width {w ten} {*w "ten" is not a number*}
    garbled-units {units two} {*units "two" is not an integer*}
    off-grid {w 10.005} {*w 10.005 um is off the 10 nm grid*}
} {
    test cap-bad-$name "cap_array refuses $change" -body {
        ermine::cap_array_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

test cap-bad-missing {cap_array refuses a missing unit count} -body {
    ermine::cap_array_check {w 10.0 l 10.0}
} -returnCodes error -result {cap_array: parameter units is missing}

test cap-bad-netlist {the netlist proc checks too} -body {
    ermine::cap_array_netlist bad {w 10.0 l 10.0 units 0}
} -returnCodes error -match glob -result {*units 0 must be at least 1*}

test cap-bad-build {building a case of type nokit fails} -body {
    set folder [file join [pwd] build_nokit_cap]
    file mkdir $folder
    set rc [catch {
        exec env CASE=[file join $root tests cases bad nokit_cap.tcl] BUILD=$folder \
            magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            [file join $root scripts build_case.tcl] </dev/null 2>@1
    } output]
    list $rc [file exists [file join $folder gds nokit_cap.gds]] [regexp {build_case: .*type nokit} $output]
} -result {1 0 1}

test cap-netlist {one line per unit, top plate first} -body {
    split [string trim [ermine::cap_array_netlist cap_x {w 25.8 l 25.8 units 2}]] \n
} -result {{.subckt cap_x TOP BOT} {XC0 TOP BOT cap_cmim w=25.800u l=25.800u} {XC1 TOP BOT cap_cmim w=25.800u l=25.800u} {.ends cap_x}}

test cap-ngspice-missing-model {a deck whose model section is missing fails} -body {
    set deck [string map {"cap_typ\n" "cap_nokit\n"} [cap_value_deck cap_unit]]
    ngspice_run broken_cap_model $deck capacitance
} -returnCodes error -match glob -result {ngspice failed on broken_cap_model: *cap_nokit*}
