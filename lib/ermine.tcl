namespace eval ermine {
    variable libdir [file dirname [file normalize [info script]]]
}

# internal units are 5 nm
proc ermine::iu {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc ermine::um {internal} {
    return [expr {$internal / 200.0}]
}

proc ermine::on_grid {microns step} {
    set ratio [expr {$microns / $step}]
    return [expr {abs($ratio - round($ratio)) < 1e-6}]
}

# Parameters merged over their defaults and refused with a message naming
# the generator: a required one missing, an unknown one, a number or a
# whole number that does not parse, a device type outside the list.
proc ermine::parse {name params defaults required {numbers {}} {integers {}} {types {}} {kind device}} {
    set p [dict merge $defaults $params]
    foreach key $required {
        if {![dict exists $p $key]} {
            error "$name: parameter $key is missing"
        }
    }
    set known [concat $required [dict keys $defaults]]
    dict for {key value} $p {
        if {$key ni $known} {
            error "$name: unknown parameter $key"
        }
    }
    if {[llength $types] > 0 && [dict get $p type] ni $types} {
        error "$name: type [dict get $p type] is not a $kind of this library ($types)"
    }
    foreach key $numbers {
        if {![string is double -strict [dict get $p $key]]} {
            error "$name: $key \"[dict get $p $key]\" is not a number"
        }
    }
    foreach key $integers {
        if {![string is integer -strict [dict get $p $key]]} {
            error "$name: $key \"[dict get $p $key]\" is not an integer"
        }
    }
    return $p
}

# paint one rectangle, corners in internal units
proc ermine::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# a port label over a painted patch, internal units
proc ermine::pin {name layer x0 y0 x1 y1} {
    ermine::rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    # port fails without a message when called from inside a namespace
    uplevel #0 [list port make]
}

# terminals: net -> layer x0 y0 x1 y1, from internal units to um
proc ermine::to_um {terminals} {
    set result {}
    dict for {net terminal} $terminals {
        set rect [lmap value [lrange $terminal 1 4] {ermine::um $value}]
        dict set result $net [list [lindex $terminal 0] {*}$rect]
    }
    return $result
}

# pins as {net layer x0 y0 x1 y1}, from internal units to um
proc ermine::pins_um {pins} {
    return [lmap pin $pins {
        list {*}[lrange $pin 0 1] {*}[lmap value [lrange $pin 2 5] {ermine::um $value}]
    }]
}

# one generator per file; the procs only refer to each other when called
foreach file [lsort [glob -directory $ermine::libdir *.tcl]] {
    if {[file tail $file] ne "ermine.tcl"} {
        source $file
    }
}
