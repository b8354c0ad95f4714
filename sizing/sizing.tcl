set here [file dirname [file normalize [info script]]]
namespace eval sizing {
    variable root [file dirname $here]
}
foreach file {spice design core bias cycle latch} {
    source [file join $here $file.tcl]
}

namespace eval sizing {
    variable f_tank 4.79e9
    variable f_lo 2.395e9
    variable lo_amplitude 0.4
    variable dc_block {dc_w 25.8 dc_units 5}
    variable spiral_space 2.1
    variable spiral_widths {5.0 6.0 8.0}
    variable sizing_corners {tt ss ff ss_bcs ss_wcs ss_cold ff_hot ff_wcs}
    variable rf_power_dbm -20
    variable rf_tones {2.400e9 2.401e9}
    # the record of the RF run: whole LO periods over one period of the
    # 5 MHz IF beat, centred on the crest of the two-tone envelope
    variable rf_periods 479
    # The choice holds M1's margin at the crossing this far above its limit,
    # for the dip that the two tones add over the cycle; the cycle run with
    # the tones then holds the limit itself. The dip from the crossing to
    # the least margin with the tones was 0.030 V at ss and 0.032 V at
    # ss_cold on the first design sized with this bias.
    variable rf_allowance 0.035
    variable transconductor_counts {84 112}
    variable pmos_widths {0.9 0.95 1.0 1.05 1.1 1.2}
    variable pmos_lengths {0.2 0.3}
    variable switch_counts {28 42 56}
    variable split_lengths {0.5 1.0}
    variable split_counts {4 6 8 12}
    # the parameter of each DC current and the run figure it is taken from
    variable dc_figures {tc_current i_m1 node_current i_node p_current i_p1 if_current i_if}
}

# operating point of one design at several corners
proc sizing::operating {design corners folder {lo_offset 0}} {
    set decks {}
    foreach corner $corners {
        dict set decks $corner "[sizing::header {core at the LO crossing} $corner]\n[sizing::core_netlist $design $lo_offset]\n[sizing::op_control]"
    }
    return [sizing::run $folder $decks]
}

# bleed and gm ratio of one corner's operating point
proc sizing::judge {results corner} {
    set i_m1 [sizing::get $results $corner i_m1]
    set bleed [expr {[sizing::get $results $corner i_p1] / $i_m1}]
    set ratio [expr {[sizing::get $results $corner gm_p1] / ([sizing::get $results $corner gm_m3] + [sizing::get $results $corner gm_m4])}]
    return [dict create bleed $bleed ratio $ratio v_a [sizing::get $results $corner v_a] i_m1 $i_m1]
}

# Vds - Vdsat of each bias device at one corner, and the least of them
proc sizing::saturation {results corner} {
    variable bias_devices
    set margins {}
    set least ""
    foreach {device type} $bias_devices {
        set margin [expr {[sizing::get $results $corner vds_$device] - [sizing::get $results $corner vdsat_$device]}]
        dict set margins $device $margin
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $device $margin]
        }
    }
    return [list $margins $least]
}

proc sizing::m1_op_margin {results corner} {
    return [expr {[sizing::get $results $corner vds_m1] - [sizing::get $results $corner vdsat_m1]}]
}

# The smallest margin of a design over the corners, each margin scaled to
# its own limit: bleed inside 40 to 50 percent, gm ratio under 0.7, every
# bias device 0.05 V into saturation, the IBIAS pin 0.2 V below VDD, M1
# 0.1 V into saturation at the ss corners with the RF allowance on top,
# and, where the results hold it, the latch conductance above 1 mS.
# M1 is judged here at the crossing operating point; the limit itself is
# held on the cycle runs, with and without RF.
proc sizing::margin {results corners} {
    variable rf_allowance
    set worst 1e9
    foreach corner $corners {
        set judged [sizing::judge $results $corner]
        set bias [lindex [sizing::saturation $results $corner] 1 1]
        set head [expr {[dict get [sizing::corner $corner] vdd] - [sizing::get $results $corner v_ibias]}]
        set values [list \
            [expr {([dict get $judged bleed] - 0.40) / 0.05}] [expr {(0.50 - [dict get $judged bleed]) / 0.05}] \
            [expr {(0.7 - [dict get $judged ratio]) / 0.7}] \
            [expr {($bias - [sizing::limit bias_margin_min_v]) / [sizing::limit bias_margin_min_v]}] \
            [expr {($head - [sizing::limit ibias_head_min_v]) / [sizing::limit ibias_head_min_v]}]]
        if {[string match ss* $corner]} {
            lappend values [expr {([sizing::m1_op_margin $results $corner] - [sizing::limit m1_margin_min_v] - $rf_allowance) \
                / [sizing::limit m1_margin_min_v]}]
        }
        if {[dict exists $results $corner latch_g]} {
            set level [expr {1e-3 * [sizing::limit latch_g_min_ms]}]
            lappend values [expr {([dict get $results $corner latch_g] - $level) / $level}]
        }
        foreach value $values {
            set worst [expr {min($worst, $value)}]
        }
    }
    return $worst
}

