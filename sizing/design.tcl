namespace eval sizing {
    variable pi 3.141592653589793

    # design limits that the sizing holds at every corner
    variable limits {
        bleed_min 0.40
        bleed_max 0.50
        pmos_ratio_max 0.7
        core_current_ff_max_ma 3.8
        tc_current_ma 1.6
        tc_current_tolerance 0.05
        m1_margin_min_v 0.1
        bias_margin_min_v 0.05
        ibias_head_min_v 0.2
        startup_current_max_ua 1.0
        latch_g_min_ms 1.0
        gain_min_db 9.0
        zero_min_ghz 4.311
        zero_max_ghz 5.269
    }
}

proc sizing::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# conversion gain of a switching quad, (2/pi) gm RL times the share of the
# RF current that reaches the quad
proc sizing::gain_db {gm rl divider} {
    variable pi
    return [expr {20.0 * log10(2.0 / $pi * $gm * $rl * $divider)}]
}

proc sizing::resonance_hz {inductance capacitance} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * sqrt($inductance * $capacitance))}]
}

# Admittance of one node in common mode: the node (g, c), the spiral's plate
# capacitance, and the spiral with its loss in series with the DC block.
# Both nodes' currents flow through the block, so each node sees half its
# capacitance. Returns {real imaginary}.
proc sizing::tank_admittance {frequency g c inductance resistance plate dc_block} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set reactance [expr {$omega * $inductance - 2.0 / ($omega * $dc_block)}]
    set magnitude [expr {$resistance * $resistance + $reactance * $reactance}]
    return [list [expr {$g + $resistance / $magnitude}] \
        [expr {$omega * ($c + $plate) - $reactance / $magnitude}]]
}

# The inductance that puts the phase zero of the common-mode impedance at
# the frequency, from the full lossy admittance. The larger root of
# B X^2 - X + B R^2 = 0 is the one a low-loss spiral takes.
proc sizing::tank_inductance {frequency c resistance plate dc_block} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set susceptance [expr {$omega * ($c + $plate)}]
    set discriminant [expr {1.0 - 4.0 * pow($susceptance * $resistance, 2)}]
    if {$discriminant < 0} {
        error "sizing: no inductance tunes the node to [format %.3f [expr {$frequency / 1e9}]] GHz with [format %.1f $resistance] ohm of spiral loss"
    }
    set reactance [expr {(1.0 + sqrt($discriminant)) / (2.0 * $susceptance)}]
    return [expr {($reactance + 2.0 / ($omega * $dc_block)) / $omega}]
}

# the last zero of the phase from inductive to capacitive between 2 and
# 12 GHz, or "" where there is none
proc sizing::phase_zero_hz {g c inductance resistance plate dc_block} {
    set steps 1000
    set low 2e9
    set high 12e9
    set found ""
    set previous [lindex [sizing::tank_admittance $low $g $c $inductance $resistance $plate $dc_block] 1]
    for {set index 1} {$index <= $steps} {incr index} {
        set frequency [expr {$low + ($high - $low) * $index / $steps}]
        set imaginary [lindex [sizing::tank_admittance $frequency $g $c $inductance $resistance $plate $dc_block] 1]
        # the impedance turns capacitive where the admittance's imaginary part turns positive
        if {$previous < 0 && $imaginary >= 0} {
            set found [list [expr {$frequency - ($high - $low) / $steps}] $frequency]
        }
        set previous $imaginary
    }
    if {$found eq ""} {
        return ""
    }
    lassign $found a b
    for {set index 0} {$index < 60} {incr index} {
        set middle [expr {($a + $b) / 2.0}]
        if {[lindex [sizing::tank_admittance $middle $g $c $inductance $resistance $plate $dc_block] 1] < 0} {
            set a $middle
        } else {
            set b $middle
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# C_AB that cancels the susceptance of each node in differential mode at the
# LO frequency, where X is a virtual ground and C_AB counts twice per node
proc sizing::cab_farad {frequency c_dm inductance resistance plate} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set magnitude [expr {$resistance * $resistance + pow($omega * $inductance, 2)}]
    set spiral [expr {-$omega * $inductance / $magnitude}]
    set remaining [expr {-($omega * ($c_dm + $plate) + $spiral)}]
    if {$remaining <= 0} {
        error "sizing: the node already holds more capacitance than the spirals resonate at [format %.3f [expr {$frequency / 1e9}]] GHz, so no C_AB fits"
    }
    return [expr {$remaining / (2.0 * $omega)}]
}

# the worst corner of a figure: lowest for sense min, highest for max
proc sizing::worst {values sense} {
    if {[dict size $values] == 0} {
        error "sizing: no corner to pick a worst from"
    }
    if {$sense ni {min max}} {
        error "sizing: sense $sense is neither min nor max"
    }
    set worst ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "sizing: $corner has no number to compare ($value)"
        }
        if {$worst eq "" || ($sense eq "min" && $value < [dict get $values $worst]) \
                || ($sense eq "max" && $value > [dict get $values $worst])} {
            set worst $corner
        }
    }
    return $worst
}

