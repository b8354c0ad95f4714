set sized_path [file join [file dirname [file dirname [file normalize [info script]]]] sizing mixer.param]

# the sizing's .param lines as a dict, values as written
proc read_param {path} {
    if {![file readable $path]} {
        error "parameter file $path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set pattern {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp $pattern $line -> name value]} {
            error "parameter file $path line $line_number is not a comment, a blank line or .param name=number: $line"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "parameter file $path holds no .param line"
    }
    return $values
}

# case files run in a safe interpreter and may only set these. The sizing's
# parameters are there before the case runs, as the dict sized
proc read_case {path} {
    if {![file readable $path]} {
        error "case file $path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sized [read_param $::sized_path]
    set sandbox [interp create -safe]
    $sandbox eval [list set sized $sized]
    set preset [$sandbox eval {info vars}]
    set failed [catch {$sandbox eval $text} message]
    if {$failed} {
        interp delete $sandbox
        error "case file $path does not parse: $message"
    }
    set case {}
    foreach name [$sandbox eval {info vars}] {
        if {$name in $preset} {
            continue
        }
        if {$name ni {cell generator params inner currents}} {
            interp delete $sandbox
            error "case file $path sets $name, which is not a case setting"
        }
        dict set case $name [$sandbox eval [list set $name]]
    }
    interp delete $sandbox
    foreach name {cell generator params} {
        if {![dict exists $case $name]} {
            error "case file $path does not set $name"
        }
    }
    set expected [file rootname [file tail $path]]
    if {[dict get $case cell] ne $expected} {
        error "case file $path names cell [dict get $case cell], not $expected"
    }
    if {[catch {dict size [dict get $case params]}]} {
        error "case file $path: params is not a list of names and values"
    }
    if {[dict exists $case currents] && [catch {dict size [dict get $case currents]}]} {
        error "case file $path: currents is not a list of nets and amperes"
    }
    return $case
}

# The generators that size their buses from the stated currents take them as
# the parameter currents.
set sized_generators {pair quad mirror res_array}

# draw one case into its own cell and return its netlist and result
proc build_case {path} {
    set case [read_case $path]
    set cell [dict get $case cell]
    set generator [dict get $case generator]
    set params [dict get $case params]
    set currents [expr {[dict exists $case currents] ? [dict get $case currents] : {}}]
    if {$generator in $::sized_generators} {
        dict set params currents $currents
    }

    switch -- $generator {
        pair - quad - mirror - res_array - cap_array - spiral - tank {
            set netlist [ermine::${generator}_netlist $cell $params]
            cellname create $cell
            load $cell
            select top cell
            edit
            set result [ermine::$generator $params]
        }
        ring_sub - ring_nwell {
            if {![dict exists $case inner]} {
                error "case file $path: a ring case needs inner"
            }
            if {[dict exists $case currents]} {
                error "case file $path: a ring carries no current of its own; the currents come from [dict get $case inner]"
            }
            set inner_path [file join [file dirname $path] [dict get $case inner].tcl]
            lassign [build_case $inner_path] inner_netlist inner_result
            set inner [dict get $inner_result cell]
            set ports [dict get $inner_result ports]

            cellname create $cell
            load $cell
            select top cell
            edit
            units internal
            box values 0 0 0 0
            getcell $inner child 0 0 parent 0 0
            set params [dict merge $params [list around [dict get $inner_result bbox]]]
            set result [ermine::$generator $params]
            set netlist "$inner_netlist[ermine::${generator}_netlist $cell $params $inner $ports]"
            dict set result ports $ports
            dict set result inner $inner
            dict set result bulk [dict get $inner_result bulk]
            dict set result carriers [dict get $inner_result carriers]
            set currents [dict get $inner_result currents]

            # inner ports come up to the top cell, the bulk goes on the ring
            set ring_terminal [dict get $result terminals B]
            dict unset result terminals B
            dict set result terminals [dict get $inner_result bulk] $ring_terminal
            set terminals [dict merge [dict get $inner_result terminals] [dict get $result terminals]]
            if {[dict exists $inner_result pins]} {
                set pins [lsearch -all -inline -not -index 0 [dict get $inner_result pins] [dict get $inner_result bulk]]
            } else {
                set pins [lmap {net terminal} [dict get $inner_result terminals] {list $net {*}$terminal}]
                set pins [lsearch -all -inline -not -index 0 $pins [dict get $inner_result bulk]]
            }
            lappend pins [list [dict get $inner_result bulk] {*}$ring_terminal]
            foreach pin $pins {
                ermine::pin [lindex $pin 0] [lindex $pin 1] {*}[lmap value [lrange $pin 2 5] {ermine::iu $value}]
            }
            dict set result terminals $terminals
            dict set result pins $pins
        }
        default {
            error "case file $path: unknown generator $generator"
        }
    }

    dict set result cell $cell
    dict set result currents $currents
    return [list $netlist $result]
}

# Every pin of the cell, and every net the case states a current for (the
# tank's X is labelled but is no port), with its stated current, 0 for a pin
# that carries no DC by its generator. A carrier with no stated current is left out, so the
# current-density check stops on it.
proc currents_text {result source} {
    set lines [list "* DC current of each port in A, from $source"]
    set nets [dict keys [dict get $result terminals]]
    foreach net [dict keys [dict get $result currents]] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    foreach net [lsort $nets] {
        if {[dict exists $result currents $net]} {
            lappend lines "$net [dict get $result currents $net]"
        } elseif {$net ni [dict get $result carriers]} {
            lappend lines "$net 0"
        }
    }
    return "[join $lines \n]\n"
}
