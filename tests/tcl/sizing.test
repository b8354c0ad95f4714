namespace import -force tcltest::*
source [file join $root sizing sizing.tcl]

# hand values written out
test sizing-gain {(2/pi) gm RL at 16 mS, 400 ohm and a share of 1} -body {
    format %.3f [sizing::gain_db 16e-3 400 1.0]
} -result [format %.3f [expr {20 * log10(2 / 3.141592653589793 * 16e-3 * 400)}]]

test sizing-gain-share {a share of one half takes 6.02 dB} -body {
    format %.2f [expr {[sizing::gain_db 16e-3 400 1.0] - [sizing::gain_db 16e-3 400 0.5]}]
} -result 6.02

test sizing-resonance {10 nH with 110 fF rings at 4.799 GHz} -body {
    format %.4g [expr {[sizing::resonance_hz 10e-9 110e-15] / 1e9}]
} -result 4.799

test sizing-tank-lossless {with no loss the tank inductance is 1/(omega^2 C) plus the DC block's share} -body {
    set omega [expr {2 * 3.141592653589793 * 4.79e9}]
    set expected [expr {(1 / ($omega * 100e-15) + 1 / ($omega * 5e-12 / 2)) / $omega}]
    format %.4f [expr {[sizing::tank_inductance 4.79e9 100e-15 0 0 5e-12] / $expected}]
} -result 1.0000

test sizing-tank-zero {the inductance found puts the lossy zero at 4.79 GHz} -body {
    set inductance [sizing::tank_inductance 4.79e9 100e-15 20 10e-15 5e-12]
    format %.4f [expr {[sizing::phase_zero_hz 15e-3 100e-15 $inductance 20 10e-15 5e-12] / 1e9}]
} -result 4.7900

# the same R, L and C network in ngspice, its impedance phase zero measured;
# one node's share of the DC block is half its capacitance
test sizing-zero-ngspice {the lossy phase zero agrees with ngspice within 1 percent} -body {
    set g 15e-3
    set c 100e-15
    set inductance 9e-9
    set resistance 40
    set plate 12e-15
    set dc_block 5e-12
    set hand [sizing::phase_zero_hz $g $c $inductance $resistance $plate $dc_block]
    set deck [join [list "tank zero" \
        "Ia 0 a dc 0 ac 1" \
        "Rg a 0 [expr {1 / $g}]" \
        "Ca a 0 [expr {$c + $plate}]" \
        "Rs a m $resistance" \
        "Ls m x $inductance" \
        "Cx x 0 [expr {$dc_block / 2}]" \
        ".control" "set num_threads=1" "ac lin 20001 2e9 12e9" \
        "meas ac zero when vp(a)=0 cross=last" \
        "echo \"zero = \$&zero\"" ".endc" ".end"] \n]
    set results [sizing::run [file join [pwd] sizing_zero] [dict create tank $deck]]
    set simulated [sizing::get $results tank zero]
    expr {abs($hand / $simulated - 1) < 0.01 ? "ok" : "$hand against $simulated"}
} -result ok

test sizing-cab {C_AB resonates the spirals with the node at 2.395 GHz} -body {
    set omega [expr {2 * 3.141592653589793 * 2.395e9}]
    set c_ab [sizing::cab_farad 2.395e9 100e-15 10e-9 0 0]
    format %.4f [expr {$omega * $omega * 10e-9 * (100e-15 + 2 * $c_ab)}]
} -result 1.0000

test sizing-cab-none {a node too large for the spirals is refused} -body {
    sizing::cab_farad 2.395e9 1e-12 10e-9 0 0
} -returnCodes error -match glob -result {*no C_AB fits*}

# limits just past each bound
foreach {name corner figure value} {
    bleed-low tt bleed 0.39
    bleed-high ss bleed 0.51
    ratio ff pmos_ratio 0.71
    current ff core_current_ma 3.81
    tc-high ss tc_current_ma 1.681
    tc-low ff tc_current_ma 1.519
    zero-low tt phase_zero_ghz 4.30
    zero-high tt phase_zero_ghz 5.27
    zero-none tt phase_zero_ghz ""
} {
    test sizing-refuse-$name "$figure $value at $corner is refused" -body {
        sizing::hold $corner $figure $value
    } -returnCodes error -match glob -result "sizing: *"
}

foreach {name corner figure value} {
    bleed-low tt bleed 0.41
    bleed-high ss bleed 0.49
    ratio ff pmos_ratio 0.69
    current ff core_current_ma 3.79
    current-tt tt core_current_ma 3.81
    tc-high ss tc_current_ma 1.679
    tc-low ff tc_current_ma 1.521
    zero tt phase_zero_ghz 4.79
} {
    test sizing-hold-$name "$figure $value at $corner is held" -body {
        sizing::hold $corner $figure $value
    } -result $value
}

# worst corner with unequal values in both orders
foreach {name values sense expected} {
    max-1 {tt 1.0 ss 2.0 ff 1.5} max ss
    max-2 {ff 1.5 ss 2.0 tt 1.0} max ss
    min-1 {tt 1.0 ss 2.0 ff 1.5} min tt
    min-2 {ff 1.5 ss 2.0 tt 1.0} min tt
} {
    test sizing-worst-$name "the $sense of $values" -body {
        sizing::worst $values $sense
    } -result $expected
}

test sizing-worst-garbled {a corner without a number is refused} -body {
    sizing::worst {tt 1.0 ss abc} max
} -returnCodes error -match glob -result {*ss has no number*}