# design limits, each refused with the corner and the figure
proc sizing::hold {corner figure value} {
    switch -- $figure {
        bleed {
            if {$value < [sizing::limit bleed_min] || $value > [sizing::limit bleed_max]} {
                error "sizing: $corner bleeds [format %.1f [expr {100 * $value}]] percent, outside 40 to 50 percent"
            }
        }
        pmos_ratio {
            if {$value >= [sizing::limit pmos_ratio_max]} {
                error "sizing: at $corner the pMOS pair has [format %.2f $value] of the quad's gm at the LO crossing, not under 0.7, so it can latch"
            }
        }
        tc_current_ma {
            if {abs($value / [sizing::limit tc_current_ma] - 1) > [sizing::limit tc_current_tolerance]} {
                error "sizing: at $corner a transconductor carries [format %.3f $value] mA on the cycle mean, more than 5 percent from 1.6 mA"
            }
        }
        core_current_ma {
            if {[string match ff* $corner] && $value > [sizing::limit core_current_ff_max_ma]} {
                error "sizing: core current at $corner is [format %.2f $value] mA on the cycle mean, over 3.8 mA"
            }
        }
        ibias_head_v {
            if {$value < [sizing::limit ibias_head_min_v]} {
                error "sizing: at $corner the IBIAS pin sits [format %.3f $value] V below VDD, less than 0.2 V"
            }
        }
        startup_current_ua {
            if {$value > [sizing::limit startup_current_max_ua]} {
                error "sizing: at $corner the start-up circuit draws [format %.3f $value] uA at the biased point, more than 1 uA"
            }
        }
        m1_margin_v {
            if {[string match ss* $corner] && $value < [sizing::limit m1_margin_min_v]} {
                error "sizing: at $corner M1 comes within [format %.3f $value] V of Vdsat over the LO cycle, less than 0.1 V"
            }
        }
        bias_margin_v {
            lassign $value device margin
            if {$margin < [sizing::limit bias_margin_min_v]} {
                error "sizing: at $corner the bias device $device has Vds [format %.3f $margin] V above Vdsat, less than 0.05 V"
            }
            return $margin
        }
        latch_g_ms {
            if {$value < [sizing::limit latch_g_min_ms]} {
                error "sizing: at $corner the pMOS pair leaves [format %.2f $value] mS of differential conductance at 1 kHz, less than 1 mS"
            }
        }
        phase_zero_ghz {
            if {$value eq "" || $value < [sizing::limit zero_min_ghz] || $value > [sizing::limit zero_max_ghz]} {
                error "sizing: $corner puts the tank's phase zero at $value GHz, outside 4.311 to 5.269 GHz"
            }
        }
        default {
            error "sizing: no limit named $figure"
        }
    }
    return $value
}
