namespace eval sizing {
    # supply ramps from 0 V, each with its IBIAS source, and how soon after
    # a ramp's end the bias must be at its point and stay there to the
    # record's end; the ideal source's ramp shows a bias loop that rings or
    # oscillates without the capacitance that the mirror puts on the pin
    variable ramps {mirror 1e-6 mirror 1e-7 ideal 1e-6}
    variable ramp_deadline 2e-6
    variable ramp_hold 1e-6
    # one state: node L and node A within 1 mV, the core current within 1 percent
    variable state_tolerance {v_l 1e-3 v_a 1e-3 i_core 0.01}
}

# The deck's header with the supply as a ramp from 0 V when ramp is above 0,
# and the bench mirror's own copy of the supply when the source is the mirror.
proc sizing::state_header {title corner source ramp} {
    set header [sizing::header $title $corner]
    set supply "Vdd vdd 0 {vdd}"
    if {[string first $supply $header] < 0} {
        error "sizing: the deck's header holds no line \"$supply\" to ramp"
    }
    set wave [expr {$ramp > 0 ? "pwl(0 0 $ramp {vdd})" : "dc {vdd}"}]
    set header [string map [list $supply "Vdd vdd 0 $wave"] $header]
    if {$source eq "mirror"} {
        append header "\nVbench vbench 0 $wave"
    }
    return $header
}

# the operating point's state: L, A, the core's supply current, the IBIAS
# pin and the start-up circuit's current (the sense device's, which the
# hold device sinks, and the two start devices')
proc sizing::state_control {} {
    return [join [list ".control" "set num_threads=1" "op" \
        "let i_core = -vdd#branch" \
        "let i_startup = abs([sizing::device_vector sense pmos ids]) + abs([sizing::device_vector startl pmos ids]) + abs([sizing::device_vector startn pmos ids])" \
        "echo \"v_l = \$&v(l)\"" \
        "echo \"v_a = \$&v(a)\"" \
        "echo \"i_core = \$&i_core\"" \
        "echo \"v_ibias = \$&v(m)\"" \
        "echo \"i_startup = \$&i_startup\"" \
        ".endc" ".end"] \n]
}

# A supply ramp: L, A and the core current over the record, to a file
proc sizing::ramp_control {stop} {
    return [join [list ".control" "set num_threads=1" \
        "tran 1n $stop 0 2n" \
        "let i_core = -vdd#branch" \
        "wrdata ramp.txt v(l) v(a) i_core" \
        "let t_end = time\[length(time) - 1\]" \
        "let points = length(time)" \
        "echo \"t_end = \$&t_end\"" \
        "echo \"points = \$&points\"" \
        ".endc" ".end"] \n]
}

# The columns of a wrdata file of count vectors, as a list {times column
# ...}. Every line must hold a time and a value for each vector, the same
# time for all, and the file the run's count of points, or a clear stop.
proc sizing::read_columns {path count points} {
    if {![file readable $path]} {
        error "sizing: the run wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times {}
    set columns [lrepeat $count {}]
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "sizing: line \"$line\" of $path does not hold $count times and values"
        }
        foreach field $fields {
            if {![sizing::finite $field]} {
                error "sizing: line \"$line\" of $path holds $field, which is not a number"
            }
        }
        set time [lindex $fields 0]
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex $fields [expr {2 * $index}]] != $time} {
                error "sizing: line \"$line\" of $path holds two times"
            }
            lset columns $index [concat [lindex $columns $index] [list [lindex $fields [expr {2 * $index + 1}]]]]
        }
        lappend times $time
    }
    if {[llength $times] != $points || $points < 2} {
        error "sizing: $path holds [llength $times] points of the run's $points"
    }
    return [list $times {*}$columns]
}

# The time from which a response stays within tolerance of its target to
# the record's end. The record must run to finish, and the response must
# be in the band by the deadline; otherwise a clear stop names what failed.
proc sizing::settle {name times values target tolerance deadline finish} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "sizing: $name has [llength $times] times and [llength $values] values"
    }
    if {!($tolerance > 0)} {
        error "sizing: $name has a tolerance of $tolerance, not above 0"
    }
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            error "sizing: the times of $name do not rise ($previous, then $time)"
        }
        set previous $time
    }
    set end [lindex $times end]
    if {$end < $finish * (1 - 1e-9)} {
        error "sizing: the record of $name ends at [format %.3f [expr {$end * 1e6}]] us, short of [format %.3f [expr {$finish * 1e6}]] us"
    }
    if {abs([lindex $values end] - $target) > $tolerance} {
        error "sizing: $name ends at [format %.6g [lindex $values end]], not within [format %.3g $tolerance] of [format %.6g $target], so it never settles"
    }
    set settled [lindex $times 0]
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $target) > $tolerance} {
            set settled [lindex $times [expr {$index + 1}]]
            break
        }
    }
    if {$settled > $deadline} {
        error "sizing: $name settles at [format %.3f [expr {$settled * 1e6}]] us, after [format %.3f [expr {$deadline * 1e6}]] us"
    }
    return $settled
}

