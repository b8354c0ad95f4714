namespace eval ermine {
    variable res_types {rppd}

    # rppd at the typical corner, from cornerRES.lib (res_typ) and
    # resistors_mod.lib: the subcircuit widens w by 6 nm and the r3_cmc
    # model by another 6 nm (xw), and each end adds 35e-6 ohm m over w
    variable rppd_model [dict create sheet 260.0 widening 0.012 end 35.0]
}

proc ermine::res_array_check {params} {
    variable res_types
    set p [ermine::parse res_array $params {type rppd wiring series dummies 1 tap 0 currents {}} \
        {w l units} {w l} {units dummies tap} $res_types resistor]

    # the kit's generator quietly draws 0.5 um for anything smaller
    foreach {key name} {w width l length} {
        set value [dict get $p $key]
        if {$value < 0.5} {
            error "res_array: $key $value um is under the kit's minimum rppd $name of 0.5 um"
        }
        if {![ermine::on_grid $value 0.01]} {
            error "res_array: $key $value um is off the 10 nm grid, so the units could not be centred on the 5 nm grid"
        }
    }
    set units [dict get $p units]
    if {$units < 1} {
        error "res_array: units $units must be at least 1"
    }
    if {[dict get $p dummies] < 0} {
        error "res_array: dummies [dict get $p dummies] is negative"
    }
    set wiring [dict get $p wiring]
    if {$wiring ni {series parallel}} {
        error "res_array: wiring $wiring is neither series nor parallel"
    }
    set tap [dict get $p tap]
    if {$tap != 0} {
        if {$wiring ne "series"} {
            error "res_array: tap $tap needs series wiring"
        }
        if {$tap < 1 || $tap >= $units} {
            error "res_array: tap $tap must lie between 1 and [expr {$units - 1}], the units between A and TAP"
        }
    }
    ermine::currents_check res_array [dict get $p currents] [expr {$tap ? {A B TAP VSS} : {A B VSS}}]
    return $p
}

# one unit at the typical corner, in ohms
proc ermine::rppd_unit_value {w l} {
    variable rppd_model
    dict with rppd_model {}
    return [expr {$sheet * $l / ($w + $widening) + 2.0 * $end / $w}]
}

# nominal resistance from A to B in ohms
proc ermine::res_array_value {params} {
    set p [ermine::res_array_check $params]
    set unit [ermine::rppd_unit_value [dict get $p w] [dict get $p l]]
    set units [dict get $p units]
    if {[dict get $p wiring] eq "series"} {
        return [expr {$unit * $units}]
    }
    return [expr {$unit / $units}]
}

# unit order along the row: D for a dummy, else the index of the active unit
proc ermine::res_array_order {units dummies} {
    set order [lrepeat $dummies D]
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend order $unit
    }
    return [concat $order [lrepeat $dummies D]]
}

# the nets at both ends of each active unit, top end first
proc ermine::res_array_nets {p} {
    dict with p {}
    set nets {}
    for {set unit 0} {$unit < $units} {incr unit} {
        if {$wiring eq "parallel"} {
            lappend nets [list A B]
            continue
        }
        set ends {}
        foreach node [list $unit [expr {$unit + 1}]] {
            if {$node == 0} {
                lappend ends A
            } elseif {$node == $units} {
                lappend ends B
            } elseif {$node == $tap} {
                lappend ends TAP
            } else {
                lappend ends N$node
            }
        }
        # the string runs down the even units and up the odd ones
        if {$unit % 2 == 1} {
            set ends [lreverse $ends]
        }
        lappend nets $ends
    }
    return $nets
}

