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

# one figure that ngspice printed as name = number, in F
proc printed {log name} {
    set found [regexp -all -inline -line "^\\s*$name = (\\S+)\\s*\$" $log]
    if {[llength $found] != 2} {
        error "ngspice printed [expr {[llength $found] / 2}] lines of $name, not one"
    }
    set value [lindex $found 1]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "ngspice printed $name = $value, which is no number"
    }
    if {$value <= 0 || $value > 1e-9} {
        error "ngspice printed $name = $value F, outside 0 to 1 nF"
    }
    return $value
}

# plate and rim capacitance per side of each spiral, from the model in ngspice
proc model_plates {cell spirals model} {
    set deck [list "* plate capacitance of the spirals of $cell" ".include $model"]
    set control [list .control "set num_threads=1" op]
    foreach spiral $spirals index [lsearch -all $spirals *] {
        set params [dict get $spiral params]
        lappend deck [ermine::spiral_line Xfull$index [list full$index 0 0] $params cplate=1]
        lappend deck [ermine::spiral_line Xarea$index [list area$index 0 0] $params "cplate=1 fringe=0"]
        foreach {name vector} [list plate_p$index c.xfull$index.cplate_p plate_m$index c.xfull$index.cplate_m \
                                   area$index c.xarea$index.cplate_p] {
            lappend control "let $name = @$vector\[capacitance\]" "echo \"$name = \$&$name\""
        }
    }
    lappend deck {*}$control .endc .end
    set channel [open plate.cir w]
    puts $channel [join $deck \n]
    close $channel

    # HOME is the run folder, so that no .spiceinit of the user's loads into the run
    set failed [catch {exec env HOME=[pwd] ngspice -b plate.cir 2>@1} log]
    set channel [open plate.log w]
    puts $channel $log
    close $channel
    set reason [lindex [split [string trim $log] \n] end]
    set reported [regexp -nocase -line {^.*\merror\M.*$} $log reason]
    if {$failed || $reported} {
        error "ngspice failed on the plate deck of $cell: [string trim $reason]"
    }

    set plates {}
    foreach index [lsearch -all $spirals *] {
        set plate_p [printed $log plate_p$index]
        set plate_m [printed $log plate_m$index]
        set area [printed $log area$index]
        if {$area > $plate_p} {
            error "spiral $index of $cell: the model's area part [expr {$area * 1e15}] fF exceeds its plate [expr {$plate_p * 1e15}] fF"
        }
        lappend plates [dict create p $plate_p m $plate_m area $area rim [expr {$plate_p - $area}]]
    }
    return $plates
}

proc extract_cell {cell gds result model} {
    set spirals [dict get $result spirals]
    set ports [dict get $result ports]
    set models [model_plates $cell $spirals $model]
    gds read $gds
    units internal

    # magic's capacitance of each spiral alone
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
    set lines [list "* $cell: the project's own extraction, Magic's wiring with each spiral as its device (cplate=0)" \
        "* Cplate<i>a and Cplate<i>b: the plate and rim capacitance of spiral i on each terminal, c_half of" \
        "* models/inductor2.spice with cplate=1 read in ngspice, its area part with fringe=0" \
        "* Magic's capacitance inside the IND marker lacks the TopMetal2 fringe and stands below for comparison only"]
    foreach plate $plates model $models index [lsearch -all $spirals *] {
        lappend lines [format "* spiral %d: model plate %.6g fF per side (area %.6g, rim %.6g); Magic inside the IND marker %.6g fF per side, area only" \
            $index [expr {[dict get $model p] * 1e15}] [expr {[dict get $model area] * 1e15}] \
            [expr {[dict get $model rim] * 1e15}] [expr {$plate / 2 * 1e15}]]
    }
    lappend lines ".subckt $cell [join $ports]"
    lappend lines {*}$rest_body
    foreach spiral $spirals model $models index [lsearch -all $spirals *] {
        set nets [dict get $spiral nets]
        foreach net $nets {
            if {$net ni $known} {
                error "extract_spiral: net $net of spiral $index is not in Magic's extraction of $cell"
            }
        }
        lassign $nets first second substrate
        lappend lines [ermine::spiral_line XL$index $nets [dict get $spiral params] cplate=0]
        lappend lines [format "Cplate%da %s %s %.6gf" $index $first $substrate [expr {[dict get $model p] * 1e15}]]
        lappend lines [format "Cplate%db %s %s %.6gf" $index $second $substrate [expr {[dict get $model m] * 1e15}]]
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
    set netlist [extract_cell $cell [file join $build gds $cell.gds] $result [file join $root models inductor2.spice]]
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
