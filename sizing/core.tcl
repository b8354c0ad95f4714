namespace eval sizing {
    # p_w, p_l, sw_fingers (with the replica switches scaled to it),
    # split_l and split_fingers are chosen by the sizing; the rest was set
    # by the study in doc/sizing.rst
    variable seed {
        tc_w 2.4 tc_fingers 84 tc_l 0.13
        ref_fingers 2 diode_fingers 1
        split_w 2.0 split_l 1.0 split_fingers 6
        sense_fingers 8 hold_w 0.15 hold_l 60.0
        start_l_w 0.5 start_l_l 1.0 start_n_w 0.15 start_n_l 1.0
        sw_w 2.0 sw_fingers 28 sw_l 0.13
        p_w 0.9 p_fingers 28 p_l 0.2
        replica_p_fingers 2 replica_s_fingers 3 cascode_fingers 2 diode_cascode_fingers 1
        sink_fingers 6 feed_fingers 3
        source_w 4.0 source_fingers 128 source_l 1.0
        drop_w 1.0 drop_l 15.0
        rl_w 2.0 rl_l 12.1 rl_units 4
        cl_w 25.8 cl_units 4
        gate_r_w 1.0 gate_r_l 30.0
        lo_cc_w 25.8 lo_cc_units 2
        rf_cc_w 25.8 rf_cc_units 3
        l_dec_w 25.8 l_dec_units 2 m_dec_w 25.8 m_dec_units 1
        ibias 50e-6
    }

    # bias devices held in saturation, and their kit device
    variable bias_devices {
        ref nmos c nmos split pmos dio nmos sink nmos feed nmos fc nmos
        pref pmos psrc pmos prep pmos srep nmos
    }
    variable core_devices {m1 nmos m3 nmos p1 pmos}
}

# kit device lines, one finger width and count each
proc sizing::nmos {name d g s w l fingers} {
    return "X$name $d $g $s 0 sg13_lv_nmos w=[expr {$w * $fingers}]u l=${l}u ng=$fingers"
}

proc sizing::pmos {name d g s w l fingers {bulk vdd}} {
    return "X$name $d $g $s $bulk sg13_lv_pmos w=[expr {$w * $fingers}]u l=${l}u ng=$fingers"
}

