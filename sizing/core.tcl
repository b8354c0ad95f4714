namespace eval sizing {
    variable seed {
        tc_w 1.2 tc_fingers 64 tc_l 0.13
        ref_fingers 2
        sw_w 2.0 sw_fingers 18 sw_l 0.13
        p_w 1.0 p_fingers 28 p_l 0.3
        replica_p_fingers 2 replica_s_fingers 2 cascode_fingers 2
        sink_fingers 4 feed_fingers 2
        source_w 4.0 source_fingers 4 source_l 0.5
        rl_w 2.0 rl_l 12.1 rl_units 4
        cl_w 25.8 cl_units 4
        ibias 50e-6
    }
}

# kit device lines, one finger width and count each
proc sizing::nmos {name d g s w l fingers} {
    return "X$name $d $g $s 0 sg13_lv_nmos w=[expr {$w * $fingers}]u l=${l}u ng=$fingers"
}

proc sizing::pmos {name d g s w l fingers} {
    return "X$name $d $g $s vdd sg13_lv_pmos w=[expr {$w * $fingers}]u l=${l}u ng=$fingers"
}

# The bias, the replica and the core, with the loads of both IF outputs. The
# replica branch sets the LO common level (node L) so that the pMOS pair
# bleeds its share, and a replica switch holds the mirror's reference drain
# at the level of node A. The LO stands still at L plus and minus lo_offset.
proc sizing::core_netlist {design lo_offset} {
    dict with design {}
    set lines [list \
        "Ibias vdd n $ibias" \
        [sizing::nmos c n l r $sw_w $sw_l $cascode_fingers] \
        [sizing::nmos ref r n 0 $tc_w $tc_l $ref_fingers] \
        [sizing::nmos sink q n 0 $tc_w $tc_l $sink_fingers] \
        [sizing::nmos feed p n 0 $tc_w $tc_l $feed_fingers] \
        [sizing::pmos pref p p vdd $source_w $source_l $source_fingers] \
        [sizing::pmos psrc l p vdd $source_w $source_l $source_fingers] \
        [sizing::pmos prep q q vdd $p_w $p_l $replica_p_fingers] \
        [sizing::nmos srep l l q $sw_w $sw_l $replica_s_fingers] \
        "Vlop lop l dc $lo_offset" \
        "Vlon lon l dc [expr {-$lo_offset}]" \
        [sizing::nmos m1 a n 0 $tc_w $tc_l $tc_fingers] \
        [sizing::nmos m2 b n 0 $tc_w $tc_l $tc_fingers] \
        "Vsa a aq dc 0" \
        "Vsb b bq dc 0" \
        [sizing::nmos m3 ifp lop aq $sw_w $sw_l $sw_fingers] \
        [sizing::nmos m4 ifn lon aq $sw_w $sw_l $sw_fingers] \
        [sizing::nmos m5 ifp lon bq $sw_w $sw_l $sw_fingers] \
        [sizing::nmos m6 ifn lop bq $sw_w $sw_l $sw_fingers] \
        [sizing::pmos p1 a b vdd $p_w $p_l $p_fingers] \
        [sizing::pmos p2 b a vdd $p_w $p_l $p_fingers]]
    foreach side {ifp ifn} {
        for {set unit 0} {$unit < $rl_units} {incr unit} {
            lappend lines "Xrl${side}$unit vdd $side 0 rppd w=${rl_w}u l=${rl_l}u b=0"
        }
        for {set unit 0} {$unit < $cl_units} {incr unit} {
            lappend lines "Xcl${side}$unit vdd $side cap_cmim w=${cl_w}u l=${cl_w}u"
        }
    }
    return [join $lines \n]
}

# the operating point at the crossing, printed as figures
proc sizing::op_control {} {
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
        i_vdd vdd#branch
    }
    set lines {".control" "set num_threads=1" "op"}
    foreach {name vector} $prints {
        lappend lines "echo \"$name = \$&$vector\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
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
