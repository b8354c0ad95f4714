namespace import -force tcltest::*

# stated currents
set ports {D1 D2 G1 G2 S B}
foreach {name currents message} {
    not-dict {D1} {pair: currents "D1" is not a list of nets and amperes}
    not-dict-three {D1 1e-3 S} {pair: currents "D1 1e-3 S" is not a list of nets and amperes}
    unbalanced "D1 \{" {pair: currents "D1 \{" is not a list of nets and amperes}
    not-port {D3 1e-3} {pair: currents names D3, which is not a port (D1 D2 G1 G2 S B)}
    negative {S -1e-9} {pair: current of S "-1e-9" is not a number of amperes from 0 to 1}
    not-number {S 1mA} {pair: current of S "1mA" is not a number of amperes from 0 to 1}
    empty {S {}} {pair: current of S "" is not a number of amperes from 0 to 1}
    nan {S NaN} {pair: current of S "NaN" is not a number of amperes from 0 to 1}
    infinite {S Inf} {pair: current of S "Inf" is not a number of amperes from 0 to 1}
    above-1a {S 1.000001} {pair: current of S "1.000001" is not a number of amperes from 0 to 1}
} {
    test current-bad-$name "currents_check refuses $currents" -body {
        ermine::currents_check pair $currents $ports
    } -returnCodes error -match glob -result $message
}

test current-check-limits {0 A and 1 A are both allowed} -body {
    ermine::currents_check pair {D1 0 D2 0.0 S 1 B 1.0} $ports
} -result {D1 0 D2 0.0 S 1 B 1.0}

test current-check-none {no current stated} -body {
    ermine::currents_check pair {} $ports
} -result {}

# A Metal2 line of 0.2 to 0.3 um carries 0.6 mA, a wider one 2 mA/um;
# widths in internal units of 5 nm, even
foreach {name layer amperes minimum expected} {
    narrow-limit Metal2 0.6e-3 60 60
    narrow-limit-thin Metal2 0.6e-3 40 40
    narrow-past Metal2 0.600006e-3 60 62
    one-um Metal2 2e-3 60 200
    one-um-past Metal2 2.00002e-3 60 202
    wide-minimum Metal2 2e-3 300 300
    none Metal2 0 60 60
    odd-minimum Metal2 0 61 62
    metal3-strap Metal3 3.2e-3 60 320
    metal1-narrow Metal1 0.36e-3 28 28
    metal1-past Metal1 0.36001e-3 28 74
} {
    test current-width-$name "$layer line for $amperes A, at least $minimum" -body {
        ermine::line_width $layer $amperes $minimum
    } -result $expected
}

# 0.4 mA a cut, two cuts at least for any current, one for none
foreach {name layer amperes expected} {
    none Via1 0 1
    trickle Via1 1e-9 2
    one-cut-worth Via1 0.4e-3 2
    two-cuts Via2 0.8e-3 2
    two-cuts-past Via2 0.80001e-3 3
    three-cuts Via2 1.2e-3 3
    three-cuts-past Via2 1.20001e-3 4
    via3 Via3 4e-3 10
    topvia1 TopVia1 2.8e-3 2
} {
    test current-cuts-$name "$layer cuts for $amperes A" -body {
        ermine::cut_count $layer $amperes
    } -result $expected
}

# cuts of 0.19 um at 0.22 um space
test current-cuts-span {span of 1 to 3 cuts, without and with 0.05 um margins} -body {
    list [ermine::cuts_span 1 0] [ermine::cuts_span 2 0] [ermine::cuts_span 3 0] [ermine::cuts_span 2 10]
} -result {38 120 202 140}

test current-cuts-along {cuts that fit a span, at and one step under it} -body {
    list [ermine::cuts_along 38 0] [ermine::cuts_along 37 0] [ermine::cuts_along 120 0] [ermine::cuts_along 119 0] \
        [ermine::cuts_along 140 10] [ermine::cuts_along 139 10]
} -result {1 0 2 1 2 1}

# cut arrays drawn into a cell of their own
cellname create current_cuts
load current_cuts
select top cell
edit
set saved_units [units]
units internal

test current-array-fits {two Via2 cuts in the smallest box that holds them} -body {
    set placed [ermine::cut_array via2 0 0 58 122 2 10 1]
    set cuts [dict get [readback_tiles current_cuts] via2]
    load current_cuts
    edit
    list $placed [llength $cuts] [lsort -unique [lmap cut $cuts {
        lassign $cut x0 y0 x1 y1
        expr {$x0 >= 0 && $y0 >= 0 && $x1 <= 58 && $y1 <= 122}
    }]]
} -result {2 2 1}

test current-array-full-columns {three cuts in two columns of two fill both columns} -body {
    ermine::cut_array via2 1000 0 1140 122 3 10 1
} -result 4

foreach {name box count message} {
    low {0 0 58 121} 2 {cut_array: 0.29 by 0.605 um holds 1 via2 cuts, not 2}
    narrow {0 0 57 122} 1 {cut_array: 0.285 by 0.61 um holds no via2 cut}
    flat {0 0 58 39} 1 {cut_array: 0.29 by 0.195 um holds no via2 cut}
    too-many {0 0 58 122} 3 {cut_array: 0.29 by 0.61 um holds 2 via2 cuts, not 3}
    too-many-wide {0 0 140 122} 5 {cut_array: 0.7 by 0.61 um holds 4 via2 cuts, not 5}
} {
    test current-array-bad-$name "a box of $box refuses $count cuts" -body {
        ermine::cut_array via2 {*}$box $count 10 1
    } -returnCodes error -match glob -result $message
}

units {*}$saved_units
