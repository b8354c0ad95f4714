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

    # cuts per head
    set flowing [tcl::mathfunc::max {*}[ermine::res_array_unit_currents $p]]
    set w [dict get $p w]
    dict for {layer cuts} [ermine::res_array_head_cuts $p] {
        lassign $cuts kit own
        set needed [ermine::cut_count $layer $flowing]
        # Rppd.c holds every Cont of a head at 0.20 um from SalBlock, so a
        # head under 0.64 um wide keeps the kit's single cut. It is held to
        # that cut's limit, not to two cuts.
        if {$layer eq "Cont" && $kit == 1} {
            set limit [lindex [dict get [ermine::current_limits] Cont] 1]
            set needed [expr {$flowing * 1e3 > $limit * (1 + 1e-9) ? 2 : 1}]
        }
        if {$needed > $kit + $own} {
            error "res_array: a unit carries [format %.4g [expr {$flowing * 1e3}]] mA, which needs $needed $layer cuts on each head, more than the [expr {$kit + $own}] that a head $w um wide holds"
        }
    }
    return $p
}

# DC current through each active unit in amperes: A's current on the units
# from A to the tap and B's beyond it, the larger of both without a tap, and
# a share of the larger in parallel
proc ermine::res_array_unit_currents {p} {
    dict with p {}
    set a [ermine::current_of $currents A]
    set b [ermine::current_of $currents B]
    if {$wiring eq "parallel"} {
        return [lrepeat $units [expr {max($a, $b) / $units}]]
    }
    set flows {}
    for {set unit 0} {$unit < $units} {incr unit} {
        if {$tap == 0} {
            lappend flows [expr {max($a, $b)}]
        } else {
            lappend flows [expr {$unit < $tap ? $a : $b}]
        }
    }
    return $flows
}

# Cont and Via1 cuts across each head of a kit's rppd w um wide, in one row
# each: the kit's contact is w - 0.14 um wide with cuts of 0.16 um at 0.18 um
# space, and its Via1 area as wide with cuts of 0.19 um at 0.22 um space and
# 5 nm in from its sides
proc ermine::rppd_head_cuts {w} {
    set span [expr {[ermine::iu $w] * 5 - 140}]
    return [dict create Cont [expr {($span + 180) / 340}] Via1 [expr {($span - 10 + 220) / 410}]]
}