# interpolated gm against a direct operating point between table points
test sizing-interpolation {gm of the pair at 1.25 um fingers, interpolated and direct, within 5 percent} -body {
    set folder [file join [pwd] sizing_interpolation]
    set gm {}
    foreach p_w {1.0 1.25 1.5} {
        set results [sizing::operating [dict merge $sizing::seed [list p_w $p_w]] tt [file join $folder $p_w]]
        dict set gm $p_w [sizing::get $results tt gm_p1]
    }
    set interpolated [expr {([dict get $gm 1.0] + [dict get $gm 1.5]) / 2}]
    expr {abs($interpolated / [dict get $gm 1.25] - 1) < 0.05 ? "ok" : "$interpolated against [dict get $gm 1.25]"}
} -result ok

# what must stop the sizing
test sizing-missing {a figure the run did not print} -body {
    sizing::get {tt {gm_m1 1e-3}} tt v_a
} -returnCodes error -result {sizing: run tt printed no v_a}

test sizing-nan {ngspice's nan is refused} -body {
    sizing::figures tt "g = nan"
} -returnCodes error -result {sizing: tt printed g = nan, which is not a number}

test sizing-garbled {a figure that is no number} -body {
    sizing::figures tt "v_a = 0.41\ngm_m1 = nan(x)"
} -returnCodes error -result {sizing: tt printed gm_m1 = nan(x), which is not a number}

test sizing-ngspice-fails {a deck that ngspice can't run} -body {
    sizing::run [file join [pwd] sizing_broken] [dict create broken "broken\nXm1 a b 0 0 nokit_nmos w=1u l=0.13u\n.control\nop\n.endc\n.end"]
} -returnCodes error -match glob -result {sizing: ngspice failed on broken*}

test sizing-nokit {the kit name nokit stops the sizing} -body {
    set saved $env(PDK)
    set env(PDK) nokit
    set code [catch {sizing::kit} message]
    set env(PDK) $saved
    list $code $message
} -result {1 {sizing: PDK is "nokit", but the sizing is written for ihp-sg13g2}}

test sizing-unknown-corner {a corner not in the table} -body {
    sizing::header title nokit_corner
} -returnCodes error -match glob -result {sizing: unknown corner nokit_corner*}

# cycle limits just past each bound
foreach {name corner figure value code} {
    m1-margin-ss ss m1_margin_v 0.099 1
    m1-margin-ss-bcs ss_bcs m1_margin_v 0.099 1
    m1-margin-held ss m1_margin_v 0.101 0
    m1-margin-tt tt m1_margin_v 0.099 0
    bias-low ff bias_margin_v {psrc 0.049} 1
    bias-held ff bias_margin_v {psrc 0.051} 0
    latch-low ff latch_g_ms 0.99 1
    latch-held ff latch_g_ms 1.01 0
    tc-mean-high tt tc_current_ma 1.681 1
    core-mean-ff ff core_current_ma 3.801 1
} {
    test sizing-cycle-limit-$name "$figure $value at $corner" -body {
        list [catch {sizing::hold $corner $figure $value} message] [string match "sizing: *" $message]
    } -result [list $code $code]
}

test sizing-bias-names-device {a bias device out of saturation is named} -body {
    sizing::hold ss bias_margin_v {fc 0.049}
} -returnCodes error -match glob -result {*bias device fc*}

# a cycle run must reach its last point and print every figure
set cycle_good {t_end 1e-7 i_m1 1.6e-3 i_p1 4e-4 i_node 1.2e-3 i_if 1.2e-3 i_vdd 3.4e-3 v_if 0.7 v_a 0.5 v_a_min 0.4
    vds_on_min 0.09 m1_margin_min 0.3 gate_amplitude 0.37}
test sizing-cycle-check-good {a whole run passes} -body {
    dict get [sizing::cycle_check tt $cycle_good 1e-7] i_m1
} -result 1.6e-3

test sizing-cycle-check-short {a run that stopped early} -body {
    sizing::cycle_check tt [dict replace $cycle_good t_end 6.2e-8] 1e-7
} -returnCodes error -result {sizing: the cycle run tt stopped at 62.000 ns, short of 100.000 ns}

test sizing-cycle-check-missing {a run that printed no M1 current} -body {
    sizing::cycle_check tt [dict remove $cycle_good i_m1] 1e-7
} -returnCodes error -result {sizing: the cycle run tt printed no i_m1, so it did not finish}

test sizing-cycle-check-missing-if {a run that printed no IF load current} -body {
    sizing::cycle_check tt [dict remove $cycle_good i_if] 1e-7
} -returnCodes error -result {sizing: the cycle run tt printed no i_if, so it did not finish}

test sizing-cycle-check-empty {a run that printed nothing} -body {
    sizing::cycle_check tt [sizing::figures tt ""] 1e-7
} -returnCodes error -result {sizing: the cycle run tt printed no t_end, so it did not finish}

test sizing-cycle-garbled {a mean that is no number} -body {
    sizing::figures tt "t_end = 1e-7\ni_m1 = \$&meas_m1"
} -returnCodes error -result {sizing: tt printed i_m1 = $&meas_m1, which is not a number}

# the largest DC current of each terminal over corners and states, the
# largest of each figure at another place in the two orders
set dc_crossing {
    tt {i_m1 1.45e-3 i_node 0.76e-3 i_p1 0.69e-3 i_if 0.76e-3}
    ss {i_m1 1.44e-3 i_node 0.78e-3 i_p1 0.70e-3 i_if 0.78e-3}
}
set dc_mean {
    tt {i_m1 1.60e-3 i_node 1.24e-3 i_p1 0.37e-3 i_if 1.22e-3}
    ss {i_m1 1.63e-3 i_node 1.21e-3 i_p1 0.42e-3 i_if 1.23e-3}
}
set dc_expected [list tc_current {1.63e-3 ss mean} node_current {1.24e-3 tt mean} \
    p_current {0.70e-3 ss crossing} if_current {1.23e-3 ss mean}]

