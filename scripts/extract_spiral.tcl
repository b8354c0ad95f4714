set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ermine.tcl]

# ports and body lines of Magic's netlist of the edit cell
proc magic_lines {name} {
    extract do local
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $name.spice
    set channel [open $name.spice]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set ports {}
    set body {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line] || [string match -nocase .ends* $line]} {
            continue
        }
        if {[string match -nocase .subckt* $line]} {
            set ports [lrange $line 2 end]
            continue
        }
        lappend body $line
    }
    return [list $ports $body]
}

# a flattened copy of the cell, loaded for editing
proc flat_copy {cell name} {
    load $cell
    select top cell
    flatten $name
    load $name
    select top cell
    edit
}

# the sum of the capacitors of a netlist body in F
proc capacitance {body} {
    set total 0.0
    foreach line $body {
        if {[string match -nocase c* $line] && [llength $line] >= 4} {
            set value [string map {f e-15 p e-12 a e-18 n e-9} [string tolower [lindex $line 3]]]
            set total [expr {$total + $value}]
        }
    }
    return $total
}

proc extract_cell {cell gds result} {
    set spirals [dict get $result spirals]
    set ports [dict get $result ports]
    gds read $gds
    units internal

    # plate capacitance of each spiral alone
    set plates {}
    foreach spiral $spirals index [lsearch -all $spirals *] {
        lassign [lmap value [dict get $spiral ind] {ermine::iu $value}] x0 y0 x1 y1
        lassign [lmap value [dict get $result bbox] {ermine::iu $value}] bx0 by0 bx1 by1
        flat_copy $cell ${cell}_plate$index
        foreach outside [list [list $bx0 $by0 $bx1 $y0] [list $bx0 $y1 $bx1 $by1] \
                             [list $bx0 $y0 $x0 $y1] [list $x1 $y0 $bx1 $y1]] {
            if {[lindex $outside 0] < [lindex $outside 2] && [lindex $outside 1] < [lindex $outside 3]} {
                box values {*}$outside
                erase
                erase labels
            }
        }
        lappend plates [capacitance [lindex [magic_lines ${cell}_plate$index] 1]]
    }

    # the rest, the spirals' conductors taken out
    flat_copy $cell ${cell}_rest
    foreach spiral $spirals {
        box values {*}[lmap value [dict get $spiral ind] {ermine::iu $value}]
        foreach layer {via6 metal6 metal7} {
            erase $layer
        }
        erase labels
    }
    lassign [magic_lines ${cell}_rest] rest_ports rest_body

    set known [concat $rest_ports [join [lmap line $rest_body {lrange $line 1 end}]]]
    set lines [list "* $cell: the project's own extraction, Magic's wiring with each spiral as its device" \
        "* with its plate capacitance split between its terminals in the wiring (cplate=0)" \
        ".subckt $cell [join $ports]"]
    lappend lines {*}$rest_body
    foreach spiral $spirals plate $plates index [lsearch -all $spirals *] {
        set nets [dict get $spiral nets]
        foreach net $nets {
            if {$net ni $known} {
                error "extract_spiral: net $net of spiral $index is not in Magic's extraction of $cell"
            }
        }
        lassign $nets first second substrate
        lappend lines [ermine::spiral_line XL$index $nets [dict get $spiral params] cplate=0]
        lappend lines [format "Cplate%da %s %s %.6gf" $index $first $substrate [expr {$plate / 2 * 1e15}]]
        lappend lines [format "Cplate%db %s %s %.6gf" $index $second $substrate [expr {$plate / 2 * 1e15}]]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

set failed [catch {
    set cell $env(CELL)
    set build $env(BUILD)
    set channel [open [file join $build cases $cell.dict]]
    set result [read $channel]
    close $channel
    if {![dict exists $result spirals]} {
        error "extract_spiral: $cell holds no spiral"
    }
    set netlist [extract_cell $cell [file join $build gds $cell.gds] $result]
    file mkdir [file join $build extracted]
    set channel [open [file join $build extracted $cell.spice] w]
    puts -nonewline $channel $netlist
    close $channel
} message]
if {$failed} {
    puts stderr "extract_spiral: $message"
    exit 1
}
exit 0
