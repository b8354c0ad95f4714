namespace import -force tcltest::*
source [file join $root tests tcl passives.tcl]

set spiral_cases {spiral_tank spiral_half spiral_small spiral_mixer}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# sizes of each spiral as the kit's LVS deck measures them, from checks/spiral_measure.py
proc spiral_measures {cell} {
    set output [exec $::python -B [file join $::root checks spiral_measure.py] \
        [file join $::build gds $cell.gds] $cell]
    set found {}
    foreach line [split [string trim $output] \n] {
        lappend found [dict create {*}[lrange $line 3 end]]
    }
    return $found
}

# the lines of a segments file as lists, refused where a line is malformed
proc read_segments {cell} {
    set path [file join $::build cases $cell.segments]
    if {![file readable $path]} {
        error "segments file of $cell is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set segments {}
    foreach line [split [string trimright $text \n] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            TopMetal2 - TopMetal1 {
                if {[llength $fields] != 6} {
                    error "segments of $cell: \"$line\" has [llength $fields] fields, not 6"
                }
                foreach value [lrange $fields 1 end] {
                    if {![string is double -strict $value]} {
                        error "segments of $cell: \"$line\" holds $value, which is no number"
                    }
                }
                lassign $fields layer x0 y0 x1 y1
                if {$x0 != $x1 && $y0 != $y1} {
                    error "segments of $cell: \"$line\" is neither horizontal nor vertical"
                }
            }
            TopVia2 {
                if {[llength $fields] != 4 || ![string is integer -strict [lindex $fields 3]]} {
                    error "segments of $cell: \"$line\" is not TopVia2 x y cuts"
                }
            }
            default {
                error "segments of $cell: \"$line\" names no layer of the spiral"
            }
        }
        lappend segments $fields
    }
    return $segments
}

proc segments_length {segments} {
    set total 0.0
    foreach segment $segments {
        if {[lindex $segment 0] ne "TopVia2"} {
            lassign $segment layer x0 y0 x1 y1
            set total [expr {$total + abs($x1 - $x0) + abs($y1 - $y0)}]
        }
    }
    return $total
}

# Centreline length from the parameters: every turn a closed square but
# for the gap s + w between the leads, two jogs of one pitch at each
# crossing, and two leads of keepout + 1.5 w below the outer turn.
proc spiral_length {params} {
    set p [dict merge {keepout 30.0} $params]
    dict with p {}
    set total 0.0
    for {set k 0} {$k < $nr_r} {incr k} {
        set radius [expr {$d / 2.0 + $w / 2.0 + $k * ($w + $s)}]
        set total [expr {$total + 8 * $radius}]
    }
    set total [expr {$total - ($s + $w) + 2 * ($nr_r - 1) * ($w + $s)}]
    return [expr {$total + 2 * ($keepout + 1.5 * $w)}]
}

foreach cell $spiral_cases {
    set params [dict get [read_case [file join $root tests cases $cell.tcl]] params]
    set p [ermine::spiral_check $params]

    test spiral-deck-turns-$cell "TopMetal2 pieces of $cell equal nr_r, with two pins" -body {
        set found [lindex [spiral_measures $cell] 0]
        list [dict get $found nr_r] [dict get $found pins]
    } -result [list [dict get $p nr_r] 2]

    test spiral-deck-width-$cell "minimum TopMetal2 width and space of $cell equal w and s" -body {
        set found [lindex [spiral_measures $cell] 0]
        list [format %.3f [dict get $found w]] [format %.3f [dict get $found s]]
    } -result [list [format %.3f [dict get $p w]] [format %.3f [dict get $p s]]]

    test spiral-deck-diameter-$cell "d of $cell from its outer extent within 5 percent" -body {
        set found [lindex [spiral_measures $cell] 0]
        set error [relative_error [dict get $found d] [dict get $p d]]
        expr {$error < 0.05 ? "within 5 percent" : "[dict get $found d] um against [dict get $p d] um"}
    } -result {within 5 percent}

    test spiral-segments-length-$cell "segments of $cell within 2 percent of the centreline length" -body {
        set drawn [segments_length [read_segments $cell]]
        set expected [spiral_length $params]
        puts "length $cell: segments [format %.2f $drawn] um, from the parameters [format %.2f $expected] um"
        expr {[relative_error $drawn $expected] < 0.02 ? "within 2 percent" : "$drawn um against $expected um"}
    } -result {within 2 percent}

    test spiral-segments-path-$cell "segments of $cell run end to end from LA to LB" -body {
        set segments [read_segments $cell]
        set breaks {}
        set last ""
        foreach segment $segments {
            if {[lindex $segment 0] eq "TopVia2"} {
                set start [lrange $segment 1 2]
                set end $start
            } else {
                set start [lrange $segment 1 2]
                set end [lrange $segment 3 4]
            }
            if {$last ne "" && ([lindex $last 0] != [lindex $start 0] || [lindex $last 1] != [lindex $start 1])} {
                lappend breaks $segment
            }
            set last $end
        }
        set breaks
    } -result {}

    test spiral-segments-cuts-$cell "TopVia2 cuts of $cell in its segments file and in its GDS" -body {
        set listed 0
        foreach segment [read_segments $cell] {
            if {[lindex $segment 0] eq "TopVia2"} {
                incr listed [lindex $segment 3]
            }
        }
        expr {$listed == [dict get [lindex [spiral_measures $cell] 0] cuts] && $listed > 0}
    } -result 1

    test spiral-extracted-$cell "own extraction of $cell: the device line with cplate=0 and its plate capacitance" -body {
        set channel [open [file join $build extracted $cell.spice]]
        set text [read $channel]
        close $channel
        set device [lsearch -all -inline -regexp [split $text \n] {^XL\d}]
        set plates [lsearch -all -inline -regexp [split $text \n] {^Cplate}]
        set positive [llength [lmap line $plates {
            if {[string map {f ""} [lindex $line 3]] > 0} {set line} else continue
        }]]
        list $device $positive
    } -result [list [list "[ermine::spiral_line XL0 {LA LB VSS} $p] cplate=0"] 2]
}