# Kit rppd units side by side at the kit's own spacing, joined by Metal2
# straps over the Via1 pads that the kit draws on each head. Dummies are
# tied to the substrate tap row by a Metal1 strap down their length.
proc ermine::res_array {params} {
    set p [ermine::res_array_check $params]
    dict with p {}
    set order [ermine::res_array_order $units $dummies]
    set count [llength $order]
    set nets [ermine::res_array_nets $p]

    set saved_units [units]
    units internal

    # bar 0: the deck refuses bar contacts on a resistor head (CntB.h1)
    set device [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
        bar 0 guard 0 snake 0 full_metal 1 vias 1 doports 0]

    set w_i [ermine::iu $w]
    set half_l [expr {[ermine::iu $l] / 2}]
    # the kit's spacing of 0.48 um between units
    set pitch [expr {$w_i + 96}]
    set pad_half [expr {$w_i / 2 - 14}]
    set head 86
    set extblock 36
    set margin 60
    set tap_height 100

    # EXTBlock starts 0.5 um above the tap row's diffusion, clear of EXTB.c
    set cy [expr {200 + $extblock + $head + $half_l}]
    set width [expr {2 * $margin + ($count - 1) * $pitch + $w_i}]
    set height [expr {$cy + $half_l + $head + $extblock + 40}]
    set top_band [list [expr {$cy + $half_l + 41}] [expr {$cy + $half_l + 101}]]
    set bottom_band [list [expr {$cy - $half_l - 101}] [expr {$cy - $half_l - 41}]]

    # substrate tap row
    ermine::rect psd 0 0 $width $tap_height
    ermine::rect m1 0 0 $width $tap_height
    ermine::rect psc 24 34 [expr {$width - 24}] 66

    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set cx [expr {$margin + $w_i / 2 + $index * $pitch}]
        lappend centres $cx
        box values 0 0 0 0
        getcell $device child 0 0 parent $cx $cy
        if {[lindex $order $index] eq "D"} {
            ermine::rect m1 [expr {$cx - 40}] 0 [expr {$cx + 40}] [expr {$cy + $half_l + 60}]
            # a lone head pad of a narrow unit is under the Metal2 area rule M2.d
            ermine::rect m2 [expr {$cx - $pad_half}] [lindex $bottom_band 0] [expr {$cx + $pad_half}] [lindex $top_band 1]
        }
    }

    # Magic leaves EXTBlock off rppd in its GDS, so it is asked for as a
    # mask hint: one box over the whole row, since boxes per unit would stand
    # closer than EXTB.b allows
    set left [expr {$margin - $extblock}]
    set right [expr {$width - $margin + $extblock}]
    set low [expr {$cy - $half_l - $head - $extblock}]
    set high [expr {$cy + $half_l + $head + $extblock}]
    property MASKHINTS_EXTBLOCK "$left $low $right $high"

    # straps on Metal2
    set active [lrange $centres $dummies [expr {$dummies + $units - 1}]]
    set terminals {}
    if {$wiring eq "parallel"} {
        set x0 [expr {[lindex $active 0] - $pad_half}]
        set x1 [expr {[lindex $active end] + $pad_half}]
        dict set terminals A [list metal2 $x0 [lindex $top_band 0] $x1 [lindex $top_band 1]]
        dict set terminals B [list metal2 $x0 [lindex $bottom_band 0] $x1 [lindex $bottom_band 1]]
    } else {
        for {set unit 0} {$unit < $units - 1} {incr unit} {
            set band [expr {$unit % 2 == 0 ? $bottom_band : $top_band}]
            set x0 [expr {[lindex $active $unit] - $pad_half}]
            set x1 [expr {[lindex $active [expr {$unit + 1}]] + $pad_half}]
            set strap [list metal2 $x0 [lindex $band 0] $x1 [lindex $band 1]]
            if {$unit + 1 == $tap} {
                dict set terminals TAP $strap
            } else {
                ermine::rect {*}$strap
            }
        }
        set first [lindex $active 0]
        dict set terminals A [list metal2 [expr {$first - $pad_half}] [lindex $top_band 0] [expr {$first + $pad_half}] [lindex $top_band 1]]
        set last [lindex $active end]
        set band [expr {$units % 2 == 1 ? $bottom_band : $top_band}]
        dict set terminals B [list metal2 [expr {$last - $pad_half}] [lindex $band 0] [expr {$last + $pad_half}] [lindex $band 1]]
    }
    dict set terminals VSS [list metal1 0 0 $tap_height $tap_height]

    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }

    units {*}$saved_units
    set ports [expr {$tap ? {A B TAP VSS} : {A B VSS}}]
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] \
        order $order nets $nets terminals [ermine::to_um $terminals] \
        device $device ports $ports bulk VSS value [ermine::res_array_value $p] \
        carriers [expr {$tap ? {A B TAP} : {A B}}]]
}

# ports A B VSS, or A B TAP VSS with a tap; the dummies are left out, as
# LVS drops them
proc ermine::res_array_netlist {name params} {
    set p [ermine::res_array_check $params]
    dict with p {}
    set ports [expr {$tap ? "A B TAP VSS" : "A B VSS"}]
    set lines [list ".subckt $name $ports"]
    set unit 0
    foreach ends [ermine::res_array_nets $p] {
        lappend lines [format "XR%d %s %s VSS %s w=%.3fu l=%.3fu b=0" $unit {*}$ends $type $w $l]
        incr unit
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