# The switch finger count of a design, with the replica switches scaled
# from the seed's counts so that they keep the seed's current density.
proc sizing::switch_variant {design sw_fingers} {
    variable seed
    set scale [expr {double($sw_fingers) / [dict get $seed sw_fingers]}]
    set variant [dict replace $design sw_fingers $sw_fingers]
    foreach key {cascode_fingers replica_s_fingers diode_cascode_fingers} {
        dict set variant $key [expr {max(1, int(round([dict get $seed $key] * $scale)))}]
    }
    return $variant
}

# The transconductor finger count of a design, with the mirror ratio held
# and every branch of the bias at the seed's current: the reference and
# its diode share IBIAS, so each mirror finger carries IBIAS over their
# count, and the sink and the feed take the seed's count of those currents.
proc sizing::transconductor_variant {design tc_fingers} {
    variable seed
    set ratio [expr {[dict get $seed tc_fingers] / double([dict get $seed ref_fingers] + [dict get $seed diode_fingers])}]
    set units [expr {$tc_fingers / $ratio}]
    if {abs($units - round($units)) > 1e-9} {
        error "sizing: $tc_fingers transconductor fingers are no whole multiple of the mirror ratio [format %g $ratio]"
    }
    set scale [expr {$units / ([dict get $seed ref_fingers] + [dict get $seed diode_fingers])}]
    set variant [dict replace $design tc_fingers $tc_fingers \
        ref_fingers [expr {int(round($units)) - [dict get $seed diode_fingers]}]]
    foreach key {sink_fingers feed_fingers} {
        set count [expr {[dict get $seed $key] * $scale}]
        if {abs($count - round($count)) > 1e-9} {
            error "sizing: $tc_fingers transconductor fingers give [format %g $count] $key, no whole count"
        }
        dict set variant $key [expr {int(round($count))}]
    }
    return $variant
}

# operating points and latch conductances of several designs at several
# corners, run side by side; designs: name -> design. Returns name ->
# corner -> figures, the op figures with latch_g, the least differential
# conductance at 1 kHz over the LO offsets.
proc sizing::operating_many {designs corners folder} {
    variable latch_frequency
    variable lo_amplitude
    set offsets [list 0 $lo_amplitude [expr {-$lo_amplitude}]]
    set decks {}
    dict for {name design} $designs {
        foreach corner $corners {
            dict set decks ${name}_$corner "[sizing::header {core at the LO crossing} $corner]\n[sizing::core_netlist $design 0]\n[sizing::op_control]"
            foreach offset $offsets index {0 1 2} {
                dict set decks ${name}_${corner}_latch$index "[sizing::header {latch conductance} $corner]\n[sizing::core_netlist $design $offset]\n[sizing::drive dm]\n[sizing::ac_control $latch_frequency]"
            }
        }
    }
    set results [sizing::run $folder $decks]
    set all {}
    dict for {name design} $designs {
        foreach corner $corners {
            set figures [dict get $results ${name}_$corner]
            set least ""
            foreach index {0 1 2} {
                set g [sizing::get $results ${name}_${corner}_latch$index g]
                if {$least eq "" || $g < $least} {
                    set least $g
                }
            }
            dict set figures latch_g $least
            dict set all $name $corner $figures
        }
    }
    return $all
}

# the candidate of the largest margin: {margin design}
proc sizing::best {designs results corners} {
    set best ""
    dict for {name design} $designs {
        set margin [sizing::margin [dict get $results $name] $corners]
        if {$best eq "" || $margin > [lindex $best 0]} {
            set best [list $margin $design]
        }
    }
    return $best
}

# transconductor finger count, pMOS finger width and length and switch
# finger count with the best worst-corner margin
proc sizing::choose_core {design corners folder} {
    variable transconductor_counts
    variable pmos_widths
    variable pmos_lengths
    variable switch_counts
    set designs {}
    foreach tc_fingers $transconductor_counts {
        foreach sw_fingers $switch_counts {
            set variant [sizing::switch_variant [sizing::transconductor_variant $design $tc_fingers] $sw_fingers]
            foreach p_l $pmos_lengths {
                foreach p_w $pmos_widths {
                    dict set designs c[dict size $designs] [dict merge $variant [list p_w $p_w p_l $p_l]]
                }
            }
        }
    }
    return [sizing::best $designs [sizing::operating_many $designs $corners $folder] $corners]
}

