namespace eval sizing {
    # the gate feeds (rppd into the coupling caps) settle in about 40 ns
    variable settle 60e-9
    variable periods 24
    variable cycle_figures {
        t_end i_m1 i_p1 i_node i_if i_vdd v_if v_a v_a_min vds_on_min m1_margin_min gate_amplitude
    }
}

# The core with its bias and no tank, the LO running from its 50 ohm
# sources as in the benches, averaged over whole LO periods. options: the
# core's options (source, rf), periods, the number of LO periods of the
# record after settling, and rf_by_corner, each corner's rf option where
# the tones differ by corner.
proc sizing::cycle {design corners folder {options {}}} {
    variable settle
    variable periods
    variable f_lo
    variable lo_amplitude
    set count [expr {[dict exists $options periods] ? [dict get $options periods] : $periods}]
    set core_options [dict remove $options periods rf_by_corner]
    set source [expr {[dict exists $options source] ? [dict get $options source] : "ideal"}]
    lassign [sizing::cycle_control $settle $count $f_lo] control stop
    set decks {}
    foreach corner $corners {
        set wave "dc 0 sin(0 $lo_amplitude $f_lo)"
        set corner_options $core_options
        if {[dict exists $options rf_by_corner]} {
            dict set corner_options rf [dict get $options rf_by_corner $corner]
        }
        dict set decks $corner "[sizing::state_header {core over the LO cycle} $corner $source 0]\n[sizing::core_netlist $design 0 $wave terminated $corner_options]\n$control"
    }
    set results [sizing::run $folder $decks]
    set figures {}
    foreach corner $corners {
        dict set figures $corner [sizing::cycle_check $corner [dict get $results $corner] $stop]
    }
    return $figures
}

# Two RF tones of one power each, in phase at time peak, so the record
# around it holds the envelope's crest; the power is referred to 50 ohm at
# the RF pins, P = V^2 / (2 x 50 ohm) for the differential peak V, and
# pin_ratio is the pin's share of the source voltage at the RF frequency.
# Returns the core's rf option: {frequency amplitude phase} per tone, the
# amplitude per side at the source.
proc sizing::two_tones {power_dbm frequencies peak pin_ratio} {
    if {!($pin_ratio > 0 && $pin_ratio <= 1)} {
        error "sizing: the RF pin takes $pin_ratio of the source voltage, not a share above 0"
    }
    set differential [expr {sqrt(2 * 50.0 * 1e-3 * pow(10, $power_dbm / 10.0))}]
    set amplitude [expr {$differential / 2 / $pin_ratio}]
    set tones {}
    foreach frequency $frequencies {
        set turns [expr {$frequency * $peak}]
        set phase [expr {-360.0 * ($turns - floor($turns))}]
        lappend tones [list $frequency [format %.6g $amplitude] [format %.6f $phase]]
    }
    return $tones
}

# every figure of a cycle run, from a run that reached its last time point
proc sizing::cycle_check {name figures stop} {
    variable cycle_figures
    foreach key $cycle_figures {
        if {![dict exists $figures $key]} {
            error "sizing: the cycle run $name printed no $key, so it did not finish"
        }
    }
    set end [dict get $figures t_end]
    if {$end < $stop * (1 - 1e-6)} {
        error "sizing: the cycle run $name stopped at [format %.3f [expr {$end * 1e9}]] ns, short of [format %.3f [expr {$stop * 1e9}]] ns"
    }
    return $figures
}

# share of the differential RF current that reaches the quad, with the tank,
# averaged over a quarter LO period with the LO standing at amplitude sin(phase)
# (the other quarters repeat it); trapezoid rule over five phases
proc sizing::share_cycle {design tank amplitudes corners folder} {
    variable f_lo
    set phases {0 1 2 3 4}
    set decks {}
    foreach corner $corners {
        foreach phase $phases {
            set offset [expr {[dict get $amplitudes $corner] * sin($sizing::pi / 2 * $phase / 4.0)}]
            set core "[sizing::core_netlist $design $offset]\n.include [sizing::model]\n[sizing::tank_netlist $tank]"
            dict set decks ${corner}_$phase "[sizing::header {share over the LO cycle} $corner]\n$core\n[sizing::drive dm]\n[sizing::ac_control $f_lo]"
        }
    }
    set results [sizing::run $folder $decks]
    set shares {}
    foreach corner $corners {
        set values {}
        foreach phase $phases {
            lappend values [sizing::get $results ${corner}_$phase share]
        }
        dict set shares $corner [sizing::trapezoid_mean $values]
    }
    return $shares
}

# mean of equally spaced samples over their span, ends weighted by half
proc sizing::trapezoid_mean {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sizing: a mean over a span needs two samples or more, not $count"
    }
    set sum [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    foreach value [lrange $values 1 end-1] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / ($count - 1)}]
}

# voltage divider of the RF coupling at the LO frequency, gate over pin,
# and the pin's share of the 50 ohm source's voltage: corner -> {divider
# pin_ratio}
proc sizing::rf_divider {design corners folder} {
    variable f_lo
    set decks {}
    set control [join [list ".control" "set num_threads=1" "ac lin 1 $f_lo $f_lo" \
        "let divider = abs(v(g1) / v(rfpin))" "echo \"divider = \$&divider\"" \
        "let pin_ratio = abs(v(rfpin) / v(rfs))" "echo \"pin_ratio = \$&pin_ratio\"" ".endc" ".end"] \n]
    foreach corner $corners {
        set core [string map {"Vrfs rfs 0 dc 0" "Vrfs rfs 0 dc 0 ac 1"} [sizing::core_netlist $design 0]]
        dict set decks $corner "[sizing::header {RF coupling} $corner]\n$core\n$control"
    }
    set results [sizing::run $folder $decks]
    set dividers {}
    foreach corner $corners {
        dict set dividers $corner [dict create divider [sizing::get $results $corner divider] \
            pin_ratio [sizing::get $results $corner pin_ratio]]
    }
    return $dividers
}
