set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ermine.tcl]
source [file join $root scripts cases.tcl]

set failed [catch {
    set path $env(CASE)
    set build $env(BUILD)
    lassign [build_case $path] netlist result
    set cell [dict get $result cell]

    file mkdir [file join $build gds] [file join $build spice] [file join $build cases]
    load $cell
    gds write [file join $build gds $cell.gds]
    set channel [open [file join $build spice $cell.spice] w]
    puts -nonewline $channel $netlist
    close $channel
    set channel [open [file join $build cases $cell.dict] w]
    puts $channel $result
    close $channel
    set channel [open [file join $build cases $cell.currents] w]
    puts -nonewline $channel [currents_text $result [file join tests cases [file tail $path]]]
    close $channel

    # centreline pieces and via groups of a spiral, for the model's checks
    if {[dict exists $result segments]} {
        set channel [open [file join $build cases $cell.segments] w]
        foreach segment [dict get $result segments] {
            puts $channel [join [lmap value $segment {
                if {[string is integer -strict $value] || ![string is double -strict $value]} {
                    set value
                } else {
                    format %.3f $value
                }
            }]]
        }
        close $channel
    }
} message]
if {$failed} {
    puts stderr "build_case: $message"
    exit 1
}
exit 0
