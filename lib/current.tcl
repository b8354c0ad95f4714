namespace eval ermine {
    variable current_limits {}
}

# the table of lib/current_limits.txt as layer -> {kind value narrow}, in mA
# and um
proc ermine::current_limits {} {
    variable current_limits
    variable libdir
    if {[dict size $current_limits] > 0} {
        return $current_limits
    }
    set path [file join $libdir current_limits.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 5} {
            error "$path line $line_number: expected layer, kind, value, unit and narrow width: $line"
        }
        lassign $line layer kind value unit narrow
        if {$kind ni {line cut} || ![string is double -strict $value] || $value <= 0} {
            error "$path line $line_number: not a line or cut limit: $line"
        }
        if {$kind eq "line" && ![string is double -strict $narrow]} {
            error "$path line $line_number: a line needs its narrow width: $line"
        }
        dict set current_limits $layer [list $kind $value $narrow]
    }
    return $current_limits
}

# Stated DC currents, net -> amperes, refused unless every net is a port and
# every value a finite number of at least zero.
proc ermine::currents_check {name currents ports} {
    if {[catch {dict size $currents}]} {
        error "$name: currents \"$currents\" is not a list of nets and amperes"
    }
    dict for {net value} $currents {
        if {$net ni $ports} {
            error "$name: currents names $net, which is not a port ($ports)"
        }
        if {![string is double -strict $value] || $value < 0 || $value != $value || $value > 1.0} {
            error "$name: current of $net \"$value\" is not a number of amperes from 0 to 1"
        }
    }
    return $currents
}

proc ermine::current_of {currents net} {
    if {[dict exists $currents $net]} {
        return [dict get $currents $net]
    }
    return 0.0
}

# Width in internal units, even so that it centres on the 5 nm grid, of a
# line that carries amperes, never under minimum (internal units).
proc ermine::line_width {layer amperes minimum} {
    lassign [dict get [ermine::current_limits] $layer] kind value narrow
    set milliamps [expr {$amperes * 1e3}]
    if {$milliamps <= $value * $narrow * (1 + 1e-9)} {
        set needed 0.0
    } else {
        set needed [expr {$milliamps / $value}]
    }
    # a part in a million keeps a width that meets the limit exactly
    set width [expr {int(ceil($needed * 200.0 - 1e-6))}]
    set width [expr {max($width, $minimum)}]
    return [expr {$width + $width % 2}]
}

# Cuts that carry amperes: two at least for any current, so that no branch
# hangs on one cut, and one for a net that carries none.
proc ermine::cut_count {layer amperes} {
    lassign [dict get [ermine::current_limits] $layer] kind value
    if {$amperes <= 0} {
        return 1
    }
    return [expr {max(2, int(ceil($amperes * 1e3 / $value - 1e-9)))}]
}

# Via1 to Via4 cuts are 0.19 um at 0.22 um space, painted as one 0.2 um
# square each (82 internal units apart), so that Magic writes exactly one cut
# per square wherever it lies.

# how many cuts fit along a span of internal units with margin on each end
proc ermine::cuts_along {span margin} {
    return [expr {max(0, ($span - 2 * $margin - 38 + 82) / 82)}]
}

# At least count cuts of layer centred in the box, in as few columns as the
# box's height allows, at least mx and my internal units inside its sides.
# Columns are always full, so the array is its own mirror image.
proc ermine::cut_array {layer x0 y0 x1 y1 count {mx 1} {my 1}} {
    set per_column [ermine::cuts_along [expr {$y1 - $y0}] $my]
    set columns_fit [ermine::cuts_along [expr {$x1 - $x0}] $mx]
    set size "[ermine::um [expr {$x1 - $x0}]] by [ermine::um [expr {$y1 - $y0}]] um"
    if {$per_column < 1 || $columns_fit < 1} {
        error "cut_array: $size holds no $layer cut"
    }
    set columns [expr {($count + $per_column - 1) / $per_column}]
    set rows [expr {min($count, $per_column)}]
    if {$columns > $columns_fit} {
        error "cut_array: $size holds [expr {$per_column * $columns_fit}] $layer cuts, not $count"
    }
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set placed 0
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [expr {int(floor($cx + ($column - ($columns - 1) / 2.0) * 82))}]
            set y [expr {int(floor($cy + ($row - ($rows - 1) / 2.0) * 82))}]
            ermine::rect $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
            incr placed
        }
    }
    return $placed
}

# span in internal units that n cuts take side by side, with margin on both
# ends
proc ermine::cuts_span {count margin} {
    return [expr {$count * 82 - 44 + 2 * $margin}]
}
