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

test sizing-crossing {a rising table crosses 0.7 between its points} -body {
    format %.3f [sizing::crossing {1.0 0.5 2.0 0.9} 0.7]
} -result 1.500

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