# the split device's finger count and length with the best worst-corner
# margin, which holds the pin's headroom and the split's saturation
proc sizing::choose_split {design corners folder} {
    variable split_lengths
    variable split_counts
    set designs {}
    foreach split_l $split_lengths {
        foreach split_fingers $split_counts {
            dict set designs s[dict size $designs] [dict merge $design [list split_l $split_l split_fingers $split_fingers]]
        }
    }
    return [sizing::best $designs [sizing::operating_many $designs $corners $folder] $corners]
}

# admittance of node A without the tank: common mode at 2fo, differential
# at the LO frequency, with the share of current that reaches the quad
proc sizing::node {design corners folder {tank ""} {lo_offset 0} {pins terminated}} {
    variable f_tank
    variable f_lo
    set decks {}
    set extra [expr {$tank eq "" ? "" : "\n.include [sizing::model]\n[sizing::tank_netlist $tank]"}]
    foreach corner $corners {
        set core "[sizing::core_netlist $design $lo_offset {dc 0} $pins]$extra"
        dict set decks ${corner}_cm "[sizing::header {node A in common mode} $corner]\n$core\n[sizing::drive cm]\n[sizing::ac_control $f_tank]"
        dict set decks ${corner}_dm "[sizing::header {node A in differential mode} $corner]\n$core\n[sizing::drive dm]\n[sizing::ac_control $f_lo]"
    }
    return [sizing::run $folder $decks]
}

proc sizing::model {} {
    variable root
    set path [file join $root models inductor2.spice]
    if {![file readable $path]} {
        error "sizing: the spiral model $path is missing"
    }
    return $path
}

# series R and L of one spiral at the tank and the LO frequency, and its
# whole plate capacitance, from the model at each corner's temperature
proc sizing::spiral {geometry corners folder} {
    variable f_tank
    variable f_lo
    dict with geometry {}
    set size "w=$w s=$s d=$d nr_r=$nr_r"
    set decks {}
    foreach corner $corners {
        set c [sizing::corner $corner]
        dict set decks $corner [join [list "spiral $size" ".temp [dict get $c temp]" ".include [sizing::model]" \
            "Xseries p 0 0 inductor2 $size cplate=0" "Ip 0 p dc 0 ac 1" \
            "Xplate q q 0 inductor2 $size cplate=1" "Iq 0 q dc 0 ac 1" \
            ".control" "set num_threads=1" \
            "ac lin 1 $f_tank $f_tank" \
            "let r_tank = real(v(p))" "let x_tank = imag(v(p))" \
            "echo \"r_tank = \$&r_tank\"" "echo \"x_tank = \$&x_tank\"" \
            "ac lin 1 $f_lo $f_lo" \
            "let r_lo = real(v(p))" "let x_lo = imag(v(p))" \
            "echo \"r_lo = \$&r_lo\"" "echo \"x_lo = \$&x_lo\"" \
            "ac lin 1 1e8 1e8" \
            "let b_plate = imag(1 / v(q))" \
            "echo \"b_plate = \$&b_plate\"" \
            ".endc" ".end"] \n]
    }
    set results [sizing::run $folder $decks]
    set figures {}
    foreach corner $corners {
        dict set figures $corner [dict create \
            r_tank [sizing::get $results $corner r_tank] \
            l_tank [expr {[sizing::get $results $corner x_tank] / (2 * $sizing::pi * $f_tank)}] \
            r_lo [sizing::get $results $corner r_lo] \
            l_lo [expr {[sizing::get $results $corner x_lo] / (2 * $sizing::pi * $f_lo)}] \
            plate [expr {[sizing::get $results $corner b_plate] / (2 * $sizing::pi * 1e8)}]]
    }
    return $figures
}

# modified Wheeler for a square spiral, the first guess of a search
proc sizing::wheeler {w s d nr_r} {
    set outer [expr {$d + 2 * $nr_r * $w + 2 * ($nr_r - 1) * $s}]
    set average [expr {($outer + $d) / 2.0}]
    set fill [expr {($outer - $d) / double($outer + $d)}]
    return [expr {2.34 * 4e-7 * $sizing::pi * $nr_r * $nr_r * $average * 1e-6 / (1 + 2.75 * $fill)}]
}