foreach {name states corners} [list \
    crossing-first [dict create crossing $dc_crossing mean $dc_mean] {tt ss} \
    mean-first [dict create mean $dc_mean crossing $dc_crossing] {ss tt}] {
    test sizing-dc-currents-$name "largest DC currents, corners $corners, states [dict keys $states]" -body {
        sizing::dc_currents $states $corners
    } -result $dc_expected
}

foreach {name state corner figure value} {
    garbled crossing tt i_p1 abc
    nan mean ss i_m1 nan
    zero mean ss i_node 0
    negative crossing tt i_if -0.78e-3
} {
    test sizing-dc-currents-$name "$figure $value at $corner ($state) stops the sizing" -body {
        set states [dict create crossing $dc_crossing mean $dc_mean]
        dict set states $state $corner $figure $value
        sizing::dc_currents $states {tt ss}
    } -returnCodes error -result "sizing: $figure at $corner ($state) is $value, not a positive current"
}

test sizing-dc-currents-small {a current just above zero is taken} -body {
    set states [dict create crossing $dc_crossing mean $dc_mean]
    dict set states crossing tt i_if 1e-12
    dict get [sizing::dc_currents $states {tt ss}] if_current
} -result {1.23e-3 ss mean}

test sizing-dc-currents-missing {a run that printed no IF load current} -body {
    set states [dict create crossing $dc_crossing mean $dc_mean]
    dict unset states mean ss i_if
    sizing::dc_currents $states {tt ss}
} -returnCodes error -result {sizing: run ss printed no i_if}

test sizing-dc-currents-corner-missing {a corner with no run} -body {
    sizing::dc_currents [dict create crossing $dc_crossing mean $dc_mean] {tt ss ff}
} -returnCodes error -result {sizing: run ff printed no i_m1}

# the currents follow the tank in the order of the table, whatever their
# order in the dict, each to 0.1 percent
test sizing-param-currents {DC currents written after ab_units} -body {
    set path [file join [pwd] sizing_param_currents.param]
    set currents {if_current {1.23819e-3 ss_bcs mean} p_current {0.703184e-3 ff crossing}
        tc_current {1.63498e-3 ss_bcs mean} node_current {1.23807e-3 ss_bcs mean}}
    sizing::write_param $path {tc_w 2.4} {w 8.0 ab_w 15.41 ab_units 1} $currents
    set written [read_param $path]
    set result [list [lrange [dict keys $written] end-4 end]]
    dict for {name largest} $currents {
        set value [lindex $largest 0]
        if {abs([dict get $written $name] / $value - 1) > 1e-3} {
            lappend result "$name [dict get $written $name] against $value"
        }
    }
    set result
} -result {{ab_units tc_current node_current p_current if_current}}

test sizing-param-currents-missing {a DC current the sizing did not find} -body {
    sizing::write_param [file join [pwd] sizing_param_missing.param] {tc_w 2.4} {ab_units 1} \
        {tc_current {1.6e-3 ss mean} node_current {1.2e-3 ss mean} p_current {0.7e-3 ff crossing}}
} -returnCodes error -result {sizing: no DC current if_current to write}

# means and the latch bound
test sizing-trapezoid {a ramp averages to its middle} -body {
    sizing::trapezoid_mean {1.0 2.0 3.0 4.0 5.0}
} -result 3.0

test sizing-trapezoid-ends {the ends count half} -body {
    sizing::trapezoid_mean {1.0 0.0 0.0}
} -result 0.25

test sizing-trapezoid-one {one sample is no span} -body {
    sizing::trapezoid_mean {1.0}
} -returnCodes error -match glob -result {*two samples*}

foreach {name table expected} {
    first {0.8 {tt {3e-3 2e-3 1e-3} ss {0.5e-3 4e-3 4e-3}}} 0.5e-3
    second {0.8 {ss {0.5e-3 4e-3 4e-3} tt {3e-3 2e-3 1e-3}}} 0.5e-3
    offset {0.8 {tt {3e-3 2e-3 0.7e-3} ss {4e-3 4e-3 4e-3}}} 0.7e-3
} {
    test sizing-latch-least-$name "least conductance over corners and offsets" -body {
        dict get [sizing::latch_least $table] 0.8
    } -result $expected
}

foreach {name corners expected} {
    first {tt {3e-3 2e-3 1e-3} ss {0.5e-3 4e-3 4e-3}} {ss 0}
    second {ss {4e-3 4e-3 0.5e-3} tt {3e-3 2e-3 1e-3}} {ss -0.4}
} {
    test sizing-latch-worst-$name "corner and offset of the least conductance" -body {
        sizing::latch_worst $corners {0 0.4 -0.4}
    } -result $expected
}

test sizing-latch-bound {1 mS between 1.0 and 2.0 um, interpolated} -body {
    format %.3f [sizing::latch_bound {0.6 4e-3 1.0 3e-3 2.0 0.5e-3 3.0 -1e-3} 1e-3]
} -result 1.800

test sizing-latch-bound-narrowest {the narrowest width already under the level} -body {
    sizing::latch_bound {0.6 0.9e-3 1.0 0.5e-3} 1e-3
} -returnCodes error -match glob -result {*narrowest pMOS finger*}

test sizing-latch-bound-none {no width under the level} -body {
    sizing::latch_bound {0.6 4e-3 1.0 3e-3} 1e-3
} -returnCodes error -match glob -result {*does not bound the pair*}

test sizing-latch-bound-garbled {a conductance that is no number} -body {
    sizing::latch_bound {0.6 4e-3 1.0 nan} 1e-3
} -returnCodes error -match glob -result {*no number*}

test sizing-latch-negative {first width below zero} -body {
    sizing::latch_negative {0.6 4e-3 1.0 1e-4 1.4 -2e-4 1.8 -1e-3}
} -result 1.4