# layer -> {the kit's cuts on each head, the array's own}: a head on which
# the kit draws one Via1 cut gets a second of the array's own once current
# flows
proc ermine::res_array_head_cuts {p} {
    set flowing [tcl::mathfunc::max {*}[ermine::res_array_unit_currents $p]]
    set kit [ermine::rppd_head_cuts [dict get $p w]]
    set via [dict get $kit Via1]
    return [dict create Cont [list [dict get $kit Cont] 0] Via1 [list $via [expr {$via == 1 && $flowing > 0}]]]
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

# y extent of a Metal2 strap over the top or bottom heads, its inner edge
# 0.205 um beyond the body
proc ermine::res_array_band {side cy half_l height} {
    if {$side eq "top"} {
        set inner [expr {$cy + $half_l + 41}]
        return [list $inner [expr {$inner + $height}]]
    }
    set inner [expr {$cy - $half_l - 41}]
    return [list [expr {$inner - $height}] $inner]
}

# a box on a head, from near to far beyond the body's end at edge, outwards
# by sign
proc ermine::res_array_head_rect {layer cx edge sign half_width near far} {
    set ya [expr {$edge + $sign * $near}]
    set yb [expr {$edge + $sign * $far}]
    ermine::rect $layer [expr {$cx - $half_width}] [expr {min($ya, $yb)}] [expr {$cx + $half_width}] [expr {max($ya, $yb)}]
}

# Kit rppd units side by side at the kit's own spacing, joined by Metal2
# straps over the Via1 pads that the kit draws on each head, each strap as
# tall as its current needs. Dummies are tied to the substrate tap row by a
# Metal1 strap down their length.
proc ermine::res_array {params} {
    set p [ermine::res_array_check $params]
    dict with p {}
    set order [ermine::res_array_order $units $dummies]
    set count [llength $order]
    set nets [ermine::res_array_nets $p]
    set flows [ermine::res_array_unit_currents $p]
    set own_via [lindex [dict get [ermine::res_array_head_cuts $p] Via1] 1]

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
    set strap_least [expr {$own_via ? 120 : 60}]

    # straps as {net side first last height}, net - for a link in the string
    set straps {}
    if {$wiring eq "parallel"} {
        foreach net {A B} side {top bottom} {
            set amperes [ermine::current_of $currents $net]
            lappend straps [list $net $side 0 [expr {$units - 1}] [ermine::line_width Metal2 $amperes $strap_least]]
        }
    } else {
        for {set unit 0} {$unit < $units - 1} {incr unit} {
            set net [expr {$unit + 1 == $tap ? "TAP" : "-"}]
            set amperes [expr {max([lindex $flows $unit], [lindex $flows [expr {$unit + 1}]], [ermine::current_of $currents $net])}]
            set side [expr {$unit % 2 == 0 ? "bottom" : "top"}]
            lappend straps [list $net $side $unit [expr {$unit + 1}] [ermine::line_width Metal2 $amperes $strap_least]]
        }
        set last [expr {$units - 1}]
        lappend straps [list A top 0 0 [ermine::line_width Metal2 [ermine::current_of $currents A] $strap_least]]
        lappend straps [list B [expr {$units % 2 == 1 ? "bottom" : "top"}] $last $last \
            [ermine::line_width Metal2 [ermine::current_of $currents B] $strap_least]]
    }
    set lowest 0
    foreach strap $straps {
        if {[lindex $strap 1] eq "bottom"} {
            set lowest [expr {max($lowest, [lindex $strap 4])}]
        }
    }

    # EXTBlock starts 0.5 um above the tap row's diffusion, clear of EXTB.c,
    # and the row rises further when the bottom straps would reach the tap row
    set cy [expr {max(200 + $extblock + $head, $tap_height + $lowest + 41) + $half_l}]
    set width [expr {2 * $margin + ($count - 1) * $pitch + $w_i}]
    set height [expr {$cy + $half_l + $head + $extblock + 40}]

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
            ermine::rect m2 [expr {$cx - $pad_half}] [lindex [ermine::res_array_band bottom $cy $half_l $strap_least] 0] \
                [expr {$cx + $pad_half}] [lindex [ermine::res_array_band top $cy $half_l $strap_least] 1]
        }

        # second Via1 past a single-cut head, dummies alike
        if {$own_via} {
            foreach sign {1 -1} {
                set edge [expr {$cy + $sign * $half_l}]
                ermine::res_array_head_rect m1 $cx $edge $sign [expr {$w_i / 2 - 4}] 70 160
                ermine::res_array_head_rect via1 $cx $edge $sign 20 110 150
            }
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
    set pins {}
    foreach strap $straps {
        lassign $strap net side first last strap_height
        lassign [ermine::res_array_band $side $cy $half_l $strap_height] y0 y1
        set x0 [expr {[lindex $active $first] - $pad_half}]
        set x1 [expr {[lindex $active $last] + $pad_half}]
        set height [expr {max($height, $y1)}]
        if {$net eq "-"} {
            ermine::rect m2 $x0 $y0 $x1 $y1
        } elseif {$first == $last || [ermine::current_of $currents $net] == 0} {
            lappend pins [list $net metal2 $x0 $y0 $x1 $y1]
        } else {
            # a band that carries current has a pin at each end
            ermine::rect m2 $x0 $y0 $x1 $y1
            set side_length [expr {min($y1 - $y0, ($x1 - $x0) / 2)}]
            lappend pins [list $net metal2 $x0 $y0 [expr {$x0 + $side_length}] $y1]
            lappend pins [list $net metal2 [expr {$x1 - $side_length}] $y0 $x1 $y1]
        }
    }
    lappend pins [list VSS metal1 0 0 $tap_height $tap_height]

    set terminals {}
    foreach pin $pins {
        ermine::pin {*}$pin
        if {![dict exists $terminals [lindex $pin 0]]} {
            dict set terminals [lindex $pin 0] [lrange $pin 1 end]
        }
    }

    units {*}$saved_units
    set ports [expr {$tap ? {A B TAP VSS} : {A B VSS}}]
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] \
        order $order nets $nets terminals [ermine::to_um $terminals] pins [ermine::pins_um $pins] \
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
