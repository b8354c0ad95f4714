proc ermine::ring_check {name params defaults} {
    set p [dict merge $defaults $params]
    if {![dict exists $p around]} {
        error "$name: parameter around is missing"
    }
    dict for {key value} $p {
        if {$key ni [concat around [dict keys $defaults]]} {
            error "$name: unknown parameter $key"
        }
    }
    set around [dict get $p around]
    if {[llength $around] != 4} {
        error "$name: around \"$around\" must be four numbers x0 y0 x1 y1 in um"
    }
    foreach value $around {
        if {![string is double -strict $value] || ![ermine::on_grid $value 0.005]} {
            error "$name: around \"$around\" must be four numbers on the 5 nm grid"
        }
    }
    lassign $around x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$name: around \"$around\" is an empty box"
    }
    foreach key {gap width} {
        set value [dict get $p $key]
        if {![string is double -strict $value]} {
            error "$name: $key \"$value\" is not a number"
        }
        if {![ermine::on_grid $value 0.01]} {
            error "$name: $key $value um is off the 10 nm grid"
        }
    }
    set rows [dict get $p rows]
    if {![string is integer -strict $rows] || $rows < 1} {
        error "$name: rows \"$rows\" must be a whole number of at least 1"
    }
    # contact 0.16, contact space 0.18, diffusion enclosure 0.07 on both sides
    set needed [expr {$rows * 0.16 + ($rows - 1) * 0.18 + 2 * 0.07}]
    if {[dict get $p width] < $needed - 1e-9} {
        error "$name: width [dict get $p width] um is under the [format %.2f $needed] um that $rows contact rows need"
    }
    if {[dict get $p gap] < 0.3} {
        error "$name: gap [dict get $p gap] um is under 0.3 um, the kit's space from an nMOS gate to a tap"
    }
    return $p
}

# Single cuts of 0.16 um spread evenly from x0 (or y0) to the far end, no
# closer than the contact space. Drawn one by one, because Magic centres its
# own cut array in a long contact and leaves up to a pitch at the ends,
# which would make a missing cut look like a corner.
proc ermine::cut_row {layer x0 y0 end direction} {
    set cut 32
    set start [expr {$direction eq "x" ? $x0 : $y0}]
    set length [expr {$end - $start}]
    set count [expr {($length + 36) / 68}]
    if {$count < 2} {
        error "ring: a contact row of [ermine::um $length] um has room for fewer than two cuts"
    }
    set stride [expr {double($length - $cut) / ($count - 1)}]
    # the far half is counted from the far end, so the row is its own mirror image
    for {set index 0} {$index < $count} {incr index} {
        if {2 * $index < $count} {
            set along [expr {$start + int(floor($index * $stride))}]
        } else {
            set along [expr {$end - $cut - int(floor(($count - 1 - $index) * $stride))}]
        }
        if {$direction eq "x"} {
            ermine::rect $layer $along $y0 [expr {$along + $cut}] [expr {$y0 + $cut}]
        } else {
            ermine::rect $layer $x0 $along [expr {$x0 + $cut}] [expr {$along + $cut}]
        }
    }
}

# closed ring of diffusion with contact rows and metal1 over it; the side
# rows of contacts stop a contact space short of the full-length rows
proc ermine::ring_draw {name params diffusion contact} {
    set p [ermine::ring_check $name $params {gap 0.5 width 0.5 rows 1}]
    dict with p {}
    lassign $around x0 y0 x1 y1

    set saved_units [units]
    units internal

    set gap_i [ermine::iu $gap]
    set width_i [ermine::iu $width]
    set inner_x0 [expr {[ermine::iu $x0] - $gap_i}]
    set inner_y0 [expr {[ermine::iu $y0] - $gap_i}]
    set inner_x1 [expr {[ermine::iu $x1] + $gap_i}]
    set inner_y1 [expr {[ermine::iu $y1] + $gap_i}]
    set outer_x0 [expr {$inner_x0 - $width_i}]
    set outer_y0 [expr {$inner_y0 - $width_i}]
    set outer_x1 [expr {$inner_x1 + $width_i}]
    set outer_y1 [expr {$inner_y1 + $width_i}]

    # diffusion and metal1 on four sides
    set sides [list \
        [list $outer_x0 $outer_y0 $outer_x1 $inner_y0] \
        [list $outer_x0 $inner_y1 $outer_x1 $outer_y1] \
        [list $outer_x0 $inner_y0 $inner_x0 $inner_y1] \
        [list $inner_x1 $inner_y0 $outer_x1 $inner_y1]]
    foreach side $sides {
        ermine::rect $diffusion {*}$side
        ermine::rect m1 {*}$side
    }

    # contact rows, centred across the ring width
    set cut 32
    set space 36
    set stack [expr {$rows * $cut + ($rows - 1) * $space}]
    set first [expr {($width_i - $stack) / 2}]
    set corner_clear [expr {$width_i - $first + $space}]
    for {set row 0} {$row < $rows} {incr row} {
        set offset [expr {$first + $row * ($cut + $space)}]
        # bottom and top rows run the full length
        ermine::cut_row $contact [expr {$outer_x0 + $first}] [expr {$outer_y0 + $offset}] [expr {$outer_x1 - $first}] x
        ermine::cut_row $contact [expr {$outer_x0 + $first}] [expr {$outer_y1 - $offset - $cut}] [expr {$outer_x1 - $first}] x
        # left and right rows stop a contact space short of them
        ermine::cut_row $contact [expr {$outer_x0 + $offset}] [expr {$outer_y0 + $corner_clear}] [expr {$outer_y1 - $corner_clear}] y
        ermine::cut_row $contact [expr {$outer_x1 - $offset - $cut}] [expr {$outer_y0 + $corner_clear}] [expr {$outer_y1 - $corner_clear}] y
    }

    units {*}$saved_units
    set bbox [list [ermine::um $outer_x0] [ermine::um $outer_y0] [ermine::um $outer_x1] [ermine::um $outer_y1]]
    set hole [list [ermine::um $inner_x0] [ermine::um $inner_y0] [ermine::um $inner_x1] [ermine::um $inner_y1]]
    set tap [list metal1 $outer_x0 $outer_y0 [expr {$outer_x0 + $width_i}] [expr {$outer_y0 + $width_i}]]
    return [dict create bbox $bbox hole $hole terminals [ermine::to_um [dict create tap $tap]]]
}

proc ermine::ring_sub {params} {
    set ring [ermine::ring_draw ring_sub $params psd psc]
    dict set ring terminals B [dict get $ring terminals tap]
    dict unset ring terminals tap
    return $ring
}

# A ring is a wire, so its netlist holds no element: the subcircuit passes
# the inner cell's ports through, and the ring's own port is the inner
# cell's bulk.
proc ermine::ring_netlist {kind name params inner ports} {
    ermine::ring_check $kind $params {gap 0.5 width 0.5 rows 1}
    return ".subckt $name $ports\nXinner $ports $inner\n.ends $name\n"
}

proc ermine::ring_sub_netlist {name params inner ports} {
    return [ermine::ring_netlist ring_sub $name $params $inner $ports]
}
