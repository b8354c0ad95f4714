namespace eval ermine {
    variable inductor_types {inductor2}

    # TopVia2 cut, space and metal enclosure (TV2.a to TV2.d), as Magic
    # writes the cuts of a via6 area
    variable topvia2 [dict create cut 0.9 space 1.06 enclosure 0.5]

    variable mu0 [expr {4e-7 * acos(-1)}]
}

proc ermine::spiral_check {params} {
    variable inductor_types
    set p [dict merge {type inductor2 keepout 30.0} $params]
    foreach key {w s d nr_r} {
        if {![dict exists $p $key]} {
            error "spiral: parameter $key is missing"
        }
    }
    dict for {key value} $p {
        if {$key ni {type w s d nr_r keepout}} {
            error "spiral: unknown parameter $key"
        }
    }
    if {[dict get $p type] ni $inductor_types} {
        error "spiral: type [dict get $p type] is not an inductor of this library ($inductor_types)"
    }
    foreach key {w s d keepout} {
        set value [dict get $p $key]
        if {![string is double -strict $value]} {
            error "spiral: $key \"$value\" is not a number"
        }
    }
    set turns [dict get $p nr_r]
    if {![string is integer -strict $turns]} {
        error "spiral: nr_r \"$turns\" is not an integer"
    }
    if {$turns < 1} {
        error "spiral: nr_r $turns must be at least 1"
    }
    foreach key {w s d keepout} {
        if {![ermine::on_grid [dict get $p $key] 0.01]} {
            error "spiral: $key [dict get $p $key] um is off the 10 nm grid, so the turns could not be centred on the 5 nm grid"
        }
    }
    dict with p {}

    if {$w < 2.0} {
        error "spiral: w $w um is under the TopMetal2 minimum width of 2.0 um (TM2.a)"
    }
    # wider metal would need slits, which the deck would read as turns
    if {$w > 30.0} {
        error "spiral: w $w um is over the 30 um that TopMetal2 may have without slits (Slt.c.TM2)"
    }
    if {$s < 2.1} {
        error "spiral: s $s um is under the kit's minimum inductor space of 2.1 um (TM2.b alone allows 2.0 um)"
    }
    if {$keepout < 5.0} {
        error "spiral: keepout $keepout um is under 5 um, too short for the lead pins inside the IND marker"
    }

    # the via pads of the innermost crossing lie on the straight part of the innermost turn
    if {$turns > 1} {
        set needed [expr {3 * $w + 2 * $s}]
        if {$d < $needed - 1e-9} {
            error "spiral: d $d um is under the [format %.2f $needed] um (3 w + 2 s) that the crossunders of the innermost turn need"
        }
    } else {
        set needed [expr {$w + $s}]
        if {$d < $needed - 1e-9} {
            error "spiral: d $d um is under the [format %.2f $needed] um (w + s) that the two leads need"
        }
    }
    return $p
}

# outer extent in um, as the deck derives d from it
proc ermine::spiral_outer {p} {
    dict with p {}
    return [expr {$d + 2 * $nr_r * $w + 2 * ($nr_r - 1) * $s}]
}