test spiral-value-tank {the tank case is 9 to 11 nH by modified Wheeler} -body {
    set value [dict get [read_result spiral_tank] value]
    puts "value spiral_tank: [format %.2f $value] nH"
    expr {$value > 9.0 && $value < 11.0}
} -result 1

test spiral-value-wheeler {modified Wheeler for 6 turns of 8 um at 2.1 um, 123 um inside} -body {
    format %.3f [ermine::spiral_value {w 8.0 s 2.1 d 123.0 nr_r 6}]
} -result 10.185

test spiral-netlist {one device line on three nodes, no m} -body {
    split [string trim [ermine::spiral_netlist spiral_x {w 8.0 s 2.1 d 123.0 nr_r 6}]] \n
} -result {{.subckt spiral_x LA LB VSS} {XL0 LA LB VSS inductor2 w=8.000 s=2.100 d=123.000 nr_r=6} {.ends spiral_x}}

set good {w 8.0 s 2.1 d 123.0 nr_r 6}
foreach {name change message} {
    narrow {w 1.99} {*w 1.99 um is under the TopMetal2 minimum width of 2.0 um (TM2.a)*}
    close {s 2.09} {*s 2.09 um is under the kit's minimum inductor space of 2.1 um*}
    no-turns {nr_r 0} {*nr_r 0 must be at least 1*}
    negative-turns {nr_r -2} {*nr_r -2 must be at least 1*}
    half-turns {nr_r 2.5} {*nr_r "2.5" is not an integer*}
    garbled-width {w eight} {*w "eight" is not a number*}
    garbled-turns {nr_r six} {*nr_r "six" is not an integer*}
    nokit {type nokit} {*type nokit is not an inductor of this library*}
    inductor3 {type inductor3} {*type inductor3 is not an inductor of this library*}
    small-hole {d 28.0} {*d 28.0 um is under the 28.20 um (3 w + 2 s) that the crossunders*}
    off-grid {d 123.005} {*d 123.005 um is off the 10 nm grid*}
    wide {w 31.0} {*w 31.0 um is over the 30 um*}
    keepout {keepout 4.0} {*keepout 4.0 um is under 5 um*}
    unknown {m 2} {*unknown parameter m*}
} {
    test spiral-bad-$name "spiral refuses $change" -body {
        ermine::spiral_check [dict merge $good $change]
    } -returnCodes error -match glob -result $message
}

test spiral-bad-small-hole-passes {d at 3 w + 2 s is drawn} -body {
    dict get [ermine::spiral_check [dict merge $good {d 28.2}]] d
} -result 28.2

test spiral-bad-missing {spiral refuses a missing diameter} -body {
    ermine::spiral_check {w 8.0 s 2.1 nr_r 6}
} -returnCodes error -result {spiral: parameter d is missing}

test spiral-bad-netlist {the netlist proc checks too} -body {
    ermine::spiral_netlist bad {w 8.0 s 2.1 d 123.0 nr_r 0}
} -returnCodes error -match glob -result {*nr_r 0 must be at least 1*}

test spiral-bad-build {building a spiral case of type nokit fails} -body {
    set folder [file join [pwd] build_nokit_spiral]
    file mkdir $folder
    set rc [catch {
        exec env CASE=[file join $root tests cases bad nokit_spiral.tcl] BUILD=$folder \
            magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            [file join $root scripts build_case.tcl] </dev/null 2>@1
    } output]
    list $rc [file exists [file join $folder gds nokit_spiral.gds]] [regexp {build_case: .*type nokit} $output]
} -result {1 0 1}