# One state: every point's L and A within the tolerance of every other's,
# and the core current's spread within its share of the least current.
# points: name -> figures. Returns the spreads, or stops naming the corner
# and the two points furthest apart.
proc sizing::one_state {corner points} {
    variable state_tolerance
    if {[dict size $points] < 2} {
        error "sizing: one state at $corner needs two points or more, not [dict size $points]"
    }
    set spreads {}
    dict for {figure tolerance} $state_tolerance {
        set low ""
        set high ""
        dict for {name figures} $points {
            if {![dict exists $figures $figure] || ![sizing::finite [dict get $figures $figure]]} {
                error "sizing: the point $name at $corner has no $figure"
            }
            set value [dict get $figures $figure]
            if {$low eq "" || $value < [lindex $low 1]} {
                set low [list $name $value]
            }
            if {$high eq "" || $value > [lindex $high 1]} {
                set high [list $name $value]
            }
        }
        set spread [expr {[lindex $high 1] - [lindex $low 1]}]
        set limit $tolerance
        if {$figure eq "i_core"} {
            set limit [expr {$tolerance * abs([lindex $low 1])}]
        }
        if {$spread > $limit} {
            error "sizing: at $corner the bias has more than one state: $figure is [format %.6g [lindex $low 1]] at [lindex $low 0] and [format %.6g [lindex $high 1]] at [lindex $high 0]"
        }
        dict set spreads $figure $spread
    }
    return $spreads
}

# The operating point three ways with each source (the sizing's .nodeset,
# none, every node at 0 V) and the supply ramps. Each ramp must reach the
# operating point of its own source (with the sizing's .nodeset) by the
# deadline. Returns corner -> {points {name -> figures} settle {ramp name ->
# time after the ramp's end} spreads {source -> spreads}}, or stops at the
# first corner with more than one state or a ramp that does not reach the
# point.
proc sizing::bias_states {design corners folder {options {}}} {
    variable ramps
    variable ramp_deadline
    variable ramp_hold
    variable state_tolerance
    set decks {}
    foreach corner $corners {
        foreach source {ideal mirror} {
            foreach nodeset {given none zero} {
                set core [sizing::core_netlist $design 0 "dc 0" terminated [dict merge $options [list source $source nodeset $nodeset]]]
                dict set decks ${corner}_${source}_$nodeset "[sizing::state_header {bias state} $corner $source 0]\n$core\n[sizing::state_control]"
            }
        }
        foreach {source ramp} $ramps {
            set stop [expr {$ramp + $ramp_deadline + $ramp_hold}]
            set core [sizing::core_netlist $design 0 "dc 0" terminated [dict merge $options [list source $source nodeset none ramp $ramp]]]
            dict set decks ${corner}_[sizing::ramp_name $source $ramp] "[sizing::state_header {supply ramp} $corner $source $ramp]\n$core\n[sizing::ramp_control $stop]"
        }
    }
    set results [sizing::run $folder $decks]
    set states {}
    foreach corner $corners {
        set points {}
        foreach source {ideal mirror} {
            set group {}
            foreach nodeset {given none zero} {
                set name ${corner}_${source}_$nodeset
                foreach figure [list {*}[dict keys $state_tolerance] v_ibias i_startup] {
                    dict set group $name $figure [sizing::get $results $name $figure]
                }
            }
            dict set states $corner spreads $source [sizing::one_state $corner $group]
            set points [dict merge $points $group]
        }
        dict set states $corner points $points
        foreach {source ramp} $ramps {
            set reference [dict get $points ${corner}_${source}_given]
            set name ${corner}_[sizing::ramp_name $source $ramp]
            set stop [expr {$ramp + $ramp_deadline + $ramp_hold}]
            lassign [sizing::read_columns [file join $folder $name ramp.txt] 3 [sizing::get $results $name points]] times l a current
            set latest 0
            foreach figure {v_l v_a i_core} values [list $l $a $current] {
                set target [dict get $reference $figure]
                set tolerance [dict get $state_tolerance $figure]
                if {$figure eq "i_core"} {
                    set tolerance [expr {$tolerance * abs($target)}]
                }
                set settled [sizing::settle "$figure after the [sizing::ramp_name $source $ramp] at $corner" $times $values $target $tolerance \
                    [expr {$ramp + $ramp_deadline}] $stop]
                set latest [expr {max($latest, $settled - $ramp)}]
            }
            dict set states $corner settle [sizing::ramp_name $source $ramp] $latest
        }
    }
    return $states
}

proc sizing::ramp_name {source ramp} {
    return ramp_${source}_[format %gns [expr {round($ramp * 1e9)}]]
}