# modified Wheeler value of a square spiral, in nH
proc ermine::spiral_value {params} {
    variable mu0
    set p [ermine::spiral_check $params]
    set outer [ermine::spiral_outer $p]
    set inner [dict get $p d]
    set turns [dict get $p nr_r]
    set average [expr {($outer + $inner) / 2.0}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    return [expr {2.34 * $mu0 * $turns * $turns * $average * 1e-6 / (1 + 2.75 * $fill) * 1e9}]
}

# TopVia2 cuts along one side of a via area, as Magic places them
proc ermine::topvia2_row {side_um} {
    variable topvia2
    dict with topvia2 {}
    return [expr {int(floor(($side_um - 2 * $enclosure + $space) / ($cut + $space) + 1e-9))}]
}

# One half of the conductor, from its lead to the axis on the join side,
# in internal units about the spiral's centre. chi is -1 for the LA half
# and +1 for the LB half. Each piece is {layer x0 y0 x1 y1} or {via x y}.
# At each crossing the half that comes from the left turn stays on
# TopMetal2 with a jog on the axis, and the other dives to TopMetal1.
proc ermine::spiral_half {chi w_i s_i d_i turns lead_end} {
    set pitch [expr {$w_i + $s_i}]
    set lead_x [expr {$chi * ($s_i + $w_i) / 2}]
    set via_x [expr {$w_i + $s_i}]
    set radii {}
    for {set k 0} {$k < $turns} {incr k} {
        lappend radii [expr {$d_i / 2 + $w_i / 2 + ($turns - 1 - $k) * $pitch}]
    }

    set r0 [lindex $radii 0]
    set pieces [list [list m7 $lead_x $lead_end $lead_x [expr {-$r0}]]]
    set x $lead_x
    for {set k 0} {$k < $turns} {incr k} {
        set r [lindex $radii $k]
        set xi [expr {$k % 2 ? -$chi : $chi}]
        set sigma [expr {$k % 2 ? -1 : 1}]

        # entry row, side and far row
        lappend pieces [list m7 $x [expr {-$sigma * $r}] [expr {$xi * $r}] [expr {-$sigma * $r}]]
        lappend pieces [list m7 [expr {$xi * $r}] [expr {-$sigma * $r}] [expr {$xi * $r}] [expr {$sigma * $r}]]
        set y [expr {$sigma * $r}]
        if {$k == $turns - 1} {
            lappend pieces [list m7 [expr {$xi * $r}] $y 0 $y]
            break
        }

        set y_next [expr {$sigma * [lindex $radii [expr {$k + 1}]]}]
        if {$xi < 0} {
            lappend pieces [list m7 [expr {$xi * $r}] $y 0 $y]
            lappend pieces [list m7 0 $y 0 $y_next]
            set x 0
        } else {
            lappend pieces [list m7 [expr {$xi * $r}] $y [expr {$xi * $via_x}] $y]
            lappend pieces [list via [expr {$xi * $via_x}] $y]
            lappend pieces [list m6 [expr {$xi * $via_x}] $y 0 $y]
            lappend pieces [list m6 0 $y 0 $y_next]
            lappend pieces [list m6 0 $y_next [expr {-$xi * $via_x}] $y_next]
            lappend pieces [list via [expr {-$xi * $via_x}] $y_next]
            set x [expr {-$xi * $via_x}]
        }
    }
    return $pieces
}

# the whole conductor from LA to LB, the two join pieces made one
proc ermine::spiral_path {w_i s_i d_i turns lead_end} {
    set first [ermine::spiral_half -1 $w_i $s_i $d_i $turns $lead_end]
    set second [ermine::spiral_half 1 $w_i $s_i $d_i $turns $lead_end]
    lassign [lindex $first end] layer x0 y0
    lassign [lindex $second end] layer x1
    set path [lrange $first 0 end-1]
    lappend path [list m7 $x0 $y0 $x1 $y0]
    foreach piece [lreverse [lrange $second 0 end-1]] {
        if {[lindex $piece 0] eq "via"} {
            lappend path $piece
        } else {
            lassign $piece layer xa ya xb yb
            lappend path [list $layer $xb $yb $xa $ya]
        }
    }
    return $path
}

# GDS records for the layers that Magic can't write
proc ermine::gds_record {type datatype {data ""}} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $datatype $data]
}

proc ermine::gds_text {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# excess-64 base-16 real of the UNITS record
proc ermine::gds_real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide($value * (wide(1) << 56))}]
    return [binary format W [expr {(wide($exponent) << 56) | $mantissa}]]
}