# The bias, the replica, the start-up and the core, with the loads of both
# IF outputs.
#
# IBIAS enters the pin m, the drain of a replica switch (c, gate at L) whose
# source holds the reference's drain r at the level of node A. A pMOS (split,
# gate at r, in its own well with its source at m) takes the rest of IBIAS
# from m into n, the top of a diode of one mirror finger (dio) whose drain is
# held at the level of node A by a switch finger (cd, gate at L). Reference
# and diode share the gate n and their drain level, so IBIAS divides between
# them in the ratio of their fingers, and the pin sits one pMOS source-gate
# voltage above node A's level: it follows the supply as node A does, and
# no gate-source voltage is stacked on the mirror gate's.
#
# The replica branch sets the LO common level L: a sink at Q takes two pMOS
# fingers and three switch fingers at the core's current density, the
# latter fed from a pMOS mirror through a drop resistor that puts the
# replica switch at the Vds of the core's switches. The feed of that
# mirror is cascoded to the same level.
#
# Start-up: from a cold supply both loops can stall. With L near 0 V the
# feed's cascode is off and no current feeds L; with n near 0 V the
# reference is off, r floats up and the split turns off. A copy of the pMOS
# mirror that feeds L (sense, a few of its fingers, gate at p) pulls the
# node s up against a long nMOS (hold, gate at VDD) once that mirror
# carries a sixth or so of its current; until then s sits near VSS and two
# pMOS start devices feed L (startl) and the mirror gate n (startn). Biased,
# s sits at VDD, the start devices are off, and the start-up draws the
# hold device's current.
#
# options (a dict, each key optional):
#   pins terminated: each gate line takes its DC through rppd (the LO gates
#     from L plus and minus lo_offset) and its signal through cap_cmim from
#     a 50 ohm source, L is decoupled, as in the cell; pins tied: the gates
#     are tied to their DC level through 0 V sources, as the first sizing
#     had them, for comparison only.
#   lo_wave: the waveform of the LOP source (LON gets its negative).
#   rf: a list of tones {frequency amplitude phase}, each a source in series
#     on the RFP side (RFN gets the negative), amplitude per side in V and
#     phase in degrees; none when empty, the sources standing at 0 V.
#   source ideal: IBIAS from an ideal source; mirror: from a bench pMOS
#     mirror of the device that feeds L (1 to 1, on its own copy of the
#     supply, its reference an ideal sink of IBIAS). With ramp above 0 the
#     ideal source or the mirror's reference rises from 0 with the supply
#     over ramp seconds.
#   startup 1, or 0 to leave the start device out (a test of the measures).
#   nodeset given: the sizing's start near the bias point; none; or zero,
#     every node of the netlist set to 0 V.
proc sizing::core_netlist {design lo_offset {lo_wave "dc 0"} {pins terminated} {options {}}} {
    set options [dict merge {rf {} source ideal startup 1 nodeset given ramp 0} $options]
    dict for {key value} $options {
        if {$key ni {rf source startup nodeset ramp}} {
            error "sizing: no core option named $key"
        }
    }
    dict with design {}
    set lines {}
    switch -- [dict get $options source] {
        ideal {
            set ramp [dict get $options ramp]
            lappend lines "Ibias vdd m [expr {$ramp > 0 ? "pwl(0 0 $ramp $ibias)" : $ibias}]"
        }
        mirror {
            set ramp [dict get $options ramp]
            set reference [expr {$ramp > 0 ? "pwl(0 0 $ramp $ibias)" : "dc $ibias"}]
            lappend lines \
                [sizing::pmos bref br br vbench $source_w $source_l $source_fingers vbench] \
                [sizing::pmos bout m br vbench $source_w $source_l $source_fingers vbench] \
                "Ibref br 0 $reference"
        }
        default {
            error "sizing: the IBIAS source is ideal or mirror, not [dict get $options source]"
        }
    }
    lappend lines \
        [sizing::nmos c m l r $sw_w $sw_l $cascode_fingers] \
        [sizing::nmos ref r n 0 $tc_w $tc_l $ref_fingers] \
        [sizing::pmos split n r m $split_w $split_l $split_fingers m] \
        [sizing::nmos cd n m y $sw_w $sw_l $diode_cascode_fingers] \
        [sizing::nmos dio y n 0 $tc_w $tc_l $diode_fingers] \
        [sizing::pmos sense s p vdd $source_w $source_l $sense_fingers] \
        [sizing::nmos hold s vdd 0 $hold_w $hold_l 1]
    if {[dict get $options startup]} {
        lappend lines \
            [sizing::pmos startl l s vdd $start_l_w $start_l_l 1] \
            [sizing::pmos startn n s vdd $start_n_w $start_n_l 1]
    }
    lappend lines \
        [sizing::nmos sink q n 0 $tc_w $tc_l $sink_fingers] \
        [sizing::nmos feed pf n 0 $tc_w $tc_l $feed_fingers] \
        [sizing::nmos fc p l pf $sw_w $sw_l $cascode_fingers] \
        [sizing::pmos pref p p vdd $source_w $source_l $source_fingers] \
        [sizing::pmos psrc l p vdd $source_w $source_l $source_fingers] \
        [sizing::pmos prep q q vdd $p_w $p_l $replica_p_fingers] \
        "Xdrop l ld 0 rppd w=${drop_w}u l=${drop_l}u b=0" \
        [sizing::nmos srep ld l q $sw_w $sw_l $replica_s_fingers] \
        "Vm1 a d1 dc 0" \
        "Vm2 b d2 dc 0" \
        [sizing::nmos m1 d1 g1 0 $tc_w $tc_l $tc_fingers] \
        [sizing::nmos m2 d2 g2 0 $tc_w $tc_l $tc_fingers] \
        "Vsa a aq dc 0" \
        "Vsb b bq dc 0" \
        [sizing::nmos m3 ifp lop aq $sw_w $sw_l $sw_fingers] \
        [sizing::nmos m4 ifn lon aq $sw_w $sw_l $sw_fingers] \
        [sizing::nmos m5 ifp lon bq $sw_w $sw_l $sw_fingers] \
        [sizing::nmos m6 ifn lop bq $sw_w $sw_l $sw_fingers] \
        "Vp1 a dp1 dc 0" \
        [sizing::pmos p1 dp1 b vdd $p_w $p_l $p_fingers] \
        [sizing::pmos p2 b a vdd $p_w $p_l $p_fingers] \
        "Vfp fp l dc $lo_offset" \
        "Vfn fn l dc [expr {-$lo_offset}]"

    # gate feeds and pin terminations
    switch -- $pins {
        terminated {
            lappend lines \
                "Xrfp fp lop 0 rppd w=${gate_r_w}u l=${gate_r_l}u b=0" \
                "Xrfn fn lon 0 rppd w=${gate_r_w}u l=${gate_r_l}u b=0" \
                "Xrg1 n g1 0 rppd w=${gate_r_w}u l=${gate_r_l}u b=0" \
                "Xrg2 n g2 0 rppd w=${gate_r_w}u l=${gate_r_l}u b=0" \
                "Vlos los 0 $lo_wave" \
                "Elon lons 0 los 0 -1" \
                "Rslop lopin los 50" \
                "Rslon lonin lons 50"
            # the RF tones in series on the RFP side, RFN driven in antiphase
            set node rfs
            set index 0
            foreach tone [dict get $options rf] {
                lassign $tone frequency amplitude phase
                lappend lines "Vrf$index $node rft$index dc 0 sin(0 $amplitude $frequency 0 0 $phase)"
                set node rft$index
                incr index
            }
            lappend lines \
                "Vrfs $node 0 dc 0" \
                "Erfn rfns 0 rfs 0 -1" \
                "Rsrfp rfpin rfs 50" \
                "Rsrfn rfnin rfns 50"
            foreach {pin gate units width} [list lopin lop $lo_cc_units $lo_cc_w lonin lon $lo_cc_units $lo_cc_w \
                    rfpin g1 $rf_cc_units $rf_cc_w rfnin g2 $rf_cc_units $rf_cc_w] {
                for {set unit 0} {$unit < $units} {incr unit} {
                    lappend lines "Xcc$gate$unit $gate $pin cap_cmim w=${width}u l=${width}u"
                }
            }
            for {set unit 0} {$unit < $l_dec_units} {incr unit} {
                lappend lines "Xdec$unit l 0 cap_cmim w=${l_dec_w}u l=${l_dec_w}u"
            }
            for {set unit 0} {$unit < $m_dec_units} {incr unit} {
                lappend lines "Xdecm$unit m 0 cap_cmim w=${m_dec_w}u l=${m_dec_w}u"
            }
        }
        tied {
            lappend lines "Vtp lop fp dc 0" "Vtn lon fn dc 0" "Vtg1 g1 n dc 0" "Vtg2 g2 n dc 0"
        }
        default {
            error "sizing: pins are terminated or tied, not $pins"
        }
    }

    foreach side {ifp ifn} {
        for {set unit 0} {$unit < $rl_units} {incr unit} {
            lappend lines "Xrl${side}$unit vdd $side 0 rppd w=${rl_w}u l=${rl_l}u b=0"
        }
        for {set unit 0} {$unit < $cl_units} {incr unit} {
            lappend lines "Xcl${side}$unit vdd $side cap_cmim w=${cl_w}u l=${cl_w}u"
        }
    }

    switch -- [dict get $options nodeset] {
        given {
            lappend lines ".nodeset v(n)=0.55 v(m)=0.75 v(l)=0.85 v(s)=0 v(a)=0.3 v(b)=0.3 v(q)=0.3 v(r)=0.27 v(y)=0.27 v(p)=0.7 v(pf)=0.3 v(ld)=0.79 v(ifp)=0.7 v(ifn)=0.7"
        }
        none {}
        zero {
            set nodes {}
            foreach node [sizing::netlist_nodes $lines] {
                if {$node ni {0 vdd vbench}} {
                    lappend nodes "v($node)=0"
                }
            }
            lappend lines ".nodeset [join $nodes]"
        }
        default {
            error "sizing: nodeset is given, none or zero, not [dict get $options nodeset]"
        }
    }
    return [join $lines \n]
}

