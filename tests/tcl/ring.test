namespace import -force tcltest::*

# diffusion, metal1 and contacts on each side, read back from the layout
foreach {cell diffusion contact} {
    ring_pair_min psubdiff psubdiffcont
    ring_pair_n77_l013 psubdiff psubdiffcont
    ring_quad_n20_l013 psubdiff psubdiffcont
    ring_quad_mixer psubdiff psubdiffcont
    ring_pmos_pair_n8 nsubdiff nsubdiffcont
    ring_pmos_pair_n20 nsubdiff nsubdiffcont
    ring_pmos_pair_n22_l020 nsubdiff nsubdiffcont
    ring_pmos_pair_mixer nsubdiff nsubdiffcont
} {
    set result [read_result $cell]
    readback_load [file join $build gds $cell.gds] $cell
    set tiles [readback_tiles $cell]
    set outer [expr {[dict exists $result diffusion] ? [dict get $result diffusion] : [dict get $result bbox]}]
    dict for {side box} [ring_sides $outer [dict get $result hole]] {
        test ring-closed-$cell-$side "diffusion and metal1 cover the $side side of $cell" -body {
            list [readback_cover $tiles [list $diffusion $contact] $box] [readback_cover $tiles [list metal1 $contact via1] $box]
        } -result {1.0 1.0}

        test ring-contacts-$cell-$side "contacts along the $side side of $cell" -body {
            expr {[readback_cover $tiles $contact $box] > 0.1}
        } -result 1
    }
}

# the n-well covers the ring and everything inside it
foreach cell {ring_pmos_pair_n8 ring_pmos_pair_n20 ring_pmos_pair_n22_l020 ring_pmos_pair_mixer} {
    test ring-well-$cell "n-well under the whole of $cell" -body {
        set tiles [readback_tiles $cell]
        readback_cover $tiles nwell [lmap value [dict get [read_result $cell] bbox] {ermine::iu $value}]
    } -result 1.0
}

# the coverage helper must see a gap of one grid step
test ring-gap-found {a 5 nm slot across one side is found} -body {
    cellname create ring_slot
    load ring_slot
    select top cell
    edit
    set ring [ermine::ring_sub {around {0 0 4 3} gap 0.5 width 0.5 rows 1}]
    units internal
    box values 400 -200 401 -100
    erase psd
    erase psc
    set tiles [readback_tiles ring_slot]
    set sides [ring_sides [dict get $ring bbox] [dict get $ring hole]]
    lmap side {bottom top left right} {
        expr {[readback_cover $tiles {psubdiff psubdiffcont} [dict get $sides $side]] == 1.0}
    }
} -result {0 1 1 1}

set good {around {0 0 4 3} gap 0.5 width 0.5 rows 1}
foreach {name change message} {
    missing-around {around {}} {*around "" must be four numbers*}
    empty-box {around {4 0 0 3}} {*is an empty box*}
    off-grid {around {0 0 4.002 3}} {*on the 5 nm grid*}
    narrow {width 0.29} {*width 0.29 um is under the 0.30 um that 1 contact rows need*}
    narrow-two-rows {width 0.62 rows 2} {*width 0.62 um is under the 0.64 um*}
    close {gap 0.29} {*gap 0.29 um is under 0.3 um*}
    rows {rows 0} {*rows "0" must be a whole number*}
    unknown {fingers 4} {*unknown parameter fingers*}
} {
    test ring-bad-$name "ring_sub refuses $change" -body {
        ermine::ring_check ring_sub [dict merge $good $change] {gap 0.5 width 0.5 rows 1}
    } -returnCodes error -match glob -result $message
}

test ring-nwell-bad-narrow {ring_nwell refuses a width under its contact row} -body {
    ermine::ring_nwell_netlist bad [dict merge $good {width 0.29}] inner {A B}
} -returnCodes error -match glob -result {ring_nwell: width 0.29 um is under*}

test ring-two-rows-fit {two contact rows fit in 0.64 um} -body {
    dict get [ermine::ring_check ring_sub [dict merge $good {width 0.64 rows 2}] {gap 0.5 width 0.5 rows 1}] rows
} -result 2
