namespace eval ermine {
    variable cap_types {cap_cmim}

    # cap_cmim at the typical corner, from cornerCAP.lib (cap_typ) and the
    # cmim_core model of capacitors_mod.lib, in fF per um2 and per um
    variable cmim_model [dict create area 1.5 perimeter 0.04]
}

proc ermine::cap_array_check {params} {
    variable cap_types
    set p [ermine::parse cap_array $params {type cap_cmim} {w l units} {w l} {units} $cap_types capacitor]
    set units [dict get $p units]

    # the kit's generator quietly clips a plate to 2 to 30 um
    foreach {key name} {w width l length} {
        set value [dict get $p $key]
        if {$value < 2.0} {
            error "cap_array: $key $value um is under the kit's minimum cap_cmim $name of 2 um"
        }
        if {$value > 30.0} {
            error "cap_array: $key $value um is over the kit's maximum cap_cmim $name of 30 um"
        }
        if {![ermine::on_grid $value 0.01]} {
            error "cap_array: $key $value um is off the 10 nm grid, so the units could not be centred on the 5 nm grid"
        }
    }
    if {$units < 1} {
        error "cap_array: units $units must be at least 1"
    }
    return $p
}

# one unit at the typical corner, in fF
proc ermine::cmim_unit_value {w l} {
    variable cmim_model
    dict with cmim_model {}
    return [expr {$area * $w * $l + $perimeter * 2.0 * ($w + $l)}]
}

# nominal capacitance from TOP to BOT in fF
proc ermine::cap_array_value {params} {
    set p [ermine::cap_array_check $params]
    return [expr {[dict get $p units] * [ermine::cmim_unit_value [dict get $p w] [dict get $p l]]}]
}

# Kit cap_cmim units in one row at the kit's own spacing. Metal5 strips
# fill the gaps between their bottom plates, and TopMetal1 bars take each
# top plate up to a strap above the row, where TopVia1 lands it on a Metal5
# pad for the TOP port.
proc ermine::cap_array {params} {
    set p [ermine::cap_array_check $params]
    dict with p {}

    set saved_units [units]
    units internal

    # guard 0: a guard ring makes the kit draw a cap_rfcmim
    set device [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 \
        guard 0 doports 0]

    set w_i [ermine::iu $w]
    set l_i [ermine::iu $l]
    set plate 120
    set pitch [expr {$w_i + 2 * $plate + 120}]
    set bar [expr {max(328, min(400, $w_i - 80))}]
    set cy [expr {$plate + $l_i / 2}]
    set plate_top [expr {$l_i + 2 * $plate}]
    # the strap stays 1.7 um from the top plates, clear of the notch rule TM1.b
    set strap_low [expr {$plate_top + 180}]
    set strap_high [expr {$strap_low + 400}]
    set strap_mid [expr {($strap_low + $strap_high) / 2}]
    set width [expr {($units - 1) * $pitch + $w_i + 2 * $plate}]
    set height $strap_high

    set centres {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set cx [expr {$plate + $w_i / 2 + $unit * $pitch}]
        lappend centres $cx
        box values 0 0 0 0
        getcell $device child 0 0 parent $cx $cy
        ermine::rect m6 [expr {$cx - $bar / 2}] [expr {$cy + $l_i / 2 - 40}] [expr {$cx + $bar / 2}] $strap_high
        if {$unit > 0} {
            ermine::rect m5 [expr {$cx - $w_i / 2 - $plate - 120}] 0 [expr {$cx - $w_i / 2 - $plate}] $plate_top
        }
    }

    # top plate strap and its landing
    set first [lindex $centres 0]
    set last [lindex $centres end]
    ermine::rect m6 [expr {$first - 220}] $strap_low [expr {$last + 220}] $strap_high
    set terminals [dict create \
        TOP [list metal5 [expr {$first - 286}] [expr {$strap_mid - 100}] [expr {$first - 166}] [expr {$strap_mid + 100}]] \
        BOT [list metal5 0 0 $plate $plate]]
    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }
    ermine::rect m5 [expr {$first - 166}] [expr {$strap_mid - 100}] [expr {$first + 166}] [expr {$strap_mid + 100}]
    ermine::rect via5 [expr {$first - 146}] [expr {$strap_mid - 62}] [expr {$first + 146}] [expr {$strap_mid + 62}]

    units {*}$saved_units
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] \
        terminals [ermine::to_um $terminals] device $device ports {TOP BOT} bulk "" carriers {} \
        value [ermine::cap_array_value $p]]
}

# the top plate comes first on each line, as the kit's model has it
proc ermine::cap_array_netlist {name params} {
    set p [ermine::cap_array_check $params]
    dict with p {}
    set lines [list ".subckt $name TOP BOT"]
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend lines [format "XC%d TOP BOT %s w=%.3fu l=%.3fu" $unit $type $w $l]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
