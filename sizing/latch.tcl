namespace eval sizing {
    variable latch_frequency 1e3
    variable latch_widths {0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.8 3.2 3.6 4.0 4.8}
    # a current this small counts as zero when DC solutions are counted
    variable latch_zero 1e-9
}

# Differential conductance of node A at 1 kHz with no tank, the LO standing
# at the crossing and 0.4 V above and below it, for each pMOS finger width.
# Returns width -> corner -> {g at each LO offset}.
proc sizing::latch_table {design widths corners folder} {
    variable latch_frequency
    variable lo_amplitude
    set offsets [list 0 $lo_amplitude [expr {-$lo_amplitude}]]
    set decks {}
    foreach p_w $widths {
        set variant [dict merge $design [list p_w $p_w]]
        foreach corner $corners {
            foreach offset $offsets index {0 1 2} {
                dict set decks ${p_w}_${corner}_$index "[sizing::header {latch conductance} $corner]\n[sizing::core_netlist $variant $offset]\n[sizing::drive dm]\n[sizing::ac_control $latch_frequency]"
            }
        }
    }
    set results [sizing::run $folder $decks]
    set table {}
    foreach p_w $widths {
        foreach corner $corners {
            set values {}
            foreach index {0 1 2} {
                lappend values [sizing::get $results ${p_w}_${corner}_$index g]
            }
            dict set table $p_w $corner $values
        }
    }
    return [list $table $offsets]
}

# least conductance of each width over the corners and LO offsets
proc sizing::latch_least {table} {
    set least {}
    dict for {p_w corners} $table {
        set values {}
        dict for {corner conductances} $corners {
            lappend values {*}$conductances
        }
        dict set least $p_w [tcl::mathfunc::min {*}$values]
    }
    return $least
}

# The widest finger whose least conductance keeps the level, interpolated
# between sweep points. The narrowest width must keep it and a wider one
# must lose it, or the sweep does not bound the pair.
proc sizing::latch_bound {least level} {
    set previous ""
    dict for {p_w g} $least {
        if {![sizing::finite $g]} {
            error "sizing: the latch conductance at $p_w um is no number ($g)"
        }
        if {$g < $level} {
            if {$previous eq ""} {
                error "sizing: the narrowest pMOS finger of the sweep, $p_w um, already has less than [format %.2f [expr {$level * 1e3}]] mS"
            }
            lassign $previous w0 g0
            return [expr {$w0 + ($level - $g0) * ($p_w - $w0) / ($g - $g0)}]
        }
        set previous [list $p_w $g]
    }
    error "sizing: no pMOS finger of the sweep falls under [format %.2f [expr {$level * 1e3}]] mS, so the sweep does not bound the pair"
}

# first width of the sweep whose least conductance is negative
proc sizing::latch_negative {least} {
    dict for {p_w g} $least {
        if {$g < 0} {
            return $p_w
        }
    }
    error "sizing: no pMOS finger of the sweep has a negative differential conductance"
}

# DC solutions of the pair with A - B forced by a source and swept: the
# sign changes of the source current
proc sizing::latch_solutions {design corner offset folder {span 0.4} {step 0.002}} {
    set deck "[sizing::header {forced A - B} $corner]\n[sizing::core_netlist $design $offset]\nVab a b dc 0\n[sizing::latch_control $span $step]"
    set results [sizing::run $folder [dict create sweep $deck]]
    set points [sizing::get $results sweep points]
    set path [file join $folder sweep latch.txt]
    return [sizing::count_solutions [sizing::read_sweep $path $points]]
}

# "voltage current" pairs of a wrdata file, all of them or a clear stop
proc sizing::read_sweep {path points} {
    if {![file readable $path]} {
        error "sizing: the latch sweep wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set currents {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![sizing::finite [lindex $line 0]] \
                || ![sizing::finite [lindex $line 1]]} {
            error "sizing: line \"$line\" of $path is not a voltage and a current"
        }
        lappend currents [lindex $line 1]
    }
    if {[llength $currents] != $points || $points < 3} {
        error "sizing: $path holds [llength $currents] points of the sweep's $points"
    }
    return $currents
}

# number of sign changes of the current, zeros skipped
proc sizing::count_solutions {currents} {
    variable latch_zero
    set count 0
    set sign 0
    foreach current $currents {
        if {abs($current) <= $latch_zero} {
            continue
        }
        set next [expr {$current > 0 ? 1 : -1}]
        if {$sign != 0 && $next != $sign} {
            incr count
        }
        set sign $next
    }
    return $count
}