# one structure of boxes {layer datatype x0 y0 x1 y1} and texts
# {layer texttype x y string}, in nm
proc ermine::gds_cell {path name boxes texts} {
    set stamp [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set out [ermine::gds_record 0x00 0x02 [binary format S 600]]
    append out [ermine::gds_record 0x01 0x02 $stamp]
    append out [ermine::gds_record 0x02 0x06 [ermine::gds_text ermine]]
    append out [ermine::gds_record 0x03 0x05 "[ermine::gds_real8 1e-3][ermine::gds_real8 1e-9]"]
    append out [ermine::gds_record 0x05 0x02 $stamp]
    append out [ermine::gds_record 0x06 0x06 [ermine::gds_text $name]]
    foreach box $boxes {
        lassign $box layer datatype x0 y0 x1 y1
        append out [ermine::gds_record 0x08 0x00]
        append out [ermine::gds_record 0x0D 0x02 [binary format S $layer]]
        append out [ermine::gds_record 0x0E 0x02 [binary format S $datatype]]
        append out [ermine::gds_record 0x10 0x03 [binary format I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]]
        append out [ermine::gds_record 0x11 0x00]
    }
    foreach text $texts {
        lassign $text layer texttype x y string
        append out [ermine::gds_record 0x0C 0x00]
        append out [ermine::gds_record 0x0D 0x02 [binary format S $layer]]
        append out [ermine::gds_record 0x16 0x02 [binary format S $texttype]]
        append out [ermine::gds_record 0x10 0x03 [binary format I2 [list $x $y]]]
        append out [ermine::gds_record 0x19 0x06 [ermine::gds_text $string]]
        append out [ermine::gds_record 0x11 0x00]
    }
    append out [ermine::gds_record 0x07 0x00]
    append out [ermine::gds_record 0x04 0x00]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
}

# A symmetric square spiral on TopMetal2 with one TopMetal1 crossunder at
# each crossing, in an IND marker that the kit's LVS deck reads as its
# inductor2. Turn 0 is the outermost. Crossings lie on the vertical axis,
# turn 0 to 1 at the top, then alternately at the bottom and the top, and
# the innermost turn joins its own halves on the free side. Both leads run
# down from the bottom of turn 0 through the keep-out, and a p+ tap below
# them ties the substrate.
proc ermine::spiral {params} {
    set p [ermine::spiral_check $params]
    dict with p {}
    set cell [cellname list self]

    set saved_units [units]
    units internal

    set w_i [ermine::iu $w]
    set s_i [ermine::iu $s]
    set d_i [ermine::iu $d]
    set keepout_i [ermine::iu $keepout]
    set outer_i [ermine::iu [ermine::spiral_outer $p]]
    set half_outer [expr {$outer_i / 2}]
    set lead_x [expr {($s_i + $w_i) / 2}]

    # tap, stubs, keep-out and spiral from the bottom
    set tap_height 100
    set stub_bottom [expr {$tap_height + 200}]
    set ind_bottom [expr {$stub_bottom + $w_i}]
    set cx [expr {$keepout_i + $half_outer}]
    set cy [expr {$ind_bottom + $keepout_i + $half_outer}]
    set width [expr {2 * $cx}]
    set height [expr {$cy + $half_outer + $keepout_i}]

    set path [ermine::spiral_path $w_i $s_i $d_i $nr_r [expr {$stub_bottom - $cy}]]

    # conductor pieces grown by half a width
    set half_w [expr {$w_i / 2}]
    set vias {}
    foreach piece $path {
        if {[lindex $piece 0] eq "via"} {
            lappend vias $piece
            continue
        }
        lassign $piece layer x0 y0 x1 y1
        set bottom [expr {min($y0, $y1) + $cy - $half_w}]
        if {$bottom < $stub_bottom} {
            set bottom $stub_bottom
        }
        ermine::rect $layer [expr {min($x0, $x1) + $cx - $half_w}] $bottom \
            [expr {max($x0, $x1) + $cx + $half_w}] [expr {max($y0, $y1) + $cy + $half_w}]
    }
    foreach via $vias {
        lassign $via kind x y
        ermine::rect via6 [expr {$x + $cx - $half_w}] [expr {$y + $cy - $half_w}] \
            [expr {$x + $cx + $half_w}] [expr {$y + $cy + $half_w}]
    }
    ermine::rect inductor 0 $ind_bottom $width $height

    # substrate tap under the leads
    set tap_x0 [expr {$cx - $lead_x - $half_w}]
    set tap_x1 [expr {$cx + $lead_x + $half_w}]
    ermine::rect psd $tap_x0 0 $tap_x1 $tap_height
    ermine::rect m1 $tap_x0 0 $tap_x1 $tap_height
    ermine::rect psc [expr {$tap_x0 + 24}] 34 [expr {$tap_x1 - 24}] 66

    set terminals [dict create \
        LA [list metal7 [expr {$cx - $lead_x - $half_w}] $stub_bottom [expr {$cx - $lead_x + $half_w}] $ind_bottom] \
        LB [list metal7 [expr {$cx + $lead_x - $half_w}] $stub_bottom [expr {$cx + $lead_x + $half_w}] $ind_bottom] \
        VSS [list metal1 $tap_x0 0 $tap_x1 $tap_height]]
    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }

    # IND pins across the marker's edge, their names and the device text,
    # in a read-only cell since Magic has no layer for them
    set nm 5
    set boxes {}
    set texts {}
    foreach {net x} [list LA [expr {$cx - $lead_x}] LB [expr {$cx + $lead_x}]] {
        lappend boxes [list 27 2 [expr {($x - $half_w) * $nm}] [expr {($ind_bottom - 200) * $nm}] \
            [expr {($x + $half_w) * $nm}] [expr {($ind_bottom + 200) * $nm}]]
        lappend texts [list 27 25 [expr {$x * $nm}] [expr {($ind_bottom + 100) * $nm}] $net]
    }
    lappend texts [list 63 0 [expr {$cx * $nm}] [expr {$cy * $nm}] $type]
    set marks ${cell}_ind
    ermine::gds_cell [file join [pwd] $marks.gds] $marks $boxes $texts
    set readonly [gds readonly]
    gds readonly true
    gds read [file join [pwd] $marks.gds]
    gds readonly $readonly
    load $cell
    select top cell
    edit
    box values 0 0 0 0
    getcell $marks child 0 0 parent 0 0

    # centreline pieces in um, from LA to LB
    set cuts [ermine::topvia2_row $w]
    set cuts [expr {$cuts * $cuts}]
    set segments {}
    foreach piece $path {
        if {[lindex $piece 0] eq "via"} {
            lassign $piece kind x y
            lappend segments [list TopVia2 [ermine::um [expr {$x + $cx}]] [ermine::um [expr {$y + $cy}]] $cuts]
            continue
        }
        lassign $piece layer x0 y0 x1 y1
        set name [dict get {m7 TopMetal2 m6 TopMetal1} $layer]
        lappend segments [list $name [ermine::um [expr {$x0 + $cx}]] [ermine::um [expr {$y0 + $cy}]] \
            [ermine::um [expr {$x1 + $cx}]] [ermine::um [expr {$y1 + $cy}]] $w]
    }

    units {*}$saved_units
    set ind [list 0 [ermine::um $ind_bottom] [ermine::um $width] [ermine::um $height]]
    set spiral [dict create params $p ind $ind nets {LA LB VSS}]
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] \
        axis [ermine::um $cx] terminals [ermine::to_um $terminals] ports {LA LB VSS} bulk VSS carriers {LA LB} \
        value [ermine::spiral_value $p] segments $segments ind $ind spirals [list $spiral]]
}

# device line in the symbol's simulation form, sizes in um
proc ermine::spiral_line {name nets p {extra ""}} {
    dict with p {}
    set line [format "%s %s %s w=%.3f s=%.3f d=%.3f nr_r=%d" $name [join $nets] $type $w $s $d $nr_r]
    if {$extra ne ""} {
        append line " $extra"
    }
    return $line
}

proc ermine::spiral_netlist {name params} {
    set p [ermine::spiral_check $params]
    return ".subckt $name LA LB VSS\n[ermine::spiral_line XL0 {LA LB VSS} $p]\n.ends $name\n"
}