foreach {name currents expected} {
    one {-3e-6 -2e-6 -1e-6 1e-12 1e-6 2e-6 3e-6} 1
    three {2e-6 1e-6 -1e-6 -2e-6 -1e-6 1e-6 2e-6 1e-6 -1e-6 -2e-6} 3
    zero-run {-1e-6 0 0 0 1e-6} 1
} {
    test sizing-solutions-$name "sign changes of the forced current" -body {
        sizing::count_solutions $currents
    } -result $expected
}

test sizing-sweep-missing {a sweep that wrote no file} -body {
    sizing::read_sweep [file join [pwd] nokit_sweep.txt] 3
} -returnCodes error -match glob -result {*wrote no*}

test sizing-sweep-garbled {a line that is no voltage and current} -body {
    set path [file join [pwd] sweep_garbled.txt]
    set channel [open $path w]
    puts $channel " -4.0e-01  1.0e-06\n -3.9e-01  abc\n -3.8e-01  1.0e-06"
    close $channel
    sizing::read_sweep $path 3
} -returnCodes error -match glob -result {*is not a voltage and a current*}

test sizing-sweep-short {a sweep that stopped early} -body {
    set path [file join [pwd] sweep_short.txt]
    set channel [open $path w]
    puts $channel " -4.0e-01  1.0e-06\n -3.9e-01  1.0e-06"
    close $channel
    sizing::read_sweep $path 201
} -returnCodes error -match glob -result {*holds 2 points of the sweep's 201*}

# the committed design, as the schematics and cases read it
set sized [read_param [file join $root sizing mixer.param]]
set sized_design [dict filter $sized script {key value} {dict exists $sizing::seed $key}]

# The cycle means at tt against the hand-written deck of the same core,
# which is run straight by ngspice. The deck writes out its unit counts.
test sizing-cycle-second-deck {M1 and core current at tt within 2 percent of a second deck} -body {
    foreach {key units} {rl_units 4 cl_units 4 lo_cc_units 2 rf_cc_units 3 l_dec_units 2 m_dec_units 1} {
        if {[dict get $sized $key] != $units} {
            error "tests/cases/core_cycle.spice draws $units for $key, the parameter file [dict get $sized $key]"
        }
    }
    set folder [file join [pwd] sizing_second_deck]
    file mkdir $folder
    file copy -force [file join $root tests cases core_cycle.spice] [file join $root sizing mixer.param] $folder
    file copy -force [file join [sizing::kit] .spiceinit] $folder
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b core_cycle.spice 2>@1"]
    cd $here
    set cycle [dict get [sizing::cycle $sized_design tt [file join [pwd] sizing_cycle_tt]] tt]
    set hand [sizing::figures core_cycle [read $channel]]
    close $channel
    set m1 [expr {1e3 * [dict get $cycle i_m1]}]
    set core [expr {1e3 * [dict get $cycle i_vdd]}]
    set result {}
    puts "cycle means at tt, sizing against the second deck: M1 [format %.4f $m1] against [dict get $hand m1_ma] mA, core [format %.4f $core] against [dict get $hand core_ma] mA"
    foreach {name sizing_value hand_value} [list m1 $m1 [dict get $hand m1_ma] core $core [dict get $hand core_ma]] {
        if {abs($sizing_value / $hand_value - 1) > 0.02} {
            lappend result "$name $sizing_value against $hand_value"
        }
    }
    expr {$result eq "" ? "ok" : $result}
} -result ok

test sizing-param-committed {the committed parameter file ends with the four DC currents} -body {
    lrange [dict keys $sized] end-4 end
} -result {ab_units tc_current node_current p_current if_current}

# Kirchhoff at node A and the IF load against the switches' current at tt,
# at the LO crossing and on the mean over the cycle
test sizing-dc-crossing-tt {node and pMOS current make M1's within 1 percent, IF and node current equal at the crossing} -body {
    set op [dict get [sizing::operating $sized_design tt [file join [pwd] sizing_dc_crossing]] tt]
    lassign [lmap figure {i_m1 i_node i_p1 i_if} {dict get $op $figure}] i_m1 i_node i_p1 i_if
    puts "DC currents at tt, LO at the crossing: M1 $i_m1, node $i_node, pMOS $i_p1, IF $i_if A"
    set result {}
    if {abs(($i_node + $i_p1) / $i_m1 - 1) > 0.01} {
        lappend result "node $i_node and pMOS $i_p1 against M1 $i_m1"
    }
    if {abs($i_if / $i_node - 1) > 0.001} {
        lappend result "IF $i_if against node $i_node"
    }
    expr {$result eq "" ? "ok" : $result}
} -result ok

test sizing-dc-mean-tt {node and pMOS current make M1's within 1 percent, IF and node current within 2 percent on the mean} -body {
    set cycle [dict get [sizing::cycle $sized_design tt [file join [pwd] sizing_dc_mean]] tt]
    lassign [lmap figure {i_m1 i_node i_p1 i_if} {dict get $cycle $figure}] i_m1 i_node i_p1 i_if
    puts "DC currents at tt, mean over the LO cycle: M1 $i_m1, node $i_node, pMOS $i_p1, IF $i_if A"
    set result {}
    if {abs(($i_node + $i_p1) / $i_m1 - 1) > 0.01} {
        lappend result "node $i_node and pMOS $i_p1 against M1 $i_m1"
    }
    if {abs($i_if / $i_node - 1) > 0.02} {
        lappend result "IF $i_if against node $i_node"
    }
    expr {$result eq "" ? "ok" : $result}
} -result ok

# the latch bound's two ends at ff, each checked with the forced A - B sweep
test sizing-latch-sweep-ff {one DC solution at the 1 mS bound, three where the conductance turns negative} -body {
    set folder [file join [pwd] sizing_latch_ff]
    lassign [sizing::latch_table $sized_design $sizing::latch_widths ff $folder] table offsets
    set least [sizing::latch_least $table]
    set bound [expr {floor([sizing::latch_bound $least 1e-3] * 100) / 100.0}]
    set negative [sizing::latch_negative $least]
    set counts {}
    foreach {name p_w} [list bound $bound negative $negative] {
        set variant [dict merge $sized_design [list p_w $p_w]]
        lassign [sizing::latch_table $variant [list $p_w] ff [file join $folder check_$name]] single
        lassign [sizing::latch_worst [dict get $single $p_w] $offsets] corner offset
        lappend counts [sizing::latch_solutions $variant ff $offset [file join $folder solutions_$name]]
    }
    set counts
} -result {1 3}

# Common-mode capacitance of node A at 4.79 GHz from the operating point's
# device capacitances. The gate lines of M1 and the switches are not AC
# ground: each moves by k of node A through its gate-drain or gate-source
# capacitance against its termination (50 ohm and the coupling caps), and
# the device's gm acts on that motion.
namespace eval sizing_test {
    proc add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
    proc multiply {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
    }
    proc divide {a b} {
        lassign $a ar ai
        lassign $b br bi
        set magnitude [expr {$br * $br + $bi * $bi}]
        list [expr {($ar * $br + $ai * $bi) / $magnitude}] [expr {($ai * $br - $ar * $bi) / $magnitude}]
    }
}

test sizing-node-c-hand {terminated node capacitance at tt within 10 percent of the hand estimate} -body {
    set wanted {
        m1 nmos {cdd cdg cgd cjd cgdol cgsol cgg gm}
        m3 nmos {css csg cgs cjs cgsol cgdol cgg gm}
        p1 pmos {cdd cdg cjd}
        p2 pmos {cgg cgd cgsol}
    }
    set lines {".control" "set num_threads=1" "op"}
    foreach {device type quantities} $wanted {
        foreach quantity $quantities {
            lappend lines "let ${device}_$quantity = [sizing::device_vector $device $type $quantity]" \
                "echo \"${device}_$quantity = \$&${device}_$quantity\""
        }
    }
    lappend lines ".endc" ".end"
    set deck "[sizing::header {device capacitances} tt]\n[sizing::core_netlist $sized_design 0]\n[join $lines \n]"
    set op [dict get [sizing::run [file join [pwd] sizing_node_hand] [dict create tt $deck]] tt]
    dict with op {}
    dict with sized {}

    set omega [expr {2 * $sizing::pi * 4.79e9}]
    set unit [expr {1.5e-15 * $lo_cc_w * $lo_cc_w + 0.04e-15 * 4 * $lo_cc_w}]
    set rf_term [list 50 [expr {-1 / ($omega * $rf_cc_units * $unit)}]]
    set lo_term [list 50 [expr {-1 / ($omega * $lo_cc_units * $unit)}]]
    set k1 [sizing_test::divide [list 0 [expr {$omega * ($m1_cgd + $m1_cgdol)}]] \
        [sizing_test::add [list 0 [expr {$omega * ($m1_cgg + $m1_cgdol + $m1_cgsol)}]] [sizing_test::divide {1 0} $rf_term]]]
    # each LO line carries one switch on A and one on B, which move together
    set k_lo [sizing_test::divide [list 0 [expr {2 * $omega * ($m3_cgs + $m3_cgsol)}]] \
        [sizing_test::add [list 0 [expr {2 * $omega * ($m3_cgg + $m3_cgsol + $m3_cgdol)}]] [sizing_test::divide {1 0} $lo_term]]]

    set y [list 0 [expr {$omega * ($m1_cdd + $m1_cjd + $m1_cgdol)}]]
    set y [sizing_test::add $y [sizing_test::multiply [list $m1_gm [expr {-$omega * ($m1_cdg + $m1_cgdol)}]] $k1]]
    foreach switch {m3 m4} {
        set y [sizing_test::add $y [list 0 [expr {$omega * ($m3_css + $m3_cjs + $m3_cgsol)}]]]
        set y [sizing_test::add $y [sizing_test::multiply [list [expr {-$m3_gm}] [expr {-$omega * ($m3_csg + $m3_cgsol)}]] $k_lo]]
    }
    # the pair: P1's drain and gate, P2's gate and drain move together
    set y [sizing_test::add $y [list 0 [expr {$omega * ($p1_cdd - $p1_cdg + $p1_cjd + $p2_cgg - $p2_cgd + $p2_cgsol)}]]]
    set hand [expr {[lindex $y 1] / $omega}]

    set node [sizing::node $sized_design tt [file join [pwd] sizing_node_ac]]
    set simulated [expr {[sizing::get $node tt_cm b] / $omega}]
    puts "node A common-mode capacitance at tt: [format %.1f [expr {$simulated * 1e15}]] fF simulated, [format %.1f [expr {$hand * 1e15}]] fF by hand"
    expr {abs($simulated / $hand - 1) < 0.10 ? "ok" : "[expr {$simulated * 1e15}] fF against [expr {$hand * 1e15}] fF by hand"}
} -result ok

# the least saturation margin, with unequal margins in both orders
proc saturation_results {psrc_vds c_vds} {
    set figures {}
    foreach {device type} $sizing::bias_devices {
        dict set figures vds_$device 0.5
        dict set figures vdsat_$device 0.2
    }
    dict set figures vds_psrc $psrc_vds
    dict set figures vds_c $c_vds
    return [dict create tt $figures]
}

foreach {name psrc c expected} {
    psrc-least 0.26 0.30 {psrc 0.06}
    c-least 0.30 0.26 {c 0.06}
} {
    test sizing-saturation-$name "the least margin names its device" -body {
        lassign [lindex [sizing::saturation [saturation_results $psrc $c] tt] 1] device margin
        list $device [format %.2f $margin]
    } -result $expected
}

test sizing-saturation-missing {a device the run did not print} -body {
    sizing::saturation [dict create tt [dict remove [dict get [saturation_results 0.3 0.3] tt] vdsat_fc]] tt
} -returnCodes error -result {sizing: run tt printed no vdsat_fc}

# The settle measure on an RC step of 100 ns, sampled every nanosecond to
# 3 us: within 1 mV of 1 V from tau ln(1000) = 690.8 ns, the first sample
# after it being 691 ns.
namespace eval sizing_test {
    proc samples {expression {stop 3e-6} {step 1e-9}} {
        set times {}
        set values {}
        for {set index 0} {$index * $step <= $stop * (1 + 1e-12)} {incr index} {
            set t [expr {$index * $step}]
            lappend times $t
            lappend values [expr $expression]
        }
        return [list $times $values]
    }
}

test sizing-settle-rc {an RC step settles at tau ln(1000)} -body {
    lassign [sizing_test::samples {1 - exp(-$t / 100e-9)}] times values
    format %.4g [sizing::settle rc $times $values 1.0 1e-3 2e-6 3e-6]
} -result 6.91e-07

test sizing-settle-rc-slow {an RC step of 400 ns settles after a 2 us deadline} -body {
    lassign [sizing_test::samples {1 - exp(-$t / 400e-9)}] times values
    sizing::settle slow $times $values 1.0 1e-3 2e-6 3e-6
} -returnCodes error -result {sizing: slow settles at 2.764 us, after 2.000 us}

test sizing-settle-never {a response that keeps ringing never settles} -body {
    lassign [sizing_test::samples {1 + 0.01 * cos(2 * 3.141592653589793 * $t / 100e-9)}] times values
    sizing::settle ringing $times $values 1.0 1e-3 2e-6 3e-6
} -returnCodes error -match glob -result {sizing: ringing ends at 1.01, not within 0.001 of 1, so it never settles}

test sizing-settle-off-target {a response that settles beside its target never reaches it} -body {
    lassign [sizing_test::samples {0.9985 * (1 - exp(-$t / 100e-9))}] times values
    sizing::settle beside $times $values 1.0 1e-3 2e-6 3e-6
} -returnCodes error -match glob -result {*so it never settles}

test sizing-settle-short {a record that ends before its finish} -body {
    lassign [sizing_test::samples {1 - exp(-$t / 100e-9)} 2.5e-6] times values
    sizing::settle short $times $values 1.0 1e-3 2e-6 3e-6
} -returnCodes error -result {sizing: the record of short ends at 2.500 us, short of 3.000 us}

test sizing-settle-times {times that do not rise} -body {
    sizing::settle back {0 2e-9 1e-9} {0 1 1} 1.0 1e-3 2e-6 1e-9
} -returnCodes error -result {sizing: the times of back do not rise (2e-9, then 1e-9)}

test sizing-settle-lengths {more times than values} -body {
    sizing::settle odd {0 1e-9 2e-9} {0 1} 1.0 1e-3 2e-6 1e-9
} -returnCodes error -result {sizing: odd has 3 times and 2 values}

test sizing-settle-tolerance {a tolerance of 0} -body {
    sizing::settle zero {0 1e-9} {1 1} 1.0 0 2e-6 1e-9
} -returnCodes error -result {sizing: zero has a tolerance of 0, not above 0}

# one state: 1.1 mV apart fails in both orders, 0.9 mV passes; the core
# current 1.01 percent apart fails in both orders
foreach {name first second code} {
    l-apart {v_l 1.0000 v_a 0.4 i_core 3.0e-3} {v_l 1.0011 v_a 0.4 i_core 3.0e-3} 1
    l-apart-swapped {v_l 1.0011 v_a 0.4 i_core 3.0e-3} {v_l 1.0000 v_a 0.4 i_core 3.0e-3} 1
    a-apart {v_l 1.0 v_a 0.4000 i_core 3.0e-3} {v_l 1.0 v_a 0.4011 i_core 3.0e-3} 1
    a-apart-swapped {v_l 1.0 v_a 0.4011 i_core 3.0e-3} {v_l 1.0 v_a 0.4000 i_core 3.0e-3} 1
    current-apart {v_l 1.0 v_a 0.4 i_core 3.0e-3} {v_l 1.0 v_a 0.4 i_core 3.0303e-3} 1
    current-apart-swapped {v_l 1.0 v_a 0.4 i_core 3.0303e-3} {v_l 1.0 v_a 0.4 i_core 3.0e-3} 1
    near {v_l 1.0000 v_a 0.4000 i_core 3.0e-3} {v_l 1.0009 v_a 0.4009 i_core 3.0297e-3} 0
    near-swapped {v_l 1.0009 v_a 0.4009 i_core 3.0297e-3} {v_l 1.0000 v_a 0.4000 i_core 3.0e-3} 0
} {
    test sizing-one-state-$name "two operating points: $first and $second" -body {
        list [catch {sizing::one_state tt [dict create first $first second $second]} message] \
            [string match "sizing: at tt the bias has more than one state*" $message]
    } -result [list $code $code]
}

test sizing-one-state-names {the message names both points} -body {
    sizing::one_state ss_cold {given {v_l 0.9 v_a 0.3 i_core 3e-3} none {v_l 0.5 v_a 0.01 i_core 6e-3}}
} -returnCodes error -result {sizing: at ss_cold the bias has more than one state: v_l is 0.5 at none and 0.9 at given}

test sizing-one-state-missing {a point without node A} -body {
    sizing::one_state tt {given {v_l 0.9 v_a 0.3 i_core 3e-3} none {v_l 0.9 i_core 3e-3}}
} -returnCodes error -result {sizing: the point none at tt has no v_a}

test sizing-one-state-garbled {a point whose L is no number} -body {
    sizing::one_state tt {given {v_l 0.9 v_a 0.3 i_core 3e-3} none {v_l nan v_a 0.3 i_core 3e-3}}
} -returnCodes error -result {sizing: the point none at tt has no v_l}

test sizing-one-state-single {one point is no comparison} -body {
    sizing::one_state tt {given {v_l 0.9 v_a 0.3 i_core 3e-3}}
} -returnCodes error -result {sizing: one state at tt needs two points or more, not 1}

# the pin's headroom, the start-up's current and the core current at the
# crossings, just past and just inside each limit
foreach {name corner figure value code} {
    head-low ss_cold ibias_head_v 0.199 1
    head-held ss_cold ibias_head_v 0.201 0
    head-at-limit ff ibias_head_v 0.2 0
    startup-over ff startup_current_ua 1.01 1
    startup-held ff_wcs startup_current_ua 0.99 0
    core-ff-hot ff_hot core_current_ma 3.81 1
    core-ff-wcs ff_wcs core_current_ma 3.79 0
    m1-ss-cold ss_cold m1_margin_v 0.099 1
} {
    test sizing-bias-limit-$name "$figure $value at $corner" -body {
        list [catch {sizing::hold $corner $figure $value} message] [string match "sizing: *" $message]
    } -result [list $code $code]
}

test sizing-nodes {the nodes of every kind of line, each once} -body {
    sizing::netlist_nodes {
        "Xm1 d1 g1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"
        "Xr a b 0 rppd w=1u l=2u b=0"
        "Vm1 a d1 dc 0"
        "Elon lons 0 los 0 -1"
    }
} -result {d1 g1 0 a b lons los}

test sizing-nodes-no-model {an X line of an unknown model} -body {
    sizing::netlist_nodes {"Xq a b c nokit_nmos w=1u"}
} -returnCodes error -result {sizing: the netlist line "Xq a b c nokit_nmos w=1u" names no known model}

test sizing-nodes-unknown {a line of a kind with no node list} -body {
    sizing::netlist_nodes {"Dd a b diode"}
} -returnCodes error -result {sizing: no node list for the netlist line "Dd a b diode"}

# -20 dBm at the pins: 31.6 mV differential peak, 15.8 mV per side, and the
# two tones in phase at the peak time
test sizing-two-tones-amplitude {a pin that takes all of the source} -body {
    lmap tone [sizing::two_tones -20 {2.400e9 2.401e9} 160e-9 1.0] {lindex $tone 1}
} -result {0.0158114 0.0158114}

test sizing-two-tones-ratio {a pin that takes half of the source doubles the source} -body {
    lindex [sizing::two_tones -20 {2.400e9} 160e-9 0.5] 0 1
} -result 0.0316228

test sizing-two-tones-phase {each tone at phase 0 at the peak time} -body {
    set phases {}
    foreach tone [sizing::two_tones -20 {2.400e9 2.401e9} 160.0e-9 1.0] {
        lassign $tone frequency amplitude phase
        set turns [expr {$frequency * 160.0e-9 + $phase / 360.0}]
        lappend phases [format %.6f [expr {abs($turns - round($turns))}]]
    }
    set phases
} -result {0.000000 0.000000}

test sizing-two-tones-no-ratio {a pin ratio of 0} -body {
    sizing::two_tones -20 {2.4e9} 160e-9 0
} -returnCodes error -result {sizing: the RF pin takes 0 of the source voltage, not a share above 0}

# wrdata columns
namespace eval sizing_test {
    proc write {name text} {
        set path [file join [pwd] $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }
}

test sizing-columns {three vectors of two points} -body {
    sizing::read_columns [sizing_test::write columns.txt "0 1 0 2 0 3\n1e-9 4 1e-9 5 1e-9 6\n"] 3 2
} -result {{0 1e-9} {1 4} {2 5} {3 6}}

test sizing-columns-garbled {a value that is no number} -body {
    sizing::read_columns [sizing_test::write garbled.txt "0 1 0 x\n"] 2 1
} -returnCodes error -match glob -result {sizing: line "0 1 0 x" of * holds x, which is not a number}

test sizing-columns-two-times {a line with two times} -body {
    sizing::read_columns [sizing_test::write times.txt "0 1 1e-9 2\n1e-9 1 1e-9 2\n"] 2 2
} -returnCodes error -match glob -result {sizing: line "0 1 1e-9 2" of * holds two times}

test sizing-columns-short {fewer points than the run printed} -body {
    sizing::read_columns [sizing_test::write short.txt "0 1\n1e-9 2\n"] 1 3
} -returnCodes error -match glob -result {sizing: * holds 2 points of the run's 3}

test sizing-columns-missing {a run that wrote no file} -body {
    sizing::read_columns [file join [pwd] no_such_ramp.txt] 3 2
} -returnCodes error -match glob -result {sizing: the run wrote no *no_such_ramp.txt}

# variants of the seed
test sizing-transconductor-variant {112 fingers keep the ratio of 28 and each branch's current} -body {
    dict filter [sizing::transconductor_variant $sizing::seed 112] key tc_fingers ref_fingers diode_fingers sink_fingers feed_fingers
} -result {tc_fingers 112 ref_fingers 3 diode_fingers 1 sink_fingers 8 feed_fingers 4}

test sizing-transconductor-variant-ratio {100 fingers are no whole multiple of 28} -body {
    sizing::transconductor_variant $sizing::seed 100
} -returnCodes error -result {sizing: 100 transconductor fingers are no whole multiple of the mirror ratio 28}

test sizing-switch-variant {56 switch fingers double the replica switches} -body {
    dict filter [sizing::switch_variant $sizing::seed 56] key sw_fingers cascode_fingers replica_s_fingers diode_cascode_fingers
} -result {sw_fingers 56 replica_s_fingers 6 cascode_fingers 4 diode_cascode_fingers 2}

test sizing-core-option {an option the core netlist does not know} -body {
    sizing::core_netlist $sizing::seed 0 "dc 0" terminated {startup 1 nokit 1}
} -returnCodes error -result {sizing: no core option named nokit}

# The repaired bias with its start-up devices left out stalls after a
# supply ramp at tt: L does not reach the operating point of the same
# bias with them. This tests the settle measure on a real stall; the
# product keeps its start-up devices.
test sizing-stall-without-startup {L never settles after a 1 us ramp without the start devices} -body {
    set folder [file join [pwd] sizing_stall]
    set ramp 1e-6
    set stop [expr {$ramp + $sizing::ramp_deadline + $sizing::ramp_hold}]
    set decks [dict create \
        op "[sizing::state_header {bias state} tt mirror 0]\n[sizing::core_netlist $sized_design 0 {dc 0} terminated {source mirror}]\n[sizing::state_control]" \
        ramp "[sizing::state_header {supply ramp} tt mirror $ramp]\n[sizing::core_netlist $sized_design 0 {dc 0} terminated [list source mirror nodeset none ramp $ramp startup 0]]\n[sizing::ramp_control $stop]"]
    set results [sizing::run $folder $decks]
    lassign [sizing::read_columns [file join $folder ramp ramp.txt] 3 [sizing::get $results ramp points]] times l a current
    set target [sizing::get $results op v_l]
    puts "stall without the start devices at tt: L [format %.3f [lindex $l end]] V at [format %.2f [expr {1e6 * [lindex $times end]}]] us against [format %.3f $target] V"
    sizing::settle "v_l without the start devices" $times $l $target 1e-3 [expr {$ramp + $sizing::ramp_deadline}] $stop
} -returnCodes error -match glob -result {sizing: v_l without the start devices ends at *, so it never settles}

# The start-up's current at the biased point at tt is the hold device's,
# which the sense device sources in triode. The hand estimate is the
# square law of the hold device from its operating point, gm (Vgs - Vth) / 2.
test sizing-startup-hand {the start-up's current within 25 percent of the hold device's square law} -body {
    set folder [file join [pwd] sizing_startup]
    set hold "@n.xhold.nsg13_lv_nmos"
    set control [join [list ".control" "set num_threads=1" "op" \
        "let i_startup = abs([sizing::device_vector sense pmos ids]) + abs([sizing::device_vector startl pmos ids]) + abs([sizing::device_vector startn pmos ids])" \
        "echo \"i_startup = \$&i_startup\"" \
        "echo \"gm = \$&$hold\[gm\]\"" "echo \"vgs = \$&$hold\[vgs\]\"" "echo \"vth = \$&$hold\[vth\]\"" \
        "echo \"vds = \$&$hold\[vds\]\"" "echo \"vdss = \$&$hold\[vdss\]\"" ".endc" ".end"] \n]
    set results [sizing::run $folder [dict create tt "[sizing::header {start-up current} tt]\n[sizing::core_netlist $sized_design 0]\n$control"]]
    dict with results tt {}
    if {$vds < $vdss} {
        error "the hold device is not in saturation ($vds V against $vdss V), so the square law does not apply"
    }
    set hand [expr {$gm * ($vgs - $vth) / 2}]
    puts "start-up current at tt: [format %.3f [expr {1e6 * $i_startup}]] uA, hand estimate [format %.3f [expr {1e6 * $hand}]] uA (gm [format %.3g $gm] S, Vgs [format %.3f $vgs] V, Vth [format %.3f $vth] V)"
    expr {abs($i_startup / $hand - 1) <= 0.25 ? "ok" : "$i_startup against $hand"}
} -result ok

# The same bias without the pin's decoupling rings with an ideal source on
# the pin: after the supply ramp L does not hold within 1 mV of its
# operating point at ss. This tests the ramp with the ideal source, which
# is there to find such a ring; the product keeps the decoupling.
test sizing-ring-without-pin-decoupling {L does not settle after a 1 us ramp at ss without the pin's cap} -body {
    set folder [file join [pwd] sizing_ring]
    set design [dict replace $sized_design m_dec_units 0]
    set ramp 1e-6
    set stop [expr {$ramp + $sizing::ramp_deadline + $sizing::ramp_hold}]
    set decks [dict create \
        op "[sizing::state_header {bias state} ss ideal 0]\n[sizing::core_netlist $design 0]\n[sizing::state_control]" \
        ramp "[sizing::state_header {supply ramp} ss ideal $ramp]\n[sizing::core_netlist $design 0 {dc 0} terminated [list source ideal nodeset none ramp $ramp]]\n[sizing::ramp_control $stop]"]
    set results [sizing::run $folder $decks]
    lassign [sizing::read_columns [file join $folder ramp ramp.txt] 3 [sizing::get $results ramp points]] times l a current
    set tail [lmap time $times value $l {expr {$time > $ramp + $sizing::ramp_deadline ? $value : [continue]}}]
    puts "ring without the pin's decoupling at ss: L moves [format %.1f [expr {1e3 * ([tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail])}]] mV peak to peak after the deadline"
    sizing::settle "v_l without the pin's decoupling" $times $l [sizing::get $results op v_l] 1e-3 [expr {$ramp + $sizing::ramp_deadline}] $stop
} -returnCodes error -match glob -result {sizing: v_l without the pin's decoupling *settle*}

test sizing-state-header-ramp {the supply line ramps from 0 V} -body {
    lsearch -inline [split [sizing::state_header ramp tt mirror 1e-6] \n] V*
} -result {Vdd vdd 0 pwl(0 0 1e-6 {vdd})}

test sizing-state-header-no-supply {a header whose supply line reads otherwise is refused} -setup {
    rename sizing::header sizing::header_saved
    proc sizing::header {title corner} {return "$title\nVdd vdd 0 1.2"}
} -body {
    sizing::state_header ramp tt mirror 1e-6
} -cleanup {
    rename sizing::header {}
    rename sizing::header_saved sizing::header
} -returnCodes error -result {sizing: the deck's header holds no line "Vdd vdd 0 {vdd}" to ramp}