# The nodes of netlist lines: the terminals of each X line up to its model,
# the two nodes of V, I and R lines and the four of E lines. A line of
# another kind stops it, so no node is missed.
proc sizing::netlist_nodes {lines} {
    set nodes {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index [lindex $fields 0] 0] {
            {[Xx]} {
                set terminals {}
                foreach field [lrange $fields 1 end] {
                    if {$field in {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim inductor2}} {
                        break
                    }
                    lappend terminals $field
                }
                if {[llength $terminals] == [llength $fields] - 1} {
                    error "sizing: the netlist line \"$line\" names no known model"
                }
            }
            {[VvIiRr]} {
                set terminals [lrange $fields 1 2]
            }
            {[Ee]} {
                set terminals [lrange $fields 1 4]
            }
            default {
                error "sizing: no node list for the netlist line \"$line\""
            }
        }
        foreach node $terminals {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

proc sizing::device_vector {name type quantity} {
    return "@n.x$name.nsg13_lv_$type\[$quantity\]"
}

# the operating point at the crossing, printed as figures, with Vds and
# Vdsat of every bias and core device
proc sizing::op_control {} {
    variable bias_devices
    variable core_devices
    set prints {
        i_m1 @n.xm1.nsg13_lv_nmos[ids]
        gm_m1 @n.xm1.nsg13_lv_nmos[gm]
        i_p1 @n.xp1.nsg13_lv_pmos[ids]
        gm_p1 @n.xp1.nsg13_lv_pmos[gm]
        gm_m3 @n.xm3.nsg13_lv_nmos[gm]
        gm_m4 @n.xm4.nsg13_lv_nmos[gm]
        v_a v(a)
        v_b v(b)
        v_q v(q)
        v_lo v(l)
        v_ref v(r)
        v_gate v(n)
        v_if v(ifp)
        v_psrc v(p)
        v_ibias v(m)
        i_vdd vdd#branch
    }
    set lines {".control" "set num_threads=1" "op"}
    foreach {name vector} $prints {
        lappend lines "echo \"$name = \$&$vector\""
    }

    # the switches' current into A, and the IF load's current taken as the
    # drain current of M3 and M5, which equals it at DC because CL carries none
    lappend lines \
        "let i_node = -vsa#branch" \
        "let i_if = [sizing::device_vector m3 nmos ids] + [sizing::device_vector m5 nmos ids]" \
        "echo \"i_node = \$&i_node\"" \
        "echo \"i_if = \$&i_if\""

    foreach {name type} [concat $bias_devices $core_devices] {
        lappend lines \
            "let vds_$name = abs([sizing::device_vector $name $type vds])" \
            "let vdsat_$name = abs([sizing::device_vector $name $type vdss])" \
            "echo \"vds_$name = \$&vds_$name\"" \
            "echo \"vdsat_$name = \$&vdsat_$name\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Means over whole LO periods after settling, and the least voltages over
# them. The on switch of node A is the one whose gate is higher. The run's
# last time point is printed, so a run that stops early is caught.
proc sizing::cycle_control {settle periods frequency} {
    set step 2e-12
    set start $settle
    set stop [expr {$settle + $periods / double($frequency)}]
    set window "from=$start to=$stop"
    set lines [list ".control" "set num_threads=1" \
        "save all [sizing::device_vector m1 nmos vdss] [sizing::device_vector m3 nmos ids] [sizing::device_vector m5 nmos ids]" \
        "tran $step $stop 0" \
        "meas tran meas_m1 avg i(vm1) $window" \
        "meas tran meas_p1 avg i(vp1) $window" \
        "meas tran meas_node avg i(vsa) $window" \
        "let if_load = [sizing::device_vector m3 nmos ids] + [sizing::device_vector m5 nmos ids]" \
        "meas tran meas_if_load avg if_load $window" \
        "meas tran meas_vdd avg i(vdd) $window" \
        "let if_common = (v(ifp) + v(ifn)) / 2" \
        "meas tran meas_if avg if_common $window" \
        "meas tran meas_a avg v(a) $window" \
        "meas tran meas_a_min min v(a) $window" \
        "let vds_on = (v(lop) gt v(lon)) * (v(ifp) - v(a)) + (v(lop) le v(lon)) * (v(ifn) - v(a))" \
        "meas tran meas_on_min min vds_on $window" \
        "let m1_margin = v(d1) - [sizing::device_vector m1 nmos vdss]" \
        "meas tran meas_m1_margin min m1_margin $window" \
        "meas tran meas_gate_max max v(lop) $window" \
        "meas tran meas_gate avg v(lop) $window" \
        "let t_end = time\[length(time) - 1\]" \
        "let i_m1 = meas_m1" \
        "let i_p1 = -meas_p1" \
        "let i_node = -meas_node" \
        "let i_if = meas_if_load" \
        "let i_vdd = -meas_vdd" \
        "let gate_amplitude = meas_gate_max - meas_gate" \
        "echo \"t_end = \$&t_end\"" \
        "echo \"i_m1 = \$&i_m1\"" \
        "echo \"i_p1 = \$&i_p1\"" \
        "echo \"i_node = \$&i_node\"" \
        "echo \"i_if = \$&i_if\"" \
        "echo \"i_vdd = \$&i_vdd\"" \
        "echo \"v_if = \$&meas_if\"" \
        "echo \"v_a = \$&meas_a\"" \
        "echo \"v_a_min = \$&meas_a_min\"" \
        "echo \"vds_on_min = \$&meas_on_min\"" \
        "echo \"m1_margin_min = \$&meas_m1_margin\"" \
        "echo \"gate_amplitude = \$&gate_amplitude\"" \
        ".endc" ".end"]
    return [list [join $lines \n] $stop]
}

# small-signal admittance of node A at one frequency, common mode (both
# nodes driven in phase) or differential (in antiphase); the share of the
# injected current that flows into the quad's sources rides along
proc sizing::ac_control {frequency} {
    return [join [list ".control" "set num_threads=1" \
        "ac lin 1 $frequency $frequency" \
        "let y = 1 / v(a)" \
        "let g = real(y)" \
        "let b = imag(y)" \
        "let share = abs(i(vsa))" \
        "echo \"g = \$&g\"" \
        "echo \"b = \$&b\"" \
        "echo \"share = \$&share\"" \
        ".endc" ".end"] \n]
}

proc sizing::drive {mode} {
    if {$mode eq "cm"} {
        return "Ia 0 a dc 0 ac 1\nIb 0 b dc 0 ac 1"
    }
    return "Ia 0 a dc 0 ac 1\nIb 0 b dc 0 ac 1 180"
}

# A source between A and B forces their difference; the circuit has a DC
# solution wherever the source carries no current. The current over the
# sweep goes to a file, one "voltage current" pair a line.
proc sizing::latch_control {span step} {
    return [join [list ".control" "set num_threads=1" \
        "dc vab [expr {-$span}] $span $step" \
        "wrdata latch.txt i(vab)" \
        "let points = length(v(a))" \
        "echo \"points = \$&points\"" \
        ".endc" ".end"] \n]
}

# the two spirals to X, the DC block from X and C_AB between the nodes
proc sizing::tank_netlist {tank} {
    dict with tank {}
    set lines [list \
        "Xla a x 0 inductor2 w=$w s=$s d=$d nr_r=$nr_r" \
        "Xlb b x 0 inductor2 w=$w s=$s d=$d nr_r=$nr_r"]
    for {set unit 0} {$unit < $dc_units} {incr unit} {
        lappend lines "Xdc$unit x 0 cap_cmim w=${dc_w}u l=${dc_w}u"
    }
    for {set unit 0} {$unit < $ab_units} {incr unit} {
        lappend lines "Xab$unit a b cap_cmim w=${ab_w}u l=${ab_w}u"
    }
    return [join $lines \n]
}
