namespace import -force tcltest::*

set bad [file join $root tests cases bad]

foreach {name message} {
    garbled {*garbled.tcl does not parse*}
    extra {*sets layer, which is not a case setting*}
    noparams {*does not set params*}
    wrongname {*names cell pair_min, not wrongname*}
    oddparams {*params is not a list of names and values*}
    absent {*absent.tcl is missing or unreadable*}
    oddcurrents {*oddcurrents.tcl: currents is not a list of nets and amperes*}
} {
    test case-bad-$name "the case file $name.tcl is refused" -body {
        read_case [file join $bad $name.tcl]
    } -returnCodes error -match glob -result $message
}

test case-good {a case file reads as its settings} -body {
    set case [read_case [file join $root tests cases pair_min.tcl]]
    lmap key {cell generator params} {dict get $case $key}
} -result {pair_min pair {w 0.3 l 0.13 fingers 4 dummies 1}}

# the build itself must stop with a non-zero exit
foreach {name pattern} {
    garbled {does not parse}
    absent missing
    nokit_pair nokit
    oddcurrents {currents is not a list of nets and amperes}
    ring_currents {ring_currents.tcl: a ring carries no current of its own; the currents come from ../pair_min}
} {
    test case-build-$name "building $name.tcl fails" -body {
        set folder [file join [pwd] build_$name]
        file mkdir $folder
        set rc [catch {
            exec env CASE=[file join $bad $name.tcl] BUILD=$folder \
                magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
                [file join $root scripts build_case.tcl] </dev/null 2>@1
        } output]
        list $rc [file exists [file join $folder gds $name.gds]] [regexp "build_case: .*$pattern" $output]
    } -result {1 0 1}
}
