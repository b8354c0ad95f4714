namespace import -force tcltest::*

set bad [file join $root tests cases bad]

test cases-param-good {a parameter file reads as its names and values as written} -body {
    read_param [file join $root tests cases sized_ref.param]
} -result {sw_w 2.0 sw_fingers 28 p_l 0.2 ibias 50e-6 shift -.5E+1}

foreach {name message} {
    garbled {*garbled.param line 4 is not a comment, a blank line or .param name=number: .param sw_}
    word {*word.param line 3 is not a comment, a blank line or .param name=number: .param sw_fingers=twenty}
    empty {*empty.param holds no .param line}
    absent {*absent.param is missing or unreadable}
} {
    test cases-param-bad-$name "the parameter file $name.param is refused" -body {
        read_param [file join $bad $name.param]
    } -returnCodes error -match glob -result $message
}

# sized is there before the case runs, so it is no setting of the case
set sized_values [read_param $sized_path]
test cases-param-case {a case takes its sizes from the sizing's parameter file} -body {
    set case [read_case [file join $root tests cases quad_mixer.tcl]]
    list [lsort [dict keys $case]] [dict get $case params] [dict get $case currents]
} -result [list {cell currents generator params} \
    [list w [dict get $sized_values sw_w] l [dict get $sized_values sw_l] fingers [dict get $sized_values sw_fingers] dummies 2] \
    [list A [dict get $sized_values node_current] B [dict get $sized_values node_current] \
        IFP [dict get $sized_values if_current] IFN [dict get $sized_values if_current]]]

test cases-param-case-garbled {a case stops on a garbled parameter file} -setup {
    set saved $sized_path
    set sized_path [file join $bad garbled.param]
} -body {
    read_case [file join $root tests cases pair_min.tcl]
} -cleanup {
    set sized_path $saved
} -returnCodes error -match glob -result {*garbled.param line 4 is not a comment*}