# The inner diameter that gives the inductance at each turn count, found
# with the model by the secant method from the Wheeler guess. Among the
# geometries no wider than the limit, the one of highest Q at 2fo wins.
proc sizing::choose_spiral {target folder {widest 250.0}} {
    variable spiral_widths
    variable spiral_space
    set s $spiral_space
    set best ""
    foreach w $spiral_widths {
    foreach nr_r {2 4 6} {
        # first guess: scale d in the Wheeler expression
        set d 20.0
        for {set step 0} {$step < 40 && [sizing::wheeler $w $s $d $nr_r] < $target} {incr step} {
            set d [expr {$d * 1.15}]
        }
        if {$d + 2 * $nr_r * $w + 2 * ($nr_r - 1) * $s > 1.2 * $widest} {
            continue
        }
        set trials {}
        set d [expr {round($d * 100) / 100.0}]
        for {set step 0} {$step < 8} {incr step} {
            set geometry [dict create w $w s $s d $d nr_r $nr_r]
            set figures [dict get [sizing::spiral $geometry tt [file join $folder spiral_${w}_${nr_r}_$step]] tt]
            set inductance [dict get $figures l_tank]
            lappend trials [list $d $inductance]
            if {abs($inductance / $target - 1) < 0.002} {
                break
            }
            if {[llength $trials] < 2} {
                set next [expr {$d * $target / $inductance}]
            } else {
                lassign [lindex $trials end-1] d0 l0
                lassign [lindex $trials end] d1 l1
                set next [expr {abs($l1 - $l0) < 1e-15 ? $d1 : $d1 + ($target - $l1) * ($d1 - $d0) / ($l1 - $l0)}]
            }
            set d [expr {max(10.0, round($next * 100) / 100.0)}]
        }
        set outer [expr {round(($d + 2 * $nr_r * $w + 2 * ($nr_r - 1) * $s) * 100) / 100.0}]
        if {$outer > $widest || abs($inductance / $target - 1) > 0.01} {
            continue
        }
        set quality [expr {2 * $sizing::pi * $sizing::f_tank * $inductance / [dict get $figures r_tank]}]
        if {$best eq "" || $quality > [lindex $best 0]} {
            set best [list $quality [dict create w $w s $s d $d nr_r $nr_r outer $outer]]
        }
    }
    }
    if {$best eq ""} {
        error "sizing: no spiral of [format %.2f [expr {$target * 1e9}]] nH fits in $widest um"
    }
    return [lindex $best 1]
}

# resistance of the IF load at each corner, from the kit's rppd
proc sizing::loads {design corners folder} {
    dict with design {}
    set decks {}
    foreach corner $corners {
        set lines [list [sizing::header {IF load} $corner] "Vt t 0 dc 1"]
        for {set unit 0} {$unit < $rl_units} {incr unit} {
            lappend lines "Xr$unit t 0 0 rppd w=${rl_w}u l=${rl_l}u b=0"
        }
        lappend lines ".control" "set num_threads=1" "op" "let rl = -1 / vt#branch" "echo \"rl = \$&rl\"" ".endc" ".end"
        dict set decks $corner [join $lines \n]
    }
    set results [sizing::run $folder $decks]
    set loads {}
    foreach corner $corners {
        dict set loads $corner [sizing::get $results $corner rl]
    }
    return $loads
}

# cap_cmim of the DC block at the typical corner, 1.5 fF/um2 and 0.04 fF/um
proc sizing::cmim {w units} {
    return [expr {$units * (1.5e-15 * $w * $w + 0.04e-15 * 4 * $w)}]
}

proc sizing::print {corner figure value {format %.4g}} {
    variable printed
    set text [format $format $value]
    lappend printed "$corner.$figure = $text"
    puts "$corner.$figure = $text"
}

