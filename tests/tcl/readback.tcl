# Magic finds an rppd only under EXTBlock, which the resistor arrays draw in
# their own top cell, so the kit's resistor cells are read flat
gds flatglob rppd_*

proc readback_load {gds cell} {
    if {![file readable $gds]} {
        error "layout $gds is missing"
    }
    # a cell already read stays as it was, since the build does not change during the tests
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        # a resistor cell left from an earlier file would be taken as it is,
        # not read flat again
        foreach kit_cell [cellname list allcells] {
            if {[string match rppd_* $kit_cell]} {
                cellname delete $kit_cell
            }
        }
        gds read $gds
    }
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "layout $gds holds no cell $cell"
    }
    load $cell
    select top cell
}

# fingers of the flattened cell as {x gate source drain y bulk}, sorted along the row
proc readback_fingers {gds cell} {
    readback_load $gds $cell
    set flat ${cell}_readback
    set folder [file join [pwd] extract_$cell]
    if {[file exists [file join $folder $flat.ext]]} {
        return [readback_ext [file join $folder $flat.ext]]
    }
    flatten $flat
    load $flat
    file mkdir $folder
    set here [pwd]
    cd $folder
    extract no all
    extract do local
    extract all
    cd $here
    return [readback_ext [file join $folder $flat.ext]]
}

# fingers grouped by their y into rows, bottom row first, each left to right
proc readback_rows {fingers} {
    set rows {}
    foreach finger $fingers {
        dict lappend rows [lindex $finger 4] $finger
    }
    return [lmap y [lsort -integer [dict keys $rows]] {dict get $rows $y}]
}

# drawn bounding box of the cell as x0 y0 x1 y1, internal units
proc readback_bbox {gds cell} {
    readback_load $gds $cell
    set saved_units [units]
    units internal
    set bbox [select bbox]
    units {*}$saved_units
    return $bbox
}

# Devices whose centroid lies more than pitch from cx cy in x or y, as
# {device dx dy} in internal units. devices names the device of each finger,
# "" for a finger of none. A finger stands at the lower left corner of its
# gate, so cx cy must be given in the same terms.
proc readback_off_centre {fingers devices cx cy pitch} {
    foreach finger $fingers device $devices {
        if {$device ne ""} {
            lappend xs($device) [lindex $finger 0]
            lappend ys($device) [lindex $finger 4]
        }
    }
    set off {}
    foreach device [lsort [array names xs]] {
        set count [llength $xs($device)]
        set dx [expr {[tcl::mathop::+ {*}$xs($device)] / double($count) - $cx}]
        set dy [expr {[tcl::mathop::+ {*}$ys($device)] / double($count) - $cy}]
        if {abs($dx) > $pitch || abs($dy) > $pitch} {
            lappend off [list $device $dx $dy]
        }
    }
    return $off
}

proc readback_ext {path} {
    set channel [open $path]
    set fingers {}
    foreach line [split [read $channel] \n] {
        if {[string match "device msubckt *" $line]} {
            set fields [regexp -all -inline {"[^"]*"|\S+} $line]
            set terminals [lmap field [lsearch -all -inline -regexp $fields {^"}] {string trim $field \"}]
            lassign $terminals bulk gate source drain
            lappend fingers [list [lindex $fields 3] $gate $source $drain [lindex $fields 4] $bulk]
        }
    }
    close $channel
    return [lsort -integer -index 0 $fingers]
}

# each port label of the top cell as {name layer painted}: painted is 1 when
# the label's own layer is drawn under it in the top cell itself
proc readback_ports {gds cell} {
    readback_load $gds $cell
    set ports {}
    units internal
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        select clear
        select area
        lassign [what -list] paint labels
        set layer ""
        foreach label $labels {
            if {[lindex $label 0] eq $name && [lindex $label 2] eq ""} {
                set layer [lindex $label 1]
            }
        }
        set painted [expr {$layer ne "" && $layer in $paint}]
        lappend ports [list $name $layer $painted]
        select clear
    }
    return $ports
}

# labels of the top cell as {name layer x0 y0 x1 y1}, internal units, sorted
proc readback_labels {gds cell} {
    readback_load $gds $cell
    set folder [file join [pwd] labels_$cell]
    file mkdir $folder
    # saved under its own name, so the cell in memory is not renamed
    save [file join $folder $cell]
    set channel [open [file join $folder $cell.mag]]
    set labels {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            lappend labels [list $name $layer $x0 $y0 $x1 $y1]
        }
    }
    close $channel
    return [lsort $labels]
}

# paint of the flattened cell as a dict of layer -> rectangles, internal units
proc readback_tiles {cell} {
    set flat ${cell}_tiles
    flatten $flat
    load $flat
    set folder [file join [pwd] tiles_$cell]
    file mkdir $folder
    save [file join $folder $flat]
    set channel [open [file join $folder $flat.mag]]
    set tiles {}
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend tiles $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $channel
    return $tiles
}

# the part of a box that the given layers cover, as a fraction of its area
proc readback_cover {tiles layers box} {
    lassign $box bx0 by0 bx1 by1
    set area 0
    foreach layer $layers {
        if {![dict exists $tiles $layer]} {
            continue
        }
        foreach rect [dict get $tiles $layer] {
            lassign $rect x0 y0 x1 y1
            set w [expr {min($x1, $bx1) - max($x0, $bx0)}]
            set h [expr {min($y1, $by1) - max($y0, $by0)}]
            if {$w > 0 && $h > 0} {
                incr area [expr {$w * $h}]
            }
        }
    }
    return [expr {double($area) / (($bx1 - $bx0) * ($by1 - $by0))}]
}

# the four sides of a ring from its outer box and hole, internal units
proc ring_sides {bbox hole} {
    lassign [lmap value $bbox {ermine::iu $value}] ox0 oy0 ox1 oy1
    lassign [lmap value $hole {ermine::iu $value}] ix0 iy0 ix1 iy1
    return [dict create \
        bottom [list $ox0 $oy0 $ox1 $iy0] \
        top [list $ox0 $iy1 $ox1 $oy1] \
        left [list $ox0 $oy0 $ix0 $oy1] \
        right [list $ix1 $oy0 $ox1 $oy1]]
}

proc read_result {cell} {
    set path [file join $::build cases $cell.dict]
    set channel [open $path]
    set result [read $channel]
    close $channel
    return $result
}

# the port list of the .subckt of the cell in its netlist
proc netlist_ports {cell} {
    set channel [open [file join $::build spice $cell.spice]]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "netlist of $cell has no .subckt $cell"
}
