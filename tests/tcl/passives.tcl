set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# Run a deck in its own folder under build/run/ngspice and return the
# figures it prints as "name = number". HOME points at the folder, so no
# .spiceinit of the user's changes the models.
proc ngspice_run {name deck figures} {
    set folder [file join $::build run ngspice $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder $name.cir] w]
    puts -nonewline $channel $deck
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec env HOME=$folder ngspice -b $name.cir >& run.log}]
    cd $here
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel

    if {$failed} {
        error "ngspice failed on $name: [ngspice_first_error $log]"
    }
    set error [ngspice_first_error $log]
    if {$error ne ""} {
        error "ngspice reported an error on $name: $error"
    }
    set result {}
    foreach figure $figures {
        set found [regexp -all -inline -line "^\\s*$figure\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            error "ngspice printed [expr {[llength $found] / 2}] lines of $figure on $name, not one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "ngspice printed $figure = $value on $name, which is no number"
        }
        dict set result $figure $value
    }
    return $result
}

proc ngspice_first_error {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# the instance line of a cell, its ports tied to the given nodes
proc ngspice_instance {cell nodes} {
    set line "Xdut"
    foreach port [netlist_ports $cell] {
        lappend line [dict get $nodes $port]
    }
    return "[join [concat $line $cell]]\n"
}

proc relative_error {measured nominal} {
    return [expr {abs($measured - $nominal) / abs($nominal)}]
}

# resistors and capacitors of the flattened cell as {x model w l substrate
# terminals}, sorted along the row; w and l in um, and the terminals of a
# resistor begin with its body
proc readback_passives {gds cell} {
    readback_fingers $gds $cell
    set channel [open [file join [pwd] extract_$cell ${cell}_readback.ext]]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {![regexp {^device [rc]subckt } $line]} {
            continue
        }
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        set names [lmap field [lsearch -all -inline -regexp $fields {^"}] {string trim $field \"}]
        set sizes {}
        foreach field $fields {
            if {[regexp {^([wl])=(\d+)$} $field -> key value]} {
                dict set sizes $key [ermine::um $value]
            }
        }
        lappend devices [list [lindex $fields 3] [lindex $fields 2] [dict get $sizes w] [dict get $sizes l] \
            [lindex $names 0] [lrange $names 1 end]]
    }
    close $channel
    return [lsort -integer -index 0 $devices]
}

# 0.1 V across A and B, the substrate and B at ground
proc res_value_deck {cell {library cornerRES.lib}} {
    set ports [netlist_ports $cell]
    set deck "* $cell against its nominal value\n"
    append deck ".lib [file join $::models $library] res_typ\n"
    append deck ".include [file join $::build spice $cell.spice]\n"
    append deck [ngspice_instance $cell {A a B 0 TAP tap VSS 0}]
    append deck "Va a 0 dc 0.1\n"
    append deck ".control\npre_osdi [file join $::osdi r3_cmc.osdi]\nset num_threads=1\nop\n"
    append deck "let resistance = -0.1 / i(Va)\nprint resistance\n"
    if {"TAP" in $ports} {
        append deck "let tap_ratio = v(tap) / v(a)\nprint tap_ratio\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# 1 V at 1 MHz on the top plate, the bottom plate at ground
proc cap_value_deck {cell} {
    set deck "* $cell against its nominal value\n"
    append deck ".lib [file join $::models cornerCAP.lib] cap_typ\n"
    append deck ".include [file join $::build spice $cell.spice]\n"
    append deck [ngspice_instance $cell {TOP top BOT 0}]
    append deck "Vt top 0 dc 0 ac 1\n"
    append deck ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
    append deck "let capacitance = imag(-i(Vt)) / (2 * pi * 1e6)\nprint capacitance\n"
    append deck ".endc\n.end\n"
    return $deck
}

# the nodes met walking from A through the units in turn; names that no
# label gave become -
proc walk_string {units} {
    set node A
    set path [list A]
    foreach ends $units {
        set side [lsearch -exact $ends $node]
        if {$side < 0} {
            lappend path "break"
            return $path
        }
        set node [lindex $ends [expr {1 - $side}]]
        lappend path $node
    }
    return $path
}

proc mask_inner {path} {
    return [lmap node $path {expr {$node in {A B TAP VSS break} ? $node : "-"}}]
}