proc sizing::main {folder param_path} {
    variable f_tank
    variable f_lo
    variable lo_amplitude
    variable dc_block
    variable sizing_corners
    variable latch_widths
    variable bias_devices
    variable rf_power_dbm
    variable rf_tones
    variable rf_periods
    variable settle
    variable printed {}
    variable seed
    set corners $sizing_corners
    file mkdir $folder

    # pMOS pair and switches, then the split device of the reference, then
    # the operating point at the LO crossing and saturation column
    lassign [sizing::choose_core $seed $corners [file join $folder choose]] margin design
    lassign [sizing::choose_split $design $corners [file join $folder choose_split]] split_margin design
    set op [sizing::operating $design $corners [file join $folder op]]
    set loads [sizing::loads $design $corners [file join $folder load]]
    set judged {}
    foreach corner $corners {
        set figures [sizing::judge $op $corner]
        dict set judged $corner $figures
        sizing::hold $corner bleed [dict get $figures bleed]
        sizing::hold $corner pmos_ratio [dict get $figures ratio]
        sizing::print $corner tc_current_crossing_ma [expr {1e3 * [dict get $figures i_m1]}]
        sizing::print $corner tc_gm_ms [expr {1e3 * [sizing::get $op $corner gm_m1]}]
        sizing::print $corner core_current_crossing_ma [expr {-1e3 * [sizing::get $op $corner i_vdd]}]
        sizing::print $corner node_current_crossing_ma [expr {1e3 * [sizing::get $op $corner i_node]}]
        sizing::print $corner p_current_crossing_ma [expr {1e3 * [sizing::get $op $corner i_p1]}]
        sizing::print $corner if_current_crossing_ma [expr {1e3 * [sizing::get $op $corner i_if]}]
        sizing::print $corner bleed_pct [expr {100 * [dict get $figures bleed]}]
        sizing::print $corner pmos_to_quad_gm [dict get $figures ratio]
        sizing::print $corner lo_common_v [sizing::get $op $corner v_lo]
        sizing::print $corner node_a_v [dict get $figures v_a]
        sizing::print $corner if_v [sizing::get $op $corner v_if]
        sizing::print $corner quad_vds_v [expr {[sizing::get $op $corner v_if] - [dict get $figures v_a]}]
        sizing::print $corner reference_drain_v [sizing::get $op $corner v_ref]
        sizing::print $corner ibias_v [sizing::get $op $corner v_ibias]
        set head [expr {[dict get [sizing::corner $corner] vdd] - [sizing::get $op $corner v_ibias]}]
        sizing::print $corner ibias_head_v $head
        sizing::hold $corner ibias_head_v $head
        sizing::print $corner rl_ohm [dict get $loads $corner]
        lassign [sizing::saturation $op $corner] saturation least
        foreach {device type} $bias_devices {
            sizing::print $corner vds_$device [sizing::get $op $corner vds_$device]
            sizing::print $corner vdsat_$device [sizing::get $op $corner vdsat_$device]
        }
        foreach device {m1 m3 p1} {
            sizing::print $corner vds_$device [sizing::get $op $corner vds_$device]
            sizing::print $corner vdsat_$device [sizing::get $op $corner vdsat_$device]
        }
        sizing::print $corner bias_margin_v [lindex $least 1]
        sizing::hold $corner bias_margin_v $least
    }
    sizing::print all pmos_margin $margin
    sizing::print all pmos_finger_um [dict get $design p_w]
    sizing::print all pmos_l_um [dict get $design p_l]
    sizing::print all switch_fingers [dict get $design sw_fingers]
    sizing::print all split_margin $split_margin
    sizing::print all split_fingers [dict get $design split_fingers]
    sizing::print all split_l_um [dict get $design split_l]
    sizing::print all mirror_ratio [expr {[dict get $design tc_fingers] / double([dict get $design ref_fingers] + [dict get $design diode_fingers])}]

    # one state from any start and from a cold supply, and the start-up's
    # current at the biased point
    set states [sizing::bias_states $design $corners [file join $folder states]]
    foreach corner $corners {
        set state [dict get $states $corner]
        set startup [expr {1e6 * [dict get $state points ${corner}_ideal_given i_startup]}]
        sizing::print $corner startup_current_ua $startup
        sizing::hold $corner startup_current_ua $startup
        foreach figure {v_l v_a} {
            set spread [expr {max([dict get $state spreads ideal $figure], [dict get $state spreads mirror $figure])}]
            sizing::print $corner state_spread_${figure}_mv [expr {1e3 * $spread}]
        }
        dict for {ramp time} [dict get $state settle] {
            sizing::print $corner ${ramp}_settle_us [expr {1e6 * $time}]
        }
        sizing::print $corner ibias_mirror_v [dict get $state points ${corner}_mirror_given v_ibias]
    }

    # the LO running: means over whole periods
    set cycle [sizing::cycle $design $corners [file join $folder cycle]]
    set amplitudes {}
    foreach corner $corners {
        set figures [dict get $cycle $corner]
        dict with figures {}
        set tc_ma [expr {1e3 * $i_m1}]
        set core_ma [expr {1e3 * $i_vdd}]
        dict set amplitudes $corner $gate_amplitude
        sizing::print $corner tc_current_ma $tc_ma
        sizing::print $corner core_current_ma $core_ma
        sizing::print $corner node_current_mean_ma [expr {1e3 * $i_node}]
        sizing::print $corner p_current_mean_ma [expr {1e3 * $i_p1}]
        sizing::print $corner if_current_mean_ma [expr {1e3 * $i_if}]
        sizing::print $corner bleed_mean_pct [expr {100 * $i_p1 / $i_m1}]
        sizing::print $corner if_mean_v $v_if
        sizing::print $corner node_a_mean_v $v_a
        sizing::print $corner node_a_least_v $v_a_min
        sizing::print $corner on_switch_vds_least_v $vds_on_min
        sizing::print $corner m1_margin_least_v $m1_margin_min
        sizing::print $corner lo_gate_amplitude_v $gate_amplitude
        sizing::hold $corner tc_current_ma $tc_ma
        sizing::hold $corner core_current_ma $core_ma
        sizing::hold $corner m1_margin_v $m1_margin_min
    }

    # the cycle again with IBIAS from the bench's pMOS mirror
    set sourced [sizing::cycle $design $corners [file join $folder cycle_mirror] {source mirror}]
    foreach corner $corners {
        set tc_ma [expr {1e3 * [dict get $sourced $corner i_m1]}]
        sizing::print $corner tc_current_mirror_ma $tc_ma
        sizing::print $corner m1_margin_least_mirror_v [dict get $sourced $corner m1_margin_min]
        sizing::hold $corner tc_current_ma $tc_ma
        sizing::hold $corner m1_margin_v [dict get $sourced $corner m1_margin_min]
    }

    # and with two RF tones, their envelope's crest in the middle of a
    # record of one IF beat
    set dividers [sizing::rf_divider $design $corners [file join $folder rf_divider]]
    set peak [expr {$settle + $rf_periods / 2.0 / $f_lo}]
    set tones {}
    foreach corner $corners {
        dict set tones $corner [sizing::two_tones $rf_power_dbm $rf_tones $peak [dict get $dividers $corner pin_ratio]]
    }
    set toned [sizing::cycle $design $corners [file join $folder cycle_rf] [list rf_by_corner $tones periods $rf_periods]]
    foreach corner $corners {
        set m1_margin [dict get $toned $corner m1_margin_min]
        sizing::print $corner m1_margin_least_rf_v $m1_margin
        sizing::print $corner node_a_least_rf_v [dict get $toned $corner v_a_min]
        sizing::print $corner tc_current_rf_ma [expr {1e3 * [dict get $toned $corner i_m1]}]
        sizing::hold $corner m1_margin_v $m1_margin
    }

    # DC currents of the terminals for the layout's buses and vias
    set currents [sizing::dc_currents [dict create crossing $op mean $cycle] $corners]
    dict for {name largest} $currents {
        sizing::print all ${name}_max_ma [expr {1e3 * [lindex $largest 0]}]
    }

    # node A without the tank, with the pins terminated as in the cell and
    # with the gates tied to their DC level as the first sizing had them
    set node [sizing::node $design $corners [file join $folder node]]
    set tied [sizing::node $design $corners [file join $folder node_tied] "" 0 tied]
    set omega_tank [expr {2 * $sizing::pi * $f_tank}]
    set omega_lo [expr {2 * $sizing::pi * $f_lo}]
    foreach corner $corners {
        set g [sizing::get $node ${corner}_cm g]
        set c [expr {[sizing::get $node ${corner}_cm b] / $omega_tank}]
        dict set judged $corner g $g
        dict set judged $corner c $c
        dict set judged $corner c_dm [expr {[sizing::get $node ${corner}_dm b] / $omega_lo}]
        sizing::print $corner node_g_ms [expr {1e3 * $g}]
        sizing::print $corner node_c_ff [expr {1e15 * $c}]
        sizing::print $corner node_g_tied_ms [expr {1e3 * [sizing::get $tied ${corner}_cm g]}]
        sizing::print $corner node_c_tied_ff [expr {1e15 * [sizing::get $tied ${corner}_cm b] / $omega_tank}]
        sizing::print $corner node_c_dm_ff [expr {1e15 * [dict get $judged $corner c_dm]}]
        sizing::print $corner omega_c_over_g [expr {$omega_tank * $c / $g}]
    }

    # tank: lossy inductance at tt, repeated until the spiral's own loss and
    # plate capacitance settle
    set c_dc [sizing::cmim [dict get $dc_block dc_w] [dict get $dc_block dc_units]]
    set resistance 0.0
    set plate 0.0
    set target 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set previous $target
        set target [sizing::tank_inductance $f_tank [dict get $judged tt c] $resistance $plate $c_dc]
        set geometry [sizing::choose_spiral $target [file join $folder spiral_$pass]]
        set spiral [sizing::spiral $geometry $corners [file join $folder spiral_corners_$pass]]
        set resistance [dict get $spiral tt r_tank]
        set plate [expr {[dict get $spiral tt plate] / 2.0}]
        if {abs($target / $previous - 1) < 0.005} {
            break
        }
    }
    if {abs($target / $previous - 1) >= 0.005} {
        error "sizing: the tank inductance did not settle in 8 passes ([format %.3f [expr {1e9 * $previous}]] and [format %.3f [expr {1e9 * $target}]] nH)"
    }
    # the geometry of the last pass must carry the settled loss
    set target [sizing::tank_inductance $f_tank [dict get $judged tt c] $resistance $plate $c_dc]
    set inductance [dict get $spiral tt l_tank]
    sizing::print all spiral_l_nh [expr {1e9 * $target}]
    sizing::print all spiral_l_lossless_nh [expr {1e9 / ($omega_tank * $omega_tank * ([dict get $judged tt c] + $plate))}]
    foreach key {w s d nr_r outer} {
        sizing::print all spiral_$key [dict get $geometry $key]
    }
    foreach corner $corners {
        set r [dict get $spiral $corner r_tank]
        set zero [sizing::phase_zero_hz [dict get $judged $corner g] [dict get $judged $corner c] $inductance $r $plate $c_dc]
        sizing::print $corner phase_zero_ghz [expr {$zero eq "" ? 0 : $zero / 1e9}]
        sizing::hold $corner phase_zero_ghz [expr {$zero eq "" ? "" : $zero / 1e9}]
        sizing::print $corner spiral_r_ohm $r
        set reactance [expr {$omega_tank * $inductance - 2.0 / ($omega_tank * $c_dc)}]
        sizing::print $corner branch_q [expr {$reactance / $r}]
        set residual [lindex [sizing::tank_admittance $f_tank [dict get $judged $corner g] [dict get $judged $corner c] $inductance $r $plate $c_dc] 1]
        sizing::print $corner residual_b_ms [expr {1e3 * $residual}]
        sizing::print $corner untuned_b_ms [expr {1e3 * $omega_tank * [dict get $judged $corner c]}]
    }
    set lossy [sizing::phase_zero_hz [dict get $judged tt g] [dict get $judged tt c] $inductance [expr {2.5 * $resistance}] $plate $c_dc]
    sizing::print tt phase_zero_lossy_ghz [expr {$lossy eq "" ? 0 : $lossy / 1e9}]
    sizing::hold tt_lossy phase_zero_ghz [expr {$lossy eq "" ? "" : $lossy / 1e9}]

    # the model leaves out crowding and substrate loss, which its own notes
    # put at a Q near 6 against its 30; printed, not held
    set silicon [sizing::phase_zero_hz [dict get $judged tt g] [dict get $judged tt c] $inductance [expr {5.0 * $resistance}] $plate $c_dc]
    sizing::print tt phase_zero_5x_loss_ghz [expr {$silicon eq "" ? 0 : $silicon / 1e9}]

    # C_AB in one square unit, the DC block as in the tank cell
    set c_ab [sizing::cab_farad $f_lo [dict get $judged tt c_dm] [dict get $spiral tt l_lo] [dict get $spiral tt r_lo] $plate]
    set ab_w [expr {round(sqrt($c_ab / 1.5e-15) * 100) / 100.0}]
    set tank [dict merge $geometry $dc_block [list ab_w $ab_w ab_units 1]]
    sizing::print all c_ab_ff [expr {1e15 * $c_ab}]
    sizing::print all c_ab_unit_um $ab_w
    sizing::print all c_dc_pf [expr {1e12 * $c_dc}]

    # with the tank: share of RF current at the crossing and over the cycle,
    # gain, and the differential loss against the pair's negative
    # conductance at three LO phases
    set shares [sizing::share_cycle $design $tank $amplitudes $corners [file join $folder share_cycle]]
    foreach {phase offset} [list crossing 0 high $lo_amplitude low [expr {-$lo_amplitude}]] {
        set tuned [sizing::node $design $corners [file join $folder tuned_$phase] $tank $offset]
        set phase_op [sizing::operating $design $corners [file join $folder op_$phase] $offset]
        foreach corner $corners {
            set g_dm [sizing::get $tuned ${corner}_dm g]
            sizing::print $corner osc_margin_${phase}_ms [expr {1e3 * $g_dm}]
            sizing::print $corner pair_gm_${phase}_ms [expr {1e3 * [sizing::get $phase_op $corner gm_p1]}]
            if {$phase eq "crossing"} {
                set gm [sizing::get $op $corner gm_m1]
                set rl [dict get $loads $corner]
                set divider [dict get $dividers $corner divider]
                set share [sizing::get $tuned ${corner}_dm share]
                sizing::print $corner rf_divider $divider
                sizing::print $corner rf_pin_ratio [dict get $dividers $corner pin_ratio]
                sizing::print $corner node_share_crossing $share
                sizing::print $corner node_share [dict get $shares $corner]
                sizing::print $corner gain_crossing_db [sizing::gain_db $gm $rl [expr {$share * $divider}]]
                sizing::print $corner gain_db [sizing::gain_db $gm $rl [expr {[dict get $shares $corner] * $divider}]]
            }
        }
    }

    # the latch bound of the untuned pair over the pMOS finger width, and
    # the chosen width against it
    lassign [sizing::latch_table $design $latch_widths $corners [file join $folder latch]] table offsets
    set least [sizing::latch_least $table]
    dict for {p_w g} $least {
        sizing::print all latch_g_[string map {. _} $p_w]_ms [expr {1e3 * $g}]
    }
    set level [expr {1e-3 * [sizing::limit latch_g_min_ms]}]
    set bound [sizing::latch_bound $least $level]
    set negative [sizing::latch_negative $least]
    sizing::print all pmos_finger_max_um $bound
    sizing::print all pmos_finger_negative_um $negative
    lassign [sizing::latch_table $design [list [dict get $design p_w]] $corners [file join $folder latch_chosen]] chosen
    foreach corner $corners {
        set g [tcl::mathfunc::min {*}[dict get $chosen [dict get $design p_w] $corner]]
        sizing::print $corner latch_g_ms [expr {1e3 * $g}]
        sizing::hold $corner latch_g_ms [expr {1e3 * $g}]
    }

    # DC solutions of the forced A - B at the bound and where the
    # conductance turns negative, at the corner and LO offset of the least
    # conductance there
    foreach {name p_w} [list bound [expr {floor($bound * 100) / 100.0}] negative $negative] {
        set variant [dict merge $design [list p_w $p_w]]
        set sweep [sizing::latch_table $variant [list $p_w] $corners [file join $folder latch_$name]]
        lassign [sizing::latch_worst [dict get [lindex $sweep 0] $p_w] $offsets] corner offset
        set count [sizing::latch_solutions $variant $corner $offset [file join $folder solutions_$name]]
        sizing::print $corner latch_solutions_$name $count
        sizing::print $corner latch_solutions_${name}_width_um $p_w
        set expected [expr {$name eq "bound" ? 1 : 3}]
        if {$count != $expected} {
            error "sizing: the forced A - B sweep at $p_w um and $corner finds $count DC solutions, not $expected"
        }
    }

    # the node's omega C / G over the pMOS and switch widths
    foreach p_w {0.5 0.9 1.5 3.0} {
        foreach sw_fingers {28 42 56} {
            set variant [dict merge [sizing::switch_variant $design $sw_fingers] [list p_w $p_w]]
            set result [sizing::node $variant tt [file join $folder table_${p_w}_$sw_fingers]]
            set g [sizing::get $result tt_cm g]
            set b [sizing::get $result tt_cm b]
            set p_um [string map {. _} [format %g [expr {$p_w * [dict get $design p_fingers]}]]]
            set sw_um [string map {. _} [format %g [expr {[dict get $design sw_w] * $sw_fingers}]]]
            sizing::print tt omega_c_over_g_p${p_um}_s$sw_um [expr {$b / $g}]
        }
    }

    # worst corners of the main figures
    foreach {figure sense} {gain_db min tc_current_ma max tc_current_ma min core_current_ma max
            bleed_pct min bleed_pct max pmos_to_quad_gm max m1_margin_least_v min bias_margin_v min
            latch_g_ms min osc_margin_crossing_ms min} {
        set values {}
        foreach line $printed {
            if {[regexp "^(\\w+)\\.$figure = (\\S+)\$" $line -> corner value] && $corner in $corners} {
                dict set values $corner $value
            }
        }
        set corner [sizing::worst $values $sense]
        sizing::print all ${figure}_$sense [dict get $values $corner]
    }

    sizing::write_param $param_path $design $tank $currents
    set channel [open [file join $folder figures.txt] w]
    puts $channel [join $printed \n]
    close $channel
}

