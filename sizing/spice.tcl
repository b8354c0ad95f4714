namespace eval sizing {
    # the crossings ss_bcs and ss_wcs bound the gain and the headroom;
    # ss_cold, ff_hot and ff_wcs are the other crossings that the
    # specification's ranges allow (design review finding 42)
    variable corners {
        tt      {mos tt res typ cap typ vdd 1.2  temp 27}
        ss      {mos ss res wcs cap wcs vdd 1.08 temp 125}
        ff      {mos ff res bcs cap bcs vdd 1.32 temp -40}
        ss_bcs  {mos ss res bcs cap bcs vdd 1.08 temp 125}
        ss_wcs  {mos ss res wcs cap wcs vdd 1.08 temp 125}
        ss_cold {mos ss res wcs cap wcs vdd 1.08 temp -40}
        ff_hot  {mos ff res bcs cap bcs vdd 1.08 temp 125}
        ff_wcs  {mos ff res wcs cap wcs vdd 1.32 temp -40}
    }
}

proc sizing::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "sizing: unknown corner $name (known: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# the kit's folders, or a clear stop when the kit is not installed
proc sizing::kit {} {
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    if {$pdk ne "ihp-sg13g2"} {
        error "sizing: PDK is \"$pdk\", but the sizing is written for ihp-sg13g2"
    }
    set ngspice [file join $root $pdk libs.tech ngspice]
    if {![file isdirectory [file join $ngspice models]]} {
        error "sizing: kit $pdk is not installed under $root"
    }
    return $ngspice
}

# the deck's header: title, the corner's model sections, supply and temperature
proc sizing::header {title corner} {
    set c [sizing::corner $corner]
    return [join [list $title \
        ".lib cornerMOSlv.lib mos_[dict get $c mos]" \
        ".lib cornerRES.lib res_[dict get $c res]" \
        ".lib cornerCAP.lib cap_[dict get $c cap]" \
        ".temp [dict get $c temp]" \
        ".param vdd=[dict get $c vdd]" \
        "Vdd vdd 0 {vdd}"] \n]
}

# Writes every deck into its own folder and runs them side by side, one
# ngspice thread each and at most jobs at a time (SIZING_JOBS, default 8).
# decks: name -> deck text whose control block echoes "figure = value"
# lines. Returns name -> figure -> value.
proc sizing::run {folder decks} {
    global env
    set ngspice [sizing::kit]
    set jobs [expr {[info exists env(SIZING_JOBS)] ? $env(SIZING_JOBS) : 8}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "sizing: SIZING_JOBS is \"$jobs\", not a count of runs"
    }
    set names [dict keys $decks]
    set results {}
    for {set first 0} {$first < [llength $names]} {incr first $jobs} {
        set channels {}
        foreach name [lrange $names $first [expr {$first + $jobs - 1}]] {
            set run [file join $folder $name]
            file mkdir $run
            file copy -force [file join $ngspice .spiceinit] [file join $run .spiceinit]
            set channel [open [file join $run deck.spice] w]
            puts $channel [dict get $decks $name]
            close $channel
            set here [pwd]
            cd $run
            dict set channels $name [open "|ngspice -b deck.spice 2>@1"]
            cd $here
        }
        dict for {name channel} $channels {
            set output [read $channel]
            set failed [catch {close $channel} message]
            set log [open [file join $folder $name run.log] w]
            puts $log $output
            close $log
            if {$failed || [regexp -line {^(Error|ERROR)\y.*$} $output line]} {
                set reason [expr {[info exists line] ? $line : $message}]
                error "sizing: ngspice failed on $name ($reason), see [file join $folder $name run.log]"
            }
            dict set results $name [sizing::figures $name $output]
        }
    }
    return $results
}

# "name = value" lines of a run; a value that is no number stops the sizing
proc sizing::figures {name output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (.*)$} $line -> key value]} {
            continue
        }
        set value [string trim $value]
        if {![sizing::finite $value]} {
            error "sizing: $name printed $key = $value, which is not a number"
        }
        dict set figures $key $value
    }
    return $figures
}

# Tcl takes nan and inf as doubles, ngspice prints them for failed runs
proc sizing::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value] \
        && ![string match -nocase *inf* $value]}]
}

# one figure of a run, or a clear stop when the run did not print it
proc sizing::get {results name key} {
    if {![dict exists $results $name $key]} {
        error "sizing: run $name printed no $key"
    }
    return [dict get $results $name $key]
}