# the corner and LO offset of the least conductance of one width
proc sizing::latch_worst {corners offsets} {
    set worst ""
    dict for {corner conductances} $corners {
        foreach g $conductances offset $offsets {
            if {$worst eq "" || $g < [lindex $worst 0]} {
                set worst [list $g $corner $offset]
            }
        }
    }
    return [lrange $worst 1 2]
}

# The largest DC current of each terminal over the corners, at the LO
# crossing and on the mean over the LO cycle, because electromigration
# follows the mean and a block with its LO off sits at the crossing.
# states: state -> corner -> figures. Returns parameter -> {value corner state}.
proc sizing::dc_currents {states corners} {
    variable dc_figures
    set currents {}
    foreach {name figure} $dc_figures {
        set largest ""
        dict for {state results} $states {
            foreach corner $corners {
                set value [sizing::get $results $corner $figure]
                if {![sizing::finite $value] || $value <= 0} {
                    error "sizing: $figure at $corner ($state) is $value, not a positive current"
                }
                if {$largest eq "" || $value > [lindex $largest 0]} {
                    set largest [list $value $corner $state]
                }
            }
        }
        dict set currents $name $largest
    }
    return $currents
}

# the sizes and the terminals' DC currents, for the schematics and the
# layout cases to include
proc sizing::write_param {path design tank currents} {
    variable dc_figures
    set lines [list "* generated by sizing/sizing.tcl (make sizing); do not edit" "* lengths in um, current in A"]
    dict for {key value} $design {
        lappend lines ".param $key=$value"
    }
    dict for {key value} $tank {
        if {$key in {w s d nr_r outer}} {
            set key spiral_$key
        }
        lappend lines ".param $key=$value"
    }
    foreach {name figure} $dc_figures {
        if {![dict exists $currents $name]} {
            error "sizing: no DC current $name to write"
        }
        lappend lines ".param $name=[format %.4g [lindex [dict get $currents $name] 0]]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main [lindex $argv 0] [lindex $argv 1]} message]} {
        puts stderr $message
        exit 1
    }
}
